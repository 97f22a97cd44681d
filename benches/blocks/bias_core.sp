halsh bias core current
.param vdd=1.2

* feed the block through a current probe
VDD vdd 0 {vdd}
VBLK vddb vdd 0
Xbias vddb 0 vbp vbpc vbnc vbn vbt vcm vcmi halsh_bias

* model the resistance of XRC at the corner
* The kit's rppd adds 0.012 um to the drawn width, and each head adds 70 ohm at 27 C. The sheet
* resistance comes from the corner's library, so the current follows the resistor the core sees.
Brcore rcore 0 V = {rsh_rppd}*44/0.512*(1 + 170e-6*(temper - 27) + 0.4e-6*(temper - 27)**2)
+ + 140*(1 - 950e-6*(temper - 27))

.control
set num_threads=1
echo "bias_core: operating point"
op

* print the core current, the supply current and the outputs
let vrc_mv = (v(vddb) - v(xbias.rs))*1e3
echo "vrc_mv = $&vrc_mv"
let rcore_kohm = v(rcore)/1e3
echo "rcore_kohm = $&rcore_kohm"
let icore_ua = (v(vddb) - v(xbias.rs))/v(rcore)*1e6
echo "icore_ua = $&icore_ua"
let idd_ua = -i(VBLK)*1e6
echo "idd_ua = $&idd_ua"
let vbp_v = v(vbp)
echo "vbp_v = $&vbp_v"
let vbn_v = v(vbn)
echo "vbn_v = $&vbn_v"
let vcm_v = v(vcm)
echo "vcm_v = $&vcm_v"
let vcmi_v = v(vcmi)
echo "vcmi_v = $&vcmi_v"

* print the divider ratios against VDD/2 and VDD/4, and the larger error
let vcm_error_pct = (2*v(vcm)/v(vddb) - 1)*100
echo "vcm_error_pct = $&vcm_error_pct"
let vcmi_error_pct = (4*v(vcmi)/v(vddb) - 1)*100
echo "vcmi_error_pct = $&vcmi_error_pct"
let divider_error_pct = max(abs(vcm_error_pct), abs(vcmi_error_pct))
echo "divider_error_pct = $&divider_error_pct"
.endc
.end
