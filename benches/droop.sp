* halsh droop bench: one hold lengthened to 1.5 us
.include benches/include/options.spice
.include benches/include/harness.spice
.include benches/include/channel0.spice
.include benches/include/power_up.spice
.include benches/include/reference.spice
.include benches/include/normal_mode.spice

* two ordinary periods, then a hold from 2.5 us to the end
vclk clk_source 0 pwl(0 0 1n {vdd} 500n {vdd} 501n 0 1u 0 1.001u {vdd} 1.5u {vdd} 1.501u 0
+ 2u 0 2.001u {vdd} 2.5u {vdd} 2.501u 0)
rclk clk_source clk 50

* largest held value, +0.5 V differential
vinp inp_source 0 {vdd/2 + 0.25}
vinn inn_source 0 {vdd/2 - 0.25}
rinp inp_source inp 2k
rinn inn_source inn 2k

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(clk) v(xdut.ph1a)
* steps of at most 5 ns, which move no figure by more than 1 uV against 1 ns steps
tran 1n 3.55u 0 5n uic
rusage time tranpoints
write droop.raw v(inp) v(inn) v(outp) v(outn) v(clk) v(xdut.ph1a)
.endc
.end
