* halsh OTA loop gain in hold

* supplies and references
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vcmi vcmi 0 {vdd/4}

* bias stand-in
* The bias block's output devices are copied here and fed from ideal 2.5 uA sources, because this
* bench also runs under the OTA's own configuration, which judges its rows on extracted netlists
* only and fails any row whose bench instantiates a block that is never drawn (halsh_bias,
* halsh_trimdac). The whole-circuit benches use the real bias block and trim DAC. Keep the two
* cascode diodes equal to XMBNC and XMBPC of the bias block.
ibn 0 vbn 2.5u
xbn vbn vbn 0 0 sg13_lv_nmos w=5u l=2u
ibp vbp 0 2.5u
xbp vbp vbp vdd vdd sg13_lv_pmos w=10u l=1u
ibnc 0 vbnc 2.5u
xbnc vbnc vbnc 0 0 sg13_lv_nmos w=0.5u l=0.7u
ibpc vbpc 0 2.5u
xbpc vbpc vbpc vdd vdd sg13_lv_pmos w=0.7u l=0.5u

* phases held in hold
vph1 ph1 0 0
vph1b ph1b 0 {vdd}
vph2 ph2 0 {vdd}
vph2b ph2b 0 0

* trim dac stand-in at mid code
itrimp vdd foldp 1u
itrimn vdd foldn 1u

* device under test
vddota vdd vdd_ota 0
x1 vdd_ota 0 inp inn outp outn foldp foldn vbp vbpc vbnc vbn vcm ph1 ph1b ph2 ph2b halsh_ota

* flip-around network in hold
cs_p sump sigp 2.52p
cs_n sumn sign 2.52p
csum_p sump 0 0.2p
csum_n sumn 0 0.2p
rhold_p sigp outp 1k
rhold_n sign outn 1k
csig_p sigp 0 0.1p
csig_n sign 0 0.1p
cl_p outp 0 2p
cl_n outn 0 2p
cl_d outp outn 2p

* loop break at the inputs
vtn inn_x sump dc 0 ac 0.5
vtp inp_x sumn dc 0 ac 0.5 180
itn 0 inn_x dc 0 ac 0
itp 0 inp_x dc 0 ac 0
vmn inn_x inn 0
vmp inp_x inp 0

* dc servo on the summing nodes
* The inductors open at AC, so the servo only sets the output level at dc.
vtarget target 0 0
bsp sp_dc 0 v = v(vcmi) + 0.5*(v(outp) - v(outn) - v(target))
bsn sn_dc 0 v = v(vcmi) - 0.5*(v(outp) - v(outn) - v(target))
lsp sump sp_dc 1e15
lsn sumn sn_dc 1e15

* dc level of the cmfb node
* It is the charge the switched capacitors settle to, opened at AC by the inductor.
bcm cm_dc 0 v = 0.5*(v(outp) + v(outn)) - v(vcm) + v(vbn)
lcm x1.cmfb cm_dc 1e15
ccmgnd x1.cmfb 0 1e-21

* starting guess for the operating point
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(sump)={vdd/4} v(sumn)={vdd/4} v(sigp)={vdd/2} v(sign)={vdd/2}
.nodeset v(foldp)=0.17 v(foldn)=0.17 v(x1.gbp)={0.3+vdd/5} v(x1.gbn)={0.3+vdd/5} v(x1.cmfb)={vdd/4}

* folding nodes, held at AC ground for the input pair's transconductance
vfgp foldp fgp 0
vfgn foldn fgn 0
cfgp fgp 0 1e-21
cfgn fgn 0 1e-21

* common-mode test current
icmp 0 outp dc 0 ac 0
icmn 0 outn dc 0 ac 0

.control
set num_threads=1

* operating point at the output common mode
op
let idd_ota = i(vddota)*1e6
let fold_v = v(foldp)
let cmfb_v = v(x1.cmfb)
let out_cm = 0.5*(v(outp) + v(outn))
echo "idd_ota_ua = $&idd_ota"
echo "fold_v = $&fold_v"
echo "cmfb_v = $&cmfb_v"

* voltage injection
ac dec 20 1 1g
let cinx = abs((i(vmn) - i(vmp))/(v(inn) - v(inp))/(2*pi*frequency))
let cin_1m = cinx[120]*1e15
echo "cin_ff = $&cin_1m"
let vxd = v(inn_x) - v(inp_x)
let vyd = v(sump) - v(sumn)
let tv = -vyd/vxd
let gain = (v(outp) - v(outn))/(v(inp) - v(inn))

* current injection
* Middlebrook double injection gives T = (Tv*Ti - 1)/(Tv + Ti + 2).
* Below about 100 Hz gate and junction leakage shape both loops, so crossings are searched from 1 kHz.
alter vtn acmag = 0
alter vtp acmag = 0
alter itn acmag = 0.5
alter itp acmag = 0.5
alter @itp[acphase] = 180
ac dec 20 1 1g
let ixd = i(vmn) - i(vmp)
let iyd = i(vtn) - i(vtp)
let ti = iyd/ixd
let tloop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag = db(tloop)
let tph = 180/pi*cph(tloop)
meas ac ugb_hold when tmag=0 from=1e3
meas ac ph_hold find tph at=ugb_hold
let pm_hold = 180 + ph_hold
let a0 = abs(ac1.gain[0])
let gain_db = db(a0)
let ugb_mhz = ugb_hold/1e6
echo "pm_hold_deg = $&pm_hold"
echo "ugb_hold_mhz = $&ugb_mhz"
echo "gain_db = $&gain_db"

* common-mode loop from the output impedance
* Grounding the cmfb node at AC opens the loop, and the ratio of the two impedances is 1 + T.
alter itn acmag = 0
alter itp acmag = 0
alter icmp acmag = 0.5
alter icmn acmag = 0.5
ac dec 20 1 1g
let zcl = 0.5*(v(outp) + v(outn))
alter ccmgnd capacitance = 1
ac dec 20 1 1g
let zol = 0.5*(v(outp) + v(outn))
let tcm = zol/ac3.zcl - 1
let tcmag = db(tcm)
let tcph = 180/pi*cph(tcm)
meas ac ugb_cm when tcmag=0 from=1e3
meas ac ph_cm find tcph at=ugb_cm
let pm_cm = 180 + ph_cm
let ugb_cm_mhz = ugb_cm/1e6
echo "pm_cm_deg = $&pm_cm"
echo "ugb_cm_mhz = $&ugb_cm_mhz"
alter ccmgnd capacitance = 1e-21
alter icmp acmag = 0
alter icmn acmag = 0

* gain at the swing ends, +-0.25 V a side
alter vtn acmag = 0.5
alter vtp acmag = 0.5
alter vtarget dc = 0.5
ac dec 5 1 10
let ahi = abs((v(outp)[0] - v(outn)[0])/(v(inp)[0] - v(inn)[0]))
let gain_hi_db = db(ahi)
echo "gain_hi_db = $&gain_hi_db"
alter vtarget dc = -0.5
ac dec 5 1 10
let alo = abs((v(outp)[0] - v(outn)[0])/(v(inp)[0] - v(inn)[0]))
let gain_lo_db = db(alo)
echo "gain_lo_db = $&gain_lo_db"

* input pair transconductance
* The folding nodes are held at AC ground, so their current is the pair's alone. The
* extracted netlist renumbers its devices, so gm1 is not read from the device.
alter vtarget dc = 0
alter cfgp capacitance = 1
alter cfgn capacitance = 1
ac lin 1 1k 1k
let gm1 = abs((i(vfgn) - i(vfgp))/(v(inp) - v(inn)))*1e6
echo "gm1_us = $&gm1"
.endc
.end
