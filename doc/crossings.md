# Crossings

Each block's shortest testbench was run once at the crossings that the operating ranges allow beyond the four sign-off corners. The runs are outside CI: `make crossings` (tools/crossings.py) runs `signoff sim benches/blocks/crossings.toml BENCH --corner CROSSING` for each and writes this page. Every block is simulated from its extracted layout. Rows named x_* are the project's own block rows in that configuration, taken from the plan's timing targets and budgets; signoff sim judges them.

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
| fast_hot_low | 0.51 | 0.51 | 0.51 | 47.242 |
| slow_bcs_cold | 0.55 | 0.55 | 0.43 | 39.408 |
| slow_bcs_hot | 0.53 | 0.53 | 0.47 | 48.729 |
| fast_wcs_cold | 0.43 | 0.43 | 0.25 | 32.957 |
| fast_wcs_hot | 0.67 | 0.65 | 0.67 | 37.375 |

Command: `signoff sim benches/blocks/crossings.toml bias_startup --corner CROSSING`.

## halsh_ota (ota_ac)

| Crossing | gain_db | gain_hi_db | gain_lo_db | pm_hold_deg | pm_cm_deg | gm1_us |
|---|---|---|---|---|---|---|
| fast_hot_low | 68.537 | 62.789 | 62.791 | 86.007 | 87.693 | 391.05 |
| slow_bcs_cold | 72.038 | 68.845 | 68.849 | 86.419 | 82.335 | 501.39 |
| slow_bcs_hot | 69.278 | 61.727 | 61.732 | 86.441 | 85.341 | 384.09 |
| fast_wcs_cold | 73.608 | 72.084 | 72.085 | 85.826 | 85.899 | 516.45 |
| fast_wcs_hot | 70.776 | 69.25 | 69.251 | 86.001 | 86.191 | 396.46 |

Command: `signoff sim benches/blocks/crossings.toml ota_ac --corner CROSSING`.

## halsh_clkgen (clkgen_timing)

| Crossing | ph1_after_clk_ns | ph1a_lead_ns | ph2_after_ph1_ns | ph2_nonoverlap_ns |
|---|---|---|---|---|
| fast_hot_low | 2.4666 | 1.6011 | 1.2559 | 0.9457 |
| slow_bcs_cold | 2.8189 | 1.6264 | 1.4463 | 1.0837 |
| slow_bcs_hot | 3.2637 | 1.9829 | 1.77 | 1.3251 |
| fast_wcs_cold | 1.6085 | 1.0193 | 0.8026 | 0.5622 |
| fast_wcs_hot | 1.9249 | 1.217 | 1.0333 | 0.7972 |

Command: `signoff sim benches/blocks/crossings.toml clkgen_timing --corner CROSSING`.

## halsh_switches (switches_ron)

| Crossing | boot_p_max_ohm | boot_spread_pct | hold_max_ohm | short_vcm_ohm | mux_cm_max_ohm |
|---|---|---|---|---|---|
| fast_hot_low | 118.92 | 5.5188 | 235.73 | 1169.5 | 1584 |
| slow_bcs_cold | 119.13 | 5.5023 | 624.27 | 2645.4 | 4285.8 |
| slow_bcs_hot | 134.94 | 4.6078 | 461.68 | 2228.7 | 3142.2 |
| fast_wcs_cold | 73.546 | 1.9127 | 140.14 | 622.05 | 942.96 |
| fast_wcs_hot | 90.9 | 2.9992 | 155.41 | 775.42 | 1042.6 |

Command: `signoff sim benches/blocks/crossings.toml switches_ron --corner CROSSING`.

## halsh_switches (switches_stress)

| Crossing | max_device_v | max_vgs_v | max_vds_v | boot_mn7_vds_v | hold_input_na |
|---|---|---|---|---|---|
| fast_hot_low | 1.2863 | 1.2075 | 1.2863 | 1.002 | 3.0198 |
| slow_bcs_cold | 1.2671 | 1.237 | 1.2671 | 1.1905 | 0.00030882 |
| slow_bcs_hot | 1.2557 | 1.2211 | 1.2557 | 1.1225 | 0.060683 |
| fast_wcs_cold | 1.6084 | 1.4747 | 1.6084 | 1.2226 | 0.037263 |
| fast_wcs_hot | 1.5567 | 1.4611 | 1.5567 | 1.1516 | 3.3298 |

Command: `signoff sim benches/blocks/crossings.toml switches_stress --corner CROSSING`.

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
| fast_hot_low | 0.49916 | 100.41 |
| slow_bcs_cold | 0.53116 | 106.6 |
| slow_bcs_hot | 0.57631 | 113.68 |
| fast_wcs_cold | 0.42895 | 81.959 |
| fast_wcs_hot | 0.46774 | 79.598 |

Command: `signoff sim benches/blocks/crossings.toml trimdac_dc --corner CROSSING`.

## Trim step

The trim step ranges from 0.429 to 0.576 mV over the crossings, -14 % to +15 % from the nominal 0.5 mV that the production trim assumes. The trim_step row (at most 0.8 mV) holds, and the plan's budget of ±5 % does not. The residual after trim grows by the step's error times the offset being corrected.

## Failures

None: every run exited 0, printed its figures and met its rows.
