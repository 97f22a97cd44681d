* halsh gain bench: held outputs for +-0.5 V DC inputs
.include benches/include/options.spice
.include benches/include/harness.spice
.include benches/include/channel0.spice
.include benches/include/power_up.spice
.include benches/include/reference.spice
.include benches/include/clock.spice
.include benches/include/normal_mode.spice

* +0.5 V until the track of the fourth period, then -0.5 V
vinp inp_source 0 pwl(0 {vdd/2 + 0.25} 3.1u {vdd/2 + 0.25} 3.101u {vdd/2 - 0.25})
vinn inn_source 0 pwl(0 {vdd/2 - 0.25} 3.1u {vdd/2 - 0.25} 3.101u {vdd/2 + 0.25})
rinp inp_source inp 2k
rinn inn_source inn 2k

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(clk) v(xdut.ph1a)
* steps of at most 5 ns, which move no figure by more than 1 uV against 1 ns steps
tran 1n 5.0u 0 5n uic
rusage time tranpoints
write gain.raw v(inp) v(inn) v(outp) v(outn) v(clk) v(xdut.ph1a)
.endc
.end
