* halsh bench harness

* device under test
xdut vdd 0 inp inn refp refn clk sel1 sel0 trim4 trim3 trim2 trim1 trim0 outp outn vcm halsh_top

* ADC capacitor DAC load
cloadp outp 0 2p
cloadn outn 0 2p
