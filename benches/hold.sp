* halsh hold bench: 1 Vpp differential sine, 62.5 kHz
.include benches/include/options.spice
.include benches/include/harness.spice
.include benches/include/channel0.spice
.include benches/include/power_up.spice
.include benches/include/reference.spice
.include benches/include/clock.spice
.include benches/include/normal_mode.spice

* input through 2 kohm a side
vinp inp_source 0 sin({vdd/2} 0.25 62.5k 0 0 0)
vinn inn_source 0 sin({vdd/2} -0.25 62.5k 0 0 0)
rinp inp_source inp 2k
rinn inn_source inn 2k

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(clk) v(xdut.ph1a) i(vsupply)
* steps of at most 5 ns, which move no figure by more than 1 uV against 1 ns steps
tran 1n 10.6u 0 5n uic
rusage time tranpoints
write hold.raw v(inp) v(inn) v(outp) v(outn) v(clk) v(xdut.ph1a) i(vsupply)
.endc
.end
