* halsh switches
.subckt halsh_switches VDD VSS IN0P IN0N IN1P IN1N IN2P IN2N IN3P IN3N REFP REFN VCM VCMI SEL1 SEL0
+ CH1 CH0 PH1 PH1B PH1A PH1AB PH2 PH2B SIGP SIGN SUMP SUMN OUTP OUTN

* select inverters
XMSN1 S1B SEL1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMSP1 S1B SEL1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMSN0 S0B SEL0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMSP0 S0B SEL0 VDD VDD sg13_lv_pmos w=1u l=0.13u

* input select, SEL = 00
XMIN1 INSEL SEL1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMIN0 INSEL SEL0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMIP1 INSEL SEL1 NI VDD sg13_lv_pmos w=1u l=0.13u
XMIP0 NI SEL0 VDD VDD sg13_lv_pmos w=1u l=0.13u

* channel inverters
XMCN1 C1B CH1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMCP1 C1B CH1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMCN0 C0B CH0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMCP0 C0B CH0 VDD VDD sg13_lv_pmos w=1u l=0.13u

* decode 01, common mode
XDCM PH1 S1B SEL0 ENCMB ENCM VDD VSS halsh_switches_gate
* decode 10, plus reference
XDRP PH1 SEL1 S0B ENRPB ENRP VDD VSS halsh_switches_gate
* decode 11, minus reference
XDRN PH1 SEL1 SEL0 ENRNB ENRN VDD VSS halsh_switches_gate

* channel decode, SEL = 00 and CH = k
* PH1 drives the device next to the output, as in the select decode, so a channel opens one gate
* delay after PH1 falls, as the test mux does.
XD0 PH1 INSEL C1B C0B EN0B EN0 VDD VSS halsh_switches_gate4
XD1 PH1 INSEL C1B CH0 EN1B EN1 VDD VSS halsh_switches_gate4
XD2 PH1 INSEL CH1 C0B EN2B EN2 VDD VSS halsh_switches_gate4
XD3 PH1 INSEL CH1 CH0 EN3B EN3 VDD VSS halsh_switches_gate4

* boost plate release, one for each channel
XR0 EN0 EN0X VDD VSS halsh_switches_release
XR1 EN1 EN1X VDD VSS halsh_switches_release
XR2 EN2 EN2X VDD VSS halsh_switches_release
XR3 EN3 EN3X VDD VSS halsh_switches_release

* bootstrapped input switches, each with its own boost capacitor
XB0P IN0P SIGP EN0 EN0B EN0X VDD VSS halsh_switches_boot
XB0N IN0N SIGN EN0 EN0B EN0X VDD VSS halsh_switches_boot
XB1P IN1P SIGP EN1 EN1B EN1X VDD VSS halsh_switches_boot
XB1N IN1N SIGN EN1 EN1B EN1X VDD VSS halsh_switches_boot
XB2P IN2P SIGP EN2 EN2B EN2X VDD VSS halsh_switches_boot
XB2N IN2N SIGN EN2 EN2B EN2X VDD VSS halsh_switches_boot
XB3P IN3P SIGP EN3 EN3B EN3X VDD VSS halsh_switches_boot
XB3N IN3N SIGN EN3 EN3B EN3X VDD VSS halsh_switches_boot

* test mux
XTCP SIGP VCM ENCM ENCMB VDD VSS halsh_switches_mux
XTCN SIGN VCM ENCM ENCMB VDD VSS halsh_switches_mux
XTPP SIGP REFP ENRP ENRPB VDD VSS halsh_switches_mux
XTPN SIGN REFN ENRP ENRPB VDD VSS halsh_switches_mux
XTNP SIGP REFN ENRN ENRNB VDD VSS halsh_switches_mux
XTNN SIGN REFP ENRN ENRNB VDD VSS halsh_switches_mux

* bottom-plate switches
* 4/0.15 gives 0.47 kohm at VCMI, slow_cold, with a small channel charge
XMBP SUMP PH1A VCMI VSS sg13_lv_nmos w=4u l=0.15u
XMBN SUMN PH1A VCMI VSS sg13_lv_nmos w=4u l=0.15u
* half-size dummies, take back part of the channel charge
XMDP SUMP PH1AB SUMP VSS sg13_lv_nmos w=2u l=0.15u
XMDN SUMN PH1AB SUMN VSS sg13_lv_nmos w=2u l=0.15u

* hold switches
* NMOS 10/0.5 with PMOS 20/0.3, at most 0.7 kohm from VCM - 0.25 V to VCM + 0.25 V
XMHNP SIGP PH2 OUTP VSS sg13_lv_nmos w=10u l=0.5u
XMHPP SIGP PH2B OUTP VDD sg13_lv_pmos w=20u l=0.3u
XMHNN SIGN PH2 OUTN VSS sg13_lv_nmos w=10u l=0.5u
XMHPN SIGN PH2B OUTN VDD sg13_lv_pmos w=20u l=0.3u

* output short
* 4/0.5 with 8/0.3, 2.4 kohm at VCM
XMONS OUTP PH1 OUTN VSS sg13_lv_nmos w=4u l=0.5u
XMOPS OUTP PH1B OUTN VDD sg13_lv_pmos w=8u l=0.3u
.ends halsh_switches

* phase gate, NAND3 and inverter
.subckt halsh_switches_gate A B C YB Y VDD VSS
XMN1 YB A N1 VSS sg13_lv_nmos w=1.5u l=0.13u
XMN2 N1 B N2 VSS sg13_lv_nmos w=1.5u l=0.13u
XMN3 N2 C VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XMP1 YB A VDD VDD sg13_lv_pmos w=1u l=0.13u
XMP2 YB B VDD VDD sg13_lv_pmos w=1u l=0.13u
XMP3 YB C VDD VDD sg13_lv_pmos w=1u l=0.13u
XMN4 Y YB VSS VSS sg13_lv_nmos w=1u l=0.13u
XMP4 Y YB VDD VDD sg13_lv_pmos w=2u l=0.13u
.ends halsh_switches_gate

* channel gate, NAND4 and inverter
* The stack of four is wider than the NAND3's, so a channel turns on about as fast as the test mux.
.subckt halsh_switches_gate4 A B C D YB Y VDD VSS
XMN1 YB A N1 VSS sg13_lv_nmos w=2u l=0.13u
XMN2 N1 B N2 VSS sg13_lv_nmos w=2u l=0.13u
XMN3 N2 C N3 VSS sg13_lv_nmos w=2u l=0.13u
XMN4 N3 D VSS VSS sg13_lv_nmos w=2u l=0.13u
XMP1 YB A VDD VDD sg13_lv_pmos w=1u l=0.13u
XMP2 YB B VDD VDD sg13_lv_pmos w=1u l=0.13u
XMP3 YB C VDD VDD sg13_lv_pmos w=1u l=0.13u
XMP4 YB D VDD VDD sg13_lv_pmos w=1u l=0.13u
XMN5 Y YB VSS VSS sg13_lv_nmos w=1u l=0.13u
XMP5 Y YB VDD VDD sg13_lv_pmos w=2u l=0.13u
.ends halsh_switches_gate4

* boost plate release
* ENX falls 0.3 to 0.4 ns after EN rises and rises with EN falling. The boost capacitor bottom plates stay
* grounded until the switch gates are up, otherwise charging the gates pulls them below VSS.
.subckt halsh_switches_release EN ENX VDD VSS
XMN1 END1 EN VSS VSS sg13_lv_nmos w=0.5u l=0.5u
XMP1 END1 EN VDD VDD sg13_lv_pmos w=1u l=0.5u
XMN2 END2 END1 VSS VSS sg13_lv_nmos w=0.5u l=0.5u
XMP2 END2 END1 VDD VDD sg13_lv_pmos w=1u l=0.5u
XMN3 ENX EN N3 VSS sg13_lv_nmos w=2u l=0.13u
XMN4 N3 END2 VSS VSS sg13_lv_nmos w=2u l=0.13u
XMP3 ENX EN VDD VDD sg13_lv_pmos w=2u l=0.13u
XMP4 ENX END2 VDD VDD sg13_lv_pmos w=2u l=0.13u
.ends halsh_switches_release

* test-mux transmission gate
* 3/0.5 with 6/0.3, at most 4 kohm over VCM +- 0.2 V
.subckt halsh_switches_mux A B EN ENB VDD VSS
XMN A EN B VSS sg13_lv_nmos w=3u l=0.5u
XMP A ENB B VDD sg13_lv_pmos w=6u l=0.3u
.ends halsh_switches_mux

* bootstrapped switch
.subckt halsh_switches_boot IN OUT EN ENB ENX VDD VSS
* 8/0.13 at Vgs 1.0 V, 0.10 kohm worst at slow_cold with the body following IN
* Its isolated p-well is shared with MN3 and MN8 on X. MN3 holds X at IN while the switch is on, so the body
* follows the source, and MN1 holds it at VSS while off, so both junctions stay reverse-biased whatever IN and
* OUT do.
XMS OUT G IN X sg13_lv_nmos w=8u l=0.13u
* 0.43 pF, ten times the gate load, keeps Vgs at 90 to 93 % of VDD
XCB Y X cap_cmim w=17u l=17u

* boost capacitor charge
XMN1 X ENX VSS VSS sg13_lv_nmos w=2u l=0.13u
* wells on Y, which rises above VDD while on
XMP2 Y G VDD Y sg13_lv_pmos w=1u l=0.13u

* gate drive
* isolated p-well on X, shared with MN8. A well on IN would forward-bias the drain junction on X
* while MN1 grounds it.
XMN3 X G IN X sg13_lv_nmos w=2u l=0.13u
XMP4 G P Y Y sg13_lv_pmos w=2u l=0.13u
XMP5 P EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
* isolated p-well on X, below the boosted gate by about VDD
XMN8 P G X X sg13_lv_nmos w=0.5u l=0.13u
XMN9 P EN X VSS sg13_lv_nmos w=0.5u l=0.13u

* gate discharge
* MN7 keeps the drain of MN10 within VDD while G is boosted. A wide MN7 over a narrow MN10 lets G fall before
* N1 does, which limits the drain-source step on MN7 at turn-off. Its isolated p-well sits on N1, so the
* drain on G stays within G - N1 of its bulk.
XMN7 G VDD N1 N1 sg13_lv_nmos w=4u l=0.13u
* N1 is driven in track too, as an inverter output, so it cannot follow the boosted gate above VDD
XMN10 N1 ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP11 N1 ENB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
.ends halsh_switches_boot
