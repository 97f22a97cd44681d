* halsh trim DAC
.subckt halsh_trimdac VDD VSS VBT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FOLDP FOLDN

* bit 0 sources
* unit 1/10, WL 10 um2 for 0.7 % matching at 90 nA, copy of the VBT reference unit
XU0_1 G0 VBT VDD VDD sg13_lv_pmos w=1u l=10u ng=1

* bit 1 sources
XU1_1 G1 VBT VDD VDD sg13_lv_pmos w=1u l=10u ng=1
XU1_2 G1 VBT VDD VDD sg13_lv_pmos w=1u l=10u ng=1

* bit 2 sources
XU2_1 G2 VBT VDD VDD sg13_lv_pmos w=1u l=10u ng=1
XU2_2 G2 VBT VDD VDD sg13_lv_pmos w=1u l=10u ng=1
XU2_3 G2 VBT VDD VDD sg13_lv_pmos w=1u l=10u ng=1
XU2_4 G2 VBT VDD VDD sg13_lv_pmos w=1u l=10u ng=1

* bit 3 sources
XU3_1 G3 VBT VDD VDD sg13_lv_pmos w=1u l=10u ng=1
XU3_2 G3 VBT VDD VDD sg13_lv_pmos w=1u l=10u ng=1
XU3_3 G3 VBT VDD VDD sg13_lv_pmos w=1u l=10u ng=1
XU3_4 G3 VBT VDD VDD sg13_lv_pmos w=1u l=10u ng=1
XU3_5 G3 VBT VDD VDD sg13_lv_pmos w=1u l=10u ng=1
XU3_6 G3 VBT VDD VDD sg13_lv_pmos w=1u l=10u ng=1
XU3_7 G3 VBT VDD VDD sg13_lv_pmos w=1u l=10u ng=1
XU3_8 G3 VBT VDD VDD sg13_lv_pmos w=1u l=10u ng=1

* bit 4 sources
XU4_1 G4 VBT VDD VDD sg13_lv_pmos w=1u l=10u ng=1
XU4_2 G4 VBT VDD VDD sg13_lv_pmos w=1u l=10u ng=1
XU4_3 G4 VBT VDD VDD sg13_lv_pmos w=1u l=10u ng=1
XU4_4 G4 VBT VDD VDD sg13_lv_pmos w=1u l=10u ng=1
XU4_5 G4 VBT VDD VDD sg13_lv_pmos w=1u l=10u ng=1
XU4_6 G4 VBT VDD VDD sg13_lv_pmos w=1u l=10u ng=1
XU4_7 G4 VBT VDD VDD sg13_lv_pmos w=1u l=10u ng=1
XU4_8 G4 VBT VDD VDD sg13_lv_pmos w=1u l=10u ng=1
XU4_9 G4 VBT VDD VDD sg13_lv_pmos w=1u l=10u ng=1
XU4_10 G4 VBT VDD VDD sg13_lv_pmos w=1u l=10u ng=1
XU4_11 G4 VBT VDD VDD sg13_lv_pmos w=1u l=10u ng=1
XU4_12 G4 VBT VDD VDD sg13_lv_pmos w=1u l=10u ng=1
XU4_13 G4 VBT VDD VDD sg13_lv_pmos w=1u l=10u ng=1
XU4_14 G4 VBT VDD VDD sg13_lv_pmos w=1u l=10u ng=1
XU4_15 G4 VBT VDD VDD sg13_lv_pmos w=1u l=10u ng=1
XU4_16 G4 VBT VDD VDD sg13_lv_pmos w=1u l=10u ng=1

* bit 0 steering
* minimum inverter for the complement
XIP0 TRIMB0 TRIM0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XIN0 TRIMB0 TRIM0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* saturated switch pair, the group node sits a Vsg above FOLDP or FOLDN
XSP0 FOLDP TRIMB0 G0 VDD sg13_lv_pmos w=2u l=0.5u ng=1
XSN0 FOLDN TRIM0 G0 VDD sg13_lv_pmos w=2u l=0.5u ng=1

* bit 1 steering
XIP1 TRIMB1 TRIM1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XIN1 TRIMB1 TRIM1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XSP1 FOLDP TRIMB1 G1 VDD sg13_lv_pmos w=2u l=0.5u ng=1
XSN1 FOLDN TRIM1 G1 VDD sg13_lv_pmos w=2u l=0.5u ng=1

* bit 2 steering
XIP2 TRIMB2 TRIM2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XIN2 TRIMB2 TRIM2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XSP2 FOLDP TRIMB2 G2 VDD sg13_lv_pmos w=2u l=0.5u ng=1
XSN2 FOLDN TRIM2 G2 VDD sg13_lv_pmos w=2u l=0.5u ng=1

* bit 3 steering
XIP3 TRIMB3 TRIM3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XIN3 TRIMB3 TRIM3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XSP3 FOLDP TRIMB3 G3 VDD sg13_lv_pmos w=2u l=0.5u ng=1
XSN3 FOLDN TRIM3 G3 VDD sg13_lv_pmos w=2u l=0.5u ng=1

* bit 4 steering
XIP4 TRIMB4 TRIM4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XIN4 TRIMB4 TRIM4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XSP4 FOLDP TRIMB4 G4 VDD sg13_lv_pmos w=2u l=0.5u ng=1
XSN4 FOLDN TRIM4 G4 VDD sg13_lv_pmos w=2u l=0.5u ng=1

.ends halsh_trimdac
