halsh switches on-resistance
.param vcm={vdd/2} vcmi={vdd/4} dv=5m

* channels 1 to 3 idle at mid-supply through 2 kohm, CH = 00 in every instance
.subckt idle in1p in1n in2p in2n in3p in3n mid
R1p in1p mid 2k
R1n in1n mid 2k
R2p in2p mid 2k
R2n in2n mid 2k
R3p in3p mid 2k
R3n in3n mid 2k
.ends idle

* bootstrapped input, ramp through VCM +- 0.3 V
Vdd vdd 0 {vdd}
Vph1 ph1 0 pwl(0 0 300n 0 301n {vdd})
Vph1b ph1b 0 pwl(0 {vdd} 300n {vdd} 301n 0)
Vramp ramp 0 pwl(0 {vcm-0.32} 400n {vcm-0.32} 1400n {vcm+0.32})
Einp inp 0 ramp 0 1
Einn inn 0 vdd ramp 1
Esp sp0 inp 0 0 0
Vsp sigp sp0 {dv}
Esn sn0 inn 0 0 0
Vsn sign sn0 {dv}
Vcm1 vcm1 0 {vcm}
Vcmi1 vcmi1 0 {vcmi}
X1 vdd 0 inp inn x1_1p x1_1n x1_2p x1_2n x1_3p x1_3n vcm1 vcm1 vcm1 vcmi1 0 0 0 0
+ ph1 ph1b 0 vdd 0 vdd sigp sign vcmi1 vcmi1 vcm1 vcm1 halsh_switches
X1idle x1_1p x1_1n x1_2p x1_2n x1_3p x1_3n vcm1 idle

* DC sweep variable u from -1 to 1
Vu u 0 0

* hold switch, VCM +- 0.25 V
Eh h 0 vol='vcm+0.25*v(u)'
Eh1 h1 h 0 0 0
Vh sigh h1 {dv}
X2 vdd 0 vcm1 vcm1 x2_1p x2_1n x2_2p x2_2n x2_3p x2_3n vcm1 vcm1 vcm1 vcmi1 0 0 0 0
+ 0 vdd 0 vdd vdd 0 sigh sigh vcmi1 vcmi1 h h halsh_switches
X2idle x2_1p x2_1n x2_2p x2_2n x2_3p x2_3n vcm1 idle

* output short at VCM
Vo outs1 0 {vcm}
Vos outs2 outs1 {dv}
X3 vdd 0 vcm1 vcm1 x3_1p x3_1n x3_2p x3_2n x3_3p x3_3n vcm1 vcm1 vcm1 vcmi1 0 vdd 0 0
+ vdd 0 0 vdd 0 vdd vcm1 vcm1 vcmi1 vcmi1 outs2 outs1 halsh_switches
X3idle x3_1p x3_1n x3_2p x3_2n x3_3p x3_3n vcm1 idle

* test mux, VCM +- 0.2 V, one instance per SEL code
Em m 0 vol='vcm+0.2*v(u)'
Em1 m1 m 0 0 0
Vm01 sig01 m1 {dv}
X4 vdd 0 vcm1 vcm1 x4_1p x4_1n x4_2p x4_2n x4_3p x4_3n vcm1 vcm1 m vcmi1 0 vdd 0 0
+ vdd 0 0 vdd 0 vdd sig01 sig01n vcmi1 vcmi1 vcm1 vcm1 halsh_switches
X4idle x4_1p x4_1n x4_2p x4_2n x4_3p x4_3n vcm1 idle
Vm10 sig10 m1 {dv}
X5 vdd 0 vcm1 vcm1 x5_1p x5_1n x5_2p x5_2n x5_3p x5_3n m vcm1 vcm1 vcmi1 vdd 0 0 0
+ vdd 0 0 vdd 0 vdd sig10 sig10n vcmi1 vcmi1 vcm1 vcm1 halsh_switches
X5idle x5_1p x5_1n x5_2p x5_2n x5_3p x5_3n vcm1 idle
Vm11 sig11 m1 {dv}
X6 vdd 0 vcm1 vcm1 x6_1p x6_1n x6_2p x6_2n x6_3p x6_3n vcm1 m vcm1 vcmi1 vdd vdd 0 0
+ vdd 0 0 vdd 0 vdd sig11 sig11n vcmi1 vcmi1 vcm1 vcm1 halsh_switches
X6idle x6_1p x6_1n x6_2p x6_2n x6_3p x6_3n vcm1 idle
Rm01 sig01n vcm1 1meg
Rm10 sig10n vcm1 1meg
Rm11 sig11n vcm1 1meg

* bottom-plate switch at VCMI
Vbp sumb vcmi1 {dv}
X7 vdd 0 vcm1 vcm1 x7_1p x7_1n x7_2p x7_2n x7_3p x7_3n vcm1 vcm1 vcm1 vcmi1 0 0 0 0
+ 0 vdd vdd 0 0 vdd vcm1 vcm1 sumb vcmi1 vcm1 vcm1 halsh_switches
X7idle x7_1p x7_1n x7_2p x7_2n x7_3p x7_3n vcm1 idle

.control
set num_threads=1
let dv = 5m

echo "running DC sweeps"
dc Vu -1 1 0.25
let rh = -dv/i(Vh)
let ro = -dv/i(Vos)
let r01 = -dv/i(Vm01)
let r10 = -dv/i(Vm10)
let r11 = -dv/i(Vm11)
let rb = -dv/i(Vbp)
print v(h) rh v(m) r01 r10 r11
let hold_max_ohm = vecmax(rh)
let hold_min_ohm = vecmin(rh)
let short_vcm_ohm = ro[4]
let mux_cm_max_ohm = vecmax(r01)
let mux_refp_max_ohm = vecmax(r10)
let mux_refn_max_ohm = vecmax(r11)
let bottom_plate_ohm = rb[4]
echo "hold_max_ohm = $&hold_max_ohm"
echo "hold_min_ohm = $&hold_min_ohm"
echo "short_vcm_ohm = $&short_vcm_ohm"
echo "mux_cm_max_ohm = $&mux_cm_max_ohm"
echo "mux_refp_max_ohm = $&mux_refp_max_ohm"
echo "mux_refn_max_ohm = $&mux_refn_max_ohm"
echo "bottom_plate_ohm = $&bottom_plate_ohm"

echo "running bootstrap transient"
tran 1n 1400n
let win = (time ge 431.25n) & (time le 1368.75n)
let rbp = -dv/i(Vsp)
let rbn = -dv/i(Vsn)
let vgs = v(x1.xb0p.g) - v(inp)
let boot_p_max_ohm = vecmax(rbp*win)
let boot_p_min_ohm = vecmin(rbp*win + 1e6*(1-win))
let boot_n_max_ohm = vecmax(rbn*win)
let boot_n_min_ohm = vecmin(rbn*win + 1e6*(1-win))
let boot_vgs_min = vecmin(vgs*win + 10*(1-win))
let boot_vgs_max = vecmax(vgs*win)
let boot_spread_pct = 100*(boot_p_max_ohm/boot_p_min_ohm - 1)
echo "boot_p_max_ohm = $&boot_p_max_ohm"
echo "boot_p_min_ohm = $&boot_p_min_ohm"
echo "boot_n_max_ohm = $&boot_n_max_ohm"
echo "boot_n_min_ohm = $&boot_n_min_ohm"
echo "boot_spread_pct = $&boot_spread_pct"
echo "boot_vgs_min = $&boot_vgs_min"
echo "boot_vgs_max = $&boot_vgs_max"
.endc
.end
