# BORET

BORET is a single-event-hardened transmit clock for the half-rate transmitter of a 16 Gb/s serial
link. It is an integer-N charge-pump PLL that multiplies a 250 MHz reference by N = 2M (M = 8 to 16)
to 4.0 to 8.0 GHz, with a three-stage ring oscillator tuned in 64 switched-capacitor bands. A charge
compensator watches the voltage between the top plates of C2 and C1 in the loop filter, and when a
strike on the pump output pushes it past 5 mV, it pulls C2 back to C1's level before the charge can
spread through R1. The design is pre-layout, on the ASAP7 FinFET models at 0.7 V.

```
 ref ──┬──────────► PFD ──up,dn──► CP ──► vctrl ──┬──► RING ──► DCC ──► OBUF ──► clk_out (20 fF)
       │             ▲   │                        │     │ b[5:0]  │ t[3:0]
       │             │   └──up,dn──► COMP ◄── vc1 ┤     ▼         └─(clk_out)─► DCDET ──► dc_hi
       ├──► LOCKWIN ◄┴── fb ◄── DIVM ◄── DIV2 ◄───┼── ring_out
       │      │ inwin         m[4:0]              │
       │      └───────────► COMP (arm, inwin)     LPF: R1, C1, C2, cal switches to vref
 BIAS ──► iref_cp, iref_comp, iref_dcc, vref (0.20, 0.325 or 0.45 V by vsel)
```

Each block is one hand-written SPICE subcircuit in analog/, and analog/pll_top.sp joins them. The
loop is described in doc/design.md, the review of the plan in doc/design_review.rst, the failures
met on the way in doc/failures.md and the runs behind the figures in doc/runs.md.

## Results

Figures are from the schematic (transistor blocks with the specification's ideal R and C and the
estimated wire loads), from the CI run of `signoff run signoff/boret.toml` on commit d727b12, which
the CI run of f59c480 reproduced figure for figure, both recorded in doc/runs.md. No figure comes
from a model yet, because the model is not written. A row marked pending is listed in
signoff/pending with its reason.

| row | limit | figure | run | status |
|---|---|---|---|---|
| lock_typical | <= 40 cycles | 36 cycles | loop bench, lock run at tt | met |
| lock | <= 40 cycles, every corner | 36 at tt, 30 at ff; no lock point at ss | loop bench, lock run at each corner | pending |
| lock_count | 0 cycles, every corner | not measured | the two-run form's ten transistor cycles are not built | pending |
| lock_sign | 0 cycles, every corner | not measured | the two-run form's ten transistor cycles are not built | pending |
| quiet_in_lock | 0 fires | 0 at tt | loop bench, strike-free twin and armed strike runs at tt | pending (tt only) |
| strike_ratio | <= 0.25 | 0.096 at tt (clk_out excursion 4.9 ps armed against 50.9 ps held off, positive strike) | loop bench, strike runs against the twin at tt | pending (tt only) |
| strike_return | <= 20 cycles | 6 at tt | loop bench, strike runs against the twin at tt | pending (tt only) |
| strike_return_fast (stretch) | <= 10 cycles | 6 at tt | as above | stretch, printed |
| strike_ratio_wires2 (stretch) | <= 0.25 at ff, wscale 2 | not measured | the loop bench runs strikes at tt only | stretch, printed |
| strike_return_wires2 (stretch) | <= 20 cycles at ff, wscale 2 | not measured | as above | stretch, printed |
| range_low | <= 4.0 GHz | no bench | ring bench not written | pending |
| range_high | >= 8.0 GHz | no bench | ring bench not written | pending |
| band_overlap | >= 3 % | no bench | ring bench not written | pending |
| pump_window | <= 10 % | no bench | cp bench not written | pending |
| div_follow | 0 points | no bench | div bench not written | pending |
| step_quiet | 0 fires | no bench | model not written | pending |
| step_relock | <= 3.0 us | no bench | model not written | pending |
| cold_start | <= 5.0 us | no bench | model not written | pending |
| phase_margin | >= 45 deg | no bench | model not written | pending |
| model_strike_ratio | <= 0.25 | no bench | model not written | pending |
| unreachable_flag | 0 cases | no bench | logic not written | pending |
| logic_reset | 0 outputs | no bench | logic not written | pending |
| logic_bench | 0 checks | no bench | logic not written | pending |
| model_step | <= 20 % | not measured | model not written | pending |
| model_strike | <= 20 % | not measured | model not written | pending |
| comp_threshold_low | >= 4.0 mV | no bench | comp bench not written | pending |
| comp_threshold_high | <= 6.0 mV | no bench | comp bench not written | pending |
| comp_threshold_mismatch_low | >= 2.0 mV | no bench | comp mismatch bench not written | pending |
| comp_threshold_mismatch_high | <= 10.0 mV | no bench | comp mismatch bench not written | pending |
| duty | <= 2.0 % | no bench | duty mismatch bench not written | pending |
| jitter | <= 4.0 ps | no bench | model not written | pending |
| ref_spur | <= -35 dBc | no bench | spur bench not written | pending |
| power | <= 20 mW at tt | 1.82 mW | loop bench, last 16 cycles of the lock run at tt | met |
| flow_setup | >= 0 ns | no bench | logic flow not written | pending |
| flow_hold | >= 0 ns | no bench | logic flow not written | pending |
| flow_route | 0 violations | no bench | logic flow not written | pending |
| flow_electrical | 0 violations | no bench | logic flow not written | pending |

The project adds two rows of its own, for the compensator with the filter struck at both ends and
the middle of the control window (case C3 of doc/design_review.rst):

| row | limit | figure | run | status |
|---|---|---|---|---|
| strike_cm_ratio | <= 0.25 | 0.094 tt, 0.125 ss, 0.082 ff | cm bench at tt, ss, ff | met |
| strike_cm_opposite | 0 fires | 0 at every corner | cm bench at tt, ss, ff | met |

## Commands

`make` builds the measurement tool, runs the loop bench at the typical corner (lock run and strike
runs) and writes the lock transient to doc/plots/lock_tt.png. `make test` runs what CI runs: the
measurement tests, then `signoff run signoff/boret.toml` over every row and corner, then prints
signoff/pending. Outside CI, `make behav-loop` runs the loop on the behavioural blocks,
`make cases CORNER=ss` runs the second review's cases at a corner, `make step-compare` runs the
time-step comparison (with `make step-compare-finish` for its 1 ps lock run, which outlasts the
bench's time limit), and `make swap` runs the lock run at tt with the transistor blocks brought into
the behavioural loop one at a time.

The project needs the `signoff` command, which judges every row of the specification against the
figures the benches print. Its last line is the verdict, and only SIGNOFF PASS is signed off. While
rows stand in signoff/pending the verdict is SIGNOFF OPEN. It also needs ngspice 45 with the kit's
compiled BSIM-CMG model (found under PDK_ROOT), Python 3, g++ and gnuplot. .ci/run installs the Debian
packages.
