v {xschem version=3.4.4 file_version=1.2
* halsh test controller
}
G {}
K {type=subcircuit
format="@name @pinlist halsh_ctrl"
verilog_format="halsh_ctrl @name (.clk(@@clk\\\\), .rst_n(@@rst_n\\\\), .test(@@test\\\\), .scan(@@scan\\\\), .chan(@@chan[1:0]\\\\), .sel(@@sel[1:0]\\\\), .ch(@@ch[1:0]\\\\), .busy(@@busy\\\\));"
template="name=x1"
spice_primitive=true
verilog_primitive=true
}
V {}
S {}
E {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=clk dir=in}
B 5 -92.5 -22.5 -87.5 -17.5 {name=rst_n dir=in}
B 5 -92.5 -2.5 -87.5 2.5 {name=test dir=in}
B 5 -92.5 17.5 -87.5 22.5 {name=scan dir=in}
B 5 -92.5 37.5 -87.5 42.5 {name=chan[1:0] dir=in}
B 5 87.5 -42.5 92.5 -37.5 {name=sel[1:0] dir=out}
B 5 87.5 -22.5 92.5 -17.5 {name=ch[1:0] dir=out}
B 5 87.5 37.5 92.5 42.5 {name=busy dir=out}
L 4 -70 -60 70 -60 {}
L 4 70 -60 70 60 {}
L 4 70 60 -70 60 {}
L 4 -70 60 -70 -60 {}
L 4 -90 -40 -70 -40 {}
T {clk} -65 -46 0 0 0.2 0.2 {}
L 4 -90 -20 -70 -20 {}
T {rst_n} -65 -26 0 0 0.2 0.2 {}
L 4 -90 0 -70 0 {}
T {test} -65 -6 0 0 0.2 0.2 {}
L 4 -90 20 -70 20 {}
T {scan} -65 14 0 0 0.2 0.2 {}
L 4 -90 40 -70 40 {bus=true}
T {chan[1:0]} -65 34 0 0 0.2 0.2 {}
L 4 70 -40 90 -40 {bus=true}
T {sel[1:0]} 65 -46 0 1 0.2 0.2 {}
L 4 70 -20 90 -20 {bus=true}
T {ch[1:0]} 65 -26 0 1 0.2 0.2 {}
L 4 70 40 90 40 {}
T {busy} 65 34 0 1 0.2 0.2 {}
T {@symname} 0 64 0 0 0.3 0.3 {hcenter=true}
T {@name} -70 -80 0 0 0.2 0.2 {}
