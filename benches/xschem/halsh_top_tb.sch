v {xschem version=3.4.4 file_version=1.2
* halsh_top testbench
}
G {}
K {}
V {}
S {}
E {}
N -100 -230 -140 -230 {}
N -100 -210 -140 -210 {}
N -100 -190 -140 -190 {}
N -100 -170 -140 -170 {}
N -100 -150 -140 -150 {}
N -100 -130 -140 -130 {}
N -100 -110 -140 -110 {}
N -100 -90 -140 -90 {}
N -100 -50 -140 -50 {}
N -100 -30 -140 -30 {}
N -100 10 -140 10 {}
N -100 50 -140 50 {}
N -100 70 -140 70 {}
N -100 90 -140 90 {}
N -100 110 -140 110 {}
N -100 150 -140 150 {}
N -100 170 -140 170 {}
N -100 190 -140 190 {}
N -100 210 -140 210 {}
N -100 230 -140 230 {}
N 100 -40 140 -40 {}
N 100 -20 140 -20 {}
N 100 20 140 20 {}
N 0 -270 0 -300 {}
N 0 270 0 300 {}
N 300 -140 300 -100 {}
N 300 -40 300 -20 {}
N 420 -140 420 -100 {}
N 420 -40 420 -20 {}
N -1460 -640 -1460 -530 {}
N -1460 -470 -1460 -450 {}
N -1200 -640 -1200 -620 {}
N -1200 -560 -1200 -530 {}
N -1200 -470 -1200 -450 {}
N -940 -640 -940 -620 {}
N -940 -560 -940 -530 {}
N -940 -470 -940 -450 {}
N -680 -640 -680 -620 {}
N -680 -560 -680 -530 {}
N -680 -470 -680 -450 {}
N -1460 -330 -1460 -310 {}
N -1460 -250 -1460 -220 {}
N -1460 -160 -1460 -140 {}
N -1320 -330 -1320 -310 {}
N -1320 -250 -1320 -220 {}
N -1320 -160 -1320 -140 {}
N -1180 -330 -1180 -310 {}
N -1180 -250 -1180 -220 {}
N -1180 -160 -1180 -140 {}
N -1040 -330 -1040 -310 {}
N -1040 -250 -1040 -220 {}
N -1040 -160 -1040 -140 {}
N -900 -330 -900 -310 {}
N -900 -250 -900 -220 {}
N -900 -160 -900 -140 {}
N -760 -330 -760 -310 {}
N -760 -250 -760 -220 {}
N -760 -160 -760 -140 {}
N -620 -330 -620 -310 {}
N -620 -250 -620 -220 {}
N -620 -160 -620 -140 {}
N -480 -330 -480 -310 {}
N -480 -250 -480 -220 {}
N -480 -160 -480 -140 {}
N -1460 -20 -1460 0 {}
N -1460 60 -1460 90 {}
N -1460 150 -1460 170 {}
N -1330 -20 -1330 0 {}
N -1330 60 -1330 90 {}
N -1330 150 -1330 170 {}
N -1200 -20 -1200 0 {}
N -1200 60 -1200 90 {}
N -1200 150 -1200 170 {}
N -1070 -20 -1070 0 {}
N -1070 60 -1070 90 {}
N -1070 150 -1070 170 {}
N -940 -20 -940 0 {}
N -940 60 -940 90 {}
N -940 150 -940 170 {}
N -810 -20 -810 0 {}
N -810 60 -810 90 {}
N -810 150 -810 170 {}
N -680 -20 -680 0 {}
N -680 60 -680 90 {}
N -680 150 -680 170 {}
N -550 -20 -550 0 {}
N -550 60 -550 90 {}
N -550 150 -550 170 {}
N -420 -20 -420 0 {}
N -420 60 -420 90 {}
N -420 150 -420 170 {}
C {halsh_top.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -140 -230 0 0 {name=p1 sig_type=std_logic lab=in0p}
C {lab_pin.sym} -140 -210 0 0 {name=p2 sig_type=std_logic lab=in0n}
C {lab_pin.sym} -140 -190 0 0 {name=p3 sig_type=std_logic lab=in1p}
C {lab_pin.sym} -140 -170 0 0 {name=p4 sig_type=std_logic lab=in1n}
C {lab_pin.sym} -140 -150 0 0 {name=p5 sig_type=std_logic lab=in2p}
C {lab_pin.sym} -140 -130 0 0 {name=p6 sig_type=std_logic lab=in2n}
C {lab_pin.sym} -140 -110 0 0 {name=p7 sig_type=std_logic lab=in3p}
C {lab_pin.sym} -140 -90 0 0 {name=p8 sig_type=std_logic lab=in3n}
C {lab_pin.sym} -140 -50 0 0 {name=p9 sig_type=std_logic lab=refp}
C {lab_pin.sym} -140 -30 0 0 {name=p10 sig_type=std_logic lab=refn}
C {lab_pin.sym} -140 10 0 0 {name=p11 sig_type=std_logic lab=clk}
C {lab_pin.sym} -140 50 0 0 {name=p12 sig_type=std_logic lab=sel1}
C {lab_pin.sym} -140 70 0 0 {name=p13 sig_type=std_logic lab=sel0}
C {lab_pin.sym} -140 90 0 0 {name=p14 sig_type=std_logic lab=ch1}
C {lab_pin.sym} -140 110 0 0 {name=p15 sig_type=std_logic lab=ch0}
C {lab_pin.sym} -140 150 0 0 {name=p16 sig_type=std_logic lab=trim4}
C {lab_pin.sym} -140 170 0 0 {name=p17 sig_type=std_logic lab=trim3}
C {lab_pin.sym} -140 190 0 0 {name=p18 sig_type=std_logic lab=trim2}
C {lab_pin.sym} -140 210 0 0 {name=p19 sig_type=std_logic lab=trim1}
C {lab_pin.sym} -140 230 0 0 {name=p20 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 140 -40 0 1 {name=p21 sig_type=std_logic lab=outp}
C {lab_pin.sym} 140 -20 0 1 {name=p22 sig_type=std_logic lab=outn}
C {lab_pin.sym} 140 20 0 1 {name=p23 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 0 -300 0 0 {name=p24 sig_type=std_logic lab=vdd}
C {gnd.sym} 0 300 0 0 {name=l25 lab=0}
C {lab_pin.sym} 300 -140 0 0 {name=p26 sig_type=std_logic lab=outp}
C {capa.sym} 300 -70 0 0 {name=cloadp
m=1
value=2p
footprint=1206
device="ceramic capacitor"}
C {gnd.sym} 300 -20 0 0 {name=l27 lab=0}
C {lab_pin.sym} 420 -140 0 0 {name=p28 sig_type=std_logic lab=outn}
C {capa.sym} 420 -70 0 0 {name=cloadn
m=1
value=2p
footprint=1206
device="ceramic capacitor"}
C {gnd.sym} 420 -20 0 0 {name=l29 lab=0}
C {lab_pin.sym} -1460 -640 0 0 {name=p30 sig_type=std_logic lab=vdd}
C {vsource.sym} -1460 -500 0 0 {name=vsupply value="pwl(0 0 100n \{vdd\})" savecurrent=false}
C {gnd.sym} -1460 -450 0 0 {name=l31 lab=0}
C {lab_pin.sym} -1200 -640 0 0 {name=p32 sig_type=std_logic lab=clk}
C {res.sym} -1200 -590 0 0 {name=rclk
value=50
footprint=1206
device=resistor
m=1}
C {vsource.sym} -1200 -500 0 0 {name=vclk value="pulse(0 \{vdd\} 0 1n 1n 499n 1u)" savecurrent=false}
C {gnd.sym} -1200 -450 0 0 {name=l33 lab=0}
C {lab_pin.sym} -940 -640 0 0 {name=p34 sig_type=std_logic lab=in0p}
C {res.sym} -940 -590 0 0 {name=rin0p
value=2k
footprint=1206
device=resistor
m=1}
C {vsource.sym} -940 -500 0 0 {name=vin0p value="sin(\{vdd/2\} 0.25 62.5k 0 0 0)" savecurrent=false}
C {gnd.sym} -940 -450 0 0 {name=l35 lab=0}
C {lab_pin.sym} -680 -640 0 0 {name=p36 sig_type=std_logic lab=in0n}
C {res.sym} -680 -590 0 0 {name=rin0n
value=2k
footprint=1206
device=resistor
m=1}
C {vsource.sym} -680 -500 0 0 {name=vin0n value="sin(\{vdd/2\} -0.25 62.5k 0 0 0)" savecurrent=false}
C {gnd.sym} -680 -450 0 0 {name=l37 lab=0}
C {lab_pin.sym} -1460 -330 0 0 {name=p38 sig_type=std_logic lab=refp}
C {res.sym} -1460 -280 0 0 {name=rrefp
value=1k
footprint=1206
device=resistor
m=1}
C {vsource.sym} -1460 -190 0 0 {name=vrefp value="\{vdd/2 + 0.2\}" savecurrent=false}
C {gnd.sym} -1460 -140 0 0 {name=l39 lab=0}
C {lab_pin.sym} -1320 -330 0 0 {name=p40 sig_type=std_logic lab=refn}
C {res.sym} -1320 -280 0 0 {name=rrefn
value=1k
footprint=1206
device=resistor
m=1}
C {vsource.sym} -1320 -190 0 0 {name=vrefn value="\{vdd/2 - 0.2\}" savecurrent=false}
C {gnd.sym} -1320 -140 0 0 {name=l41 lab=0}
C {lab_pin.sym} -1180 -330 0 0 {name=p42 sig_type=std_logic lab=in1p}
C {res.sym} -1180 -280 0 0 {name=rin1p
value=2k
footprint=1206
device=resistor
m=1}
C {vsource.sym} -1180 -190 0 0 {name=vin1p value="\{vdd/2\}" savecurrent=false}
C {gnd.sym} -1180 -140 0 0 {name=l43 lab=0}
C {lab_pin.sym} -1040 -330 0 0 {name=p44 sig_type=std_logic lab=in1n}
C {res.sym} -1040 -280 0 0 {name=rin1n
value=2k
footprint=1206
device=resistor
m=1}
C {vsource.sym} -1040 -190 0 0 {name=vin1n value="\{vdd/2\}" savecurrent=false}
C {gnd.sym} -1040 -140 0 0 {name=l45 lab=0}
C {lab_pin.sym} -900 -330 0 0 {name=p46 sig_type=std_logic lab=in2p}
C {res.sym} -900 -280 0 0 {name=rin2p
value=2k
footprint=1206
device=resistor
m=1}
C {vsource.sym} -900 -190 0 0 {name=vin2p value="\{vdd/2\}" savecurrent=false}
C {gnd.sym} -900 -140 0 0 {name=l47 lab=0}
C {lab_pin.sym} -760 -330 0 0 {name=p48 sig_type=std_logic lab=in2n}
C {res.sym} -760 -280 0 0 {name=rin2n
value=2k
footprint=1206
device=resistor
m=1}
C {vsource.sym} -760 -190 0 0 {name=vin2n value="\{vdd/2\}" savecurrent=false}
C {gnd.sym} -760 -140 0 0 {name=l49 lab=0}
C {lab_pin.sym} -620 -330 0 0 {name=p50 sig_type=std_logic lab=in3p}
C {res.sym} -620 -280 0 0 {name=rin3p
value=2k
footprint=1206
device=resistor
m=1}
C {vsource.sym} -620 -190 0 0 {name=vin3p value="\{vdd/2\}" savecurrent=false}
C {gnd.sym} -620 -140 0 0 {name=l51 lab=0}
C {lab_pin.sym} -480 -330 0 0 {name=p52 sig_type=std_logic lab=in3n}
C {res.sym} -480 -280 0 0 {name=rin3n
value=2k
footprint=1206
device=resistor
m=1}
C {vsource.sym} -480 -190 0 0 {name=vin3n value="\{vdd/2\}" savecurrent=false}
C {gnd.sym} -480 -140 0 0 {name=l53 lab=0}
C {lab_pin.sym} -1460 -20 0 0 {name=p54 sig_type=std_logic lab=sel1}
C {res.sym} -1460 30 0 0 {name=rsel1
value=1k
footprint=1206
device=resistor
m=1}
C {vsource.sym} -1460 120 0 0 {name=vsel1 value="0" savecurrent=false}
C {gnd.sym} -1460 170 0 0 {name=l55 lab=0}
C {lab_pin.sym} -1330 -20 0 0 {name=p56 sig_type=std_logic lab=sel0}
C {res.sym} -1330 30 0 0 {name=rsel0
value=1k
footprint=1206
device=resistor
m=1}
C {vsource.sym} -1330 120 0 0 {name=vsel0 value="0" savecurrent=false}
C {gnd.sym} -1330 170 0 0 {name=l57 lab=0}
C {lab_pin.sym} -1200 -20 0 0 {name=p58 sig_type=std_logic lab=ch1}
C {res.sym} -1200 30 0 0 {name=rch1
value=1k
footprint=1206
device=resistor
m=1}
C {vsource.sym} -1200 120 0 0 {name=vch1 value="0" savecurrent=false}
C {gnd.sym} -1200 170 0 0 {name=l59 lab=0}
C {lab_pin.sym} -1070 -20 0 0 {name=p60 sig_type=std_logic lab=ch0}
C {res.sym} -1070 30 0 0 {name=rch0
value=1k
footprint=1206
device=resistor
m=1}
C {vsource.sym} -1070 120 0 0 {name=vch0 value="0" savecurrent=false}
C {gnd.sym} -1070 170 0 0 {name=l61 lab=0}
C {lab_pin.sym} -940 -20 0 0 {name=p62 sig_type=std_logic lab=trim4}
C {res.sym} -940 30 0 0 {name=rtrim4
value=1k
footprint=1206
device=resistor
m=1}
C {vsource.sym} -940 120 0 0 {name=vtrim4 value="\{vdd\}" savecurrent=false}
C {gnd.sym} -940 170 0 0 {name=l63 lab=0}
C {lab_pin.sym} -810 -20 0 0 {name=p64 sig_type=std_logic lab=trim3}
C {res.sym} -810 30 0 0 {name=rtrim3
value=1k
footprint=1206
device=resistor
m=1}
C {vsource.sym} -810 120 0 0 {name=vtrim3 value="0" savecurrent=false}
C {gnd.sym} -810 170 0 0 {name=l65 lab=0}
C {lab_pin.sym} -680 -20 0 0 {name=p66 sig_type=std_logic lab=trim2}
C {res.sym} -680 30 0 0 {name=rtrim2
value=1k
footprint=1206
device=resistor
m=1}
C {vsource.sym} -680 120 0 0 {name=vtrim2 value="0" savecurrent=false}
C {gnd.sym} -680 170 0 0 {name=l67 lab=0}
C {lab_pin.sym} -550 -20 0 0 {name=p68 sig_type=std_logic lab=trim1}
C {res.sym} -550 30 0 0 {name=rtrim1
value=1k
footprint=1206
device=resistor
m=1}
C {vsource.sym} -550 120 0 0 {name=vtrim1 value="0" savecurrent=false}
C {gnd.sym} -550 170 0 0 {name=l69 lab=0}
C {lab_pin.sym} -420 -20 0 0 {name=p70 sig_type=std_logic lab=trim0}
C {res.sym} -420 30 0 0 {name=rtrim0
value=1k
footprint=1206
device=resistor
m=1}
C {vsource.sym} -420 120 0 0 {name=vtrim0 value="0" savecurrent=false}
C {gnd.sym} -420 170 0 0 {name=l71 lab=0}
C {code_shown.sym} -1460 300 0 0 {name=s1 only_toplevel=false value=".param vdd=1.2"}
