halsh switches tracking and select decode
.param vcm={vdd/2} vcmi={vdd/4} fin=62.5k gm=300u

* supply, clock and select
Vdd vdd 0 {vdd}
Vclk clks 0 pulse(0 {vdd} 0 1n 1n 499n 1000n)
Rclk clks clk 50
Vsel1 sel1 0 pwl(0 0 4001n 0 4001.2n {vdd} 6001n {vdd} 6001.2n 0)
Vsel0 sel0 0 pwl(0 0 3001n 0 3001.2n {vdd} 4001n {vdd} 4001.2n 0 5001n 0 5001.2n {vdd} 6001n {vdd} 6001.2n 0)

* input through 2 kohm, references and common mode
Vsp srcp 0 sin({vcm} 0.25 {fin} 0 0 30)
Vsn srcn 0 sin({vcm} -0.25 {fin} 0 0 30)
Rinp srcp inp 2k
Rinn srcn inn 2k
Vcm vcm 0 {vcm}
Vcmi vcmi 0 {vcmi}
Vrefp refp 0 {vcm+0.2}
Vrefn refn 0 {vcm-0.2}

* channels 1 to 3 idle at mid-supply through 2 kohm, CH = 00
Rin1p in1p vcm 2k
Rin1n in1n vcm 2k
Rin2p in2p vcm 2k
Rin2n in2n vcm 2k
Rin3p in3p vcm 2k
Rin3n in3n vcm 2k

* blocks under test
X1 vdd 0 clk ph1 ph1b ph1a ph1ab ph2 ph2b halsh_clkgen
X2 vdd 0 inp inn in1p in1n in2p in2n in3p in3n refp refn vcm vcmi sel1 sel0 0 0
+ ph1 ph1b ph1a ph1ab ph2 ph2b sigp sign sump sumn outp outn halsh_switches
X3 sigp sump sign sumn outp outn 0 halsh_caps
XLP1 ph1 0 cparasitic c=100f
XLP1B ph1b 0 cparasitic c=100f
XLP2 ph2 0 cparasitic c=100f
XLP2B ph2b 0 cparasitic c=100f

* OTA stand-in, OTA inputs INP from SUMN and INN from SUMP, 2 pF ADC load
Gop outp 0 sump sumn {gm}
Gon outn 0 sumn sump {gm}
Rop outp vcm 100meg
Ron outn vcm 100meg
Bcmp outp 0 i={1m*((v(outp)+v(outn))/2-v(vcm))}
Bcmn outn 0 i={1m*((v(outp)+v(outn))/2-v(vcm))}
Clp outp 0 2p
Cln outn 0 2p

* DC paths for the summing nodes
* Only the capacitors hold SUMP and SUMN while PH1A is low, which leaves the operating point singular now
* that the well of MS no longer leaks onto them. The nodes stay near VCMI, so 1 Gohm carries almost nothing.
Rsp sump vcmi 1g
Rsn sumn vcmi 1g

.control
set num_threads=1
* SIG read 0.5 ns ahead of PH1A, clear of the bottom-plate injection
echo "running 7 clock periods, SEL 00 00 00 01 10 11 00"
tran 0.1n 7000n 0 2n
let half = 0.5*v(vdd)[0]
let dsig = v(sigp) - v(sign)
let dsrc = v(srcp) - v(srcn)
let dout = v(outp) - v(outn)
let vc = 0.5*v(vdd)[0]
let k = 1
let worst_input = 0
let worst_lag = 0
let worst_drift = 0
while k <= 7
  meas tran ts when v(ph1a)=$&half fall=$&k
  let th = ts + 450n
  let tq = ts - 0.5n
  meas tran vs find dsig at=$&tq
  meas tran vsrc find dsrc at=$&tq
  meas tran vo find dout at=$&th
  let ta = ts + 90n
  let tb = ts + 490n
  meas tran voa find dout at=$&ta
  meas tran vob find dout at=$&tb
  if abs(vob - voa) > worst_drift
    let worst_drift = abs(vob - voa)
  end
  let slope = 0.5*2*pi*62.5e3*cos(2*pi*62.5e3*tq + pi/6)
  meas tran sp find v(sigp) at=$&tq
  meas tran sn find v(sign) at=$&tq
  let track_mv = 1000*(vs - vsrc)
  let hold_mv = 1000*(vo - vs)
  echo "sample $&k: sig = $&vs, source = $&vsrc, held = $&vo, track error mV = $&track_mv, hold error mV = $&hold_mv"
  if k = 4
    let sel01_sigp_mv = 1000*abs(sp - vc)
    let sel01_sign_mv = 1000*abs(sn - vc)
    let sel01_held_mv = 1000*abs(vo)
  end
  if k = 5
    let sel10_err_mv = 1000*abs(vs - 0.4)
    let sel10_held_mv = 1000*abs(vo - 0.4)
  end
  if k = 6
    let sel11_err_mv = 1000*abs(vs + 0.4)
    let sel11_held_mv = 1000*abs(vo + 0.4)
  end
  if k < 4
    if abs(vs - vsrc) > worst_input
      let worst_input = abs(vs - vsrc)
      let worst_lag = (vsrc - vs)/slope
    end
  end
  if k = 7
    let sel00_return_mv = 1000*abs(vs - vsrc)
  end
  let k = k + 1
end
let track_err_mv = 1000*worst_input
let track_lag_ns = worst_lag/1n

* bootstrap device stress, P side, after the first period
let g = v(x2.xb0p.g)
let y = v(x2.xb0p.y)
let x = v(x2.xb0p.x)
let p = v(x2.xb0p.p)
let n1 = v(x2.xb0p.n1)
let en = v(x2.en0)
let enb = v(x2.en0b)
let enx = v(x2.en0x)
let vd = v(vdd)
let win = time gt 1u

* gate to source and gate to drain
let oxide = 0
let oxide = oxide + (vecmax(win*abs(g-v(inp))) - oxide)*(vecmax(win*abs(g-v(inp))) gt oxide)
let oxide = oxide + (vecmax(win*abs(g-v(sigp))) - oxide)*(vecmax(win*abs(g-v(sigp))) gt oxide)
let oxide = oxide + (vecmax(win*abs(enx-x)) - oxide)*(vecmax(win*abs(enx-x)) gt oxide)
let oxide = oxide + (vecmax(win*abs(g-y)) - oxide)*(vecmax(win*abs(g-y)) gt oxide)
let oxide = oxide + (vecmax(win*abs(g-vd)) - oxide)*(vecmax(win*abs(g-vd)) gt oxide)
let oxide = oxide + (vecmax(win*abs(g-x)) - oxide)*(vecmax(win*abs(g-x)) gt oxide)
let oxide = oxide + (vecmax(win*abs(p-g)) - oxide)*(vecmax(win*abs(p-g)) gt oxide)
let oxide = oxide + (vecmax(win*abs(p-y)) - oxide)*(vecmax(win*abs(p-y)) gt oxide)
let oxide = oxide + (vecmax(win*abs(en-p)) - oxide)*(vecmax(win*abs(en-p)) gt oxide)
let oxide = oxide + (vecmax(win*abs(en-x)) - oxide)*(vecmax(win*abs(en-x)) gt oxide)
let oxide = oxide + (vecmax(win*abs(vd-g)) - oxide)*(vecmax(win*abs(vd-g)) gt oxide)
let oxide = oxide + (vecmax(win*abs(vd-n1)) - oxide)*(vecmax(win*abs(vd-n1)) gt oxide)
let oxide = oxide + (vecmax(win*abs(enb-n1)) - oxide)*(vecmax(win*abs(enb-n1)) gt oxide)

* drain to source and across the boost capacitor
let channel = 0
let channel = channel + (vecmax(win*abs(v(sigp)-v(inp))) - channel)*(vecmax(win*abs(v(sigp)-v(inp))) gt channel)
let channel = channel + (vecmax(win*abs(x)) - channel)*(vecmax(win*abs(x)) gt channel)
let channel = channel + (vecmax(win*abs(y-vd)) - channel)*(vecmax(win*abs(y-vd)) gt channel)
let channel = channel + (vecmax(win*abs(x-v(inp))) - channel)*(vecmax(win*abs(x-v(inp))) gt channel)
let channel = channel + (vecmax(win*abs(g-y)) - channel)*(vecmax(win*abs(g-y)) gt channel)
let channel = channel + (vecmax(win*abs(p-vd)) - channel)*(vecmax(win*abs(p-vd)) gt channel)
let channel = channel + (vecmax(win*abs(p-x)) - channel)*(vecmax(win*abs(p-x)) gt channel)
let channel = channel + (vecmax(win*abs(g-n1)) - channel)*(vecmax(win*abs(g-n1)) gt channel)
let channel = channel + (vecmax(win*abs(n1)) - channel)*(vecmax(win*abs(n1)) gt channel)
let channel = channel + (vecmax(win*abs(y-x)) - channel)*(vecmax(win*abs(y-x)) gt channel)

let boot_oxide_over_vdd_mv = 1000*(oxide - v(vdd)[0])
let boot_vds_over_vdd_mv = 1000*(channel - v(vdd)[0])
let boot_gate_max = vecmax(win*g)
let boot_well_fwd_mv = 1000*vecmax(win*(g - y))
let boot_plate_min_mv = 1000*vecmin(win*x)
echo "boot_oxide_over_vdd_mv = $&boot_oxide_over_vdd_mv"
echo "boot_vds_over_vdd_mv = $&boot_vds_over_vdd_mv"
echo "boot_gate_max = $&boot_gate_max"
echo "boot_well_fwd_mv = $&boot_well_fwd_mv"
echo "boot_plate_min_mv = $&boot_plate_min_mv"
let hold_drift_uv = 1e6*worst_drift

* input current in hold
* Mean over the last 300 ns of each hold, clear of the edges' displacement current.
let iinp = (v(srcp) - v(inp))/2k
let iinn = (v(srcn) - v(inn))/2k
let hold_input_na = 0
let k = 1
while k < 7
  let t1 = k*1u - 310n
  let t2 = k*1u - 10n
  meas tran ip avg iinp from=$&t1 to=$&t2
  meas tran in avg iinn from=$&t1 to=$&t2
  let hold_input_na = max(hold_input_na, 1e9*max(abs(ip), abs(in)))
  let k = k + 1
end
* N1 of both bootstrapped switches
let n1n = v(x2.xb0n.n1)
let boot_n1_max = max(vecmax(win*n1), vecmax(win*n1n))
echo "hold_drift_uv = $&hold_drift_uv"
echo "hold_input_na = $&hold_input_na"
echo "boot_n1_max = $&boot_n1_max"
echo "track_err_mv = $&track_err_mv"
echo "track_lag_ns = $&track_lag_ns"
echo "sel01_sigp_mv = $&sel01_sigp_mv"
echo "sel01_sign_mv = $&sel01_sign_mv"
echo "sel10_err_mv = $&sel10_err_mv"
echo "sel11_err_mv = $&sel11_err_mv"
echo "sel00_return_mv = $&sel00_return_mv"
echo "sel01_held_mv = $&sel01_held_mv"
echo "sel10_held_mv = $&sel10_held_mv"
echo "sel11_held_mv = $&sel11_held_mv"
.endc
.end
