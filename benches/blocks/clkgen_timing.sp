halsh clock generator edge timing
.param vcm={vdd/2} vcmi={vdd/4}

* supply and clock
Vdd vdd 0 {vdd}
Vclk clks 0 pulse(0 {vdd} 50n 1n 1n 499n 1000n)
Rclk clks clk 50

* generator
X1 vdd 0 clk ph1 ph1b ph1a ph1ab ph2 ph2b halsh_clkgen

* switch gates as the real load, input mode
Vcm vcm 0 {vcm}
Vcmi vcmi 0 {vcmi}
Vrefp refp 0 {vcm+0.2}
Vrefn refn 0 {vcm-0.2}
Rinp vcm inp 2k
Rinn vcm inn 2k
Rin1p vcm in1p 2k
Rin1n vcm in1n 2k
Rin2p vcm in2p 2k
Rin2n vcm in2n 2k
Rin3p vcm in3p 2k
Rin3n vcm in3n 2k
X2 vdd 0 inp inn in1p in1n in2p in2n in3p in3n refp refn vcm vcmi 0 0 0 0
+ ph1 ph1b ph1a ph1ab ph2 ph2b sigp sign sump sumn outp outn halsh_switches
X3 sigp sump sign sumn outp outn 0 halsh_caps
* OTA output stand-in
Rop outp vcm 500
Ron outn vcm 500

* OTA CMFB switches and phase wiring
XLP1 ph1 0 cparasitic c=120f
XLP1B ph1b 0 cparasitic c=120f
XLP2 ph2 0 cparasitic c=120f
XLP2B ph2b 0 cparasitic c=120f
XLP1A ph1a 0 cparasitic c=20f
XLP1AB ph1ab 0 cparasitic c=20f

.control
set num_threads=1
echo "running one clock period"
tran 0.05n 1080n 0 1n
let half = 0.5*v(vdd)[0]
let lo = 0.1*v(vdd)[0]
let hi = 0.9*v(vdd)[0]

* falling CLK edge
meas tran t_clk_fall when v(clk)=$&half fall=1
meas tran t_ph1_fall when v(ph1)=$&half fall=1
meas tran t_ph1a_fall when v(ph1a)=$&half fall=1
meas tran t_ph2_rise when v(ph2)=$&half rise=1
meas tran t_ph1_lo when v(ph1)=$&lo fall=1
meas tran t_ph2_lo when v(ph2)=$&lo rise=1
meas tran t_gate_off when v(x2.xb0p.g)=$&lo fall=1

* rising CLK edge
meas tran t_clk_rise when v(clk)=$&half rise=2
meas tran t_ph2_fall when v(ph2)=$&half fall=2
meas tran t_ph1_rise when v(ph1)=$&half rise=2
meas tran t_ph1a_rise when v(ph1a)=$&half rise=2
meas tran t_ph2_lo2 when v(ph2)=$&lo fall=2
meas tran t_ph1_lo2 when v(ph1)=$&lo rise=2
meas tran t_ph1a_lo2 when v(ph1a)=$&lo rise=2

* edge rates
meas tran ph1_fall_time trig v(ph1) val=$&hi fall=1 targ v(ph1) val=$&lo fall=1
meas tran ph2_rise_time trig v(ph2) val=$&lo rise=1 targ v(ph2) val=$&hi rise=1
meas tran ph1a_fall_time trig v(ph1a) val=$&hi fall=1 targ v(ph1a) val=$&lo fall=1

meas tran idd avg i(Vdd) from=50n to=1050n
let idd_ua = -1e6*idd

let ph1_after_clk_ns = (t_ph1_fall - t_clk_fall)/1n
let ph1a_lead_ns = (t_ph1_fall - t_ph1a_fall)/1n
let ph2_after_ph1_ns = (t_ph2_rise - t_ph1_fall)/1n
let ph2_nonoverlap_ns = (t_ph2_lo - t_ph1_lo)/1n
let input_gate_margin_ns = (t_ph2_lo - t_gate_off)/1n
let ph1_after_ph2_ns = (t_ph1_rise - t_ph2_fall)/1n
let ph1a_after_ph2_ns = (t_ph1a_rise - t_ph2_fall)/1n
let ph1_rise_nonoverlap_ns = (t_ph1_lo2 - t_ph2_lo2)/1n
let ph1a_rise_nonoverlap_ns = (t_ph1a_lo2 - t_ph2_lo2)/1n
let track_start_ns = (t_ph1a_rise - t_clk_rise)/1n
let ph1_fall_edge_ns = ph1_fall_time/1n
let ph2_rise_edge_ns = ph2_rise_time/1n
let ph1a_fall_edge_ns = ph1a_fall_time/1n
echo "ph1_after_clk_ns = $&ph1_after_clk_ns"
echo "ph1a_lead_ns = $&ph1a_lead_ns"
echo "ph2_after_ph1_ns = $&ph2_after_ph1_ns"
echo "ph2_nonoverlap_ns = $&ph2_nonoverlap_ns"
echo "input_gate_margin_ns = $&input_gate_margin_ns"
echo "ph1_after_ph2_ns = $&ph1_after_ph2_ns"
echo "ph1a_after_ph2_ns = $&ph1a_after_ph2_ns"
echo "ph1_rise_nonoverlap_ns = $&ph1_rise_nonoverlap_ns"
echo "ph1a_rise_nonoverlap_ns = $&ph1a_rise_nonoverlap_ns"
echo "track_start_ns = $&track_start_ns"
echo "ph1_fall_edge_ns = $&ph1_fall_edge_ns"
echo "ph2_rise_edge_ns = $&ph2_rise_edge_ns"
echo "ph1a_fall_edge_ns = $&ph1a_fall_edge_ns"
echo "idd_ua = $&idd_ua"
.endc
.end
