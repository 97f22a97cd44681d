* halsh top level
.subckt halsh_top VDD VSS IN0P IN0N IN1P IN1N IN2P IN2N IN3P IN3N REFP REFN CLK SEL1 SEL0 CH1 CH0
+ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN VCM
xbias VDD VSS VBP VBPC VBNC VBN VBT VCM VCMI halsh_bias
xclkgen VDD VSS CLK PH1 PH1B PH1A PH1AB PH2 PH2B halsh_clkgen
xcore VDD VSS IN0P IN0N IN1P IN1N IN2P IN2N IN3P IN3N REFP REFN VCM VCMI SEL1 SEL0 CH1 CH0
+ PH1 PH1B PH1A PH1AB PH2 PH2B OUTP OUTN FOLDP FOLDN VBP VBPC VBNC VBN halsh_core
xtrimdac VDD VSS VBT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FOLDP FOLDN halsh_trimdac
.ends halsh_top
