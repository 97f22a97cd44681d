halsh bias start-up
.param vdd=1.2
VDD vdd 0 pwl(0 0 10u {vdd})
VBLK vddb vdd 0
Xbias vddb 0 vbp vbpc vbnc vbn vbt vcm vcmi halsh_bias
CLN vbn 0 3p
CLP vbp 0 3p

* unit replicas
XRNU dnu vbn 0 0 sg13_lv_nmos w=5u l=2u ng=1
VDNU vdd dnu 0
XRPU dpu vbp vdd vdd sg13_lv_pmos w=10u l=1u ng=1
VDPU dpu 0 0
XRTU dtu vbt vdd vdd sg13_lv_pmos w=1u l=10u ng=1
VDTU dtu 0 0

.control
set num_threads=1
echo "bias_startup: supply ramp to 20 us"
save v(vdd) v(vcm) v(vcmi) v(vbn) v(vbp) v(xbias.st) i(VDNU) i(VDPU) i(VDTU) i(VBLK)
tran 10n 20u 0 20n uic

* find the last excursion beyond 2 percent
let tramp = 10e-6
let isink = i(VDNU)
let isource = i(VDPU)
let iunit = i(VDTU)
let idd = -i(VBLK)
let last = length(time)-1
let sink_bad = abs(isink/isink[last]-1) gt 0.02
let source_bad = abs(isource/isource[last]-1) gt 0.02
let unit_bad = abs(iunit/iunit[last]-1) gt 0.02
let vcm_bad = abs(v(vcm)-v(vdd)/2) gt 0.002
let vcmi_bad = abs(v(vcmi)-v(vdd)/4) gt 0.002
let t_sink = max(vecmax(time*sink_bad)-tramp, 0)*1e6
let t_source = max(vecmax(time*source_bad)-tramp, 0)*1e6
let t_unit = max(vecmax(time*unit_bad)-tramp, 0)*1e6
let t_vcm = max(vecmax(time*vcm_bad)-tramp, 0)*1e6
let t_vcmi = max(vecmax(time*vcmi_bad)-tramp, 0)*1e6
let time_us = max(max(t_sink, t_source), t_unit)
echo "sink_settle_us = $&t_sink"
echo "source_settle_us = $&t_source"
echo "unit_settle_us = $&t_unit"
echo "vcm_settle_us = $&t_vcm"
echo "vcmi_settle_us = $&t_vcmi"
echo "time_us = $&time_us"

* start-up gate and supply at the end
let st_end = v(xbias.st)[last]
let idd_end = idd[last]*1e6
echo "startup_node_end_v = $&st_end"
echo "idd_end_ua = $&idd_end"
.endc
.end
