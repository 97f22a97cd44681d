* halsh bench reference

* bench reference, 0.4 V about mid-supply
vrefp refp_source 0 {vdd/2 + 0.2}
vrefn refn_source 0 {vdd/2 - 0.2}
rrefp refp_source refp 1k
rrefn refn_source refn 1k
