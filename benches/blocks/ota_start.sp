* halsh OTA common-mode start-up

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

* wrong cmfb charge forced by the bench
* Off in the first run, pulsed high for 100 ns in the second.
vforce force 0 pulse(0 0 0 1n 1n 100n 10u)
.model swf sw vt={vdd/2} vh=0 ron=10 roff=1e14
sfc vdd x1.cmfb force 0 swf
sfap vdd x1.senseap force 0 swf
sfan vdd x1.sensean force 0 swf
sfbp vdd x1.sensebp force 0 swf
sfbn vdd x1.sensebn force 0 swf

.control
set num_threads=1

* all nodes from 0 V, bias and supply up at 0
* The start-up time is the end of the first hold after which every hold ends within 10 mV of VCM.
tran 0.5n 6u 0 1n uic
let ocm = 0.5*(v(outp) + v(outn))
let cmerr = abs(ocm - {vdd/2})*1e3
let k = 0
let t_ok = 0.99
while k < 6
  let tk = k*1u + 0.99u
  meas tran e_k find cmerr at=$&tk
  echo "cm_err_mv_$&k = $&e_k"
  if e_k > 10
    let t_ok = (tk + 1u)*1e6
  end
  let k = k + 1
end
meas tran cm_in when cmerr=10 cross=last from=5.497u to=5.99u
let cm_hold_settle = (cm_in - 5.497u)*1e9
echo "startup_zero_us = $&t_ok"
echo "cm_hold_settle_ns = $&cm_hold_settle"

* wrong charge on every cmfb capacitor
let vdd_v = v(vdd)[10]
alter @vforce[pulse] = [ 0 $&vdd_v 0 1n 1n 100n 10u ]
tran 0.5n 6u 0 1n uic
let ocm = 0.5*(v(outp) + v(outn))
let cmerr = abs(ocm - {vdd/2})*1e3
let k = 0
let t_ok = 0.99
while k < 6
  let tk = k*1u + 0.99u
  meas tran e_k find cmerr at=$&tk
  echo "cm_err_wrong_mv_$&k = $&e_k"
  if e_k > 10
    let t_ok = (tk + 1u)*1e6
  end
  let k = k + 1
end
meas tran cmfb_start find v(x1.cmfb) at=90n
echo "cmfb_start_v = $&cmfb_start"
echo "startup_wrong_us = $&t_ok"
.endc
.end
