* halsh core level
.subckt halsh_core VDD VSS IN0P IN0N IN1P IN1N IN2P IN2N IN3P IN3N REFP REFN VCM VCMI SEL1 SEL0 CH1 CH0
+ PH1 PH1B PH1A PH1AB PH2 PH2B OUTP OUTN FOLDP FOLDN VBP VBPC VBNC VBN

* sampling network
xswitches VDD VSS IN0P IN0N IN1P IN1N IN2P IN2N IN3P IN3N REFP REFN VCM VCMI SEL1 SEL0 CH1 CH0
+ PH1 PH1B PH1A PH1AB PH2 PH2B SIGP SIGN SUMP SUMN OUTP OUTN halsh_switches
xcaps SIGP SUMP SIGN SUMN OUTP OUTN VSS halsh_caps

* hold amplifier
* SUMP feeds the inverting input so that the flip-around loop is negative
xota VDD VSS SUMN SUMP OUTP OUTN FOLDP FOLDN VBP VBPC VBNC VBN VCM PH1 PH1B PH2 PH2B halsh_ota

.ends halsh_core
