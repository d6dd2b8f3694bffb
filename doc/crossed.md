# Crossed corners

This document was written by `make crossed`.

Each bench was run by `signoff sim` at the crossed corners below, which the specification's ranges allow and the sign-off's own corners (tt, ss_cold, ff_hot) leave out. The configuration is `signoff/hipsi.toml` with these corners added. The figures come from the schematic netlists with estimated wire loads. The drawn integ1_core is simulated from its capacitance extraction in the conversion, settling, stability runs. signoff reported "Schematic of bias, ccia, integ2, comparator, drivers and 1 more" and "Schematic of bias, ccia, integ1_ota, integ2, comparator" and "Schematic of bias, ccia" and "Schematic of drivers". A figure is held against its row's limit at every corner, and a run that crashed or printed no figure fails. Mismatch is left out (`--samples 0`), so rows held over mismatch samples are not in the table.

| Corner | Process | Temperature (C) | VDDA (V) | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_rc_low | ss | -40 | 1.7 | low |
| ff_hot_1v7 | ff | 125 | 1.7 | low |
| ff_hot_rc_high | ff | 125 | 1.9 | high |
| ss_hot_rc_low | ss | 125 | 1.7 | low |

| Bench | Circuit |
|---|---|
| conversion | whole circuit with the comparator |
| settling | CCIA in the whole circuit |
| stability | CCIA and both integrators |
| startup | bias |
| monitor | CCIA and bias |
| noise | CCIA |
| phases | drivers |

## Results

| Bench | Row | Figure | Limit | ss_cold_rc_low | ff_hot_1v7 | ff_hot_rc_high | ss_hot_rc_low |
|---|---|---|---|---|---|---|---|
| conversion | conversion_tt (tt only) | `conversion.code_error` | -3 to 3 codes | -0.0667 | -0.0667 | -0.0667 | -0.0667 |
| conversion | conversion | `conversion.code_error` | -3 to 3 codes | -0.0667 | -0.0667 | -0.0667 | -0.0667 |
| conversion | supply_current (tt only) | `conversion.supply_ua` | at most 230 uA | 136.3 | 189.9 | 122.4 | 217.1 |
| conversion | model_agreement | `conversion.agreement_codes` | -3 to 3 codes | 0 | 0 | 0 | 0 |
| conversion | integrator1_common_mode | `conversion.int1_cm_mv` | -20 to 20 mV | -6.479 | -8.936 | -15.23 | -2.862 |
| conversion | integrator2_common_mode | `conversion.int2_cm_mv` | -20 to 20 mV | -2.41 | -6.915 | -13.93 | -1.34 |
| settling | settling | `settling.error_pct` | at most 0.1 % | 0.00068 | 0.00057 | 0.00276 | 5e-05 |
| settling | settling_gain | `settling.gain_error_pct` | -0.1 to 0.1 % | -0.0049 | -0.0349 | -0.0526 | -0.0088 |
| settling | settling_ripple | `settling.window_diff_mv` | -300 to 300 mV | -0.0023 | -0.1824 | -0.5629 | -0.0296 |
| stability | ccia_stability | `stability.ccia_pm_deg` | at least 60 deg | 85.31 | 82.62 | 84.18 | 82.91 |
| stability | ccia_cm_stability | `stability.ccia_cm_pm_deg` | at least 45 deg | 75.2 | 64.13 | 72 | 65.6 |
| stability | integrator1_stability | `stability.int1_pm_deg` | at least 60 deg | 88.24 | 89.05 | 89.17 | 88.96 |
| stability | integrator2_stability | `stability.int2_pm_deg` | at least 60 deg | 103.2 | 91.74 | 90.25 | 96.37 |
| stability | ccia_booster_stability | `stability.ccia_boost_pm_deg` | at least 60 deg | 75.09 | 74.89 | 66 | 75.82 |
| startup | bias_startup | `startup.time_us` | at most 20 us | 0.2105 | 0.2633 | 0.3052 | 0.2684 |
| monitor | bias_monitor | `monitor.error_pct` | -3 to 3 % | 0.5371 | -1.682 | 0.3624 | -2.395 |
| noise | noise | `noise.density_nv` | at most 30 nV/rtHz | 14.18 | 18.85 | 22.24 | 15.99 |
| phases | chop_timing | `phases.chop_in_window` | at most 0 edges | 0 | 0 | 0 | 0 |

Every figure that was run held its row's limit.
Rows marked with their own corners are held against their limit at the crossed corners too.
