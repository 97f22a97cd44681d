halsh bias operating point
.param vdd=1.2
VDD vdd 0 {vdd}
VBLK vddb vdd 0
Xbias vddb 0 vbp vbpc vbnc vbn vbt vcm vcmi halsh_bias
CLN vbn 0 3p
CLP vbp 0 3p

* sink unit with cascode
XRNS nsrc vbn 0 0 sg13_lv_nmos w=5u l=2u ng=1
XRNC dn vbnc nsrc 0 sg13_lv_nmos w=5u l=0.5u ng=1
VDN vdn dn 0
VDNS vdn 0 {vdd/2}
XRNU dnu vbn 0 0 sg13_lv_nmos w=5u l=2u ng=1
VDNU dnu 0 {vdd/2}

* source unit with cascode
XRPS psrc vbp vdd vdd sg13_lv_pmos w=10u l=1u ng=1
XRPC dp vbpc psrc vdd sg13_lv_pmos w=10u l=0.5u ng=1
VDP dp 0 {vdd/2}
XRPU dpu vbp vdd vdd sg13_lv_pmos w=10u l=1u ng=1
VDPU dpu 0 {vdd/2}

* trim unit
XRTU dtu vbt vdd vdd sg13_lv_pmos w=1u l=10u ng=1
VDTU dtu 0 0.45

.control
set num_threads=1
echo "bias_op: operating point"
op

* supply, unit currents and bias voltages
let idd_ua = -i(VBLK)*1e6
echo "idd_ua = $&idd_ua"
let isink_ua = -i(VDNU)*1e6
echo "isink_ua = $&isink_ua"
let isink_casc_ua = i(VDN)*1e6
echo "isink_casc_ua = $&isink_casc_ua"
let isource_ua = i(VDPU)*1e6
echo "isource_ua = $&isource_ua"
let isource_casc_ua = i(VDP)*1e6
echo "isource_casc_ua = $&isource_casc_ua"
let iunit_na = i(VDTU)*1e9
echo "iunit_na = $&iunit_na"
let vbn_v = v(vbn)
echo "vbn_v = $&vbn_v"
let vbnc_v = v(vbnc)
echo "vbnc_v = $&vbnc_v"
let vbp_v = v(vbp)
echo "vbp_v = $&vbp_v"
let vbpc_v = v(vbpc)
echo "vbpc_v = $&vbpc_v"
let vbt_v = v(vbt)
echo "vbt_v = $&vbt_v"
let vcm_v = v(vcm)
echo "vcm_v = $&vcm_v"
let vcmi_v = v(vcmi)
echo "vcmi_v = $&vcmi_v"

* headroom under the cascodes
let vds_sink_mv = v(nsrc)*1e3
echo "vds_sink_mv = $&vds_sink_mv"
let vsd_source_mv = (v(vdd)-v(psrc))*1e3
echo "vsd_source_mv = $&vsd_source_mv"
.endc
.end
