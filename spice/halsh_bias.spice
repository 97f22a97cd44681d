* halsh bias
.subckt halsh_bias VDD VSS VBP VBPC VBNC VBN VBT VCM VCMI

* constant-gm core
* Mirrored devices use 10 um PMOS or 5 um NMOS fingers, because the kit models a wide single finger at a different current density.
* VBP reference, one 10/1 unit at 2.5 uA
XMP1 VBP VBP VDD VDD sg13_lv_pmos w=10u l=1u ng=1
* four units give the gate-source difference across the resistor
XMP2A NC VBP RS VDD sg13_lv_pmos w=10u l=1u ng=1
XMP2B NC VBP RS VDD sg13_lv_pmos w=10u l=1u ng=1
XMP2C NC VBP RS VDD sg13_lv_pmos w=10u l=1u ng=1
XMP2D NC VBP RS VDD sg13_lv_pmos w=10u l=1u ng=1
* 22 kohm sets 2.5 uA and the gm of the VBP unit
XRC VDD RS VSS rppd w=0.5u l=44u b=0
* long mirror, cascoded so that both sides see the same drain voltage
XMN1 NM NC VSS VSS sg13_lv_nmos w=20u l=8u ng=4
XMN1C VBP QG NM VSS sg13_lv_nmos w=20u l=2u ng=4
XMN2 NC NC VSS VSS sg13_lv_nmos w=20u l=8u ng=4

* core cascode gate
* replica stack, puts the XMN1 drain at the XMN2 gate voltage
XMQP QG VBP VDD VDD sg13_lv_pmos w=10u l=1u ng=1
XMQ2 QG QG QS VSS sg13_lv_nmos w=20u l=2u ng=4
XMQ1 QS QS VSS VSS sg13_lv_nmos w=20u l=8u ng=4

* start-up
* Without this branch the core stays at zero current at tt and slow_cold.
* detector, sinks more than the pull-up once the core runs
XMS1 ST NC VSS VSS sg13_lv_nmos w=5u l=8u ng=1
* weak pull-up, 0.3 uA
XMS2 ST VSS VDD VDD sg13_lv_pmos w=0.15u l=20u ng=1
* injector, long so that it leaks under 10 nA at fast_hot
XMS3 VBP ST VSS VSS sg13_lv_nmos w=0.3u l=4u ng=1

* sink bias
XMBN1 VBN VBP VDD VDD sg13_lv_pmos w=10u l=1u ng=1
XMBN2 VBN VBP VDD VDD sg13_lv_pmos w=10u l=1u ng=1
* VBN reference, two 5/2 units at 2.5 uA each
XMBN VBN VBN VSS VSS sg13_lv_nmos w=10u l=2u ng=2

* cascode bias
XMBNC1 VBNC VBP VDD VDD sg13_lv_pmos w=10u l=1u ng=1
* Sets REF and so the folding nodes near 0.18 V, which leaves the boosted cascode 0.11 V at the lower swing edge at slow_hot.
XMBNC VBNC VBNC VSS VSS sg13_lv_nmos w=0.5u l=0.7u ng=1
XMBPC1 VBPC VBN VSS VSS sg13_lv_nmos w=5u l=2u ng=1
* Shares the 0.29 V above the upper swing edge between the PMOS load and its cascode at slow_hot.
XMBPC VBPC VBPC VDD VDD sg13_lv_pmos w=0.7u l=0.5u ng=1

* gate-source voltage over resistor
XMV1 VY VBP VDD VDD sg13_lv_pmos w=10u l=1u ng=1
XMVA VY VX VSS VSS sg13_lv_nmos w=5u l=2u ng=1
XMVB VD VY VX VSS sg13_lv_nmos w=5u l=2u ng=1
* weight of the falling term, set with the core term for a flat trim step
XRV VX VSS VSS rppd w=0.5u l=146u b=0
XMVD VD VD VDD VDD sg13_lv_pmos w=10u l=1u ng=1

* trim unit sum
XMT1 NSC VBP VDD VDD sg13_lv_pmos w=10u l=1u ng=1
XMT2 NSC VD VDD VDD sg13_lv_pmos w=10u l=1u ng=1
* cascoded 5:1 mirror, the NMOS output conductance is too high for a plain one
XMTC1 NSC NSC NS VSS sg13_lv_nmos w=2u l=0.5u ng=1
XMTC2 NSC NSC NS VSS sg13_lv_nmos w=2u l=0.5u ng=1
XMTC3 NSC NSC NS VSS sg13_lv_nmos w=2u l=0.5u ng=1
XMTC4 NSC NSC NS VSS sg13_lv_nmos w=2u l=0.5u ng=1
XMTC5 NSC NSC NS VSS sg13_lv_nmos w=2u l=0.5u ng=1
* WL 16 um2 each for ratio matching
XMTS1 NS NS VSS VSS sg13_lv_nmos w=4u l=4u ng=1
XMTS2 NS NS VSS VSS sg13_lv_nmos w=4u l=4u ng=1
XMTS3 NS NS VSS VSS sg13_lv_nmos w=4u l=4u ng=1
XMTS4 NS NS VSS VSS sg13_lv_nmos w=4u l=4u ng=1
XMTS5 NS NS VSS VSS sg13_lv_nmos w=4u l=4u ng=1
XMTO NTO NS VSS VSS sg13_lv_nmos w=4u l=4u ng=1
XMTOC VBT NSC NTO VSS sg13_lv_nmos w=2u l=0.5u ng=1

* trim unit reference
* 13 copies of the trim DAC unit, so each DAC unit carries 1/13 of the sum
XMTR1 VBT VBT VDD VDD sg13_lv_pmos w=1u l=10u ng=1
XMTR2 VBT VBT VDD VDD sg13_lv_pmos w=1u l=10u ng=1
XMTR3 VBT VBT VDD VDD sg13_lv_pmos w=1u l=10u ng=1
XMTR4 VBT VBT VDD VDD sg13_lv_pmos w=1u l=10u ng=1
XMTR5 VBT VBT VDD VDD sg13_lv_pmos w=1u l=10u ng=1
XMTR6 VBT VBT VDD VDD sg13_lv_pmos w=1u l=10u ng=1
XMTR7 VBT VBT VDD VDD sg13_lv_pmos w=1u l=10u ng=1
XMTR8 VBT VBT VDD VDD sg13_lv_pmos w=1u l=10u ng=1
XMTR9 VBT VBT VDD VDD sg13_lv_pmos w=1u l=10u ng=1
XMTR10 VBT VBT VDD VDD sg13_lv_pmos w=1u l=10u ng=1
XMTR11 VBT VBT VDD VDD sg13_lv_pmos w=1u l=10u ng=1
XMTR12 VBT VBT VDD VDD sg13_lv_pmos w=1u l=10u ng=1
XMTR13 VBT VBT VDD VDD sg13_lv_pmos w=1u l=10u ng=1

* common-mode divider
* four equal 44 kohm segments, 7 uA at 1.2 V
XRD1 VDD VDM VSS rhigh w=0.5u l=13.5u b=0
XRD2 VDM VCM VSS rhigh w=0.5u l=13.5u b=0
XRD3 VCM VCMI VSS rhigh w=0.5u l=13.5u b=0
XRD4 VCMI VSS VSS rhigh w=0.5u l=13.5u b=0

* decoupling
* MIM units, about 5 pF on each tap. The top plate is on the tap and the Metal5 bottom plate, with the larger parasitic to the substrate, on VSS.
XCM1 VCM VSS cap_cmim w=25.45u l=16.3u
XCM2 VCM VSS cap_cmim w=25.45u l=16.3u
XCM3 VCM VSS cap_cmim w=25.45u l=16.3u
XCM4 VCM VSS cap_cmim w=25.45u l=16.3u
XCM5 VCM VSS cap_cmim w=25.45u l=16.3u
XCM6 VCM VSS cap_cmim w=25.45u l=16.3u
XCM7 VCM VSS cap_cmim w=25.45u l=16.3u
XCM8 VCM VSS cap_cmim w=25.45u l=16.3u
XCI1 VCMI VSS cap_cmim w=25.45u l=16.3u
XCI2 VCMI VSS cap_cmim w=25.45u l=16.3u
XCI3 VCMI VSS cap_cmim w=25.45u l=16.3u
XCI4 VCMI VSS cap_cmim w=25.45u l=16.3u
XCI5 VCMI VSS cap_cmim w=25.45u l=16.3u
XCI6 VCMI VSS cap_cmim w=25.45u l=16.3u
XCI7 VCMI VSS cap_cmim w=25.45u l=16.3u
XCI8 VCMI VSS cap_cmim w=25.45u l=16.3u
.ends halsh_bias
