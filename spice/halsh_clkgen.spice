* halsh clock generator
.subckt halsh_clkgen VDD VSS CLK PH1 PH1B PH1A PH1AB PH2 PH2B

* clock input
XICB CLKB CLK VDD VSS halsh_clkgen_inv wn=1u wp=2u
XICK CLKI CLKB VDD VSS halsh_clkgen_inv wn=1u wp=2u

* cross-coupled NAND pair
XNA A0 CLKI PH2B VDD VSS halsh_clkgen_nand
XNB B0 CLKB PH1B VDD VSS halsh_clkgen_nand

* track chain, PH1A tapped after the first stage
* Three delay stages between the PH1A tap and PH1 set the 1.0 to 1.3 ns advance of PH1A.
XDA1 A1 A0 VDD VSS halsh_clkgen_delay
XIA1 AT A1 VDD VSS halsh_clkgen_inv wn=0.5u wp=1u
XIA2 PH1A AT VDD VSS halsh_clkgen_inv wn=1u wp=2u
XIAB PH1AB PH1A VDD VSS halsh_clkgen_inv wn=0.5u wp=1u
XDA2 A2 A1 VDD VSS halsh_clkgen_delay
XDA3 A3 A2 VDD VSS halsh_clkgen_delay
XDA4 A4 A3 VDD VSS halsh_clkgen_delay
XIA5 A5 A4 VDD VSS halsh_clkgen_inv wn=1u wp=2u
XIA6 A6 A5 VDD VSS halsh_clkgen_inv wn=1u wp=2u
* 3/0.13 with 6/0.13 for about 0.3 pF in 0.15 ns
XBP1 PH1 A6 VDD VSS halsh_clkgen_inv wn=3u wp=6u
XBP1B PH1B A5 VDD VSS halsh_clkgen_inv wn=3u wp=6u

* hold chain
XDB1 B1 B0 VDD VSS halsh_clkgen_delay
XDB2 B2 B1 VDD VSS halsh_clkgen_delay
XIB3 B3 B2 VDD VSS halsh_clkgen_inv wn=1.5u wp=3u
XIB4 B4 B3 VDD VSS halsh_clkgen_inv wn=1.5u wp=3u
* 5/0.13 with 10/0.13 for about 0.3 pF of hold-switch gates and CMFB
XBP2 PH2 B4 VDD VSS halsh_clkgen_inv wn=5u wp=10u
XBP2B PH2B B3 VDD VSS halsh_clkgen_inv wn=5u wp=10u
.ends halsh_clkgen

* inverter
.subckt halsh_clkgen_inv Y A VDD VSS wn=1u wp=2u
XMN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
.ends halsh_clkgen_inv

* delay inverter
* long channel for about 0.3 ns a stage
.subckt halsh_clkgen_delay Y A VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.8u
XMP Y A VDD VDD sg13_lv_pmos w=1u l=0.8u
.ends halsh_clkgen_delay

* two-input NAND
.subckt halsh_clkgen_nand Y A B VDD VSS
XMN1 Y A N1 VSS sg13_lv_nmos w=1u l=0.13u
XMN2 N1 B VSS VSS sg13_lv_nmos w=1u l=0.13u
XMP1 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
XMP2 Y B VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends halsh_clkgen_nand
