# Runs

This page records the runs behind the figures in the README and the other documents, with what
each one ran. Every figure here is from ngspice on the schematic netlists (transistor blocks with the
specification's ideal R and C and the estimated wire loads) unless it says behavioural.

## Loop bench

`signoff sim signoff/boret.toml loop --corner tt` runs benches/loop.py at the typical corner. The
bench works in these steps, each ngspice run in its own folder with one thread:

1. Band. A successive approximation on the band code with the ring, its loads and the divider chain
   at vctrl = 0.325 V, then the nearer of the result and the band above it.
2. Lock point. The fb period of the same chain at five vctrl values from 0.15 to 0.50 V, two rounds
   of quadrisection of the bracket that holds 8.0 GHz, and a secant step inside the last bracket.
3. Offset trims. An MSB-first successive approximation on each amplifier's code at vctrl = vc1 (one
   operating point a trial, with the bias and the pump that share its reference), keeping the first
   code that no longer trips and adding 5 codes.
4. Preset. The whole loop with the PFD held idle at two vctrl values 1 mV apart around the lock
   point, interpolated to the vctrl that gives a 4.000 ns fb period in the whole loop and to the fb
   edge after 6 ns that the loop runs are timed from.
5. Loop runs, side by side. The lock run starts at the preset with the reference 100 ps late, the PFD
   enabled 1 ns before the first compared fb edge, arm low, and lasts 64 reference cycles. At tt the
   strike-free twin and the four strike runs (armed and held off, each polarity) start at the preset
   with the reference aligned to fb and last 42 cycles; the strike lands at the reference edge of
   cycle 10.
6. Figures, from build/bin/loopmeas on each run's waveforms.

LOOP_RESULTS

## Time step

STEP_RESULTS

## Behavioural loop

`make behav-loop` runs behav/loop_behav.sp, the loop closed on the behavioural blocks of behav/
(Kvco 2.41 GHz/V, Icp 50 uA, the same Icp R1 Kvco product as the transistor loop). From a 100 ps
phase step the phase error stays within 5 ps from cycle 37 (loopmeas lock, 2.5 ps step, 94 s of
analysis on one thread). This run is behavioural and feeds no row.

## Swaps

The loop was closed on the behavioural blocks first and then moved to transistors in three steps,
not one block at a time: the swap order planned was lpf, bias, obuf, dcdet, dcc, pfd, cp, lockwin,
comp, div2, divm and ring, and runs of each single step were started but stopped for lack of cores
once the bench's start-up faults (doc/failures.md, the loop) were found. Each step below is the loop
bench at tt with the lock run only, on a netlist with the named blocks behavioural.

| step | behavioural blocks | lock_cycles | note |
|---|---|---|---|
| all behavioural | all twelve | 37 | `make behav-loop`, its own preset |
| nine swapped | ring, div2, divm | 48 | the transistor pump's 37.5 uA with the behavioural ring's 2.41 GHz/V gives a quarter less loop gain than designed; this run still had the 6 ns start, so its first pump pulses carried only up current |
| all swapped | none | 44 | same 6 ns start; the twin of this run stayed out of the lock window until cycle 16, so the compensator never saw the strike |

The last two runs led to the 42 ns start in the bench. The figures of the bench as it stands are in
the sections above and below.

## CI

CI_RESULTS
