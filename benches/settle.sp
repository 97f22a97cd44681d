* halsh settle bench: input alternating +-0.5 V differential
.include benches/include/options.spice
.include benches/include/harness.spice
.include benches/include/channel0.spice
.include benches/include/power_up.spice
.include benches/include/reference.spice
.include benches/include/clock.spice
.include benches/include/normal_mode.spice

* square input, edges early in each track
vinp inp_source 0 pulse({vdd/2 - 0.25} {vdd/2 + 0.25} 0.1u 1n 1n 0.999u 2u)
vinn inn_source 0 pulse({vdd/2 + 0.25} {vdd/2 - 0.25} 0.1u 1n 1n 0.999u 2u)
rinp inp_source inp 2k
rinn inn_source inn 2k

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(clk) v(xdut.ph1a)
tran 0.5n 5.05u uic
rusage time tranpoints
write settle.raw v(inp) v(inn) v(outp) v(outn) v(clk) v(xdut.ph1a)
.endc
.end
