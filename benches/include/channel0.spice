* halsh bench channel 0 selected

* channel code 00
vch1 ch1_source 0 0
vch0 ch0_source 0 0
rch1 ch1_source ch1 1k
rch0 ch0_source ch0 1k

* channels 1 to 3 idle at mid-supply through 2 kohm a side
vin1p in1p_source 0 {vdd/2}
vin1n in1n_source 0 {vdd/2}
vin2p in2p_source 0 {vdd/2}
vin2n in2n_source 0 {vdd/2}
vin3p in3p_source 0 {vdd/2}
vin3n in3n_source 0 {vdd/2}
rin1p in1p_source in1p 2k
rin1n in1n_source in1n 2k
rin2p in2p_source in2p 2k
rin2n in2n_source in2n 2k
rin3p in3p_source in3p 2k
rin3n in3n_source in3n 2k
