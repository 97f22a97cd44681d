halsh bias start-up on a slow supply ramp
.param vdd=1.2
VDD vdd 0 pwl(0 0 1m {vdd})
VBLK vddb vdd 0
Xbias vddb 0 vbp vbpc vbnc vbn vbt vcm vcmi halsh_bias
CLN vbn 0 3p
CLP vbp 0 3p

* unit replicas
XRNU dnu vbn 0 0 sg13_lv_nmos w=5u l=2u ng=1
VDNU vdd dnu 0
XRPU dpu vbp vdd vdd sg13_lv_pmos w=10u l=1u ng=1
VDPU dpu 0 0

.control
set num_threads=1
echo "bias_ramp: 1 ms supply ramp, run to 1.2 ms"
save v(vdd) v(xbias.st) i(VDNU) i(VDPU)
tran 200n 1.2m 0 1u uic

* take the last excursion beyond 2 percent of the final currents
let tramp = 1e-3
let last = length(time)-1
let isink = i(VDNU)
let isource = i(VDPU)
let bad = (abs(isink/isink[last]-1) gt 0.02) | (abs(isource/isource[last]-1) gt 0.02)
let settle_ms = vecmax(time*bad)*1e3
let after_ramp_us = max(vecmax(time*bad)-tramp, 0)*1e6
let vdd_at_settle = vecmax(v(vdd)*bad)
let sink_final_ua = isink[last]*1e6
let source_final_ua = isource[last]*1e6
let started = isink gt 0.5*isink[last]
let start_vdd = vecmin(v(vdd)*started + 10*(1-started))
echo "settle_ms = $&settle_ms"
echo "time_us = $&after_ramp_us"
echo "vdd_at_settle_v = $&vdd_at_settle"
echo "sink_final_ua = $&sink_final_ua"
echo "source_final_ua = $&source_final_ua"
echo "half_current_vdd_v = $&start_vdd"
.endc
.end
