# BORET

BORET is a single-event-hardened transmit clock for the half-rate transmitter of a 16 Gb/s serial
link. It is an integer-N charge-pump PLL that multiplies a 250 MHz reference by N = 2M (M = 8 to 16)
to 4.0 to 8.0 GHz, with a three-stage ring oscillator tuned in 128 switched-capacitor bands. A charge
compensator watches the voltage between the top plates of C2 and C1 in the loop filter, and when a
strike on the pump output pushes it past 5 mV, it pulls C2 back to C1's level before the charge can
spread through R1. The design is pre-layout, on the ASAP7 FinFET models at 0.7 V.

```
 ref ──┬──────────► PFD ──up,dn──► CP ──► vctrl ──┬──► RING ──► DCC ──► OBUF ──► clk_out (20 fF)
       │             ▲   │                        │     │ b[6:0]  │ t[3:0]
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

The table gives every row of the specification and the project's own rows, with the worst figure at
each corner. Figures come from the schematic (transistor blocks with the specification's ideal R and
C and the estimated wire loads) through the benches named in doc/runs.md, except the model.* rows,
which come from the loop model in model/ run on block parameters measured at the same corner. A row
that is not met or not built stands in signoff/pending with its reason.

<!-- results: written by doc/results.py, do not edit by hand -->
<!-- end of results -->

## Commands

`make` builds the tools, runs the loop bench at the typical corner and writes the lock transient to
doc/plots/lock_tt.png; `make loop M=8` runs the loop bench at N = 16. `make test` runs what CI runs:
the measurement and model tests, then `signoff run signoff/boret.toml` over every row and corner,
then prints signoff/pending. Outside CI, `make ring-sweep` measures all 128 bands at tt,
`make behav-loop` runs the loop on the behavioural blocks, `make cases CORNER=ss` runs the second
review's cases at a corner, `make step-compare` runs the time-step comparison, and `make swap` runs
the lock run at tt with the transistor blocks brought into the behavioural loop one at a time.
`doc/results.py` writes the results table above from a signoff run.

The project needs the `signoff` command, which judges every row of the specification against the
figures the benches print. Its last line is the verdict, and only SIGNOFF PASS is signed off. While
rows stand in signoff/pending the verdict is SIGNOFF OPEN. It also needs ngspice 45 with the kit's
compiled BSIM-CMG model (found under PDK_ROOT), Icarus Verilog and Verilator for the logic and
the model, Python 3, g++ and gnuplot. .ci/run installs the Debian packages and checks that the
others are on PATH.
