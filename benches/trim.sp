* halsh trim bench: shorted input held at codes 0 1 2 4 8 16 31
.include benches/include/options.spice
.include benches/include/harness.spice
.include benches/include/channel0.spice
.include benches/include/power_up.spice
.include benches/include/reference.spice
.include benches/include/clock.spice

* shorted input (SEL = 01), input pins at mid-supply
vsel1 sel1_source 0 0
vsel0 sel0_source 0 {vdd}
rsel1 sel1_source sel1 1k
rsel0 sel0_source sel0 1k
vinp inp_source 0 {vdd/2}
vinn inn_source 0 {vdd/2}
rinp inp_source inp 2k
rinn inn_source inn 2k

* code of each held sample, set 50 ns into its track
* periods 0 to 2 code 0, then 1, 2, 4, 8, 16 and 31
vtrim0 trim0_source 0 pwl(0 0 3.05u 0 3.051u {vdd} 4.05u {vdd} 4.051u 0 8.05u 0 8.051u {vdd})
vtrim1 trim1_source 0 pwl(0 0 4.05u 0 4.051u {vdd} 5.05u {vdd} 5.051u 0 8.05u 0 8.051u {vdd})
vtrim2 trim2_source 0 pwl(0 0 5.05u 0 5.051u {vdd} 6.05u {vdd} 6.051u 0 8.05u 0 8.051u {vdd})
vtrim3 trim3_source 0 pwl(0 0 6.05u 0 6.051u {vdd} 7.05u {vdd} 7.051u 0 8.05u 0 8.051u {vdd})
vtrim4 trim4_source 0 pwl(0 0 7.05u 0 7.051u {vdd})
rtrim4 trim4_source trim4 1k
rtrim3 trim3_source trim3 1k
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(clk) v(xdut.ph1a)
* steps of at most 5 ns, which move no figure by more than 1 uV against 1 ns steps
tran 1n 9.0u 0 5n uic
rusage time tranpoints
write trim.raw v(inp) v(inn) v(outp) v(outn) v(clk) v(xdut.ph1a)
.endc
.end
