* halsh OTA folding node pole

* supplies and references
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vcmi vcmi 0 {vdd/4}

* bias stand-in, the same as in ota_ac
ibn 0 vbn 2.5u
xbn vbn vbn 0 0 sg13_lv_nmos w=5u l=2u
ibp vbp 0 2.5u
xbp vbp vbp vdd vdd sg13_lv_pmos w=10u l=1u
ibnc 0 vbnc 2.5u
xbnc vbnc vbnc 0 0 sg13_lv_nmos w=0.5u l=0.7u
ibpc vbpc 0 2.5u
xbpc vbpc vbpc vdd vdd sg13_lv_pmos w=0.7u l=0.5u

* phases held in hold
vph1 ph1 0 0
vph1b ph1b 0 {vdd}
vph2 ph2 0 {vdd}
vph2b ph2b 0 0

* trim dac stand-in at mid code
itrimp vdd foldp 1u
itrimn vdd foldn 1u

* outputs held at VCM, inputs at VCMI
x1 vdd 0 vcmi vcmi outp outn foldp foldn vbp vbpc vbnc vbn vcm ph1 ph1b ph2 ph2b halsh_ota
voutp vcm outp 0
voutn vcm outn 0
lcm x1.cmfb vbn 1e15

* differential current into the folding nodes
ifp 0 foldp dc 0 ac 0.5
ifn 0 foldn dc 0 ac 0.5 180

.control
set num_threads=1
ac dec 40 1k 10g
let hi = (i(voutp) - i(voutn))
let hmag = db(hi/abs(hi[0]))
meas ac fold_pole when hmag=-3
let fold_pole_mhz = fold_pole/1e6
echo "fold_pole_mhz = $&fold_pole_mhz"
meas ac peak_db max hmag
echo "peak_db = $&peak_db"
let h0 = abs(hi[0])
echo "current_gain = $&h0"
.endc
.end
