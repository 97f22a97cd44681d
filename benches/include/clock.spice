* halsh bench master clock

* 1 MHz, track while high, 1 ns edges through 50 ohm
vclk clk_source 0 pulse(0 {vdd} 0 1n 1n 499n 1u)
rclk clk_source clk 50
