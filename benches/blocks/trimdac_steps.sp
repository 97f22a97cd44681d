halsh trim DAC code steps

* supply
Vdd vdd 0 {vdd}

* unit gate bias, set below for a 90 nA unit
Vbt vbt 0 {vdd - 0.5}

* code bits from one swept source
Vcode code 0 0
Bt0 t0 0 v={vdd*(floor(v(code) + 1m) - 2*floor(v(code)/2 + 1m))}
Bt1 t1 0 v={vdd*(floor(v(code)/2 + 1m) - 2*floor(v(code)/4 + 1m))}
Bt2 t2 0 v={vdd*(floor(v(code)/4 + 1m) - 2*floor(v(code)/8 + 1m))}
Bt3 t3 0 v={vdd*(floor(v(code)/8 + 1m) - 2*floor(v(code)/16 + 1m))}
Bt4 t4 0 v={vdd*(floor(v(code)/16 + 1m) - 2*floor(v(code)/32 + 1m))}

* block under test, folding nodes held at 0.15 V
Xdut vdd 0 vbt t4 t3 t2 t1 t0 foldp foldn halsh_trimdac
Vfp foldp 0 0.15
Vfn foldn 0 0.15

.control
set num_threads=1

* bisect VBT for 31 units of 90 nA at code 0
* The total of FOLDP and FOLDN is 31 units at every code, so VBT then holds for the whole sweep.
* Shell variables carry the bounds because each operating point opens a new plot.
op
let bound = v(vdd) - 0.9
set low = "$&bound"
let bound = v(vdd) - 0.1
set high = "$&bound"
repeat 30
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alter Vbt dc = $middle
  op
  let itotal = i(Vfp) + i(Vfn)
  if itotal > 31*90e-9
    set low = $middle
  else
    set high = $middle
  end
end
echo "trimdac_steps: VBT $middle V, sweeping codes 0 to 31"
dc Vcode 0 31 1

* unit from full scale, steps against it
let idiff = i(Vfp) - i(Vfn)
let iunit = (idiff[31] - idiff[0])/62
let step = (idiff[1,31] - idiff[0,30])/(2*iunit)
let error = 100*abs(step - 1)
let max_step_error_pct = vecmax(error)
let msb_step_error_pct = error[15]
let worst = 0
let code = 0
while code < 31
  if error[code] >= max_step_error_pct
    let worst = code
  end
  let code = code + 1
end
echo "largest step error from code $&worst to the next"

* group weights against their nominal
let group1_error_pct = 100*abs((idiff[1] - idiff[0])/(2*iunit) - 1)
let group2_error_pct = 100*abs((idiff[2] - idiff[0])/(4*iunit) - 1)
let group4_error_pct = 100*abs((idiff[4] - idiff[0])/(8*iunit) - 1)
let group8_error_pct = 100*abs((idiff[8] - idiff[0])/(16*iunit) - 1)
let group16_error_pct = 100*abs((idiff[16] - idiff[0])/(32*iunit) - 1)

let iunit_na = 1e9*iunit
let vbt_v = v(vbt)[0]
echo "iunit_na = $&iunit_na"
echo "vbt_v = $&vbt_v"
echo "group1_error_pct = $&group1_error_pct"
echo "group2_error_pct = $&group2_error_pct"
echo "group4_error_pct = $&group4_error_pct"
echo "group8_error_pct = $&group8_error_pct"
echo "group16_error_pct = $&group16_error_pct"
echo "msb_step_error_pct = $&msb_step_error_pct"
echo "max_step_error_pct = $&max_step_error_pct"
.endc
.end
