* halsh OTA
.subckt halsh_ota VDD VSS INP INN OUTP OUTN FOLDP FOLDN VBP VBPC VBNC VBN VCM PH1 PH1B PH2 PH2B

* input pair and tail
* 40 uA, sixteen VBP units
XTAIL TAIL VBP VDD VDD sg13_lv_pmos w=160u l=1u ng=16
* weak inversion for gm1, WL 40 um2
XINP FOLDN INP TAIL VDD sg13_lv_pmos w=80u l=0.5u ng=8
* weak inversion for gm1, WL 40 um2
XINN FOLDP INN TAIL VDD sg13_lv_pmos w=80u l=0.5u ng=8

* folding sinks
* fixed part, 12.5 uA
XSFP FOLDP VBN VSS VSS sg13_lv_nmos w=25u l=2u ng=5
* steered part, 30 uA, total WL 170 um2
XSCP FOLDP CMFB VSS VSS sg13_lv_nmos w=60u l=2u ng=12
* fixed part, 12.5 uA
XSFN FOLDN VBN VSS VSS sg13_lv_nmos w=25u l=2u ng=5
* steered part, 30 uA, total WL 170 um2
XSCN FOLDN CMFB VSS VSS sg13_lv_nmos w=60u l=2u ng=12

* boosted nmos cascodes
* 20 uA at the VBNC unit density, gates driven by the boost amplifiers
XCNP OUTP GBP FOLDP VSS sg13_lv_nmos w=40u l=0.5u ng=8
XCNN OUTN GBN FOLDN VSS sg13_lv_nmos w=40u l=0.5u ng=8

* pmos cascode loads
* 20 uA, WL 80 um2
XLP LOADP VBP VDD VDD sg13_lv_pmos w=80u l=1u ng=8
* 20 uA, WL 80 um2
XLN LOADN VBP VDD VDD sg13_lv_pmos w=80u l=1u ng=8
* 20 uA at the VBPC unit density
XCPP OUTP VBPC LOADP VDD sg13_lv_pmos w=80u l=0.5u ng=8
XCPN OUTN VBPC LOADN VDD sg13_lv_pmos w=80u l=0.5u ng=8

* folding node reference
* The pmos top is twice the sink so that it sits in triode and the sink current sets REF.
XREFT REFTOP VBP VDD VDD sg13_lv_pmos w=20u l=1u ng=2
XREFC REFTOP VBNC REF VSS sg13_lv_nmos w=5u l=0.5u
XREFS REF VBN VSS VSS sg13_lv_nmos w=5u l=2u

* gain boost, outp side
* 5 uA tail
XBTP BTAILP VBP VDD VDD sg13_lv_pmos w=20u l=1u ng=2
* input at FOLDP, drain to ground to save a diode
XBAP VSS FOLDP BTAILP VDD sg13_lv_pmos w=20u l=0.5u ng=2
XBRP BDIODEP REF BTAILP VDD sg13_lv_pmos w=20u l=0.5u ng=2
XBDP BDIODEP BDIODEP VSS VSS sg13_lv_nmos w=5u l=2u
XBMP GBP BDIODEP VSS VSS sg13_lv_nmos w=5u l=2u
* 2.5 uA, matches the mirrored half tail
XBLP GBP VBP VDD VDD sg13_lv_pmos w=10u l=1u
* holds the cascode gate at high frequency, boost unity gain near 80 MHz
XBCP GBP VSS cap_cmim w=8u l=8u

* gain boost, outn side
* 5 uA tail
XBTN BTAILN VBP VDD VDD sg13_lv_pmos w=20u l=1u ng=2
* input at FOLDN, drain to ground to save a diode
XBAN VSS FOLDN BTAILN VDD sg13_lv_pmos w=20u l=0.5u ng=2
XBRN BDIODEN REF BTAILN VDD sg13_lv_pmos w=20u l=0.5u ng=2
XBDN BDIODEN BDIODEN VSS VSS sg13_lv_nmos w=5u l=2u
XBMN GBN BDIODEN VSS VSS sg13_lv_nmos w=5u l=2u
* 2.5 uA, matches the mirrored half tail
XBLN GBN VBP VDD VDD sg13_lv_pmos w=10u l=1u
* holds the cascode gate at high frequency, boost unity gain near 80 MHz
XBCN GBN VSS cap_cmim w=8u l=8u

* cmfb capacitors
* Two pairs take turns, so the pair that senses always starts from the VCM to VBN charge.
* The MINUS plates face the outputs, where the bottom-plate parasitic only adds to the load.
* 300 fF each, against about 1.2 pF of steered sink gate on CMFB
XCAP SENSEAP BOTAP cap_cmim w=14u l=14u
XCAN SENSEAN BOTAN cap_cmim w=14u l=14u
XCBP SENSEBP BOTBP cap_cmim w=14u l=14u
XCBN SENSEBN BOTBN cap_cmim w=14u l=14u

* pair a senses in track
* Small switches keep charge injection on CMFB low, and 300 fF settles within a few ns.
XSAP1N BOTAP PH1 OUTP VSS sg13_lv_nmos w=1u l=0.5u
XSAP1P BOTAP PH1B OUTP VDD sg13_lv_pmos w=2u l=0.3u
XSAP2N BOTAP PH2 VCM VSS sg13_lv_nmos w=1u l=0.5u
XSAP2P BOTAP PH2B VCM VDD sg13_lv_pmos w=2u l=0.3u
XSAP3 SENSEAP PH1 CMFB VSS sg13_lv_nmos w=1u l=0.5u
XSAP4 SENSEAP PH2 VBN VSS sg13_lv_nmos w=1u l=0.5u
XSAN1N BOTAN PH1 OUTN VSS sg13_lv_nmos w=1u l=0.5u
XSAN1P BOTAN PH1B OUTN VDD sg13_lv_pmos w=2u l=0.3u
XSAN2N BOTAN PH2 VCM VSS sg13_lv_nmos w=1u l=0.5u
XSAN2P BOTAN PH2B VCM VDD sg13_lv_pmos w=2u l=0.3u
XSAN3 SENSEAN PH1 CMFB VSS sg13_lv_nmos w=1u l=0.5u
XSAN4 SENSEAN PH2 VBN VSS sg13_lv_nmos w=1u l=0.5u

* pair b senses in hold
XSBP1N BOTBP PH2 OUTP VSS sg13_lv_nmos w=1u l=0.5u
XSBP1P BOTBP PH2B OUTP VDD sg13_lv_pmos w=2u l=0.3u
XSBP2N BOTBP PH1 VCM VSS sg13_lv_nmos w=1u l=0.5u
XSBP2P BOTBP PH1B VCM VDD sg13_lv_pmos w=2u l=0.3u
XSBP3 SENSEBP PH2 CMFB VSS sg13_lv_nmos w=1u l=0.5u
XSBP4 SENSEBP PH1 VBN VSS sg13_lv_nmos w=1u l=0.5u
XSBN1N BOTBN PH2 OUTN VSS sg13_lv_nmos w=1u l=0.5u
XSBN1P BOTBN PH2B OUTN VDD sg13_lv_pmos w=2u l=0.3u
XSBN2N BOTBN PH1 VCM VSS sg13_lv_nmos w=1u l=0.5u
XSBN2P BOTBN PH1B VCM VDD sg13_lv_pmos w=2u l=0.3u
XSBN3 SENSEBN PH2 CMFB VSS sg13_lv_nmos w=1u l=0.5u
XSBN4 SENSEBN PH1 VBN VSS sg13_lv_nmos w=1u l=0.5u

.ends halsh_ota
