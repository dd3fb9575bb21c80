# BORET

BORET is a single-event-hardened transmit clock IP for the half-rate transmitter of a 16 Gb/s serial
link. It is an integer-N charge-pump PLL that multiplies a 250 MHz reference by N = 2M (M = 8 to 16)
to 4.0 to 8.0 GHz, with a three-stage ring oscillator tuned in 128 switched-capacitor bands, a
duty-cycle corrector and a buffer for a 20 fF serializer load. A charge compensator watches the
voltage between the top plates of C2 and C1 in the loop filter. When a strike on the pump output
pushes it past 5 mV, the compensator pulls C2 back to C1's level before the charge can spread through
R1. The analog blocks are hand-written SPICE on the ASAP7 FinFET models at 0.7 V, pre-layout, and
the control logic is synthesisable SystemVerilog clocked by the reference.

```
                   pfd_en                            en, b[6:0]           iref_dcc, t[4:0]
                     ▼                                   ▼                       ▼
 ref ──┬───────────► PFD ──up,dn──► CP ──► vctrl ──┬──► RING ── ring_out ──┬──► DCC ──► OBUF ──┬──► clk_out (20 fF)
       │             ▲ │                           │                       │                   │
       │             │ │              cal, vref ──► LPF (R1, C1, C2)       │                   └──► DCDET ──► dc_hi
       │             │ │                           │ │ vc1                 │
       │             │ │                           ▼ ▼                     │
       │             │ └─── up,dn ───────────────► COMP ◄── arm, inwin     │
       │             │                                                     │
       │             ├── fb ◄── DIVM ◄── DIV2 ◄────────────────────────────┘
       │             ▼           ▲ m[4:0]
       ├─────────► LOCKWIN ──► inwin
       │
       └──► clk of the control logic

 BIAS (en, vsel[1:0]) ──► iref_cp to CP, iref_comp to COMP, iref_dcc to DCC, vref to LPF
 COMP also takes tp[5:0] and tn[5:0] and drives trip_p, trip_n, fire_p and fire_n
 fb, inwin, dc_hi, trip_p, trip_n, fire_p and fire_n go to the control logic
```

Each block is one subcircuit in analog/, and analog/pll_top.sp joins them. The control logic has
boret_ctrl at its top in rtl/. doc/datasheet.md is the integrator's reference, with the ports, the
register map, the start-up sequence and every row with its margin.

## Results

The table gives every row of the specification and the project's own rows, with the worst figure at
each corner. Figures come from the schematic (transistor blocks with the specification's ideal R and
C and the estimated wire loads) through the benches named in doc/runs.md, except the rows of the
model bench, which come from the loop model in model/ run on block parameters measured at the same
corner. The model's noise rows are estimates from simulated sensitivities and device noise. At ss
and ff the lock row comes from the two-run form's settling run, with the ring and dividers
behavioural in the phase domain and the ring fitted at the corner (doc/runs.md, Loop bench). A row
that is not met or not built stands in signoff/pending with its reason, and doc/datasheet.md lists
each one with its attempts.

<!-- results: written by doc/results.py, do not edit by hand -->

Figures from the clean-clone CI run of commit 8513866 (schematic and model, with junction geometry). Each cell is the worst figure at that corner (over both temperature ends where the row has them). An empty cell was not measured.

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| lock_typical | <= 40 cycles | 21 |  |  | met |
| lock | <= 40 cycles | 21 | 18 | 22 | met |
| lock_count | <= 0 cycles | 0 | 0 | 0 | met |
| lock_sign | <= 0 cycles | 0 | 0 | 0 | met |
| quiet_in_lock | <= 0 fires | 0 | 0 | 0 | met |
| strike_ratio | <= 0.25 | 0.1031 | 0.1253 | 0.08085 | met |
| strike_return | <= 20 cycles | 4 | 4 | 2 | met |
| strike_return_fast (stretch) | <= 10 cycles | 4 | 4 | 2 | met (stretch) |
| strike_ratio_wires2 (stretch) | <= 0.25 |  |  |  | no figure (stretch) |
| strike_return_wires2 (stretch) | <= 20 cycles |  |  |  | no figure (stretch) |
| range_low | <= 4.0 GHz | 1.794 | 1.068 | 3.048 | met |
| range_high | >= 8.0 GHz | 11.14 | 8.998 | 13.35 | met |
| band_overlap | >= 3.0 % | 8.309 | 8.787 | 8.182 | met |
| pump_window | <= 10 % | 2.798 | 5.009 | 2.383 | met |
| div_follow | <= 0 points | 0 | 0 | 0 | met |
| step_quiet | <= 0 fires | 0 | 0 | 0 | met |
| step_relock | <= 3.0 us | 0.376 | 0.496 | 0.312 | met |
| cold_start | <= 5.0 us | 3.478 | 3.542 | 3.378 | met |
| phase_margin | >= 45 deg | 53.45 | 46.53 | 54.5 | met |
| bandwidth_low | >= 8.0 MHz | 12.62 | 10.29 | 13.61 | met |
| bandwidth_high | <= 10.0 MHz | 15.67 | 17.65 | 13.91 | unmet, pending |
| model_strike_ratio | <= 0.25 | 0.08675 | 0.1128 | 0.06582 | met |
| unreachable_flag | <= 0 cases | 0 |  |  | met |
| logic_reset | <= 0 outputs | 0 |  |  | met |
| logic_bench | <= 0 checks | 0 |  |  | met |
| model_step | <= 20 % | 6.998 | 19.31 | 5.197 | met |
| model_strike | <= 20 % | 69.36 | 12.93 | 171.4 | unmet, pending |
| comp_threshold_low | >= 4.0 mV | 4.767 | 4.975 | 5.267 | met |
| comp_threshold_high | <= 6.0 mV | 5.112 | 5.073 | 5.704 | met |
| comp_threshold_mismatch_low | >= 2.0 mV | 3.78 | 3.567 | 3.666 | met |
| comp_threshold_mismatch_high | <= 10.0 mV | 8.278 | 6.432 | 8.479 | met |
| duty | <= 2.0 % | 1.178 | 0.9415 | 1.031 | met |
| jitter | <= 4.0 ps | 0.9759 |  |  | met |
| ref_spur | <= -35 dBc | -64.91 | -64.52 | -63.31 | met |
| power | <= 20 mW | 3.37 |  |  | met |
| flow_setup | >= 0 ns | 0.03601 |  |  | met |
| flow_hold | >= 0 ns | 0.02395 |  |  | met |
| flow_route | <= 0 violations | 37 |  |  | unmet, pending |
| flow_electrical | <= 0 violations | 0 |  |  | met |
| static_phase | <= 1.0 ps | 0.1342 | 2.419 | 0.6879 | unmet, pending |
| pump_mismatch | <= 3 % | 0.1248 | 1.277 | 0.05027 | met |
| vref_settle | <= 100 ns | 34.04 | 50.85 | 29.66 | met |
| armed_step_quiet | <= 0 fires | 0 | 0 | 0 | met |
| second_strike | <= 0.25 | 0.08635 | 0.1101 | 0.06649 | met |
| noise_window_misses | <= 0 edges | 0 | 0 | 0 | met |
| noise_arm_drops | <= 0 falls | 0 | 0 | 0 | met |
| window_floor | >= 5 | 12.52 | 12.07 | 12.09 | met |
| strike_in_window | <= 0 edges | 0 | 0 | 0 | met |
| restart_match | <= 0.05 ps |  |  |  | pending, no figure |
| strike_cm_ratio | <= 0.25 | 0.08163 | 0.1012 | 0.08527 | met |
| strike_cm_opposite | <= 0 fires | 0 | 0 | 0 | met |
| junction_geometry | <= 0 devices | 0 | 0 | 0 | met |

<!-- end of results -->

## Commands

`make` builds the tools, runs the loop bench at the typical corner and writes the lock transient to
doc/plots/lock_tt.png. `make test` runs what CI runs: the measurement and model tests, then
`signoff run signoff/boret.toml` over every row and corner, then prints signoff/pending. Both write
only to build/.

The other targets run outside CI:

| target | what it does |
|---|---|
| `make loop M=8` | the loop bench at tt with N = 2M |
| `make ring-sweep` | all 128 ring bands at tt, against the ring bench's overlap pairs |
| `make behav-loop` | the loop on the behavioural blocks at tt |
| `make swap` | the lock run at tt with the transistor blocks brought into the behavioural loop one at a time |
| `make cases CORNER=ss` | the second review's cases at a corner |
| `make step-compare` | the time-step comparison behind the loop's 2.5 ps step |
| `make loop-wires2` | the whole loop bench at ff with doubled wire loads |
| `make wires2` | every bench at every corner with doubled wire loads (the wire-load study) |
| `make strike-timing` | the strike at eight times over one reference cycle at tt |
| `make dcdet-offset CORNER=tt` | the duty detector's input offset over 20 mismatch seeds |
| `make flow` | the logic through the kit's OpenROAD flow alone, into build/flow/run (FLOW_OUT sets the folder) |
| `make layout-plot` | the picture of the routed logic from a flow run (doc/plots/logic_layout.png) |
| `make crossings` | each block bench at the four crossings of the ranges, and doc/crossings.md from their runs (BENCHES and CONDITIONS narrow it) |
| `make phase-noise RUN=folder` | the model's phase noise by source from a model bench run |
| `make tuning RUN=folder` | the ring's tuning curves at tt, ss and ff from a signoff run's ring bench |
| `make datasheet RUN=folder RUNNAME=text` | the datasheet's rows and open items and the results table above, from a signoff run |
| `make doc-test` | the known-answer tests of the document generators |

doc/margins.py writes the datasheet's wire-load table from two runs and doc/area.py its area table
from the netlists.

## Tools

The project needs the `signoff` command, which judges every row of the specification against the
figures that the benches print. Its last line is the verdict, and only SIGNOFF PASS is signed off.
While rows stand in signoff/pending the verdict is SIGNOFF OPEN. It also needs ngspice 45 with the
kit's compiled BSIM-CMG model (found under PDK_ROOT), Icarus Verilog and Verilator for the logic and
the model, Python 3, g++ and gnuplot. The logic's flow bench runs the kit's stock OpenROAD flow
(found at FLOW_HOME) with its Yosys. .ci/run installs the Debian packages and checks that the others
are on PATH.

## Layout of the repository

| path | contents |
|---|---|
| analog/ | the blocks, one subcircuit a file, and pll_top.sp |
| rtl/ | the control logic, with its register map and sequence in rtl/README.md |
| behav/ | behavioural blocks for the loop's first runs and the swap record |
| benches/ | the benches that signoff runs, each with the known-answer tests of its measurements |
| meas/ | the C++ measurements of the loop bench |
| model/ | the event-driven loop model around the Verilated logic |
| signoff/ | boret.toml, the locked boret.limits.toml and pending |
| tests/ | the project's own test cases and the planted faults |
| plots/ | gnuplot scripts of the plots in doc/plots/ |
| doc/ | the datasheet, the design, the design review, the failures met, the runs behind every figure, and their generators |
