halsh switches device voltages
.param vcm={vdd/2} vcmi={vdd/4} gm=300u
.param low={vdd/2-0.25} high={vdd/2+0.25}

* supply
Vdd vdd 0 {vdd}

* phases through 200 ohm, track from 500 ns in every 1 us period
* Edges follow the clock generator at tt. Track begins with PH2 falling, PH1A rises 0.7 ns and PH1
* 1.6 ns later. Hold begins with PH1A falling, PH1 falls 1.1 ns and PH2 rises 2.0 ns later.
.param edge=0.15n
Vph1 ph1s 0 pulse(0 {vdd} 501.6n {edge} {edge} 499.35n 1000n)
Vph1b ph1bs 0 pulse({vdd} 0 501.6n {edge} {edge} 499.35n 1000n)
Vph1a ph1as 0 pulse(0 {vdd} 500.7n {edge} {edge} 499.15n 1000n)
Vph1ab ph1abs 0 pulse({vdd} 0 500.7n {edge} {edge} 499.15n 1000n)
Vph2 ph2s 0 pulse({vdd} 0 500n {edge} {edge} 501.85n 1000n)
Vph2b ph2bs 0 pulse(0 {vdd} 500n {edge} {edge} 501.85n 1000n)
Rph1 ph1s ph1 200
Rph1b ph1bs ph1b 200
Rph1a ph1as ph1a 200
Rph1ab ph1abs ph1ab 200
Rph2 ph2s ph2 200
Rph2b ph2bs ph2b 200

* select 00 00 01 10 11, changed before PH1 rises
Vsel1 sel1s 0 pwl(0 0 3501n 0 3501.2n {vdd})
Vsel0 sel0s 0 pwl(0 0 2501n 0 2501.2n {vdd} 3501n {vdd} 3501.2n 0 4501n 0 4501.2n {vdd})
Rsel1 sel1s sel1 1k
Rsel0 sel0s sel0 1k

* inputs at both ends of the range, swapped in the hold phase
Vsp srcp 0 pwl(0 {low} 1250n {low} 1251n {high} 2250n {high} 2251n {vcm})
Vsn srcn 0 pwl(0 {high} 1250n {high} 1251n {low} 2250n {low} 2251n {vcm})
Rinp srcp inp 2k
Rinn srcn inn 2k
Vcm vcm 0 {vcm}
Vcmi vcmi 0 {vcmi}
Vrefp refp 0 {vcm+0.2}
Vrefn refn 0 {vcm-0.2}

* block under test
Xdut vdd 0 inp inn refp refn vcm vcmi sel1 sel0 ph1 ph1b ph1a ph1ab ph2 ph2b sigp sign sump sumn
+ outp outn halsh_switches

* sampling capacitors, 2.52 pF a side as in the capacitor array
Xcsp sump sigp cap_cmim w=14.5u l=14.5u m=8
Xcsn sumn sign cap_cmim w=14.5u l=14.5u m=8

* OTA stand-in, INP from SUMN and INN from SUMP, 2 pF ADC load a side
Gop outp 0 sump sumn {gm}
Gon outn 0 sumn sump {gm}
Rop outp vcm 100meg
Ron outn vcm 100meg
Bcmp outp 0 i={1m*((v(outp)+v(outn))/2-v(vcm))}
Bcmn outn 0 i={1m*((v(outp)+v(outn))/2-v(vcm))}
Clp outp 0 2p
Cln outn 0 2p

* DC path for the summing nodes
* The run starts in hold, where the summing nodes float, so 1 Gohm to VCMI gives the operating point a
* solution. It discharges them by less than 1 uV over the run.
Rsp sump vcmi 1g
Rsn sumn vcmi 1g

.control
set num_threads=1

* save the ports and the inner nets of every device
save v(srcp) v(srcn)
save v(vdd) v(inp) v(inn) v(refp) v(refn) v(vcm)
save v(vcmi) v(sel1) v(sel0) v(ph1) v(ph1b) v(ph1a)
save v(ph1ab) v(ph2) v(ph2b) v(sigp) v(sign) v(sump)
save v(sumn) v(outp) v(outn)
save v(xdut.s1b) v(xdut.s0b) v(xdut.eninb) v(xdut.xdin.n1) v(xdut.xdin.n2) v(xdut.enin)
save v(xdut.encmb) v(xdut.xdcm.n1) v(xdut.xdcm.n2) v(xdut.encm) v(xdut.enrpb) v(xdut.xdrp.n1)
save v(xdut.xdrp.n2) v(xdut.enrp) v(xdut.enrnb) v(xdut.xdrn.n1) v(xdut.xdrn.n2) v(xdut.enrn)
save v(xdut.end1) v(xdut.end2) v(xdut.eninx) v(xdut.n3) v(xdut.xbsp.g) v(xdut.xbsp.x)
save v(xdut.xbsp.y) v(xdut.xbsp.p) v(xdut.xbsp.n1) v(xdut.xbsn.g) v(xdut.xbsn.x) v(xdut.xbsn.y)
save v(xdut.xbsn.p) v(xdut.xbsn.n1)

echo "running 5.5 us: input low, input high, then SEL 01, 10 and 11"
tran 0.1n 5500n 0 0.25n

* name every net
let vss = 0*v(vdd)
let s1b = v(xdut.s1b)
let s0b = v(xdut.s0b)
let eninb = v(xdut.eninb)
let xdin_n1 = v(xdut.xdin.n1)
let xdin_n2 = v(xdut.xdin.n2)
let enin = v(xdut.enin)
let encmb = v(xdut.encmb)
let xdcm_n1 = v(xdut.xdcm.n1)
let xdcm_n2 = v(xdut.xdcm.n2)
let encm = v(xdut.encm)
let enrpb = v(xdut.enrpb)
let xdrp_n1 = v(xdut.xdrp.n1)
let xdrp_n2 = v(xdut.xdrp.n2)
let enrp = v(xdut.enrp)
let enrnb = v(xdut.enrnb)
let xdrn_n1 = v(xdut.xdrn.n1)
let xdrn_n2 = v(xdut.xdrn.n2)
let enrn = v(xdut.enrn)
let end1 = v(xdut.end1)
let end2 = v(xdut.end2)
let eninx = v(xdut.eninx)
let n3 = v(xdut.n3)
let xbsp_g = v(xdut.xbsp.g)
let xbsp_x = v(xdut.xbsp.x)
let xbsp_y = v(xdut.xbsp.y)
let xbsp_p = v(xdut.xbsp.p)
let xbsp_n1 = v(xdut.xbsp.n1)
let xbsn_g = v(xdut.xbsn.g)
let xbsn_x = v(xdut.xbsn.x)
let xbsn_y = v(xdut.xbsn.y)
let xbsn_p = v(xdut.xbsn.p)
let xbsn_n1 = v(xdut.xbsn.n1)

* devices as name, drain, gate, source, bulk
set devices = ( )
* select inverters
set devices = ( $devices xmsn1 s1b sel1 vss vss )
set devices = ( $devices xmsp1 s1b sel1 vdd vdd )
set devices = ( $devices xmsn0 s0b sel0 vss vss )
set devices = ( $devices xmsp0 s0b sel0 vdd vdd )

* decode gates
set devices = ( $devices xdin.xmn1 eninb ph1 xdin_n1 vss )
set devices = ( $devices xdin.xmn2 xdin_n1 s1b xdin_n2 vss )
set devices = ( $devices xdin.xmn3 xdin_n2 s0b vss vss )
set devices = ( $devices xdin.xmp1 eninb ph1 vdd vdd )
set devices = ( $devices xdin.xmp2 eninb s1b vdd vdd )
set devices = ( $devices xdin.xmp3 eninb s0b vdd vdd )
set devices = ( $devices xdin.xmn4 enin eninb vss vss )
set devices = ( $devices xdin.xmp4 enin eninb vdd vdd )
set devices = ( $devices xdcm.xmn1 encmb ph1 xdcm_n1 vss )
set devices = ( $devices xdcm.xmn2 xdcm_n1 s1b xdcm_n2 vss )
set devices = ( $devices xdcm.xmn3 xdcm_n2 sel0 vss vss )
set devices = ( $devices xdcm.xmp1 encmb ph1 vdd vdd )
set devices = ( $devices xdcm.xmp2 encmb s1b vdd vdd )
set devices = ( $devices xdcm.xmp3 encmb sel0 vdd vdd )
set devices = ( $devices xdcm.xmn4 encm encmb vss vss )
set devices = ( $devices xdcm.xmp4 encm encmb vdd vdd )
set devices = ( $devices xdrp.xmn1 enrpb ph1 xdrp_n1 vss )
set devices = ( $devices xdrp.xmn2 xdrp_n1 sel1 xdrp_n2 vss )
set devices = ( $devices xdrp.xmn3 xdrp_n2 s0b vss vss )
set devices = ( $devices xdrp.xmp1 enrpb ph1 vdd vdd )
set devices = ( $devices xdrp.xmp2 enrpb sel1 vdd vdd )
set devices = ( $devices xdrp.xmp3 enrpb s0b vdd vdd )
set devices = ( $devices xdrp.xmn4 enrp enrpb vss vss )
set devices = ( $devices xdrp.xmp4 enrp enrpb vdd vdd )
set devices = ( $devices xdrn.xmn1 enrnb ph1 xdrn_n1 vss )
set devices = ( $devices xdrn.xmn2 xdrn_n1 sel1 xdrn_n2 vss )
set devices = ( $devices xdrn.xmn3 xdrn_n2 sel0 vss vss )
set devices = ( $devices xdrn.xmp1 enrnb ph1 vdd vdd )
set devices = ( $devices xdrn.xmp2 enrnb sel1 vdd vdd )
set devices = ( $devices xdrn.xmp3 enrnb sel0 vdd vdd )
set devices = ( $devices xdrn.xmn4 enrn enrnb vss vss )
set devices = ( $devices xdrn.xmp4 enrn enrnb vdd vdd )

* plate release
set devices = ( $devices xmen1 end1 enin vss vss )
set devices = ( $devices xmep1 end1 enin vdd vdd )
set devices = ( $devices xmen2 end2 end1 vss vss )
set devices = ( $devices xmep2 end2 end1 vdd vdd )
set devices = ( $devices xmen3 eninx enin n3 vss )
set devices = ( $devices xmen4 n3 end2 vss vss )
set devices = ( $devices xmep3 eninx enin vdd vdd )
set devices = ( $devices xmep4 eninx end2 vdd vdd )

* bootstrapped switches
set devices = ( $devices xbsp.xms sigp xbsp_g inp xbsp_x )
set devices = ( $devices xbsp.xmn1 xbsp_x eninx vss vss )
set devices = ( $devices xbsp.xmp2 xbsp_y xbsp_g vdd xbsp_y )
set devices = ( $devices xbsp.xmn3 xbsp_x xbsp_g inp xbsp_x )
set devices = ( $devices xbsp.xmp4 xbsp_g xbsp_p xbsp_y xbsp_y )
set devices = ( $devices xbsp.xmp5 xbsp_p enin vdd vdd )
set devices = ( $devices xbsp.xmn8 xbsp_p xbsp_g xbsp_x xbsp_x )
set devices = ( $devices xbsp.xmn9 xbsp_p enin xbsp_x vss )
set devices = ( $devices xbsp.xmn7 xbsp_g vdd xbsp_n1 xbsp_n1 )
set devices = ( $devices xbsp.xmn10 xbsp_n1 eninb vss vss )
set devices = ( $devices xbsp.xmp11 xbsp_n1 eninb vdd vdd )
set devices = ( $devices xbsn.xms sign xbsn_g inn xbsn_x )
set devices = ( $devices xbsn.xmn1 xbsn_x eninx vss vss )
set devices = ( $devices xbsn.xmp2 xbsn_y xbsn_g vdd xbsn_y )
set devices = ( $devices xbsn.xmn3 xbsn_x xbsn_g inn xbsn_x )
set devices = ( $devices xbsn.xmp4 xbsn_g xbsn_p xbsn_y xbsn_y )
set devices = ( $devices xbsn.xmp5 xbsn_p enin vdd vdd )
set devices = ( $devices xbsn.xmn8 xbsn_p xbsn_g xbsn_x xbsn_x )
set devices = ( $devices xbsn.xmn9 xbsn_p enin xbsn_x vss )
set devices = ( $devices xbsn.xmn7 xbsn_g vdd xbsn_n1 xbsn_n1 )
set devices = ( $devices xbsn.xmn10 xbsn_n1 eninb vss vss )
set devices = ( $devices xbsn.xmp11 xbsn_n1 eninb vdd vdd )

* test mux
set devices = ( $devices xtcp.xmn sigp encm vcm vss )
set devices = ( $devices xtcp.xmp sigp encmb vcm vdd )
set devices = ( $devices xtcn.xmn sign encm vcm vss )
set devices = ( $devices xtcn.xmp sign encmb vcm vdd )
set devices = ( $devices xtpp.xmn sigp enrp refp vss )
set devices = ( $devices xtpp.xmp sigp enrpb refp vdd )
set devices = ( $devices xtpn.xmn sign enrp refn vss )
set devices = ( $devices xtpn.xmp sign enrpb refn vdd )
set devices = ( $devices xtnp.xmn sigp enrn refn vss )
set devices = ( $devices xtnp.xmp sigp enrnb refn vdd )
set devices = ( $devices xtnn.xmn sign enrn refp vss )
set devices = ( $devices xtnn.xmp sign enrnb refp vdd )

* bottom-plate, hold and short switches
set devices = ( $devices xmbp sump ph1a vcmi vss )
set devices = ( $devices xmbn sumn ph1a vcmi vss )
set devices = ( $devices xmdp sump ph1ab sump vss )
set devices = ( $devices xmdn sumn ph1ab sumn vss )
set devices = ( $devices xmhnp sigp ph2 outp vss )
set devices = ( $devices xmhpp sigp ph2b outp vdd )
set devices = ( $devices xmhnn sign ph2 outn vss )
set devices = ( $devices xmhpn sign ph2b outn vdd )
set devices = ( $devices xmons outp ph1 outn vss )
set devices = ( $devices xmops outp ph1b outn vdd )

* largest voltage over every terminal pair, overall and by kind
* Kinds: gate to drain or source, drain to source, gate to bulk, drain or source to bulk.
set pairs = ( d-g d-s d-b g-s g-b s-b )
let kind = vector(6)
let kind[0] = 1
let kind[1] = 2
let kind[2] = 4
let kind[3] = 1
let kind[4] = 3
let kind[5] = 4
let worst = 0*vector(5)
foreach slot 0 1 2 3 4
  set name_$slot = none
  set pair_$slot = none
end
let total = 88
let count = 0
while count < total
  let base = 5*count
  let i = base + 1
  set name = $devices[$&i]
  let i = base + 2
  let vd = $devices[$&i]
  let i = base + 3
  let vg = $devices[$&i]
  let i = base + 4
  let vs = $devices[$&i]
  let i = base + 5
  let vb = $devices[$&i]
  let across = vector(6)
  let across[0] = vecmax(abs(vd - vg))
  let across[1] = vecmax(abs(vd - vs))
  let across[2] = vecmax(abs(vd - vb))
  let across[3] = vecmax(abs(vg - vs))
  let across[4] = vecmax(abs(vg - vb))
  let across[5] = vecmax(abs(vs - vb))
  let k = 0
  while k < 6
    let j = k + 1
    let c = kind[k]
    foreach slot 0 $&c
      if across[k] > worst[$slot]
        let worst[$slot] = across[k]
        set name_$slot = $name
        set pair_$slot = $pairs[$&j]
      end
    end
    let k = k + 1
  end
  let count = count + 1
end

* report the worst pair of each kind
let max_device_v = worst[0]
let max_vgs_v = worst[1]
let max_vds_v = worst[2]
let max_vgb_v = worst[3]
let max_vjb_v = worst[4]
echo "worst pair is $name_0 $pair_0 at $&max_device_v V"
echo "worst gate pair is $name_1 $pair_1 at $&max_vgs_v V"
echo "worst channel pair is $name_2 $pair_2 at $&max_vds_v V"
echo "worst gate-bulk pair is $name_3 $pair_3 at $&max_vgb_v V"
echo "worst junction pair is $name_4 $pair_4 at $&max_vjb_v V"
let boot_mn7_vds_v = max(vecmax(abs(xbsp_g - xbsp_n1)), vecmax(abs(xbsn_g - xbsn_n1)))
echo "max_device_v = $&max_device_v"
echo "max_vgs_v = $&max_vgs_v"
echo "max_vds_v = $&max_vds_v"
echo "max_vgb_v = $&max_vgb_v"
echo "max_vjb_v = $&max_vjb_v"
echo "boot_mn7_vds_v = $&boot_mn7_vds_v"

* input current in hold
* Mean over the last 200 ns of the holds with the inputs swapped (1.3 to 1.5 us) and at VCM (2.3 to 2.5 us),
* clear of the edges' displacement current.
let iinp = (v(srcp) - v(inp))/2k
let iinn = (v(srcn) - v(inn))/2k
meas tran ip1 avg iinp from=1300n to=1500n
meas tran in1 avg iinn from=1300n to=1500n
meas tran ip2 avg iinp from=2300n to=2500n
meas tran in2 avg iinn from=2300n to=2500n
let hold_input_na = 1e9*max(max(abs(ip1), abs(in1)), max(abs(ip2), abs(in2)))
echo "hold_input_na = $&hold_input_na"
.endc
.end
