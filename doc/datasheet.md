# BORET datasheet

BORET is a single-event-hardened transmit clock: an integer-N charge-pump PLL that multiplies a
250 MHz reference by N = 2M (M = 8 to 16) to 4.0 to 8.0 GHz on the ASAP7 models at 0.7 V, with a
three-stage ring tuned in 128 bands, a duty-cycle corrector and a buffer for a 20 fF serializer
load. A charge compensator on the loop filter pulls a strike's charge off C2 before it spreads
through R1. The design is pre-layout. Every figure below names the run that made it and whether it
comes from the schematic (transistor blocks with ideal R and C and estimated wire loads) or from
the loop model run on block parameters measured at the same corner.

## Strike timing

The specification's strike comes at a reference edge. `make strike-timing` runs the strike at tt
at eight times over one reference cycle, each armed and held off with both polarities against one
strike-free twin branched from the lock run (schematic, outside CI). Each run lasts 12 cycles after
the reference edge of cycle 40, which holds the held-off peak (2 cycles after the strike) and the
armed return (3 to 5 cycles). The strike at the reference edge is the worst.

Run: `make strike-timing` on commit 084f2b8, whose output path is the one before the corrector and
buffer were resized (the loop's blocks are otherwise the same), schematic, tt. Offset 0 gave the
strike figures of the CI run at tt on that design exactly. The ratio and the return are the worse
polarity's. From 2500 ps on, the return counts from the edge of cycle 41, the reference edge nearest
the strike.

| strike after the reference edge (ps) | ratio | return (cycles) | armed peak +/- (ps) | held-off peak +/- (ps) |
|---|---|---|---|---|
| 0 | 0.0918 | 4 | 7.24 / 6.64 | 78.92 / 78.29 |
| 500 | 0.0858 | 4 | 6.78 / 6.00 | 79.07 / 78.36 |
| 1000 | 0.0867 | 4 | 6.79 / 5.78 | 78.26 / 77.57 |
| 1500 | 0.0872 | 4 | 6.78 / 5.72 | 77.73 / 76.95 |
| 2000 | 0.0875 | 4 | 6.75 / 5.55 | 77.11 / 76.24 |
| 2500 | 0.0872 | 3 | 6.63 / 5.47 | 75.99 / 75.28 |
| 3000 | 0.0872 | 3 | 6.57 / 5.34 | 75.29 / 74.33 |
| 3500 | 0.0916 | 4 | 7.00 / 5.73 | 76.44 / 75.66 |

arm and inwin were high at every strike, and no armed run had a reference edge with inwin low.

## Wire loads

<!-- margins: written by doc/margins.py, do not edit by hand -->

Margins to each limit (positive when met) with the wire loads as estimated, from the clean-clone CI run of commit bf5f8f0, and doubled (wscale 2), from make wires2 outside CI on commits e0db59f and c2bb7b7 (doc/runs.md, Wire-load study), written as 'wscale 1 / wscale 2 (change)'. Each is the worst at that corner, over both temperature ends where the row has them. Rows whose figures neither run printed are left out.

| row | source | limit | tt | ss | ff |
|---|---|---|---|---|---|
| lock_typical | schematic | max 40 cycles | 18 / 24 (+6) |  |  |
| lock | schematic | max 40 cycles | 18 / 24 (+6) | 12 / 27 (+15) | 15 / 18 (+3) |
| lock_count | schematic | max 0 cycles | 0 / 0 (+0) | 0 / 0 (+0) | 0 / 0 (+0) |
| lock_sign | schematic | max 0 cycles | 0 / -1 (-1) | 0 / 0 (+0) | -1 / 0 (+1) |
| quiet_in_lock | schematic | max 0 fires | 0 / 0 (+0) | 0 / 0 (+0) | 0 / 0 (+0) |
| strike_ratio | schematic | max 0.25 | 0.155 / 0.157 (+0.00229) | 0.135 / 0.128 (-0.00723) | 0.173 / 0.17 (-0.00325) |
| strike_return | schematic | max 20 cycles | 16 / 17 (+1) | 15 / 16 (+1) | 16 / 18 (+2) |
| strike_return_fast | schematic | max 10 cycles | 6 / 7 (+1) | 5 / 6 (+1) | 6 / 8 (+2) |
| range_low | schematic | max 4 GHz | 2.01 / 2.01 (+0.00026) | 2.8 / 2.8 (+0.00014) | 0.685 / 0.685 (+0.00056) |
| range_high | schematic | min 8 GHz | 2.7 / 2.64 (-0.058) | 0.913 / 0.858 (-0.0553) | 4.48 / 4.43 (-0.0502) |
| band_overlap | schematic | min 3 % | 4.79 / 4.81 (+0.0218) | 4.3 / 4.44 (+0.139) | 5.12 / 5.17 (+0.0453) |
| pump_window | schematic | max 10 % | 7.2 / 7.2 (+0) | 4.99 / 4.99 (+0) | 7.62 / 7.62 (+0) |
| div_follow | schematic | max 0 points | 0 / -1 (-1) | 0 / -1 (-1) | 0 / 0 (+0) |
| step_quiet | model | max 0 fires | 0 / no figure | 0 / no figure | 0 / no figure |
| step_relock | model | max 3 us | 2.62 / no figure | 2.53 / no figure | 2.7 / no figure |
| cold_start | model | max 5 us | 1.52 / no figure | 1.45 / no figure | 1.64 / no figure |
| phase_margin | model | min 45 deg | 10.7 / no figure | 5.41 / no figure | 9.67 / no figure |
| model_strike_ratio | model | max 0.25 | 0.151 / no figure | 0.131 / no figure | 0.189 / no figure |
| unreachable_flag | logic bench | max 0 cases | 0 / 0 (+0) |  |  |
| logic_reset | logic bench | max 0 outputs | 0 / 0 (+0) |  |  |
| logic_bench | logic bench | max 0 checks | 0 / 0 (+0) |  |  |
| model_step | model against schematic | max 20 % | 14.5 / no figure | 2.96 / no figure | 7.14 / no figure |
| model_strike | model against schematic | max 20 % | 0.269 / no figure | 4.62 / no figure | -44.8 / no figure |
| comp_threshold_low | schematic | min 4 mV | 1.3 / 1.3 (-7e-05) | 0.554 / 0.553 (-0.00016) | 0.53 / 0.53 (-3e-05) |
| comp_threshold_high | schematic | max 6 mV | 0.47 / 0.47 (+8e-05) | 1.13 / 1.13 (+0.00016) | 1.24 / 1.24 (+3e-05) |
| comp_threshold_mismatch_low | schematic | min 2 mV | 1.92 / 1.92 (+0.0009) | -2.16 / -2.16 (-0.00105) | 1.37 / 1.37 (+0.00015) |
| comp_threshold_mismatch_high | schematic | max 10 mV | -3.14 / -3.14 (+0.0004) | -3.3 / -3.3 (+0.0009) | -2.66 / -2.66 (+0.0001) |
| duty | schematic | max 2 % | 0.789 / 0.937 (+0.148) | 1.01 / 0.792 (-0.218) | 0.716 / 0.959 (+0.243) |
| jitter | model | max 4 ps | 3.16 / no figure |  |  |
| ref_spur | schematic | max -35 dBc | 29.4 / no figure | 29.2 / no figure | 28.9 / 28.1 (-0.717) |
| power | schematic | max 20 mW | 16.8 / 16.8 (-0.0224) |  |  |
| static_phase | schematic | max 1 ps | 0.841 / -1.77 (-2.61) | -1.83 / -4.08 (-2.25) | -1.85 / -0.147 (+1.7) |
| pump_mismatch | schematic | max 3 % | 2.88 / 2.88 (+0) | 1.72 / 1.72 (+0) | 2.95 / 2.95 (+1e-05) |
| vref_settle | schematic | max 100 ns | 43.2 / 43 (-0.13) | 34.4 / 34.4 (-0.04) | 36.6 / 36.4 (-0.19) |
| armed_step_quiet | model | max 0 fires | 0 / no figure | -2 / no figure | 0 / no figure |
| second_strike | model | max 0.25 | 0.153 / no figure | 0.133 / no figure | 0.19 / no figure |
| noise_window_misses | model | max 0 edges | 0 / no figure | 0 / no figure | 0 / no figure |
| noise_arm_drops | model | max 0 falls | 0 / no figure | 0 / no figure | 0 / no figure |
| window_floor | model | min 5 | 10 / no figure | 7.62 / no figure | 7 / no figure |
| strike_in_window | schematic | max 0 edges | 0 / 0 (+0) | 0 / -2 (-2) | 0 / 0 (+0) |
| strike_cm_ratio | schematic | max 0.25 | 0.151 / 0.166 (+0.0157) | 0.154 / 0.151 (-0.00287) | 0.169 / 0.145 (-0.024) |
| strike_cm_opposite | schematic | max 0 fires | 0 / 0 (+0) | 0 / 0 (+0) | 0 / 0 (+0) |

<!-- end of margins -->

## Area

<!-- area: written by doc/area.py, do not edit by hand -->

Estimated from the schematics (doc/area.py): a device takes (fins + 2) fin pitches of 27 nm by (gates + 1) gate pitches of 54 nm, with gates = L / 20 nm, and devices and resistors take 2 times their own area for routing, taps and spacing. The kit draws no passives, so capacitors are taken as metal fringe capacitors at 2 fF/um^2 over the devices' layers (counted beside them here, not over them) and resistors as 40 nm lines of 800 ohm per square at an 80 nm pitch. Wire-load capacitors are left out. Values at tt (rscale and cscale 1).

| block | devices | fins | devices (um^2) | capacitance (pF) | capacitors (um^2) | resistance (kohm) | resistors (um^2) | area (um^2) |
|---|---|---|---|---|---|---|---|---|
| bias | 29 | 112 | 1.3 | 0.100 | 50.0 | 576 | 4.6 | 56 |
| comp | 67 | 1266 | 10.7 | 0.002 | 1.0 | 18761 | 150.1 | 162 |
| cp | 21 | 408 | 4.2 | 0.700 | 350.0 | 0 | 0.0 | 354 |
| dcc | 14 | 165 | 1.4 | 0.006 | 2.9 | 0 | 0.0 | 4 |
| dcdet | 10 | 2042 | 24.6 | 0.340 | 170.0 | 261 | 2.1 | 197 |
| div2 | 11 | 24 | 0.3 | 0.000 | 0.0 | 0 | 0.0 | 0 |
| divm | 79 | 151 | 1.8 | 0.000 | 0.0 | 0 | 0.0 | 2 |
| lockwin | 32 | 60 | 0.9 | 0.000 | 0.1 | 35 | 0.3 | 1 |
| lpf | 6 | 36 | 0.3 | 4.720 | 2360.0 | 13 | 0.1 | 2360 |
| obuf | 4 | 71 | 0.5 | 0.000 | 0.0 | 0 | 0.0 | 0 |
| pfd | 28 | 75 | 0.8 | 0.001 | 0.5 | 0 | 0.0 | 1 |
| ring | 40 | 14214 | 129.1 | 3.010 | 1505.0 | 2977 | 23.8 | 1658 |
| **whole** | 341 | 18624 | 175.8 | 8.879 | 4439.5 | 22622 | 181.0 | 4796 |

<!-- end of area -->
