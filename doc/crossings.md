# Crossings

Each block's shortest testbench was run once at the crossings that the operating ranges allow beyond the four sign-off corners. The runs are outside CI: `make crossings` (tools/crossings.py) runs `signoff sim benches/blocks/crossings.toml BENCH --corner CROSSING` for each and writes this page. The drawn cells (halsh_ota, halsh_switches, halsh_caps) are simulated from their extracted layouts, the others from their schematics. Rows named x_* are the project's own block rows in that configuration, taken from the plan's timing targets and budgets; signoff sim judges them.

| Crossing | Process, supply, temperature, passives |
|---|---|
| fast_hot_low | ff, 1.08 V, 85 °C, bcs |
| slow_bcs_cold | ss, 1.08 V, -20 °C, bcs |
| slow_bcs_hot | ss, 1.08 V, 85 °C, bcs |
| fast_wcs_cold | ff, 1.32 V, -20 °C, wcs |
| fast_wcs_hot | ff, 1.32 V, 85 °C, wcs |

## halsh_bias (bias_startup)

| Crossing | time_us | sink_settle_us | unit_settle_us | idd_end_ua |
|---|---|---|---|---|
| fast_hot_low | 0.49 | 0.49 | 0.49 | 47.342 |
| slow_bcs_cold | 0.55 | 0.55 | 0.41 | 39.526 |
| slow_bcs_hot | 0.51 | 0.51 | 0.45 | 48.83 |
| fast_wcs_cold | 0.23 | 0.21 | 0.23 | 32.99 |
| fast_wcs_hot | 0.63 | 0.63 | 0.63 | 37.377 |

Command: `signoff sim benches/blocks/crossings.toml bias_startup --corner CROSSING`.

## halsh_ota (ota_ac)

| Crossing | gain_db | gain_hi_db | gain_lo_db | pm_hold_deg | pm_cm_deg | gm1_us |
|---|---|---|---|---|---|---|
| fast_hot_low | 68.537 | 62.789 | 62.791 | 86.013 | 87.535 | 391.05 |
| slow_bcs_cold | 72.038 | 68.845 | 68.849 | 86.417 | 82.278 | 501.39 |
| slow_bcs_hot | 69.278 | 61.727 | 61.732 | 86.443 | 85.227 | 384.09 |
| fast_wcs_cold | 73.608 | 72.084 | 72.085 | 85.834 | 85.739 | 516.45 |
| fast_wcs_hot | 70.776 | 69.25 | 69.251 | 86.009 | 86.027 | 396.46 |

Command: `signoff sim benches/blocks/crossings.toml ota_ac --corner CROSSING`.

## halsh_clkgen (clkgen_timing)

| Crossing | ph1_after_clk_ns | ph1a_lead_ns | ph2_after_ph1_ns | ph2_nonoverlap_ns |
|---|---|---|---|---|
| fast_hot_low | 2.0772 | 1.3831 | 0.9951 | 0.6999 |
| slow_bcs_cold | 2.2408 | 1.3309 | 1.1682 | 0.8905 |
| slow_bcs_hot | 2.5746 | 1.6709 | 1.4126 | 1.0827 |
| fast_wcs_cold | 1.2896 | 0.8732 | 0.6749 | 0.5012 |
| fast_wcs_hot | 1.6318 | 1.1156 | 0.7602 | 0.5629 |

Command: `signoff sim benches/blocks/crossings.toml clkgen_timing --corner CROSSING`.

## halsh_switches (switches_ron)

| Crossing | boot_p_max_ohm | boot_spread_pct | hold_max_ohm | short_vcm_ohm | mux_cm_max_ohm |
|---|---|---|---|---|---|
| fast_hot_low | 127.19 | 4.8086 | 235.73 | 1169.5 | 1584 |
| slow_bcs_cold | 136.99 | 6.4062 | 624.27 | 2645.4 | 4285.8 |
| slow_bcs_hot | 150.75 | 5.2447 | 461.68 | 2228.7 | 3142.2 |
| fast_wcs_cold | 77.134 | 2.1111 | 140.14 | 622.05 | 942.96 |
| fast_wcs_hot | 93.808 | 2.4876 | 155.41 | 775.42 | 1042.6 |

Command: `signoff sim benches/blocks/crossings.toml switches_ron --corner CROSSING`.

## halsh_caps (caps_ac)

| Crossing | cs_p_pf | cs_n_pf | cout_pf |
|---|---|---|---|
| fast_hot_low | 2.2988 | 2.2988 | 1.8117 |
| slow_bcs_cold | 2.298 | 2.298 | 1.811 |
| slow_bcs_hot | 2.2988 | 2.2988 | 1.8117 |
| fast_wcs_cold | 2.8025 | 2.8025 | 2.2103 |
| fast_wcs_hot | 2.8036 | 2.8036 | 2.2112 |

Command: `signoff sim benches/blocks/crossings.toml caps_ac --corner CROSSING`.

## halsh_trimdac (trimdac_dc)

| Crossing | step_mv | iunit_na |
|---|---|---|
| fast_hot_low | 0.4993 | 100.45 |
| slow_bcs_cold | 0.53159 | 106.78 |
| slow_bcs_hot | 0.57649 | 113.73 |
| fast_wcs_cold | 0.4289 | 81.959 |
| fast_wcs_hot | 0.46754 | 79.49 |

Command: `signoff sim benches/blocks/crossings.toml trimdac_dc --corner CROSSING`.

## Trim step

The trim step ranges from 0.429 to 0.576 mV over the crossings, -14 % to +15 % from the nominal 0.5 mV that the production trim assumes. The trim_step row (at most 0.8 mV) holds, and the plan's budget of ±5 % does not. The residual after trim grows by the step's error times the offset being corrected.

## Failures

None: every run exited 0, printed its figures and met its rows.
