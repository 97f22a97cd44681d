halsh clock generator edges on lumped loads

* supply and clock
Vdd vdd 0 {vdd}
Vclk clks 0 pulse(0 {vdd} 50n 1n 1n 499n 1000n)
Rclk clks clk 50

* generator
X1 vdd 0 clk ph1 ph1b ph1a ph1ab ph2 ph2b halsh_clkgen

* phase loads
* Each is the larger charge that the switches and capacitor array draw on the two edges of that phase
* at tt, divided by VDD, plus the 120 fF (20 fF on PH1A and PH1AB) of CMFB switches and wiring that
* the timing testbench adds.
Cph1 ph1 0 150f
Cph1b ph1b 0 140f
Cph1a ph1a 0 35f
Cph1ab ph1ab 0 30f
Cph2 ph2 0 180f
Cph2b ph2b 0 190f

.control
set num_threads=1
save v(vdd) v(clk) v(ph1) v(ph1a) v(ph2)
echo "running one clock period"
tran 0.02n 1080n 0 0.2n
let half = 0.5*v(vdd)[0]

* falling CLK edge, the sample instant
meas tran t_clk_fall when v(clk)=$&half fall=1
meas tran t_ph1_fall when v(ph1)=$&half fall=1
meas tran t_ph1a_fall when v(ph1a)=$&half fall=1
meas tran t_ph2_rise when v(ph2)=$&half rise=1

* rising CLK edge
meas tran t_ph2_fall when v(ph2)=$&half fall=2
meas tran t_ph1_rise when v(ph1)=$&half rise=2
meas tran t_ph1a_rise when v(ph1a)=$&half rise=2

let ph1_after_clk_ns = (t_ph1_fall - t_clk_fall)/1n
let ph1a_lead_ns = (t_ph1_fall - t_ph1a_fall)/1n
let ph2_after_ph1_ns = (t_ph2_rise - t_ph1_fall)/1n
let ph1_after_ph2_ns = (t_ph1_rise - t_ph2_fall)/1n
let ph1a_after_ph2_ns = (t_ph1a_rise - t_ph2_fall)/1n
echo "ph1_after_clk_ns = $&ph1_after_clk_ns"
echo "ph1a_lead_ns = $&ph1a_lead_ns"
echo "ph2_after_ph1_ns = $&ph2_after_ph1_ns"
echo "ph1_after_ph2_ns = $&ph1_after_ph2_ns"
echo "ph1a_after_ph2_ns = $&ph1a_after_ph2_ns"
.endc
.end
