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

### Results at tt

The figures below come from runs of the bench outside CI, because the CI run of this commit had not
finished when this page was written. The lock figures are from the 2.5 ps run of the step comparison
(the blocks as committed but an earlier revision of the compensator, held off in the lock run). The
strike figures are from an earlier CI run whose loop bench hit its 50-minute limit during the lock
run; its twin and positive strike runs had finished and were read with loopmeas lock, and the
difference of the per-cycle phase errors was taken by hand. Its twin started 11.9 ps off lock,
because the reference driver was then timed in the chain deck.

| figure | value | run |
|---|---|---|
| band_code | 57 | 2.5 ps step-comparison run |
| lock point of the whole loop | 0.3262 V | same |
| trim codes p / n | 35 / 35 | same |
| lock_cycles | 37 | same |
| power_mw | 1.82 | same |
| positive strike, held off: peak phase error difference | 50.8 ps | earlier CI run |
| positive strike, armed: peak phase error difference | 4.8 ps | same |
| positive strike, armed: cycles after the strike until within 2 ps | 6 | same |

The negative strike's figures, strike_ratio (from clk_out edges) and quiet_fires of that run were
not recorded.

### Compensator strike bench (cm)

From the CI run of the commit that added the bench's present form (`signoff run`, cm bench, trims
found at each corner, worst over vctrl = 0.20, 0.325 and 0.45 V and both polarities):

| corner | final trim code | worst proxy ratio | opposite fires |
|---|---|---|---|
| tt | 35 | 0.094 | 0 |
| ss | 30 | 0.125 | 0 |
| ff | 36 | 0.082 | 0 |

## Time step

The loop's maximum time step is 2.5 ps (50 steps of an 8 GHz cycle). The comparison with 1 ps ran
the loop bench at tt twice on one netlist (the blocks of this commit but an earlier revision of
the compensator, which is held off in the lock run), once with BORET_TMAX=1p and once with 2.5p,
lock run only:

| figure | 1 ps | 2.5 ps |
|---|---|---|
| band | 57 | 57 |
| lock point of the whole loop (preset centre) | 0.3245 V | 0.3262 V |
| fb period of the whole loop at the lower preset point | 3.9985 ns at 0.3241 V | 3.9984 ns at 0.3257 V |
| analysis time of one 51 ns preset run | 1437 and 1472 s | 634 and 661 s |
| lock_cycles of the lock run | not finished | 37 |
| power_mw | not finished | 1.82 |

At 2.5 ps the ring runs 0.065 % slower than at 1 ps, which moves the lock point by 1.6 mV. The lock
point search runs at the loop's own step, so this offset does not reach the loop runs. A 1 ps run
costs about 2.3 times as much. The 1 ps lock run was stopped after 79 minutes, unfinished, to free
the cores for CI, so the comparison of the lock run itself is still open; `make step-compare` runs
both. The behavioural loop gave 37 cycles at 2.5 ps and 36 at 1 ps (cycle 36 sits on the 5 ps line),
with 108 s against 241 s of analysis. The timings above were taken on a loaded machine and compare
only with each other.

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

A CI run of an earlier commit on 8 cores, sharing the machine with the step comparison, reached the
loop bench's former 50-minute limit at tt during the lock run, so the loop rows read no value; the
limit is now 105 minutes. At tt the bench spends about 15 minutes on the band, the lock point, the
trims and the preset, and the 300 ns lock run costs about 45 CPU-minutes at 9 s a nanosecond. The
time of a whole green CI run on 8 cores is not recorded yet.
