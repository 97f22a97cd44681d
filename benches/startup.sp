* halsh startup bench: 10 us supply ramp from 0 V
.include benches/include/options.spice
.include benches/include/harness.spice
.include benches/include/channel0.spice

* supply and reference ramp together over 10 us
vsupply vdd 0 pwl(0 0 10u {vdd})
vrefp refp_source 0 pwl(0 0 10u {vdd/2 + 0.2})
vrefn refn_source 0 pwl(0 0 10u {vdd/2 - 0.2})
rrefp refp_source refp 1k
rrefn refn_source refn 1k

* clock from the end of the ramp, held low before it
vclk clk_source 0 pulse(0 {vdd} 10u 1n 1n 499n 1u)
rclk clk_source clk 50

* input at mid-supply, normal mode, code 16
vinp inp_source 0 pwl(0 0 10u {vdd/2})
vinn inn_source 0 pwl(0 0 10u {vdd/2})
rinp inp_source inp 2k
rinn inn_source inn 2k
vsel1 sel1_source 0 0
vsel0 sel0_source 0 0
rsel1 sel1_source sel1 1k
rsel0 sel0_source sel0 1k
vtrim4 trim4_source 0 pwl(0 0 10u {vdd})
vtrim3 trim3_source 0 0
vtrim2 trim2_source 0 0
vtrim1 trim1_source 0 0
vtrim0 trim0_source 0 0
rtrim4 trim4_source trim4 1k
rtrim3 trim3_source trim3 1k
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k

.control
set num_threads=1
save v(vdd) v(outp) v(outn) v(vcm) v(clk) v(xdut.xbias_rs)
* steps of at most 5 ns, which move no figure by more than 1 uV against 1 ns steps
tran 2n 24u 0 5n uic
rusage time tranpoints
write startup.raw v(vdd) v(outp) v(outn) v(vcm) v(clk) v(xdut.xbias_rs)
.endc
.end
