halsh switches device voltages
.param vcm={vdd/2} vcmi={vdd/4} gm=300u
.param low={vdd/2-0.25} high={vdd/2+0.25}

* supply
Vdd vdd 0 {vdd}

* phases through 200 ohm, eleven 50 ns tracks every 100 ns from 100 ns
* Edges follow the clock generator at tt. Track begins with PH2 falling, PH1A rises 0.7 ns and PH1
* 1.6 ns later. Hold begins with PH1A falling, PH1 falls 1.1 ns and PH2 rises 2.0 ns later. The last hold
* runs to the end.
.param edge=0.15n
Vph1 ph1s 0 pulse(0 {vdd} 101.6n {edge} {edge} 49.35n 100n 11)
Vph1b ph1bs 0 pulse({vdd} 0 101.6n {edge} {edge} 49.35n 100n 11)
Vph1a ph1as 0 pulse(0 {vdd} 100.7n {edge} {edge} 49.15n 100n 11)
Vph1ab ph1abs 0 pulse({vdd} 0 100.7n {edge} {edge} 49.15n 100n 11)
Vph2 ph2s 0 pulse({vdd} 0 100n {edge} {edge} 51.85n 100n 11)
Vph2b ph2bs 0 pulse(0 {vdd} 100n {edge} {edge} 51.85n 100n 11)
Rph1 ph1s ph1 200
Rph1b ph1bs ph1b 200
Rph1a ph1as ph1a 200
Rph1ab ph1abs ph1ab 200
Rph2 ph2s ph2 200
Rph2b ph2bs ph2b 200

* select 01 10 11, then 00 with channels 0 to 3 for two tracks each, changed before PH1 rises
Vsel1 sel1s 0 pwl(0 0 201n 0 201.2n {vdd} 401n {vdd} 401.2n 0)
Vsel0 sel0s 0 pwl(0 0 101n 0 101.2n {vdd} 201n {vdd} 201.2n 0 301n 0 301.2n {vdd} 401n {vdd} 401.2n 0)
Vch1 ch1s 0 pwl(0 0 801n 0 801.2n {vdd})
Vch0 ch0s 0 pwl(0 0 601n 0 601.2n {vdd} 801n {vdd} 801.2n 0 1001n 0 1001.2n {vdd})
Rsel1 sel1s sel1 1k
Rsel0 sel0s sel0 1k
Rch1 ch1s ch1 1k
Rch0 ch0s ch0 1k

* fine time steps over each SEL and CH edge
* The stack nodes of the decode gates dip below VSS for about 50 ps as SEL and CH settle, and the default
* steps read that peak 25 mV low. Every corner of this empty pulse is a breakpoint, after which ngspice
* takes steps of about 10 ps.
Vfine fine 0 pulse(0 0 101n 0.1n 0.1n 0.1n 100n 11)

* inputs through 2 kohm, each N side mirrors its P side about VCM
* The inputs sit at VCM for the select tracks. Each channel then tracks with its P input low and then high,
* and swaps in the hold after each. The other channels stand at the opposite end of the range in track and
* move with CH, so every input stands opposite its bottom plate in every hold. The last hold swaps the inputs
* at 1175 ns and sets them to VCM at 1425 ns.
Vs0p s0p 0 pwl(0 {vcm} 375n {vcm} 375.2n {low} 475n {low} 475.2n {high} 575n {high} 575.2n {low}
+ 601n {low} 601.2n {high} 701n {high} 701.2n {low} 801n {low} 801.2n {high} 901n {high} 901.2n {low}
+ 1001n {low} 1001.2n {high} 1101n {high} 1101.2n {low} 1425n {low} 1425.2n {vcm})
Vs1p s1p 0 pwl(0 {vcm} 375n {vcm} 375.2n {high} 501n {high} 501.2n {low} 675n {low} 675.2n {high}
+ 775n {high} 775.2n {low} 801n {low} 801.2n {high} 901n {high} 901.2n {low} 1001n {low} 1001.2n {high}
+ 1101n {high} 1101.2n {low} 1425n {low} 1425.2n {vcm})
Vs2p s2p 0 pwl(0 {vcm} 375n {vcm} 375.2n {high} 501n {high} 501.2n {low} 601n {low} 601.2n {high}
+ 701n {high} 701.2n {low} 875n {low} 875.2n {high} 975n {high} 975.2n {low} 1001n {low} 1001.2n {high}
+ 1101n {high} 1101.2n {low} 1425n {low} 1425.2n {vcm})
Vs3p s3p 0 pwl(0 {vcm} 375n {vcm} 375.2n {high} 501n {high} 501.2n {low} 601n {low} 601.2n {high}
+ 701n {high} 701.2n {low} 801n {low} 801.2n {high} 901n {high} 901.2n {low} 1075n {low} 1075.2n {high}
+ 1175n {high} 1175.2n {low} 1425n {low} 1425.2n {vcm})
Es0n s0n 0 vdd s0p 1
Es1n s1n 0 vdd s1p 1
Es2n s2n 0 vdd s2p 1
Es3n s3n 0 vdd s3p 1
Rin0p s0p in0p 2k
Rin0n s0n in0n 2k
Rin1p s1p in1p 2k
Rin1n s1n in1n 2k
Rin2p s2p in2p 2k
Rin2n s2n in2n 2k
Rin3p s3p in3p 2k
Rin3n s3n in3n 2k
Vcm vcm 0 {vcm}
Vcmi vcmi 0 {vcmi}
Vrefp refp 0 {vcm+0.2}
Vrefn refn 0 {vcm-0.2}

* block under test, each node named as its port for the device list
Xdut vdd 0 in0p in0n in1p in1n in2p in2n in3p in3n refp refn vcm vcmi sel1 sel0 ch1 ch0 ph1 ph1b ph1a ph1ab
+ ph2 ph2b sigp sign sump sumn outp outn halsh_switches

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

echo "running 1.675 us: select 01, 10 and 11, then each channel with its inputs low and high"
tran 0.1n 1675n 0 0.25n

* name every net
* The inner nets and the device list are written by switches_stress_devices.py from the schematic.
let vss = 0*v(vdd)
.include switches_stress_devices.spice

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
echo "checking $&total devices"
let count = 0
while count < total
  let i = count + 1
  set name = $names[$&i]
  let base = 4*count
  let i = base + 1
  let vd = $devices[$&i]
  let i = base + 2
  let vg = $devices[$&i]
  let i = base + 3
  let vs = $devices[$&i]
  let i = base + 4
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
let boot_mn7_vds_v = 0
foreach switch xb0p xb0n xb1p xb1n xb2p xb2n xb3p xb3n
  let boot_mn7_vds_v = max(boot_mn7_vds_v, vecmax(abs({$switch}_g - {$switch}_n1)))
end
echo "max_device_v = $&max_device_v"
echo "max_vgs_v = $&max_vgs_v"
echo "max_vds_v = $&max_vds_v"
echo "max_vgb_v = $&max_vgb_v"
echo "max_vjb_v = $&max_vjb_v"
echo "boot_mn7_vds_v = $&boot_mn7_vds_v"

* input current in hold
* Mean over 200 ns with the inputs swapped (1220 to 1420 ns) and at VCM (1475 to 1675 ns), clear of the
* edges' displacement current.
let hold_input_na = 0
foreach input 0p 0n 1p 1n 2p 2n 3p 3n
  let current = (v(s$input) - v(in$input))/2k
  meas tran swapped_$input avg current from=1220n to=1420n
  meas tran centred_$input avg current from=1475n to=1675n
  let hold_input_na = max(hold_input_na, 1e9*max(abs(swapped_$input), abs(centred_$input)))
end
echo "hold_input_na = $&hold_input_na"
.endc
.end
