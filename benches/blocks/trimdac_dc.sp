halsh trim DAC currents
.param vdd=1.2
VDD vdd 0 {vdd}
Xbias vdd 0 vbp vbpc vbnc vbn vbt vcm vcmi halsh_bias
Xdac vdd 0 vbt t4 t3 t2 t1 t0 foldp foldn halsh_trimdac
VFP foldp 0 0.15
VFN foldn 0 0.15
VT4 t4 0 0
VT3 t3 0 0
VT2 t2 0 0
VT1 t1 0 0
VT0 t0 0 0

* copy of the OTA input pair and tail
XTAIL tail vbp vdd vdd sg13_lv_pmos w=160u l=1u ng=16
XINP dinp ginp tail vdd sg13_lv_pmos w=80u l=0.5u ng=8
XINN dinn ginn tail vdd sg13_lv_pmos w=80u l=0.5u ng=8
VDIP dinp 0 0.15
VDIN dinn 0 0.15
VGP ginp vcmi 0.5m
VGN ginn vcmi -0.5m

* core resistor replica
IRR 0 rr 1u
XRR rr 0 0 rppd w=0.5u l=44u b=0

.control
set num_threads=1
echo "trimdac_dc: code 0"
op
let vhigh = v(vdd)
set vh = "$&vhigh"
let r_kohm = v(rr)/1e-6/1e3
let itail_ua = (i(VDIP)+i(VDIN))*1e6
let diff = i(VDIN)-i(VDIP)
set rk = "$&r_kohm"
set diff = "$&diff"
echo "r_kohm = $&r_kohm"
echo "itail_ua = $&itail_ua"
let idiff0 = (i(VFP)-i(VFN))*1e9
set id0 = "$&idiff0"
echo "idiff_code0_na = $&idiff0"

* swap the input step so that the pair offset drops out
alter VGP dc = -0.5m
alter VGN dc = 0.5m
op
let gm1_us = ($diff - (i(VDIN)-i(VDIP)))/2e-3*1e6
set gm1 = "$&gm1_us"
echo "gm1_us = $&gm1_us"

* step through single bits
set code = 1
foreach bit 0 1 2 3 4
  echo "trimdac_dc: code $code"
  alter VT$bit dc = $vh
  op
  let idiff = (i(VFP)-i(VFN))*1e9
  echo "idiff_code{$code}_na = $&idiff"
  alter VT$bit dc = 0
  let next = $code*2
  set code = "$&next"
end

* full scale
alter VT0 dc = $vh
alter VT1 dc = $vh
alter VT2 dc = $vh
alter VT3 dc = $vh
alter VT4 dc = $vh
echo "trimdac_dc: code 31"
op
let idiff31 = (i(VFP)-i(VFN))*1e9
let itotal_na = (i(VFP)+i(VFN))*1e9
echo "idiff_code31_na = $&idiff31"
echo "itotal_na = $&itotal_na"

* unit against the resistor and the pair, step at beta 0.85
let iunit_na = (idiff31-$id0)/62
let iunit_r_mv = iunit_na*1e-9*$rk*1e3*1e3
let iunit_gm_mv = iunit_na*1e-9/($gm1*1e-6)*1e3
let step_mv = 2*iunit_gm_mv/0.85
echo "iunit_na = $&iunit_na"
echo "iunit_r_mv = $&iunit_r_mv"
echo "iunit_gm_mv = $&iunit_gm_mv"
echo "step_mv = $&step_mv"
.endc
.end
