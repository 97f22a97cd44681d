* halsh bench harness

* device under test, channel 0 on inp and inn
xdut vdd 0 inp inn in1p in1n in2p in2n in3p in3n refp refn clk sel1 sel0 ch1 ch0
+ trim4 trim3 trim2 trim1 trim0 outp outn vcm halsh_top

* ADC capacitor DAC load
cloadp outp 0 2p
cloadn outn 0 2p
