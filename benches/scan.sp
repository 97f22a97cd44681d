* halsh scan bench: four channels scanned, then channel 0 alone
.include benches/include/options.spice
.include benches/include/harness.spice
.include benches/include/power_up.spice
.include benches/include/reference.spice
.include benches/include/clock.spice
.include benches/include/normal_mode.spice

* channel code, one step 3 ns after each CLK rise until 24 us, then held at 0
vch1 ch1_source 0 pwl(0 0 2.003u 0 2.0035u {vdd} 4.003u {vdd} 4.0035u 0 6.003u 0 6.0035u {vdd}
+ 8.003u {vdd} 8.0035u 0 10.003u 0 10.0035u {vdd} 12.003u {vdd} 12.0035u 0 14.003u 0 14.0035u {vdd}
+ 16.003u {vdd} 16.0035u 0 18.003u 0 18.0035u {vdd} 20.003u {vdd} 20.0035u 0 22.003u 0 22.0035u {vdd}
+ 24.003u {vdd} 24.0035u 0)
vch0 ch0_source 0 pwl(0 0 1.003u 0 1.0035u {vdd} 2.003u {vdd} 2.0035u 0 3.003u 0 3.0035u {vdd}
+ 4.003u {vdd} 4.0035u 0 5.003u 0 5.0035u {vdd} 6.003u {vdd} 6.0035u 0 7.003u 0 7.0035u {vdd}
+ 8.003u {vdd} 8.0035u 0 9.003u 0 9.0035u {vdd} 10.003u {vdd} 10.0035u 0 11.003u 0 11.0035u {vdd}
+ 12.003u {vdd} 12.0035u 0 13.003u 0 13.0035u {vdd} 14.003u {vdd} 14.0035u 0 15.003u 0 15.0035u {vdd}
+ 16.003u {vdd} 16.0035u 0 17.003u 0 17.0035u {vdd} 18.003u {vdd} 18.0035u 0 19.003u 0 19.0035u {vdd}
+ 20.003u {vdd} 20.0035u 0 21.003u 0 21.0035u {vdd} 22.003u {vdd} 22.0035u 0 23.003u 0 23.0035u {vdd}
+ 24.003u {vdd} 24.0035u 0)
rch1 ch1_source ch1 1k
rch0 ch0_source ch0 1k

* Each channel's input changes 100 ns into the track two periods ahead of its own, while another
* channel is selected, and has long settled when that channel is sampled. Every input takes its
* pass 3 value at 24.96 us, just after the last read of the scan.

* channel 0: 0 V, then -0.5 V about VCM - 25 mV from 14.1 us, then -0.6 V
vinp inp_source 0 pwl(0 {vdd/2} 14.1u {vdd/2} 14.101u {vdd/2 - 0.275} 24.96u {vdd/2 - 0.275}
+ 24.961u {vdd/2 - 0.3})
vinn inn_source 0 pwl(0 {vdd/2} 14.1u {vdd/2} 14.101u {vdd/2 + 0.225} 24.96u {vdd/2 + 0.225}
+ 24.961u {vdd/2 + 0.3})

* channel 1: +0.5 V, -0.5 V from 3.1 us, +0.5 V from 7.1 us, +0.5 V about VCM + 25 mV from 11.1 us, then +0.6 V
vin1p in1p_source 0 pwl(0 {vdd/2 + 0.25} 3.1u {vdd/2 + 0.25} 3.101u {vdd/2 - 0.25} 7.1u {vdd/2 - 0.25}
+ 7.101u {vdd/2 + 0.25} 11.1u {vdd/2 + 0.25} 11.101u {vdd/2 + 0.275} 24.96u {vdd/2 + 0.275}
+ 24.961u {vdd/2 + 0.3})
vin1n in1n_source 0 pwl(0 {vdd/2 - 0.25} 3.1u {vdd/2 - 0.25} 3.101u {vdd/2 + 0.25} 7.1u {vdd/2 + 0.25}
+ 7.101u {vdd/2 - 0.25} 11.1u {vdd/2 - 0.25} 11.101u {vdd/2 - 0.225} 24.96u {vdd/2 - 0.225}
+ 24.961u {vdd/2 - 0.3})

* channel 2: -0.5 V, +0.5 V from 4.1 us, -0.5 V from 8.1 us, +0.5 V about VCM + 25 mV from 12.1 us, then +0.6 V
vin2p in2p_source 0 pwl(0 {vdd/2 - 0.25} 4.1u {vdd/2 - 0.25} 4.101u {vdd/2 + 0.25} 8.1u {vdd/2 + 0.25}
+ 8.101u {vdd/2 - 0.25} 12.1u {vdd/2 - 0.25} 12.101u {vdd/2 + 0.275} 24.96u {vdd/2 + 0.275}
+ 24.961u {vdd/2 + 0.3})
vin2n in2n_source 0 pwl(0 {vdd/2 + 0.25} 4.1u {vdd/2 + 0.25} 4.101u {vdd/2 - 0.25} 8.1u {vdd/2 - 0.25}
+ 8.101u {vdd/2 + 0.25} 12.1u {vdd/2 + 0.25} 12.101u {vdd/2 - 0.225} 24.96u {vdd/2 - 0.225}
+ 24.961u {vdd/2 - 0.3})

* channel 3: +0.5 V, -0.5 V from 5.1 us, +0.5 V from 9.1 us, +0.5 V about VCM + 25 mV from 13.1 us, then +0.6 V
vin3p in3p_source 0 pwl(0 {vdd/2 + 0.25} 5.1u {vdd/2 + 0.25} 5.101u {vdd/2 - 0.25} 9.1u {vdd/2 - 0.25}
+ 9.101u {vdd/2 + 0.25} 13.1u {vdd/2 + 0.25} 13.101u {vdd/2 + 0.275} 24.96u {vdd/2 + 0.275}
+ 24.961u {vdd/2 + 0.3})
vin3n in3n_source 0 pwl(0 {vdd/2 - 0.25} 5.1u {vdd/2 - 0.25} 5.101u {vdd/2 + 0.25} 9.1u {vdd/2 + 0.25}
+ 9.101u {vdd/2 - 0.25} 13.1u {vdd/2 - 0.25} 13.101u {vdd/2 - 0.225} 24.96u {vdd/2 - 0.225}
+ 24.961u {vdd/2 - 0.3})

* every input through 2 kohm
rinp inp_source inp 2k
rinn inn_source inn 2k
rin1p in1p_source in1p 2k
rin1n in1n_source in1n 2k
rin2p in2p_source in2p 2k
rin2n in2n_source in2n 2k
rin3p in3p_source in3p 2k
rin3n in3n_source in3n 2k

.control
set num_threads=1
save v(clk) v(xdut.ph1a) v(ch1) v(ch0) v(outp) v(outn) v(in1p) v(in1n) v(in2p) v(in2n) v(in3p) v(in3n)
+ v(in1p_source) v(in1n_source) v(in2p_source) v(in2n_source) v(in3p_source) v(in3n_source)
* steps of at most 5 ns, which move no figure by more than 1 uV against 1 ns steps
tran 1n 27.01u 0 5n uic
rusage time tranpoints
write scan.raw v(clk) v(xdut.ph1a) v(ch1) v(ch0) v(outp) v(outn) v(in1p) v(in1n) v(in2p) v(in2n)
+ v(in3p) v(in3n) v(in1p_source) v(in1n_source) v(in2p_source) v(in2n_source) v(in3p_source)
+ v(in3n_source)
.endc
.end
