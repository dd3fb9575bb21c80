Written by doc/crossings.py from the runs in build/crossings/CONDITION/BENCH (make crossings), on commit 1a73d26, ac89772, b25bffa, fcb4d1f.

# Block benches at the crossings of the ranges

The specification's corners pair slow devices with the low supply, high temperature and large passives, and fast devices with the opposite ends. Each block's shortest bench is run once more at the other combinations that the ranges allow, with signoff sim and --at on top of a corner. Each cell below gives the row's worst figure as signoff printed it, and signoff's own status for it. Every figure is from the schematics (signoff's status reads 'met on the schematic' or 'missed on the schematic'), so that part of the status is left out. Every figure below was run before junction geometry and before the compensator was resized, and none has been run again on the present design.

| condition | models | vdd (V) | temperature (C) | rscale | cscale |
|---|---|---|---|---|---|
| ss_cold | ss | 0.665 | -40 | 1.2 | 1.2 |
| ff_hot_low_supply | ff | 0.665 | 125 | 0.8 | 0.8 |
| ss_passives_low | ss | 0.665 | 125 | 0.8 | 0.8 |
| ff_passives_high | ff | 0.735 | -40 | 1.2 | 1.2 |

The ring and spur rows set their own temperatures (-40 and 125 C). Where the condition sets a temperature it takes their place, and elsewhere both are run and the cell names the worse one.

## Rows

| row | bench | limit | ss_cold | ff_hot_low_supply | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|---|
| range_low | ring | at most 4 GHz | 1.2 GHz, met | 2.4093 GHz, met | 1.7072 GHz at -40 C, met | 2.3838 GHz at -40 C, met |
| range_high | ring | at least 8 GHz | 10.721 GHz, met | 11.175 GHz, met | 8.9648 GHz at 125 C, met | 12.432 GHz at 125 C, met |
| band_overlap | ring | at least 3 % | 9.5222 %, met | 8.7045 %, met | 8.2519 % at 125 C, met | 7.3149 % at 125 C, met |
| div_follow | div | at most 0 points | 0 points, met | 0 points, met | 0 points, met | 0 points, met |
| static_phase | cp | at most 1 ps | 0.448 ps, met | 1.048 ps, missed | 4.039 ps, missed | 8.946 ps, missed |
| pump_mismatch | cp | at most 3 % | 0.04601 %, met | 0.6167 %, met | 3.696 %, missed | 0.04307 %, met |
| vref_settle | cp | at most 100 ns | 131.7 ns, missed | 32.16 ns, met | 39.6 ns, met | 182.8 ns, missed |
| pump_window | cp | at most 10 % | 2.843 %, met | 4.79 %, met | 6.833 %, met | 2.613 %, met |
| comp_threshold_low | comp | at least 4 mV | not measured on the present compensator | missed on the present compensator at a slow ramp (under 4 mV), 4.483 mV from the comp bench's ramps | not measured on the present compensator | not measured |
| comp_threshold_high | comp | at most 6 mV | missed on the present compensator (over 6 mV) | not measured on the present compensator | not measured on the present compensator | not measured |
| comp_threshold_mismatch_low | comp | at least 2 mV | not measured on the present compensator | not measured on the present compensator | not measured on the present compensator | not measured |
| comp_threshold_mismatch_high | comp | at most 10 mV | not measured on the present compensator | not measured on the present compensator | not measured on the present compensator | not measured |
| strike_cm_ratio | cm | at most 0.25 | not measured | 0.084185, met | 0.12058, met | 0.084422, met |
| strike_cm_opposite | cm | at most 0 fires | not measured | 0 fires, met | 0 fires, met | 0 fires, met |
| duty | duty | at most 2 % | 1.2422 %, met | 1.0026 %, met | 0.96801 %, met | 1.0009 %, met |
| ref_spur | spur | at most -35 dBc | -69.548 dBc, met | -62.713 dBc, met | not measured | -66.428 dBc at 125 C, met |

## Runs

A run is 'ran' when signoff measured every row of its bench, met or missed, and 'failed' when the bench stopped before some row had a figure. signoff sim exits with 1 in both cases. 'no run', 'unfinished' and 'unreadable' mark a run with no record, one that was stopped or is still going, and one whose table or headers could not be read or show another condition. The reason is signoff's own summary of the failed run, with paths inside the run folder shortened. Each run had one ngspice process (BORET_JOBS=1, -j 1).

| condition | bench | commit | exit | CPU (min) | wall (min) | state | reason |
|---|---|---|---|---|---|---|---|
| ss_cold | ring | 1a73d26 | 0 | 2.1 | 2.4 | ran |  |
| ss_cold | div | 1a73d26 | 0 | 7.3 | 9.6 | ran |  |
| ss_cold | cp | ac89772 | 1 | 2.6 | 3.6 | ran |  |
| ss_cold | comp | 1a73d26 | 1 | 4.0 | 4.2 | failed | ss temp=-40.0: the command of bench comp exited with 1: comp bench: ngspice exited with 1 in /work/wt/cross/ss_temp_-40.0/comp/seeds/seed01/ramps; then ngspice exited with 1 in /work/wt/cross/ss_temp_-40.0/comp/seeds/seed01/ramps_retry1; then ngspice exited with |
| ss_cold | cm | ac89772 | 1 | 3.6 | 5.0 | failed | ss temp=-40.0: the command of bench cm exited with 1: ngspice runner: ngspice reported 'Error' in ss_temp_-40.0/strike_cm/trim/run.log (after 3 reruns) |
| ss_cold | duty | fcb4d1f | 0 | 2.8 | 3.6 | ran |  |
| ss_cold | spur | 1a73d26 | 0 | 3.1 | 3.4 | ran |  |
| ff_hot_low_supply | ring | 1a73d26 | 0 | 2.4 | 2.6 | ran |  |
| ff_hot_low_supply | div | 1a73d26 | 0 | 6.8 | 8.8 | ran |  |
| ff_hot_low_supply | cp | 1a73d26 | 1 | 2.0 | 2.7 | ran |  |
| ff_hot_low_supply | comp | 1a73d26 | 1 | 15.7 | 16.9 | ran |  |
| ff_hot_low_supply | cm | b25bffa | 0 | 1.5 | 0.6 | ran |  |
| ff_hot_low_supply | duty | fcb4d1f | 0 | 2.8 | 3.6 | ran |  |
| ff_hot_low_supply | spur | 1a73d26 | 0 | 1.7 | 2.0 | ran |  |
| ss_passives_low | ring | 1a73d26 | 0 | 4.7 | 5.4 | ran |  |
| ss_passives_low | div | ac89772 | 0 | 9.5 | 11.9 | ran |  |
| ss_passives_low | cp | 1a73d26 | 1 | 2.0 | 2.7 | ran |  |
| ss_passives_low | comp | 1a73d26 | 1 | 16.0 | 17.1 | ran |  |
| ss_passives_low | cm | 1a73d26 | 0 | 1.7 | 1.9 | ran |  |
| ss_passives_low | duty | 1a73d26 | 0 | 2.7 | 3.4 | ran |  |
| ss_passives_low | spur | 1a73d26 | 1 | 4.3 | 5.4 | failed | ss cscale=0.8 rscale=0.8 temp=-40: the command of bench spur exited with 1: spur bench: inwin falls to -0.003 V in the ripple window, so the compensator is not enabled<br>ss cscale=0.8 rscale=0.8 temp=125: the command of bench spur exited with 1: spur bench: inwin falls to 0.019 V in the ripple window, so the compensator is not enabled |
| ff_passives_high | ring | 1a73d26 | 0 | 3.5 | 4.0 | ran |  |
| ff_passives_high | div | 1a73d26 | 0 | 5.3 | 6.0 | ran |  |
| ff_passives_high | cp | 1a73d26 | 1 | 1.9 | 2.9 | ran |  |
| ff_passives_high | comp | 1a73d26 | 1 | 2.4 | 2.4 | failed | ff cscale=1.2 rscale=1.2: the command of bench comp exited with 1: comp bench: ngspice exited with 1 in /work/wt/cross/ff_cscale_1.2_rscale_1.2/comp/char |
| ff_passives_high | cm | 1a73d26 | 0 | 1.8 | 2.0 | ran |  |
| ff_passives_high | duty | fcb4d1f | 0 | 3.3 | 4.2 | ran |  |
| ff_passives_high | spur | ac89772 | 0 | 5.7 | 6.6 | ran |  |
