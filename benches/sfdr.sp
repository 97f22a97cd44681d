* halsh sfdr bench: coherent 15/32 MHz sine, 32 held values
.include benches/include/options.spice
.include benches/include/harness.spice
.include benches/include/channel0.spice
.include benches/include/power_up.spice
.include benches/include/reference.spice
.include benches/include/clock.spice
.include benches/include/normal_mode.spice

* 1 Vpp differential at 468.75 kHz through 2 kohm a side
vinp inp_source 0 sin({vdd/2} 0.25 468.75k 0 0 0)
vinn inn_source 0 sin({vdd/2} -0.25 468.75k 0 0 0)
rinp inp_source inp 2k
rinn inn_source inn 2k

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(clk) v(xdut.ph1a)
tran 1n 34.6u uic
rusage time tranpoints
write sfdr.raw v(inp) v(inn) v(outp) v(outn) v(clk) v(xdut.ph1a)
.endc
.end
