v {xschem version=3.4.4 file_version=1.2
* halsh track-and-hold macro
}
G {}
K {type=subcircuit
format="@name @pinlist halsh_top"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
B 5 -2.5 -272.5 2.5 -267.5 {name=VDD dir=inout}
B 5 -2.5 267.5 2.5 272.5 {name=VSS dir=inout}
B 5 -102.5 -232.5 -97.5 -227.5 {name=IN0P dir=in}
B 5 -102.5 -212.5 -97.5 -207.5 {name=IN0N dir=in}
B 5 -102.5 -192.5 -97.5 -187.5 {name=IN1P dir=in}
B 5 -102.5 -172.5 -97.5 -167.5 {name=IN1N dir=in}
B 5 -102.5 -152.5 -97.5 -147.5 {name=IN2P dir=in}
B 5 -102.5 -132.5 -97.5 -127.5 {name=IN2N dir=in}
B 5 -102.5 -112.5 -97.5 -107.5 {name=IN3P dir=in}
B 5 -102.5 -92.5 -97.5 -87.5 {name=IN3N dir=in}
B 5 -102.5 -52.5 -97.5 -47.5 {name=REFP dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=REFN dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=CLK dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=SEL1 dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=SEL0 dir=in}
B 5 -102.5 87.5 -97.5 92.5 {name=CH1 dir=in}
B 5 -102.5 107.5 -97.5 112.5 {name=CH0 dir=in}
B 5 -102.5 147.5 -97.5 152.5 {name=TRIM4 dir=in}
B 5 -102.5 167.5 -97.5 172.5 {name=TRIM3 dir=in}
B 5 -102.5 187.5 -97.5 192.5 {name=TRIM2 dir=in}
B 5 -102.5 207.5 -97.5 212.5 {name=TRIM1 dir=in}
B 5 -102.5 227.5 -97.5 232.5 {name=TRIM0 dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=OUTP dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=OUTN dir=out}
B 5 97.5 17.5 102.5 22.5 {name=VCM dir=out}
L 4 -80 -250 80 -250 {}
L 4 80 -250 80 250 {}
L 4 80 250 -80 250 {}
L 4 -80 250 -80 -250 {}
L 4 -100 -230 -80 -230 {}
T {IN0P} -75 -236 0 0 0.2 0.2 {}
L 4 -100 -210 -80 -210 {}
T {IN0N} -75 -216 0 0 0.2 0.2 {}
L 4 -100 -190 -80 -190 {}
T {IN1P} -75 -196 0 0 0.2 0.2 {}
L 4 -100 -170 -80 -170 {}
T {IN1N} -75 -176 0 0 0.2 0.2 {}
L 4 -100 -150 -80 -150 {}
T {IN2P} -75 -156 0 0 0.2 0.2 {}
L 4 -100 -130 -80 -130 {}
T {IN2N} -75 -136 0 0 0.2 0.2 {}
L 4 -100 -110 -80 -110 {}
T {IN3P} -75 -116 0 0 0.2 0.2 {}
L 4 -100 -90 -80 -90 {}
T {IN3N} -75 -96 0 0 0.2 0.2 {}
L 4 -100 -50 -80 -50 {}
T {REFP} -75 -56 0 0 0.2 0.2 {}
L 4 -100 -30 -80 -30 {}
T {REFN} -75 -36 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
T {CLK} -75 4 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
T {SEL1} -75 44 0 0 0.2 0.2 {}
L 4 -100 70 -80 70 {}
T {SEL0} -75 64 0 0 0.2 0.2 {}
L 4 -100 90 -80 90 {}
T {CH1} -75 84 0 0 0.2 0.2 {}
L 4 -100 110 -80 110 {}
T {CH0} -75 104 0 0 0.2 0.2 {}
L 4 -100 150 -80 150 {}
T {TRIM4} -75 144 0 0 0.2 0.2 {}
L 4 -100 170 -80 170 {}
T {TRIM3} -75 164 0 0 0.2 0.2 {}
L 4 -100 190 -80 190 {}
T {TRIM2} -75 184 0 0 0.2 0.2 {}
L 4 -100 210 -80 210 {}
T {TRIM1} -75 204 0 0 0.2 0.2 {}
L 4 -100 230 -80 230 {}
T {TRIM0} -75 224 0 0 0.2 0.2 {}
L 4 80 -40 100 -40 {}
T {OUTP} 75 -46 0 1 0.2 0.2 {}
L 4 80 -20 100 -20 {}
T {OUTN} 75 -26 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
T {VCM} 75 14 0 1 0.2 0.2 {}
L 4 0 -270 0 -250 {}
T {VDD} 0 -246 0 0 0.2 0.2 {hcenter=true}
L 4 0 250 0 270 {}
T {VSS} 0 234 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -80 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -270 0 0 0.2 0.2 {}
