* halsh OTA flip-around hold step

* supplies and references
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vcmi vcmi 0 {vdd/4}

* bias stand-in, the same as in ota_ac
ibn 0 vbn 2.5u
xbn vbn vbn 0 0 sg13_lv_nmos w=5u l=2u
ibp vbp 0 2.5u
xbp vbp vbp vdd vdd sg13_lv_pmos w=10u l=1u
ibnc 0 vbnc 2.5u
xbnc vbnc vbnc 0 0 sg13_lv_nmos w=0.5u l=0.7u
ibpc vbpc 0 2.5u
xbpc vbpc vbpc vdd vdd sg13_lv_pmos w=0.7u l=0.5u

* phases, 1 MHz
vph1 ph1 0 pulse({vdd} 0 497n 0.2n 0.2n 500n 1u)
vph1b ph1b 0 pulse(0 {vdd} 497n 0.2n 0.2n 500n 1u)
vph1a ph1a 0 pulse({vdd} 0 495n 0.2n 0.2n 502n 1u)
vph2 ph2 0 pulse(0 {vdd} 499n 0.2n 0.2n 496n 1u)
vph2b ph2b 0 pulse({vdd} 0 499n 0.2n 0.2n 496n 1u)

* input alternating between +0.5 V and -0.5 V differential
vinp inp_src 0 pulse({vdd/2+0.25} {vdd/2-0.25} 1000n 1n 1n 999n 2u)
vinn inn_src 0 pulse({vdd/2-0.25} {vdd/2+0.25} 1000n 1n 1n 999n 2u)

* trim dac stand-in at mid code
itrimp vdd foldp 1u
itrimn vdd foldn 1u

* device under test
vddota vdd vdd_ota 0
x1 vdd_ota 0 sumn sump outp outn foldp foldn vbp vbpc vbnc vbn vcm ph1 ph1b ph2 ph2b halsh_ota

* ideal switches
.model swm sw vt={vdd/2} vh=0 ron=1 roff=1e12
sinp inp_src sigp_t ph1 0 swm
rinp sigp_t sigp 100
sinn inn_src sign_t ph1 0 swm
rinn sign_t sign 100
sbp sump vcmi ph1a 0 swm
sbn sumn vcmi ph1a 0 swm
shp sigp outp_t ph2 0 swm
rhp outp_t outp 1k
shn sign outn_t ph2 0 swm
rhn outn_t outn 1k
ssh outp short_t ph1 0 swm
rsh short_t outn 1k

* sampling capacitors and loads
cs_p sump sigp 2.52p
cs_n sumn sign 2.52p
csum_p sump 0 0.2p
csum_n sumn 0 0.2p
csig_p sigp 0 0.1p
csig_n sign 0 0.1p
cl_p outp 0 2p
cl_n outn 0 2p
cl_d outp outn 2p

.control
set num_threads=1

* step response from the operating point
* Settling runs from PH1 falling to the last exit from 0.5 mV of the value 5 ns before PH2 falls.
tran 0.5n 4u 0 1n
let vod = v(outp) - v(outn)
let ocm = 0.5*(v(outp) + v(outn))
meas tran vfin2 find vod at=2.99u
meas tran vfin3 find vod at=3.99u
let err2 = abs(vod - vfin2)
let err3 = abs(vod - vfin3)
meas tran tl2 when err2=5e-4 cross=last from=2.497u to=2.99u
meas tran tl3 when err3=5e-4 cross=last from=3.497u to=3.99u
let ts2 = (tl2 - 2.497u)*1e9
let ts3 = (tl3 - 3.497u)*1e9
let settle_ns = ts2
if ts3 > ts2
  let settle_ns = ts3
end
meas tran cm_hold find ocm at=3.99u
meas tran cm_track find ocm at=3.49u
let cm_err_mv = abs(cm_hold - {vdd/2})*1e3
meas tran idd_avg avg i(vddota) from=2u to=4u
let idd_ua = idd_avg*1e6
echo "settle_ns = $&settle_ns"
echo "settle_pos_ns = $&ts2"
echo "settle_neg_ns = $&ts3"
echo "vod_hold2 = $&vfin2"
echo "vod_hold3 = $&vfin3"
echo "cm_hold_v = $&cm_hold"
echo "cm_track_v = $&cm_track"
echo "cm_err_mv = $&cm_err_mv"
echo "idd_ota_ua = $&idd_ua"
.endc
.end
