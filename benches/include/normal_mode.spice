* halsh bench pins for normal operation

* test mode off
vsel1 sel1_source 0 0
vsel0 sel0_source 0 0
rsel1 sel1_source sel1 1k
rsel0 sel0_source sel0 1k

* untrimmed code 16
vtrim4 trim4_source 0 {vdd}
vtrim3 trim3_source 0 0
vtrim2 trim2_source 0 0
vtrim1 trim1_source 0 0
vtrim0 trim0_source 0 0
rtrim4 trim4_source trim4 1k
rtrim3 trim3_source trim3 1k
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k
