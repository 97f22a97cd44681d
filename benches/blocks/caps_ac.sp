halsh caps capacitance per side
.param vcm={vdd/2} vcmi={vdd/4}

* P side, SIGP driven
Vsa sa 0 dc {vcm} ac 1
Vua ua 0 {vcmi}
Vga ga 0 0
XA sa ua 0 0 0 0 ga halsh_caps

* P side, SUMP driven
Vub ub 0 dc {vcmi} ac 1
Vgb gb 0 0
XB 0 ub 0 0 0 0 gb halsh_caps

* N side, SIGN driven
Vsc sc 0 dc {vcm} ac 1
Vuc uc 0 {vcmi}
Vgc gc 0 0
XC 0 0 sc uc 0 0 gc halsh_caps

* N side, SUMN driven
Vud ud 0 dc {vcmi} ac 1
Vgd gd 0 0
XD 0 0 0 ud 0 0 gd halsh_caps

* output capacitor, OUTP driven
Voe oe 0 dc {vcm} ac 1
Vne ne 0 {vcm}
Vge ge 0 0
XE 0 0 0 0 oe ne ge halsh_caps

.control
set num_threads=1
echo "running ac at 1 MHz"
ac lin 1 1meg 1meg
let w = 2*pi*1e6
let cs_p_pf = 1e12*abs(imag(i(Vua)))/w
let csig_p_pf = 1e12*abs(imag(i(Vga)))/w
let csum_p_pf = 1e12*abs(imag(i(Vgb)))/w
let cs_n_pf = 1e12*abs(imag(i(Vuc)))/w
let csig_n_pf = 1e12*abs(imag(i(Vgc)))/w
let csum_n_pf = 1e12*abs(imag(i(Vgd)))/w
let cout_pf = 1e12*abs(imag(i(Vne)))/w
let cout_gnd_pf = 1e12*abs(imag(i(Vge)))/w
let ctot_sum_p_pf = 1e12*abs(imag(i(Vub)))/w
let ctot_sum_n_pf = 1e12*abs(imag(i(Vud)))/w
let sum_mismatch_pct = 200*abs(ctot_sum_p_pf - ctot_sum_n_pf)/(ctot_sum_p_pf + ctot_sum_n_pf)
let cs_mismatch_pct = 200*abs(cs_p_pf - cs_n_pf)/(cs_p_pf + cs_n_pf)
echo "cs_p_pf = $&cs_p_pf"
echo "cs_n_pf = $&cs_n_pf"
echo "csig_p_pf = $&csig_p_pf"
echo "csig_n_pf = $&csig_n_pf"
echo "csum_p_pf = $&csum_p_pf"
echo "csum_n_pf = $&csum_n_pf"
echo "cout_pf = $&cout_pf"
echo "cout_gnd_pf = $&cout_gnd_pf"
echo "ctot_sum_p_pf = $&ctot_sum_p_pf"
echo "ctot_sum_n_pf = $&ctot_sum_n_pf"
echo "sum_mismatch_pct = $&sum_mismatch_pct"
echo "cs_mismatch_pct = $&cs_mismatch_pct"
.endc
.end
