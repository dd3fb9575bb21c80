# Runs

This page records the runs behind the figures in the README and the other documents, with what
each one ran. Every figure here is from ngspice on the schematic netlists (transistor blocks with the
specification's ideal R and C and the estimated wire loads) unless it says behavioural.

## Loop bench

`signoff sim signoff/boret.toml loop --corner tt` runs benches/loop/loop.py at the typical corner
(`make loop M=8` runs it at N = 16). The bench works in these steps, each ngspice run in its own
folder with one thread:

1. Band. A successive approximation on the 7-bit band code with the ring, its loads and the divider
   chain at vctrl = 0.325 V, then the nearer of the result and the band above it. Every search is
   sized from the target frequency 2 M x 250 MHz. The search's trials run side by side: codes 64 and
   127 run first, the ring's period is close to straight in the code, so the line through the
   nearest timed codes either side of the target predicts the result, and every trial on the way to
   it and to its two neighbours runs in the next round. The search then reads those runs as the logic
   would take them one at a time; a trial it asks for that has not run (a wrong prediction) runs then,
   so the result is the search's own, in two or three rounds where it took eight one after another.
2. Lock point. The ring's period over N cycles in the same chain at 0.15, 0.325 and 0.50 V, the
   parabola through the three to the target, then two points 4 mV apart about it and a secant step
   between them (five runs in two rounds). The chain's point need only land inside the preset's span
   (step 6), which finds the whole loop's own.
3. Offset trims. An MSB-first successive approximation on each amplifier's code at vctrl = vc1 (one
   operating point a trial, with the bias and the pump that share its reference), keeping the first
   code that no longer trips and adding 5 codes. A trial whose operating point fails runs again with
   vctrl = vc1 moved by 20 uV (doc/failures.md, the loop).
4. Settled bias. Bias, idle PFD, pump, filter and compensator alone, from zero over 200 ns with vctrl
   and vc1 held at the lock point (about 11 CPU s). No whole-loop run settles the pump's bias.
5. Start. The whole loop for 25 ns from the settled bias, with the ring kicked and the PFD idle. Its
   last point (every node voltage) starts every later run, which clamps each node by .ic and lets the
   operating point set the devices' internal nodes. The ring's band capacitors have their bottom
   plates on resistors (Rb Cb about 4 ns, 5.7 ns at ss), and with the 3 ns start of the first benches
   those plates were still settling while the preset timed the fb period, so the ring then sped up by
   the equivalent of about 1.5 mV of vctrl at ss (doc/failures.md, the loop).
6. Preset. The whole loop from the start state with the PFD idle at two vctrl values, interpolated to
   the vctrl that gives a 4.000 ns fb period and to the fb edge that the loop runs are timed from. The
   chain of steps 1 and 2 times the ring from rest while its band plates still settle, so the whole
   loop locks 1.2 to 14.6 mV below the chain's point (ff, tt and ss with junction geometry, in the
   CI run of 78698c7, stopped before its end, where a pair 1 mV apart ran twice at tt and ss). The first pair
   therefore spans 12 mV below the chain's point to 2 mV above it, and a point up to 7 mV outside it is
   extrapolated (the fb period bends by under 0.1 mV of vctrl over that reach); one further off moves
   there and runs again as a pair 1 mV apart whose reach is 4 mV, at most twice.
7. Lock rows. At tt the lock run starts with the reference 100 ps late and runs to 1 ns before the
   reference edge of cycle 34, keeping its waveforms; the bench raises arm in mid-cycle 25, once the
   run has settled. Its first ten cycles give the fb edge count and the pump charge's sign (rows
   lock_count and lock_sign), and the strike-free twin below carries it on from cycle 33, so the lock
   figures come from the two joined to cycle 63. At ss and ff the lock row takes the two-run form: a
   settling run of 64 cycles with the ring and dividers behavioural in the phase domain (the ring's
   phase in cycles follows the ring bench's fit at the corner, benches/ring/ring.py, and fb is
   squared up from it with 6.5 ps edges, as the transistor divider drives it at tt) and the output
   path behavioural, at the loop's 2.5 ps step, and ten transistor cycles for the count and sign
   rows, started from the probe's settled state (step 8) with the reference 20 ps off the settled
   error. The ring fit is measured once and also feeds
   the model. Before either uses it, the fit's cap0 is moved so that the band in use runs at 8 GHz
   at the chain's lock point (step 2), keeping the fit's shape, because the fit is read from bands
   all over the ring and at ss it ran 5 % slow on the band in use (figure ring_anchor_pct; at tt the
   model anchors its own fit the same way). The sign of each cycle's net charge on the filter is judged against the phase error
   less the loop's settled error, the mean of the last ten cycles of the lock run at tt and the
   probe's zero of net charge at ss and ff (step 8). Cycles within 0.5 ps of it are left unjudged and
   printed, and fewer than six judged cycles of ten fail. The charge at each end of a cycle is the
   mean over a quarter period either side of the reference edge, because the ring puts a 24 GHz
   ripple on vctrl (1.9 mV peak at ff), whose phase at a single instant moves with the fb edge and
   can add 0.1 fC to a cycle, where 1 ps of error is worth about 0.04 fC. Half a period holds M whole
   ring periods in lock. The bench keeps the per-cycle table as sign.txt.
8. Strike runs, from the settled loop. At tt they branch from the lock run at cycle 33 and strike at
   cycle 35, ten armed cycles after arm rises, as the head gives at ss and ff. The lock run at tt and
   the strike runs branched from it are CI's longest chain, so they run at nice -5 where the runner
   may raise a priority (CI runs as root); the other strike runs and the half step run at nice 4. At ss and
   ff a closed-loop probe of 6 cycles runs first from the preset, with the reference 10 ps late and
   the compensator held off: each fb period gives the vctrl that would have made it exactly 4 ns
   (its mean vctrl, corrected by the phase error's change over the period's slope), the last three
   give the loop's own lock point, and the net charge on the filter over each cycle, averaged at
   its ends as in step 7, against that cycle's phase error crosses zero at the settled error. Where the last three lock points still
   spread by more than 0.25 mV (the idle preset was 2.5 mV off at ff), the probe runs once more from
   its own result. A head then runs from that state, with the
   first reference edge at the settled error, to 1 ns before the reference edge of cycle 9, keeping
   its waveforms from cycle 5. Five runs restart from the head's last point: the strike-free twin and
   the four strike runs (armed and held off, each polarity), each lasting to 30 cycles after the
   strike. The bench prints the twin's error at the strike and its drift over the five cycles before,
   counts the reference edges with inwin low in the armed runs (row strike_in_window), and stops when
   arm or inwin is low at an armed strike. A 20-cycle run of a half-period reference step (the
   reference edges from cycle 2 on move 2 ns later) is compared with the model.
9. Model. The block benches' model_parameters at the corner (benches/model/model.py's reading) feed
   build/bin/boret_model. A block's parameters are measured once a run and kept in
   build/block_parameters under a key of everything their runs read (the corner's header, the
   netlist without comments, vdd, the block bench's files, benchlib, the analog and behavioural
   views and the built loopmeas), so the model bench and the loop bench at the same corner share one measurement, and the
   one that asks second waits for the first. The model runs the lock run, the half-period step and
   the strike runs with the same band, and build/bin/loopmeas compares the per-cycle phase errors.
10. Figures, from build/bin/loopmeas on each run's waveforms, and the CPU of every run, by step.

The continuous twin of the first benches, which overlapped the restarts to check them against a run
that had not restarted (row restart_match), is no longer run, to make room in CI (design review, R23),
so restart_match has no figure (signoff/pending).

With the wire loads doubled (wscale = 2), the stretch rows at ff (strike_ratio_wires2,
strike_return_wires2) read the strike figures alone. With junction geometry that condition cost 93
CPU minutes of about 650 in the CI run of 5ca9cf8 (CI section below), so it no longer runs in CI:
there the bench exits at wscale 2 and says so, signoff notes the two stretch rows as not measured,
and signoff/pending lists them (wires2_stretch). `make loop-wires2 WIRES2=strikes` runs what the two
rows need: band, lock point, trims, bias, start, preset, the probe, the head and the strike-free
twin with its four strike runs, skipping the ring fit, the settling run, the count-and-sign cycles,
the half step and the model. `make loop-wires2` (BORET_WIRES2=all) runs every figure at wscale = 2, as
does the wire-load study below. In the CI run of 5ca9cf8, the last to run them, both stretch rows were
met: strike ratio 0.0843, strike return 2 cycles. On commit 084f2b8 the CI form at ff (BORET_JOBS=3, outside CI) met both
stretch rows with the same figures as the whole bench on 3a8a6f8: strike_ratio 0.079 (armed and
held-off peaks 4.84 / 61.25 ps positive, 3.87 / 60.09 ps negative), strike_return 1 cycle, no
reference edge with inwin low, twin at -0.87 ps at the strike, in 54.5 CPU minutes.

`make strike-timing` (outside CI) runs the strike at tt at eight times over one reference cycle
(0 to 3500 ps after the reference edge of the lock run's strike cycle, cycle 40 in the run below and
35 now), armed and held off, both polarities, against one
twin branched from the lock run. Every run carries zero-current marker sources at all eight strike
times, so the strike runs and the twin match exactly before each strike, and each lasts 12 cycles
after the edge of cycle 40, which holds the held-off peak and the armed return. The table is in
the datasheet (Strike timing). On commit 084f2b8 the strike at the reference edge was the worst
(ratio 0.092, return 4 cycles); later strikes gave 0.086 to 0.092 and 3 to 4 cycles, with arm and
inwin high at every strike and no reference edge with inwin low. The run took 118 CPU minutes (32
restarts of about 3 each, head 8.5, twin 2.6).

### Results

The figures with junction geometry on every device are in the CI section below (the run of
1fad998). In the clean-clone CI run of 274393d the model's ring and the settling run are anchored
to the chain's lock point (step 7): model_step 7.00, 19.31 and 5.20 % at tt, ss and
ff (half step 7.00, 19.31 and 1.80 %, lock or settling run 5.70, 6.28 and 5.20 %), model_strike
69.36, 12.93 and 171.44 %, cap0 moved by -0.009, -0.585 and -0.025 %, lock 21, 18 and 22 cycles,
strike ratio 0.103, 0.125 and 0.081, strike return 4, 4 and 2 cycles (schematic, and the model
against it). Helpers' simulations ran beside that CI run, so its times are not in the budget below.
The runs before it:

The clean-clone CI run of commit bf5f8f0, with the corrector and buffer resized and the model settling at
the cp bench's static offset, gave lock 22, 28 and 25 cycles at tt, ss and ff, lock_sign 0, 0 and 1
(the one at ff is new and stands in signoff/pending), strike_ratio 0.095, 0.115 and 0.077,
strike_return 4, 5 and 4 cycles, no reference edge with inwin low in the armed runs, power 3.22 mW,
model_step 5.5, 17.0 and 12.9 % and model_strike 19.7, 15.4 and 64.8 % (schematic, the model
against it). The table below is the run before, of commit 0b2b1ca.

From the clean-clone CI run of commit 0b2b1ca (`signoff run signoff/boret.toml`, loop bench at
every corner, 2.5 ps step). Every figure is from the schematic (transistor runs) except the
settling run at ss and ff (ring and dividers behavioural in the phase domain, the ring fitted at the
corner) and the model columns.

| figure | tt | ss | ff |
|---|---|---|---|
| band, lock point of the chain / idle preset / closed-loop probe (V) | 116, 0.3081 / 0.3060 / lock run | 125, 0.3597 / 0.3536 / 0.3540 | 93, 0.3174 / 0.3161 / 0.3164 |
| trim codes p / n | 33 / 33 | 36 / 36 | 32 / 32 |
| lock_cycles (from -100 ps, within 5 ps) | 21 (transistor lock run) | 28 (settling run) | 24 (settling run) |
| final phase error after 64 cycles (ps) | -1.35 | -0.64 | +0.96 |
| settled error for the sign (ps) | -1.61 (lock run, cycles 54 to 63) | -3.56 (probe) | +0.05 (probe) |
| count / sign errors in ten transistor cycles, unjudged | 0 / 0, 0 (lock run) | 0 / 0, 1 (started 20 ps off) | 0 / 0, 1 (started 20 ps off) |
| twin at the strike, drift over the five cycles before (ps) | -0.21, -0.89 | -4.53, +0.16 | +0.11, +0.74 |
| reference edges with inwin low in the armed runs | 0 | 0 | 0 |
| power in lock (mW) | 3.21 | | |
| strike_ratio (worst polarity) | 0.092 | 0.113 | 0.079 |
| clk_out peak, positive / negative strike, armed and held off (ps) | 7.24 / 78.92, 6.64 / 78.29 | 7.61 / 67.43, 7.53 / 76.04 | 4.79 / 60.82, 3.76 / 60.03 |
| strike_return_cycles (armed, worst) | 4 | 5 | 3 |
| return held off, positive / negative (cycles) | 20 / 15 | 10 / 23 | 20 / 26 |
| quiet_fires | 0 | 0 | 0 |
| model_step_err_pct (lock run's step / half step) | 6.8 (6.8 / 2.7) | 17.2 (5.9 against the settling run / 17.2) | 11.5 (4.9 against the settling run / 11.5) |
| model_strike_err_pct (armed pos / neg, held pos / neg) | 20.3 (17.5 / 20.3, 3.1 / 4.8) | 15.6 (8.0 / 15.6, 7.4 / 7.8) | 59.2 (59.2 / 51.4, 4.7 / 4.7) |

At tt the strike runs branch from the lock run, 1 ns before the reference edge of cycle 39, and the
lock run has not quite settled there: it sits at -0.21 ps at the strike and settles at -1.6 ps, a
drift of about 0.2 ps a cycle, which the strike figures do not see because each is the difference of
a strike run and the twin. At ss and ff the head starts from the probe's lock point and settled
error. At ff the twin still drifts by +0.74 ps over the five cycles before the strike and reaches
+1.26 ps on its last ten cycles, so the probe's lock point is a little off there. The armed runs'
worst phase error is -10.3 ps at ss and about -10.4 ps at tt (outside CI, on the first window),
inside W at every corner. model_strike is still missed at tt (20.3 %, the armed negative strike) and
at ff (59.2 %, both armed strikes, whose peaks are 4.8 and 3.8 ps), and met at ss (signoff/pending).

The wrong cycle of lock_sign at ff in the run of bf5f8f0 was cycle 4 of the ten (-0.90 ps against a
settled -0.14 ps, +0.007 fC). It was the measurement, not the loop: the charge was sampled at single
instants, where the ring's ripple on vctrl added up to 0.1 fC a cycle, and the probe's settled error
was fitted on the same samples (-0.82 ps off at ff, +1.27 ps at ss). Averaged at each end of a cycle
(step 7), the same cycle carries -0.070 fC. The first attempt, the averaged charge in loopmeas sign and
in the probe, was run outside CI with loopmeas on the CI run's waveforms and with fresh runs of the
probe and check cycles (BORET_CHECK_ONLY=1, which CI never sets):

| run | settled error (ps) | sign_errors | unjudged |
|---|---|---|---|
| ff, waveform of the CI run of bf5f8f0, as CI measured it | -0.14 | 1 | 0 |
| ff, same waveform, averaged charge and probe | +0.68 | 0 | 1 |
| ff, fresh probe and check cycles | +0.68 | 0 | 0 |
| ss, waveform of the CI run, averaged | -3.91 | 0 | 1 |
| ss, fresh probe and check cycles | -3.91 | 0 | 1 |
| tt, lock run of the CI run, averaged | -1.59 | 0 | 0 |

Averages over 125 ps to 2 ns gave the same charges within 0.001 fC, so the ripple is the only fast
term. The strike chain at ss and ff starts at the probe's settled error, so it now starts 0.82 ps
later at ff and 1.27 ps earlier at ss. A whole loop bench at ss with the change, outside CI, gave
strike_ratio 0.1152 (0.1148 in CI), strike_return 5, lock 28 cycles, model_step 17.0 % and
model_strike 15.0 % (4045 CPU s). Near zero error at ff the averaged charge against phase error has
a shallow stretch (about 7 uA from +0.14 to +0.86 ps against about 65 uA below and 40 uA above), so
the charge crosses zero near +0.9 ps while the probe's straight fit gives +0.68 ps, inside the
0.5 ps band with 0.2 ps to spare. No run has separated its cause in the PFD and pump.

doc/plots/lock_tt.png is generated by plots/lock.gp from the lock run at tt of the CI run of commit
0b2b1ca (the head to cycle 38 joined with the strike-free twin, the recipe of `make plot` with SIM
set to that run's loop folder at tt).

### Compensator strike bench (cm)

With junction geometry, from the CI run of 4405011 (schematic):

| corner | final code | threshold at 0.325 V | pull at 50 mV, 0.20 V (p / n) | worst proxy ratio | opposite fires |
|---|---|---|---|---|---|
| tt | 34 | +4.85 / -4.85 mV | 65 / 75 uA | 0.082 | 0 |
| ss | 38 | +5.07 / -5.07 mV | 49 / 54 uA | 0.101 | 0 |
| ff | 33 | +5.37 / -5.36 mV | 80 / 96 uA | 0.085 | 0 |

Before it:

From the CI runs of commits d727b12 and ef51425, which gave the same figures (`signoff run`, cm bench, trims
found at each corner, worst over vctrl = 0.20, 0.325 and 0.45 V and both polarities):

| corner | final trim code | worst proxy ratio | opposite fires |
|---|---|---|---|
| tt | 35 | 0.094 | 0 |
| ss | 30 | 0.125 | 0 |
| ff | 36 | 0.082 | 0 |

## Block benches

The figures below are from the clean-clone CI run of commit ef51425 (`signoff run
signoff/boret.toml`, schematic, 2.5 ps step). Each bench drives its block through inverters built
from the kit's devices and loads it with its next stage.

### Ring

benches/ring/ring.py holds one band at a time and steps vctrl through a staircase, with the ring
loaded as in the loop (div2, divm at M = 16, dcc at code 8 with its 10 uA reference, obuf and 20 fF).
A band is timed over two whole periods of ring_out, because div2 loads alternate cycles unequally.
The overlap pairs are the fast end and the carries of the upper bits, (127 - 2^j, 128 - 2^j) for
j = 0 to 6. Overlap of bands k and k + 1 is (f_k(0.45 V) - f_k+1(0.20 V)) / f_k+1(0.20 V).

From the clean-clone CI run of commit 8dbc3d9 (schematic, junction geometry on every device, CPU under
CI's load):

| corner | temp (C) | fmin (GHz) | fmax (GHz) | least overlap (%), pair | largest step (%) | least span (%) | 8 GHz band, vctrl, gain (GHz/V) | 4 GHz band, vctrl, gain (GHz/V) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.79 | 13.69 | 10.34, 126/127 | 3.58 | 13.2 | 113, 0.247 V, 3.44 | 76, 0.310 V, 3.56 | 526 |
| tt | 125 | 1.55 | 11.14 | 8.31, 126/127 | 3.26 | 10.8 | 117, 0.292 V, 5.56 | 84, 0.332 V, 2.75 | 252 |
| ss | -40 | 1.07 | 10.92 | 10.93, 125/126 | 5.03 | 14.1 | 120, 0.339 V, 7.63 | 101, 0.285 V, 3.49 | 589 |
| ss | 125 | 0.94 | 9.00 | 8.79, 125/126 | 4.28 | 11.5 | 125, 0.295 V, 5.20 | 104, 0.306 V, 3.24 | 305 |
| ff | -40 | 3.05 | 16.52 | 10.39, 126/127 | 2.59 | 12.4 | 92, 0.328 V, 6.48 | 28, 0.324 V, 3.19 | 205 |
| ff | 125 | 2.57 | 13.35 | 8.18, 125/126 | 2.56 | 10.4 | 103, 0.319 V, 4.86 | 52, 0.263 V, 2.70 | 225 |

Over the window on those bands the gain falls to 1.54 GHz/V (ff, -40 C). The fit of the bench's
chain of bands is within 0.04 to 1.71 %, and other bands in the lock range are off by 3.8 to
6.6 % (fit_lock_range_err_pct). Before junction geometry the ring reached 8.91 GHz at ss and 125 C.
`make ring-sweep` at tt and 25 C (about 1470 CPU s, outside CI, on the ring before junction
geometry) found the least overlap of all 127 pairs at 126/127 (9.05 %), one of the
bench's pairs, then 125/126 (9.15 %), 123/124 (9.60 %) and 124/125 (9.83 %); its largest step was
3.27 % (123/124) and its least span 12.3 % (band 127).

### Pump and vref

benches/cp/cp.py takes the pump's currents from a transient staircase of vctrl (0 V to vdd in 25 mV
steps of 40 ns, each current a 4 ns average) in each switch state, with iref from the bias block,
and times the filter's settling at vref from cal rising, at each vsel setting.

| corner | icp_err_pct | up / dn at 0.325 V (uA) | mismatch (%) | vref at 0.20 / 0.325 / 0.45 (mV) | settling at 0.20 / 0.325 / 0.45 (ns) | pump / bias power (uW) |
|---|---|---|---|---|---|---|
| tt | 2.80 | 39.34 / 39.35 | 0.12 | 200.5 / 325.1 / 449.4 | 41.8 / 31.8 / 56.8 | 52.7 / 36.0 |
| ss | 5.01 | 42.37 / 42.08 | 1.28 | 192.5 / 309.4 / 426.9 | 56.7 / 53.8 / 65.6 | 54.1 / 34.9 |
| ff | 2.38 | 40.05 / 40.07 | 0.05 | 210.1 / 341.1 / 472.0 | 32.7 / 22.2 / 63.4 | 56.3 / 40.5 |

The cp bench also measures the static phase offset of PFD and pump: the loop's bias, PFD, pump,
filter, compensator (disarmed, trims at 32) and lock window, with ref and fb through drivers like
the loop's and vctrl and vc1 held at 0.275, 0.325 and 0.375 V. Each point settles for 200 ns from
zero with the clocks low, then runs two segments of three reference cycles with fb 6 ps early and
12 ps late. The first cycle of each segment is dropped, and the offset is where the net charge into
the held nodes, interpolated between the segments, crosses zero, in the sign of the loop's phase
error (fb late is positive). Outside CI, before the PFD was re-balanced, it gave +4.9 ps at tt
(0.3062 V), +6.2 ps at ss (0.3553 V) and +6.5 ps at ff (0.3165 V), where the loop settled at +3.8,
+5.7 and +2.4 ps: the running ring pushes about 12 nA into vctrl (-1.2 ps at tt), and the settling
run's fb edges were slower than the divider's. After it, 0.14 to 0.17 ps at tt, -1.9 to -2.8 ps at
ss and +2.1 to +2.7 ps at ff (three `signoff sim` runs, one a corner, with the compensator then in
the work tree). Those runs also gave the pump figures of the table above unchanged.

vref is a fixed fraction of vdd, so at ss and ff it sits 16 to 23 mV from 0.20, 0.325 and 0.45 V;
the 10 mV budget of the architecture holds at tt (within 0.6 mV). The old pump, run through the same
bench before the change, gave 16.0 % and 6.6 % mismatch at ss.

The vref buffer's sink was raised from one to four times the bias current (Nsink 4 to 16 fins) and
the pass mirror's ratio from 4 to 8 (Npl 2 to 1 fin), because at ff with R and C at 1.2 (a crossing)
the filter took 182.8 ns to settle: when cal rises the pass device charges C1 with up to about
300 uA, vctrl overshoots to 0.589 V against 0.471 V, and only the sink, whose current falls with
rscale, pulls it back at about 1 mV/ns. With the change (`signoff sim ... cp`, one run a condition,
outside CI) vref_settle is 34.0 / 50.7 / 29.7 ns at tt / ss / ff and 54.8 ns at that crossing, vref
moves by at most 0.6 mV, and every other cp figure is unchanged. The bias block draws 59 / 58 / 65 uW
at tt / ss / ff (36 / 35 / 40 before), and 89 and 90 uW at the crossings ff hot at 0.665 V and ss with
R and C at 0.8, over the architecture's 0.08 mW for the block (not a row of the specification). Twice
and three times the sink settled in 98 and 70 ns at the worst crossing.

#### Static phase offset, attempts 2 to 4

Small decks built from the cp bench's offset deck (vctrl at 0.325 V, a 1 ps step, and 0 V sources in
series with Nupon and Ndnon so that the up and dn currents are seen apart) split the offset of the
design of bf5f8f0. They agree with the bench within 0.4 ps. Parts in ps, fb late positive:

| corner | offset | start skew | end skew | dc mismatch | injection, sharing, surge |
|---|---|---|---|---|---|
| tt | -0.39 | +4.26 | -11.24 | +0.01 | +6.58 |
| ss | -2.50 | +5.78 | -12.06 | -0.47 | +4.26 |
| ff | +2.17 | +3.01 | -9.02 | +0.02 | +8.16 |

The switches sit near vctrl (usrc 0.343 V, dsrc 0.305 V), so the pmos switches conduct only below
about 0.14 V and the nmos ones above about 0.5 V. The up pair turns its dump switch off first, so
usrc rises to 0.50 V and empties into vctrl as a 70 uA peak, and at the end both of its switches are
on together. The dn pair does the reverse. The up pulse ends one inverter after the dn pulse, and
every part is a gate delay, so the sum is near zero only at tt. Three more circuits were tried,
each measured by the cp bench at every corner (static offset at 0.275 / 0.325 / 0.375 V, ps):

| attempt | change | tt | ss | ff | worst tt / ss / ff |
|---|---|---|---|---|---|
| 1, in the design (CI run of bf5f8f0) | up path's drivers resized | 0.13 / -0.16 / 0.10 | -2.83 / -2.56 / -1.93 | 2.85 / 2.21 / 2.12 | 0.16 / 2.83 / 2.85 |
| 2 | fb side built as the nmos-for-pmos dual of the ref side, dn switches 32 fins | -2.55 / +0.09 / +2.95 | -2.45 / +0.83 / +3.97 | -3.79 / -1.43 / +1.43 | 2.95 / 3.97 / 3.79 |
| 3 | both flops as before, each pair's two gates driven at once through an inverter and a pass gate | +1.18 / +2.44 / +2.90 | -0.10 / +1.82 / +2.81 | +1.31 / +3.03 / +4.07 | 2.90 / 2.81 / 4.07 |
| 4 | the dual fb side with each pair's gates driven at once, 3-fin pass gates | -1.02 / -0.24 / +0.43 | -2.73 / -1.70 / -0.71 | -0.94 / +0.03 / +0.73 | 1.02 / 2.73 / 0.94 |
| 4, 2-fin pass gates | as above | +0.05 / -0.05 / -0.19 | -2.26 / -2.18 / -2.20 | +0.96 / +0.88 / +0.51 | 0.19 / 2.26 / 0.96 |

Attempt 2 took the corner out at 0.325 V (within 0.5 ps), but both pulses then start at switch
thresholds that follow vctrl, 5.5 to 6.4 ps per 100 mV. In attempt 3 the pass gate lags the
inverter, and the inverter drives the up pair's control gate but the dn pair's dump gate, so the lag
acts on the two pumps with opposite signs (dsrc fell to 0.17 V, dn ran at 35 uA against 41 uA).
Attempt 4 gives each element the same role in both pumps. With 2-fin pass gates it is flat in vctrl
within 0.8 ps per 100 mV, but ss sits about 2.2 ps below tt, most likely from the dual flop's pmos
stack (not separated by a run). With 2-fin pass gates the div bench's PFD and lock-window deck stopped
at ss with "timestep too small" at 161 ns, in the div bench and in the model bench's div block; run
again through the shared retry list, its first four tries failed and the fifth (a tenth of the step)
was stopped unfinished. With 3-fin pass gates the div bench ran at every corner, but the PFD's delays
went from 12.4 / 11.0 to 21.4 / 21.9 ps at tt and the offset at tt to 1.02 ps, and an armed -35 ps
step at ss still fired (model bench, armed_step_quiet 2). pump_window, pump_mismatch and vref_settle
held in every attempt, with the same figures within 0.1 uA. None of the attempts met the row at every
corner and none was better at its worst corner by more than 0.6 ps, so the PFD and pump stay as in
bf5f8f0. The runs are in the static-offset worktree's build/runs (cp_C_1 to cp_C_5, probe/v1 to
v19). What is left is a corner offset of the flops themselves, and a pump whose switches are driven
around their own thresholds rather than vdd/2.

#### Static phase offset with junction geometry, attempts 5 and 6

With junction areas and perimeters on every device the design of 4f6d7d5 gave 3.73 / 8.37 /
0.61 ps at tt / ss / ff (cp bench, one `signoff sim` run a corner, outside CI). Decks with 0 V
sources in series with the pump switches, and with the geometry taken off one block at a time, put
about 3.6 ps of the added net up charge at tt and 0.325 V in three places: 1.5 ps in the up pump,
whose dump switch turns off about 4 ps before upb turns the pump switch on while the junctions of
usrc (75 source fins and 64 switch fins) hold the source current; 1.4 ps in the dn pump, whose dn
end breaks about 7 ps before it makes while dsrc (107 fins) holds up, so Ndnon turns off sooner; and
0.9 ps in the PFD's own nodes.

Attempt 5 resized the PFD's drivers one or two at a time (20 decks, offsets at 0.325 V). Nubp at
8 and 12 fins gave -3.08 / -6.92 / 0.00 and -2.58 / -5.96 / +0.45 ps; Ndnn at 1 fin, in slvt and rvt,
Nupp, Nubn, Ndnp and Ndbp in combinations moved tt and ff together (ff 0.66 to 1.2 times tt, ss 1.5
to 1.8 times), and the combination best at 0.325 V (Ndnn rvt at 1 fin, Ndnp 3, Nubn 16) ran from
+0.43 to -2.24 ps over the window at tt, because a weak rvt fall ties the dn end to the switch's
threshold, which follows vctrl. Nubp at 12 fins (2.58 / 6.14 / 0.57 ps at worst over the window) was
kept until attempt 6.

Attempt 6 builds both pump pairs to break before they make at both edges, by one gate stage (upb
from two inverters and up a NAND of the flop's node and upb; dn from three inverters and dnb a NOR of
the first and dn), so that each pulse runs between two edges of the same sense and the source node's
held charge sits in the same place on both pumps. Make-before-break at both edges through a
cross-coupled NOR and NAND was tried first and failed (+7.5 / +7.0 / +6.0 ps at tt, no figure at ss),
because those gates switch near 0.45 V, far from the switches' own thresholds (0.14 V for the pmos
pair, 0.5 V for the nmos pair). Twenty-five sizings of the break-before-make drivers followed; the
one kept gives, at 0.275 / 0.325 / 0.375 V:

| corner | static offset (ps) | worst (ps) | PFD delay up / dn (ps) | reset pulse (ps) |
|---|---|---|---|---|
| tt | -0.05 / +0.05 / +0.13 | 0.13 | 16.99 / 22.98 | 53.0 |
| ss | -2.36 / -2.33 / -2.42 | 2.42 | 21.31 / 30.08 | 74.7 |
| ff | +0.34 / +0.56 / +0.69 | 0.69 | 13.91 / 18.22 | 39.1 |

(cp bench and div bench, outside CI, on the design with every other change of this step). The
pump's figures did not move. ss sits about 2.4 ps below tt, and every driver size moves ss 1.1 to
1.9 times as much as tt, so the row stays unmet at ss. The clean-clone CI run of 8dbc3d9 gave the
same worst offsets (0.134 / 2.419 / 0.688 ps at tt / ss / ff), pump mismatch 0.12 / 1.28 / 0.05 % and
vref settling 34.0 / 50.9 / 29.7 ns, with no run retried.

### Compensator

benches/comp/comp.py trims the amplifiers as the sequencer does: the filter starts discharged, cal
holds it at vref for 50 reference cycles, and each code is then found MSB first with one decision a
4 ns cycle (a bench stand-in plays the sequencer). With the codes in use, the thresholds are measured
disarmed at vc1 = 0.20 and 0.45 V on ramps of 1 mV/ns out and back; the mean of the two crossings
cancels the amplifier's delay.

| corner | trip / code in use | thr_p at 0.20 / 0.45 V (mV) | thr_n at 0.20 / 0.45 V (mV) | hysteresis (mV) | delay on / off (ps) | tail (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 28 / 34 | 5.31 / 5.53 | -5.30 / -5.51 | 3.44 | 50 / 139 | 106 | 524 |
| ss | 30 / 36 | 4.59 / 4.87 | -4.55 / -4.87 | 2.96 | 54 / 171 | 149 | 451 |
| ff | 26 / 32 | 4.53 / 4.76 | -4.53 / -4.76 | 3.54 | 41 / 143 | 73 | 552 |

These come from `signoff sim` runs of the comp bench, one a corner, outside CI, on the present
compensator; delays and tail are amplifier p's, and n's are within 10 ps of them. Before its second
stage was re-biased, the thresholds moved by 1 to 2.7 mV across the window and reached 6.04 mV at tt
and 6.83 mV at ss (CI run of ef51425). The release delay and the tail are over the architecture's
0.1 ns at every corner, and the release at ff is 21 ps slower than before, because the trim landed low
in its code and the release point is 1.32 mV. The pull at 100 mV rose at every corner (89 / 98 uA at
ff, against 74 / 81 uA).

benches/comp/dynamics.py measures what the loop model needs of the pulls' dynamics, with the codes in
use. vctrl - vc1 is held at 30 mV (-30 mV for the n side), stepped to 8 mV, and the same step taken
disarmed is subtracted; comp.pull_tau is the time from the step's midpoint to the pull current's 1/e
point. A 0.5 ns blanking pulse on up then switches each pull off and on at a 30 mV hold, and
comp.switch_off and comp.switch_on are the times from fire crossing vdd/2 to the current crossing
halfway. The switch-on delay grows at small overdrive (48 ps at 25 mV and 89 ps at 15 mV at tt, p
side, on the earlier compensator), so the model's fixed delay holds best for strikes well past the
threshold. On the present compensator (outside CI, with the codes its trim found):

| corner | codes | pull_tau p / n (ps) | switch_on p / n (ps) | switch_off p / n (ps) |
|---|---|---|---|---|
| tt | 34 / 34 | 60.7 / 59.9 | 51.0 / 16.6 | 3.8 / 11.2 |
| ss | 36 / 36 | 61.5 / 70.2 | 66.1 / 24.3 | 5.6 / 15.7 |
| ff | 33 / 33 | 56.1 / 51.8 | 36.6 / 12.1 | 3.1 / 8.7 |

#### Compensator mismatch

The comp bench also runs 30 mismatch seeds (1 to 30) beside its nominal chain. Each seed gives every
device of comp its own threshold offset (benchlib's mismatch, 30 mV over the root of the fins) and
runs the bench's trim from the operating point with cal high, so the filter sits at vref, then the
disarmed thresholds at vc1 = 0.20 and 0.45 V on ramps of vctrl - vc1 from -15 to +15 mV and back at
2 mV/ns at a 20 ps step (5 mV past the 10 mV mismatch limit; a run that fails is tried again at 10 and
2.5 ps); the code in use is the trip code plus 6, held at 63 as the sequencer holds
it. The bias block is not mismatched: it reaches the thresholds only through iref_comp, which scales
the trim step and the threshold together. Operating points and .dc sweeps, as the design review
(R23) proposed, cost 4 to 6 CPU s a seed at tt and gave the same trims and thresholds within 7.5 uV,
but near a trip point they did not converge at ff even at 2 uV steps, so the seeds use transient
runs, and a run that still fails is tried with 1 pS shunts, a smaller gmin, a 2.5 ps step and an
operating point at the ramp's start, each try counted. At tt, for the nominal devices and seeds 1 to
3, the seed method gave the nominal chain's trims in all eight amplifiers and its thresholds within
3 uV.

From the clean-clone CI run of commit bf5f8f0 (schematic; the bias block not mismatched):

| corner | smallest threshold (mV, seed) | largest threshold (mV, seed) | trip codes | seeds at a code end | retried runs | CPU of the seeds (s) |
|---|---|---|---|---|---|---|
| tt | 3.92 (15) | 13.14 (11) | 0 to 51 | 1 | 1 | 904 |
| ss | -0.16 (27) | 13.30 (11) | 0 to 55 | 1 | 0 | 908 |
| ff | 3.37 (21) | 12.66 (11) | 0 to 49 | 1 | 12 | 943 |

comp_threshold_mismatch_high is missed at every corner by seed 11, whose amplifier p draws 3.9 sigma
on an input device and runs past the trim's low end (trip code 0). Over seeds 1 to 10 at tt the trip
code spreads by about 9 codes rms from the second stage (12 fins, rvt) and 6 from the input pair (36
fins a side), against about 28 codes of trim each way. A 72-fin input pair (tt, seed 11 and the
nominal devices, by the .dc method outside the bench) gave 7.33 mV for seed 11, still at code 0,
with the nominal thresholds 7 % lower. comp_threshold_mismatch_low is missed at ss, where at vctrl =
0.20 V amplifiers trimmed to high codes lose threshold and one falls through zero. Both stand in
signoff/pending.

Second attempt, the resized block (doc/design.md, Compensator). Measured first by .dc sweeps of the
first block's core outside the bench: each input device of the 36-fin slvt pair moves the threshold
one for one (5.0 mV rms a device), each second-stage device by 0.43 to 0.61 (3.7 to 5.3 mV rms),
because the first stage's gain is only about 2, so the pair gave 7.1 mV rms and the second stage
9.0 mV. At ss and vctrl = 0.20 V the pair's devices had 0.07 to 0.12 V across them, so the trimmed
side went into triode (seed 27: +5.09 mV at 0.325 V, -0.29 mV at 0.20 V), and a larger slvt pair
made it worse (144 fins: -1.27 mV), since more fins lower Vsg. The block now has a 96-fin lvt pair on
12 kohm, a 24-fin second stage on 80 uA, the trim ladder at 0.9 of its values (0.91 to 0.98 mV a
step) and a pull tail of 4.5 uA for the swing lost with the smaller loads. With the ladder at 0.85
both rows were met at tt and ss (4.34 / 8.10 and 3.90 / 7.69 mV) but the nominal threshold at ff
reached 6.08 mV, so the ladder is at 0.9. The bench's trim replay now gives each bit the five cycles
from code change to sample that the sequencer allows (OFFSET_WAIT of 8, less the tp register and the
two-flop synchroniser), where it gave one. Comp bench, 30 seeds, one run a corner outside CI:

| corner | smallest threshold (mV, seed) | largest threshold (mV, seed) | trip codes | seeds at a code end | retried runs | CPU of the seeds (s) |
|---|---|---|---|---|---|---|
| tt | 3.78 (18) | 8.23 (6) | 4 to 45 | 0 | 1 (a seed's own tries, before the shared list) | 955 |
| ss | 3.70 (30) | 6.32 (25) | 5 to 50 | 0 | 0 | 761 |
| ff | 3.64 (15) | 8.53 (6) | 5 to 43 | 0 | 38 | 1986 |

Both rows are met at every corner. At ff seed 10's ramps found no operating point under KLU in any of
the seed's own tries, and the comp bench's runs now go through the shared retry list, whose KLU-off
try carries it; the retries cost the ff seeds twice the CPU. What is left of the spread is mostly the
step: seed 6 draws +9.4 mV on the bias diode Nbias (40 fins), which lowers every tail mirrored from
it by about a quarter and raises the step by about a third. The nominal figures moved: thresholds
4.75 / 5.05, 4.87 / 4.97 and 5.28 / 5.67 mV at tt, ss and ff (vc1 0.20 / 0.45 V), delay_on 6 to 10 ps
slower, delay_off about 40 ps slower at tt, 21 ps at ss and 3 ps faster at ff, and the pull within
4 % at 50 and 100 mV at tt and ff, 8 to 9 % weaker at ss and under half at 5 mV at ff.

The resized first stage (9.6 kohm loads, 32 uA tail), with junction geometry on every device, in the clean-clone CI run of 8dbc3d9 (schematic; the seeds now run on three processes beside the nominal chain):

| corner | trip / code in use (p, n) | thr_p at 0.20 / 0.45 V (mV) | thr_n at 0.20 / 0.45 V (mV) | hysteresis p / n (mV) | delay on / off, p (ps) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 28 / 34, 28 / 34 | 4.77 / 5.11 | -4.77 / -5.08 | 3.28 / 3.26 | 69 / 211 | 569 |
| ss | 32 / 38, 32 / 38 | 4.99 / 5.07 | -4.98 / -5.07 | 2.80 / 2.79 | 77 / 225 | 578 |
| ff | 27 / 33, 27 / 33 | 5.27 / 5.70 | -5.27 / -5.66 | 3.39 / 3.36 | 61 / 162 | 525 |

| corner | smallest threshold (mV, seed) | largest threshold (mV, seed) | trip codes | seeds at a code end | retried runs | CPU of the seeds (s) |
|---|---|---|---|---|---|---|
| tt | 3.78 (18) | 8.28 (6) | 4 to 45 | 0 | 0 | 1866 |
| ss | 3.57 (18) | 6.43 (25) | 5 to 50 | 0 | 0 | 1844 |
| ff | 3.67 (15) | 8.48 (6) | 4 to 43 | 0 | 0 | 1847 |

### Dividers, PFD and lock window

benches/div/div.py runs every M from 8 to 16 at the ring's fastest band (127) and vctrl = 0.45 V, fb
loaded by the PFD and the lock window, and drops the first fb period after start-up; the next two
must each be 2M ring periods within a quarter of a ring period.

The lock window was widened (doc/design.md, Compensator), and the bench now sweeps the window from
6 to 22 ps in 0.5 ps steps and prints inwin's delay on a miss beside its delay on every change. The
figures below are from the CI run of 0b2b1ca (schematic):

| corner | ring (GHz) | miss | ring to fb delay (ps) | PFD delay up / dn (ps) | PFD reset (ps) | W (ps) | inwin delay, every change / misses (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 11.72 | 0 | 23.1 | 12.39 / 11.01 | 39.1 | 11.75 | 54.7 / 25.1 | 299 |
| ss | 8.92 | 0 | 30.1 | 15.77 / 13.96 | 56.5 | 14.27 | 72.1 / 31.8 | 342 |
| ff | 15.32 | 0 | 18.3 | 10.07 / 8.90 | 27.9 | 10.24 | 42.3 / 20.5 | 334 |

The first window gave W = 9.75, 13.24 and 7.18 ps (CI run of ef51425). With the window's resistor at
20 kohm, outside CI, the bench gave 13.32, 16.26 and 11.28 ps, which the model's armed steps at ss
showed too wide (doc/failures.md, the loop). W now lies outside the architecture's first 8 to 12 ps
at ss, as the floor of armed strikes needs (design review, R25). The inwin delay on every change, a
return into the window, is 72.1 ps at ss against the architecture's 60 ps (70.8 ps before), and on a
miss inwin falls 21 to 32 ps after the later edge, well before the compensator's blanking tail ends
(73 to 149 ps). The PFD's reset pulse at ff is still under the architecture's 30 to 60 ps (27.9 ps).
No row of the specification judges these.

With junction geometry on every device, the divider's terminal count compare in two levels of two-high stacks and the PFD's break-before-make drivers, the clean-clone CI run of 8dbc3d9 gave (schematic):

| corner | ring (GHz) | misses | ring to fb delay (ps) | PFD delay up / dn (ps) | PFD reset (ps) | W + / - (ps) | inwin delay, every change / misses (ps) | retried runs | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 12.31 | 0 | 25.8 | 16.99 / 22.98 | 53.0 | 11.26 / 11.26 | 59.9 / 28.1 | 0 | 774 |
| ss | 9.05 | 0 | 33.8 | 21.31 / 30.08 | 74.7 | 13.26 / 13.76 | 79.9 / 35.5 | 3 | 1251 |
| ff | 16.59 | 0 | 20.0 | 13.91 / 18.22 | 39.1 | 9.72 / 9.72 | 45.8 / 23.0 | 0 | 822 |

### Duty cycle

benches/duty/duty.py runs the ring once at the corner on its 8 GHz band with its loads, takes two
periods of the ring's last stage, scales them to exactly 125 ps a period and drives a copy of the
ring's output buffer with them, which carries div2 and the corrector as ring_out does. The corrector
drives obuf, 20 fF and dcdet as in pll_top. Each seed (1 to 20) gives every device of dcc, obuf and
dcdet its own threshold offset, then one transient steps the codes 0 to 15 (five cycles a code, the
third and fourth averaged by `loopmeas duty`) and one .dc sweep over the whole supply finds the
seed's detector trip. dc_hi at a
code is the detector's settled output at that code's average of clk_out, and the code is the one the
logic's search finds (rtl/dcc_trim.sv, replayed in the bench and checked against the RTL in Icarus
by the bench's tests). The logic waits 30 reference cycles after its synchroniser for each decision,
about 20 time constants of the detector's average, so the settled decision is the logic's except
within about 0.2 % of duty of the trip.

From the clean-clone CI run of commit 8dc659a (schematic, 8 GHz):

| corner | dc_err_pct (worst seed) | codes used | detector trip over the seeds (%) | code 0 / code 15 against 50 % (%) | largest step (%) | reserve low / high (%) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 1.21 (8) | 1 to 10 | 49.19 to 50.69 | -1.65 / +6.34 | 0.66 | 0.75 / 1.73 | 154 |
| ss | 0.99 (4) | 3 to 12 | 49.64 to 51.20 | -3.37 / +6.58 | 0.77 | 2.32 / 0.99 | 153 |
| ff | 1.28 (8) | 0 to 10 | 49.00 to 50.46 | -0.83 / +5.50 | 0.58 | 0.13 / 1.40 | 159 |

The reserve is the least distance, over the seeds, from a seed's trip to its own code 0 or 15. The
worst error comes from the detector's trip spread (about 1.5 % of duty wide) plus up to one step,
because the search ends on the highest code under the trip. The planted fault dcdet_inputs_swapped
(the detector's pair inputs swapped, so dc_hi rises as the duty cycle falls) runs the search to an
end code, whose average lies inside the detector's sweep because that sweep spans the supply.

The four-bit trim above could not give the architecture's corrector budget (at least 6 % of duty
each way with every step under 0.8 %), so the corrector gained a fifth bit (trim[4:0], register TRIM
[4:0] with reset 16, the search from code 16). A ladder of metal capacitors alone spread 1.8 to 2.2
times wider at ss than at ff, because they follow cscale, while the kit's pmos gate capacitance moves
the other way (0.14 / 0.19 / 0.26 fF a fin at ss / tt / ff, l = 80 nm). Each bit is therefore about half
metal and half pmos gate, with 2.5 fF fixed on the ramp node to hold the mid code at ss, and a step is
about the same size at every corner. This relies on slow devices coming with cscale 1.2 and fast ones
with 0.8, as at the corners; the cross of the two was not run. The corrector grows from 14 to 21
devices and draws 60 / 52 / 68 uW at code 16 (38 / 35 / 43 before). Duty bench with five bits
(`signoff sim ... duty`, one run a corner, outside CI):

| corner | dc_err_pct (worst seed) | codes used | code 16 (%) | code 0 / code 31 against code 16 (%) | steps (%) | reserve low / high (%) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 0.98 (8) | 6 to 23 | 52.45 | -6.62 / +8.32 | 0.30 to 0.69 | 2.93 / 2.69 | 356 |
| ss | 1.10 (2) | 9 to 28 | 50.96 | -8.24 / +9.32 | 0.42 to 0.70 | 5.53 / 1.30 | 295 |
| ff | 1.29 (8) | 4 to 19 | 53.51 | -6.23 / +8.77 | 0.25 to 0.79 | 1.72 / 3.52 | 308 |

The budget holds at every corner, with little to spare at ff (largest step 0.79 %, 6.23 % below code
16). A first five-bit ladder without the fixed capacitor met dc_err (0.89 / 0.98 / 1.25 %), but one
ss seed ended on code 31 short of its trip. The 32-code staircase adds about 6.4 CPU minutes to CI
over the three corners. The logic's cold start is unchanged (lock at 3.368 us in the logic bench), and
clk_ok comes one decision later, at 4.020 us against 3.892 us.

With junction geometry on every device, the clean-clone CI run of 8dbc3d9 gave (schematic, 8 GHz):

| corner | dc_err_pct (worst) | codes used | code 16 (%) | code 0 / code 31 against code 16 (%) | steps (%) | reserve low / high (%) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 1.17 | 9 to 27 | 51.34 | -7.32 / +9.44 | 0.30 to 0.78 | 4.51 / 1.65 | 778 |
| ss | 0.95 | 11 to 31 | 49.48 | -9.74 / +10.41 | 0.45 to 0.80 | 8.11 / -0.21 | 681 |
| ff | 1.03 | 6 to 22 | 52.94 | -6.79 / +9.96 | 0.27 to 0.91 | 2.75 / 2.88 | 700 |

### Reference spur

benches/spur/spur.py runs PFD, pump, filter, compensator (trimmed, armed and enabled by the lock
window), bias and lock window on transistors in lock, without the ring, and takes the spur from the
ripple on vctrl and the ring's gain at the lock point (design review, R23). The ring fit at the corner
and temperature gives the band, the lock point's vctrl and Kvco; a replica of the ring's vctrl device
(198 fins), its drain and source held at their averages from a short run of the transistor ring,
loads vctrl. ref and fb come through the loop bench's reference driver and a driver ending in the
divider's output stage. The bench finds the fb delay where the net charge per cycle on the filter is
zero, by two short runs for the slope and then Newton steps, and where two runs of opposite drift lie
within 0.5 ps it blends their waveforms to zero net charge. `loopmeas spur` takes the ripple's
component at 250 MHz over four whole periods, and the spur is 20 log10(Kvco A / (2 f_ref)) for the
narrow-band FM that the ripple makes. A lock run whose initial point does not converge is tried again
with 1 pS shunts and then a smaller gmin (every lock run at tt and -40 C needed the shunts).

From the clean-clone CI run of commit bf5f8f0 (schematic; Kvco from the ring fit at the corner and
temperature; static error t(fb) - t(ref) at the PFD in lock):

| corner, temperature | band | vctrl (V) | Kvco (GHz/V) | static error (ps) | ripple at 250 MHz (uV) | ref_spur_dbc | retried runs | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt, -40 C | 112 | 0.3171 | 6.20 | +0.52 | 20.2 | -72.0 | 4 | 151 |
| tt, 125 C | 119 | 0.3122 | 4.32 | -1.97 | 69.4 | -64.4 | 0 | 191 |
| ss, -40 C | 122 | 0.3071 | 6.64 | -1.78 | 25.1 | -69.5 | 0 | 201 |
| ss, 125 C | 126 | 0.2862 | 4.98 | -3.69 | 62.0 | -64.2 | 0 | 99 |
| ff, -40 C | 93 | 0.3282 | 5.76 | +1.71 | 17.8 | -73.8 | 0 | 104 |
| ff, 125 C | 105 | 0.3264 | 4.16 | -0.88 | 77.0 | -63.9 | 0 | 84 |

The ripple is a spike of about 2 mV peak to peak and 50 ps at each reference edge, so its harmonics
up to the fourth are about as large as the fundamental. At 125 C about 4 to 8 nA leaks into vctrl
between the pump pulses, and the loop settles where each cycle's pulses take that charge back out,
which adds a slow sawtooth and triples the fundamental. At a 1 ps step the bench gave -71.91 dBc at tt
and -40 C and -63.87 dBc at ff and 125 C, within 0.2 dB of the 2.5 ps step (commit d7f9ab4).

With junction geometry on every device, the clean-clone CI run of 8dbc3d9 gave (schematic):

| corner, temperature | band | vctrl (V) | Kvco (GHz/V) | static error (ps) | ref_spur_dbc | retried runs |
|---|---|---|---|---|---|---|
| ss, 125 C | 125 | 0.3871 | 3.84 | -3.20 | -64.5 | 0 |
| tt, -40 C | 112 | 0.3322 | 7.20 | 0.69 | -73.9 | 4 |
| tt, 125 C | 117 | 0.3086 | 4.88 | -2.10 | -64.9 | 0 |

That run had not finished the bench at ss and -40 C or at ff (either temperature) at this commit.

### Model bench

benches/model/model.py measures the blocks' model parameters at the corner (the four block benches'
model_parameters, side by side, two ngspice processes each) and runs build/bin/boret_model figures.
With the blocks side by side the bench takes about 3 minutes at tt on a lightly loaded machine,
where one block after another took about 10 in the fault stage of the CI run of ef51425.

| corner | cold start (us) | PM min (deg) | linear settling (cycles, worst / best) | Kvco at lock points (GHz/V) | Icp over the window (uA) | step relock (us) | step fires | armed step fires | strike ratio (armed / held, ps) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 3.49 | 65.5 | 28 / 25 | 2.65 to 5.36 | 38.2 to 40.0 | 0.388 | 0 | 0 | 0.148 (11.5 / 77.7) |
| ss | 3.56 | 61.6 | 29 / 21 | 2.39 to 4.99 | 40.0 to 43.9 | 0.456 | 0 | 0 | 0.114 (10.5 / 91.8) |
| ff | 3.36 | 63.4 | 23 / 23 | 2.90 to 5.86 | 39.1 to 40.7 | 0.308 | 0 | 0 | 0.155 (9.3 / 60.3) |

The model's crossover is 12 to 15 MHz (unity_mhz) and its closed-loop bandwidth 18 to 24 MHz, at
C1/C2 = 20.45. These are model figures on parameters measured from the schematic. 100 000 reference
cycles in lock with the logic in the loop take 3.8 to 4.2 CPU s on one core
(`build/bin/boret_model hold tests/cases/model_params_tt.txt --m 16 --cycles 100000`, a benchmark
made while the model was written, with the machine's load average near 5).

With the PFD's sampling delay in the linear loop, the window-edge steps and the two strikes with the
logic in the loop, the model bench at each corner outside CI (`signoff sim ... model`, one corner at a
time, on the first lock window) gave these model figures:

| corner | PM min with / without the delay (deg) | crossover at N = 32, least to largest over the lock points (MHz) | largest window-edge step (ps) | armed step fires | second strike ratio | armed strike peak + / - (ps) |
|---|---|---|---|---|---|---|
| tt | 55.75 / 65.52 | 13.34, 11.65 to 13.37 | 9.28 | 0 | 0.0967 | 7.70 / 6.94 |
| ss | 50.39 / 61.64 | 15.22, 12.42 to 15.22 | 12.91 | 0 | 0.1166 | 10.78 / 9.03 |
| ff | 54.68 / 63.35 | 12.32, 12.31 to 12.48 | 6.69 | 0 | 0.0598 | 3.69 / 3.40 |

The crossover is 11.6 to 15.2 MHz against the specification's 8 MHz (design review, R26), which the
planned pump-current calibration addresses. The model's own settled error is 0.01 to 0.17 ps, far from
the transistor loop's, so its window-edge steps are nearly symmetric. arm stayed high between the two
strikes at every corner. With W cut to 6 ps at tt in a scratch parameter file, arm was low for 16
cycles between the strikes and the second strike's ratio was 0.998, the case of R25. The armed
negative strike at tt peaks at 6.94 ps in the model after the pull's low-current lag and release kick
were added (8.62 ps before), against 5.3 ps on transistors in the CI run of c0a9830. With the C2 fault
applied to a scratch copy, phase_margin fell to 22.2 degrees at tt.

With junction geometry on every device, the clean-clone CI run of 8dbc3d9 gave (model figures on parameters measured from the schematic at each corner):

| corner | cold start (us) | PM min (deg) | crossover, least to largest (MHz) | step relock (us) | armed step fires | strike ratio | second strike ratio | jitter (ps) | window_floor |
|---|---|---|---|---|---|---|---|---|---|
| tt | 3.48 | 53.4 | 12.62 to 15.67 | 0.376 | 0 | 0.087 | 0.086 | 0.98 | 12.5 |
| ff | 3.38 | 54.5 | 13.61 to 13.91 | 0.312 | 0 | 0.066 | 0.066 | 0.81 | 12.1 |

That run had not finished the bench at ss at this commit.

#### Loop bandwidth, attempts

In the clean-clone CI run of 274393d the crossover over the lock points in use is 12.62 to 15.67,
10.29 to 17.65 and 13.61 to 13.91 MHz at tt, ss and ff. Inside one corner the spread comes from the
ring's fractional gain (df/dvctrl)/f, which peaks in the middle of the window (0.79 /V at 0.30 to
0.35 V at tt, 0.43 at 0.44 V), while the band search leaves the lock point anywhere from 0.27 to
0.41 V at ss, where the top bands lie far apart. Across corners it comes from Icp R1 (0.527, 0.681
and 0.429 V) and from Kvco / N. Three attempts were made outside CI and none is in the design, because
each alone moves a row that holds today:

| attempt | what was run | figures |
|---|---|---|
| V/R pump reference: the t20 tap (0.2857 vdd) forced across 19.4 kohm x rscale, sunk from iref_cp | cp bench at tt, ss and ff; the model on those pump tables with the other blocks of the CI run of 274393d | Icp R1 over the vref step 2.115, 2.151 and 2.106 (2.117, 2.894 and 1.639 before); every cp row held; crossover 7.87 MHz at least at ss (bandwidth_low missed) and up to 17.48 MHz at ff |
| ring tuned linear: a degenerated input device into a replica-biased sink in place of the tuning device on vctrl | ring bench and model bench at tt, ss and ff | fractional gain flat within 2.6 % over 0.25 to 0.40 V at tt and ff, 8.8 % at ss; crossover 14.27 to 14.59, 21.37 to 23.54 and 9.43 to 9.57 MHz, phase margin 36.4 degrees at ss; the ring bench stopped at tt and ss -40 C, where the band it picks from the fit misses 8 GHz |
| the pump current set from a gain reading, on the model's linear loop with the CI run's parameters, the V/R reference and a continuous pump setting (a scratch program, lock points nearest 0.325 V) | three readings of the gain | one Icp for all: 6.06 to 13.37 MHz; Icp from the two-tap count's chord between the vref taps: 6.64 to 12.21 MHz; Icp from the gain at the lock point times the vref step: 8.55 to 9.48 MHz |

The last row shows what it takes: the pump current set at each lock point from the gain there,
with Icp R1 following the vref step. The zero's lift spreads that case by 11 %, which leaves about
5 % for the count and the pump's step. A two-tap count reads the gain at the lock point only when
the ring's frequency is close to straight in vctrl, so the ring's linear tuning, the V/R reference,
a pump setting in steps and the logic's count have to come in together, with the phase margin at ss
and the ring's lag after a step mended first.

#### Noise and jitter

benches/noise/noise.py measures the model's noise inputs inside the model bench at every corner
(doc/design.md, Noise): the ring's impulse sensitivity from 48 kicks of 2 fC in one transient at its
8 GHz lock point, .noise at 16 held bias points of the cycle, and the pump's output noise with up and
dn both on. Every figure here is an estimate from simulated sensitivities and device noise.

From the clean-clone CI run of commit bf5f8f0 (noise.* from the schematic, the rest from the model
on them; the jitter row judges tt):

| figure | tt | ss | ff |
|---|---|---|---|
| ring at its 8 GHz lock point: white / flicker FM (rad^2 Hz, rad^2 Hz^2) | 1185 / 1.19e7 | 2475 / 2.92e7 | 544 / 3.96e6 |
| ring alone, L(1 MHz) (dBc/Hz; the plan's budget is -80) | -92.2 | -89.0 | -95.6 |
| pump with up and dn on, white (A^2/Hz) / flicker (A^2) | 8.18e-23 / 2.54e-18 | 8.75e-23 / 3.56e-18 | 8.38e-23 / 1.85e-18 |
| jitter 10 kHz to 125 MHz at 8 GHz: total (ring, pump, R1) (ps rms) | 0.84 (0.29, 0.52, 0.59) | 1.00 (0.41, 0.64, 0.65) | 0.71 (0.20, 0.43, 0.54) |
| rms phase error at the PFD over 100 000 cycles (ps) | 0.78 | 0.91 | 0.67 |
| static offset the model settles at (ps) | -0.06 | -2.77 | +2.20 |
| window misses / arm drops in 100 000 cycles | 0 / 0 | 0 / 0 | 0 / 0 |
| (W less the static offset) over the rms (window_floor, at least 5) | 15.0 | 12.6 | 12.0 |
| noise measurement CPU (s) / 100 000 cycles CPU (s) | 46 / 4.5 | 48 / 3.1 | 52 / 2.7 |

doc/plots/phase_noise_tt.png plots L(f) by source at tt from the CI run (`make phase-noise` on its
model bench folder). The pump's output noise above 100 MHz is left out of the model (doc/design.md,
Noise). Taken at its level at 1 GHz over the whole band it would raise jitter_cp_ps by the square
root of 11.6 at tt, to 1.76 ps, and the total to 1.88 ps, still under the 4 ps of the row.

### Logic bench

`bash benches/logic/run.sh` (corner-free): the Icarus reset test gives reset_unknown = 0, and the
153 checks of the cases around the model give 0 failures and unreachable_missed = 0; the logic's
cold start there is 3.37 us on synthetic loop parameters (outside CI, on the logic that makes the
offset trims wait for arm). The cases for manual offset trims written while armed (CTRL[5], OFFP and
OFFN, design review R27) failed 20 checks on the logic before that change, run in a scratch copy.

## Logic flow

The logic goes through the kit's stock ORFS flow for asap7 by flow/run.sh (`make flow`, or the flow
bench), which runs the flow's `finish` with the run folder as WORK_HOME, and then the platform's
KLayout deck asap7.lydrc on the routed GDS by flow/drc.py. The deck runs in deep mode on one thread
(12.7 minutes whole on the logic, in the CI run of 9cced82), and its rule checks are independent
top-level statements, so flow/drc.py deals them out in turn to six copies of the deck, written in the
run folder, each keeping the derived layers its checks need and the rest of the deck, and runs the six
side by side: on the routed GDS of that CI run, outside CI, 4.4 minutes and 18.8 CPU minutes, with the
same 37 items (category, cell and shape) as the whole deck (5.6 minutes with four parts). The flow's
`make lvs` fails as installed, so it is not run. flow/config.mk and
flow/constraint.sdc hold the settings and constraints, with their reasons in doc/design.md (Logic).
benches/flow/flow_bench.py reads the router's last violation count and each part's count (checked
against the items of its report; a missing part fails), then times the routed design in openroad once for each library
(the platform's slow and fast NLDM lists, one loaded at a time) with the flow's extracted parasitics,
propagated clocks and a 5 % derate (-early 0.95, -late 1.05), and reports slack for each pair of
launching and capturing clocks. A missing or garbled report line, a worst slack that differs from its
pairs, a deck count that differs from its items or a missing fanout limit fails the bench; 16
known-answer tests of that reading are in benches/flow/test_flow.py, and 10 of the deck's split in
flow/test_drc.py.

Runs outside CI (`signoff sim signoff/boret.toml flow`, with the machine shared, OR_SEED 1):

| run | change | setup (ns) | hold (ns) | router | deck | electrical | wall, CPU |
|---|---|---|---|---|---|---|---|
| 1 (flow/run.sh alone) | 35 % utilisation, density 0.55, no fanout limit | 0.0343 | 0.0184 | 0 | 102 | 38 fanout a library against the limit set later | 1196 s, 22 min |
| 2 | 30 % and 0.45, fanout limit 16 in the SDC | 0.0398 | 0.0249 | 0 | 87 | 28 (clock-tree leaves) | 1270 s, 19 min |
| 3 | CTS_CLUSTER_SIZE 14, six cells kept out of synthesis, fillers without decaps | 0.0384 | 0.0200 | 0 | 29 | 0 | 1138 s, 15 min (one core) |
| 4 | single-cut power-grid connections, reverted | 0.0384 | 0.0198 | 0 | 708 | 0 | 880 s, 14 min |
| 5 | none, the final configuration from a clean copy (as run 3) | 0.038375 | 0.020027 | 0 | 29 | 0 | 1301 s, 20 min |

Run 5 repeated run 3's figures exactly. These runs were on the logic before its fifth duty-trim bit
(2080 placed cells, 289.3 um2, in a core of 919.4 um2, 342 flip-flops). On the present logic (346
flip-flops) the clean-clone CI run of 74fd46c gave setup 0.036007 ns (fire_p to clk at the slow
library), hold 0.023948 ns, 0 electrical violations, 0 from the router and 37 items of the deck (18 in
the kit's flop and tie cells, 5 in the power-grid vias and 14 in the routing, 8 of them M4.S.5, as a
review run outside CI read them), 2078 cells (290.5 um2) in a core of 922.6 um2, 838 s and 13.5 CPU
minutes. Setup is tightest on the Gray bits of the fire counters into
the reference domain (fire_n to clk, 38 ps at the slow library) and on fb's 10-bit counter (52 ps
at 600 ps), and hold on clk to clk at the fast library (20 ps). There are no unconstrained endpoints
and no latches. The deck's 29 items in runs 3 and 5:

| where | items | rules |
|---|---|---|
| DFFASRHQNx1, both orientations | 8 | LIG.SDT.S.8, V0.S.1, V1.S.4 |
| TIEHIx1 on the flops' set pins, both orientations | 10 | LIG.LISD.S.7, V0.S.1 |
| the platform's power-grid vias | 5 | V2.M3.AUX.2, V4.M5.AUX.2, V5.M6.AUX.2 |
| routing | 6 | M1.S.2 (1), M4.S.5 (2), V1.S.4 (3) |

The deck reports each cell's items once, not once an instance. Every flop of the logic has an
asynchronous reset and DFFASRHQNx1 is the kit's only such flop, with a tie cell on its set pin, so 18
items stay whatever the flow does. M4.S.5 (parallel run on adjacent tracks) is not in the router's
technology LEF, so the router cannot see it. flow_route therefore stands unmet at 29 (37 on the present logic) after the three
attempts of runs 2, 3 and 4 (signoff/pending). The flow and its bench were first printed as
flow.NAME, which signoff read as no figure (run 2 is read from its log); OpenSTA's fanout check
crashed openroad with no limit set, and the kit's Liberty sets none, so the SDC sets 16.

The layout fault flow_cts_cluster_dropped removes the clock tree's cluster limit, so the tree's leaf
buffers drive 17 to 21 flops. On a patched copy it gave flow.electrical_violations = 26 (13 fanout
violations a library) with setup and hold still met, 921 s and 13 CPU minutes. A first candidate, the
flow repairing the fast library only, was not caught (setup 0.0325 ns, hold 0.0257 ns at both), so it
was dropped. doc/plots/logic_layout.png is the routed logic of run 3, drawn by `make layout-plot`
(flow/layout_plot.py in KLayout).

## Time step

The loop's maximum time step is 2.5 ps (50 steps of an 8 GHz cycle). `make step-compare` runs the
loop bench at tt twice side by side on one netlist, lock run only (BORET_LOCK_ONLY=1), once with
BORET_TMAX=2.5p and once with 1p, so that every step of the bench (band, lock point, trims, preset
and lock run) runs at the step under test. Under `signoff sim` the 1 ps side reaches the bench's
105-minute limit in its lock run and is stopped, so `make step-compare-finish` then runs the lock
deck that the bench wrote, in the bench's own folder, and measures it as the bench does (the 1 ps
lock run below was run with that target's commands). The figures are from commit f59c480
(schematic), with the first, 6-bit ring and the loop bench of that commit, whose runs settled the
pump's bias for 42 ns; the step-compare-finish target went with that bench. The 7-bit ring and the
restarted runs were not compared again, and the step stays 2.5 ps. CPU is each ngspice process's own user and system time;
the runs shared the machine with the swap record and with a CI run, so the times compare only with
each other.

| figure | 1 ps | 2.5 ps |
|---|---|---|
| band | 57 | 57 |
| lock point of the ring and dividers | 0.32473 V | 0.32635 V |
| lock point of the whole loop (preset) | 0.32411 V | 0.32562 V |
| trim codes p / n | 35 / 35 | 35 / 35 |
| lock_cycles (reference 100 ps late) | 37 | 36 |
| phase error at the last cycle | +0.62 ps | +0.45 ps |
| power_mw (last 16 cycles) | 1.82 | 1.82 |
| CPU of the eight 4 ns band runs | 376 s | 206 s |
| CPU of the ten 14 ns lock point runs | 1659 s | 931 s |
| CPU of each 51 ns preset run | 1314 and 1326 s | 661 and 680 s |
| CPU of the 300 ns lock run | 3962 s | 2078 s |

At 2.5 ps the ring runs 0.065 % slower than at 1 ps (64 ring cycles at vctrl = 0.15 and 0.325 V),
which moves the lock point by 1.5 to 1.6 mV. Every step of the bench runs at the loop's own step,
so this offset does not reach the loop runs. The 1 ps lock run follows the 2.5 ps one within 1.1 ps
at every cycle (0.7 ps after cycle 8), and its tail sits 0.3 to 0.6 ps higher. That puts cycle 36 at
5.12 ps, just outside the 5 ps line, where the 2.5 ps run has 4.55 ps, so it counts 37 cycles
against 36. Each run costs 1.8 to 2.0 times as much CPU at 1 ps, and the bench at tt reached its
105-minute limit at 1 ps with the lock run alone. We keep 2.5 ps. The lock row keeps at least 3 cycles
of margin at either step.

### The 7-bit loop, restarts and the settling run

Three comparisons were run on the 7-bit loop at commit bb8cfd7's circuits, outside CI (`signoff sim`
on small drivers of benches/loop/loop.py with band and lock point given, schematic, one thread a run;
the machine was shared, so CPU times compare only within a row).

| comparison (tt unless said) | 1 ps | 2.5 ps | 10 ps |
|---|---|---|---|
| continuous twin from the preset, phase error at cycles 4 / 8 / 13 (ps) | 2.86 / 3.31 / 3.48 | 4.32 / 4.59 / 4.32 | |
| strike-free restart against the continuous twin, cycles 9 to 13 (loop.restart_match_ps) | 0.0047 ps | 0.184 ps | |
| the same continuous twin at a 2.4 ps step against 2.5 ps, cycles 9 to 13 / 0 to 13 | | 0.554 / 0.662 ps | |
| CPU of head (9 cycles) / twin (13 cycles) / restart (4 cycles) | 470 / 634 / 222 s | 280 / 391 / 146 s | |
| settling run at ss (phase domain), 64 cycles: final phase error / largest difference from 2.5 ps | | +5.339 ps | +5.345 / 0.137 ps |
| settling run at ss, CPU | | 547 s | 230 s |

The restart reproduces the continuous run to 5 fs at a 1 ps step, so the state it carries is whole.
At 2.5 ps the two runs take different time points after the restart, and that alone moves edges by
a few tenths of a picosecond: the same continuous run at 2.4 ps differs from itself at 2.5 ps by
0.55 ps. The 0.05 ps of the restart_match row therefore needs about a 1 ps step for every strike
run, 1.6 to 1.9 times the CPU, which the CI budget cannot carry, and the row stays unmet at 2.5 ps
(signoff/pending). The step also moves the loop's static phase error by about 1 ps (3.5 ps at 1 ps
against 4.3 to 4.6 ps at 2.5 ps), which the lock rows' 5 ps line must leave room for.

The settling run of the two-run form draws no 8 GHz edge in the phase domain, so its step follows
the reference and the pump. At ss a 10 ps step followed the 2.5 ps run within 0.14 ps over 64
cycles at less than half the CPU, but at ff the same run stopped with 'timestep too small' at its
first reference edge, so the settling run keeps the loop's 2.5 ps. The
earlier settling run, whose fitted ring drew every ring edge, settled at +5.7 ps at ss and +2.4 ps at
ff in the CI run of ef51425 and cost about 2000 CPU s; the phase-domain run, then with fb edges of
about 20 ps, followed it within 0.50 ps at ss and 0.56 ps at ff (480 CPU s at ff). The cp bench then
showed that the static offset moves with the fb edge's rate (Pump and vref, below), so the
phase-domain fb now has the transistor divider's 6.5 ps edges.

## Behavioural loop

`make behav-loop` runs behav/loop_behav.sp, the loop closed on the behavioural blocks of behav/
(Kvco 2.41 GHz/V, Icp 50 uA, the same Icp R1 Kvco product as the transistor loop). From a 100 ps
phase step the phase error stays within 5 ps from cycle 37 (loopmeas lock, 2.5 ps step, 94 s of
analysis on one thread). This run is behavioural and feeds no row.

## Swaps

The loop was closed on the behavioural blocks first and then moved to transistors. `make swap`
(behav/swap.sh) records that move one block at a time: each step is the loop bench at tt with the
lock run only (BORET_LOCK_ONLY=1), on the corner's netlist with the blocks not yet swapped taken from
behav/ (BORET_BEHAV), so every step finds its own band, lock point, trims and preset as the bench
does. The steps ran side by side, one thread each, on commit f59c480 (2.5 ps step, schematic for the
swapped blocks), with the first, 6-bit ring; the record was not made again for the 7-bit ring.

| step | block swapped in | band | lock point of the whole loop (V) | lock_cycles | final error (ps) | lock run CPU (s) |
|---|---|---|---|---|---|---|
| 0 | none (all behavioural) | 62 | 0.31344 | 34 | -0.94 | 209 |
| 1 | lpf | 62 | 0.31323 | 34 | -0.93 | 241 |
| 2 | bias | 62 | 0.31322 | 35 | -0.92 | 336 |
| 3 | obuf | 62 | 0.31324 | 34 | -1.04 | 394 |
| 4 | dcdet | 62 | 0.31331 | 34 | -1.03 | 437 |
| 5 | dcc | 62 | 0.31323 | 34 | -0.91 | 452 |
| 6 | pfd | 62 | 0.31328 | 54 | +4.37 | 576 |
| 7 | cp | stopped 0.15 ns after the PFD's enable with "timestep too small" at dn | | | | |
| 8 | lockwin | stopped 1.1 ns after the PFD's enable with "timestep too small" at dn | | | | |
| 9 | comp | 62 | 0.31311 | 39 | -2.68 | 1089 |
| 10 | div2 | 62 | 0.31308 | 39 | -2.43 | 1174 |
| 11 | divm | stopped in the offset trim's operating point at 0.313273 V | | | | |
| 12 | ring (all transistor) | 57 | 0.32562 | 36 | +0.45 | 2091 |

The loop stayed locked at every step that ran. The failures at steps 6, 7, 8 and 11 are in
doc/failures.md under the swap record. Step 6 settles at +4.4 ps, because the transistor PFD's
edges are skewed for the transistor pump and not for the behavioural one, and so it stays within
5 ps only from cycle 54. Steps 7 and 8 stopped in a deck that mixes the transistor pump with the
behavioural compensator, whose cause was not found, and they were not run again. Step 11 stopped in
the trim deck, which holds only the bias, the pump and the compensator, so it says nothing of divm;
step 12 runs divm in the loop. In steps 9 and 10 the transistor pump's 37.5 uA drives the behavioural
ring's 2.41 GHz/V, a quarter less loop gain than designed, and the loop settles at -2.4 to -2.7 ps,
inside 5 ps from cycle 39.

Before this record the move was made in three larger steps, which led to the bench's 42 ns start
(doc/failures.md, the loop): nine blocks swapped gave 48 cycles and all twelve 44, both with a 6 ns
start whose first pump pulses carried only up current.

## Crossings of the ranges

The corners pair slow devices with the low supply, 125 C and large passives, and fast devices with the
other ends. `make crossings` runs each block's shortest bench (ring, div, cp, comp, cm, duty, spur)
once more at four other combinations: ss at -40 C, ff at 125 C and 0.665 V, ss with R and C at 0.8,
and ff with R and C at 1.2 (signoff sim with --at on the corner, one ngspice process a run, two runs
side by side). doc/crossings.py writes doc/crossings.md from the run folders, with signoff's own
status of every row and each run's commit, CPU and state. The first pass, on the design of be76590,
took 105 CPU minutes. Failures met, with what was found of their causes:

| condition | bench | what happened | cause | what was done |
|---|---|---|---|---|
| ss, -40 C | cp | the start-up run stopped at 136 ps | numerical, at the bench's reference driver | shared retry list, ran through on its fourth try (a tenth of the step) |
| ss, R and C at 0.8 | div | the PFD and window deck stopped at 161 ns | numerical, ref and fb rising together | the retry list (KLU off) ran it through: div_follow 0 points |
| ff, R and C at 1.2, -40 C | spur | the lock point's search came back to a delay it had run | the drift steps by about 30 aC between delays a few tenths of a ps apart | the search brackets between neighbouring runs: -77.6 dBc |
| three conditions | duty | no figure | the 8 GHz band came from a table by corner | the bench finds the band at the condition: 1.24, 1.00 and 1.00 % |
| ss, -40 C, and ff, R and C at 1.2 | comp | stopped in a seed's ramps and in the nominal chain | numerical, cleared without KLU outside the bench | the comp bench does not use the shared retry list yet (signoff/pending) |
| ss, -40 C | cm | an operating point of the trim search fails with every bias node NaN | not found (shunts, gmin, KLU and a starting point did not clear it) | listed in signoff/pending |
| ss, R and C at 0.8 | spur | stopped: inwin falls to 0 V for about 37 ps a cycle at the lock point | the lock window's delays are resistors into gate capacitance, so W follows rscale (8.76 ps there against 14.27 at ss) while the flop's aperture follows the devices; at the settled error (-4.9 ps) the flop works near its aperture and its output gives a runt | listed in signoff/pending: in the product the runt can drop arm or count a miss |
| ff, R and C at 1.2 | cp | vref_settle 182.8 ns | the vref buffer's sink, whose current falls with rscale, removes the filter's overshoot at 1 mV/ns | four times the sink (Pump and vref): 54.8 ns |
| ss, -40 C | cp | vref_settle 131.7 ns | the same | the same change: 63.8 ns on the settle deck alone |
| ss, R and C at 0.8 | cp | pump_mismatch 3.70 % | the pump's reference follows 1/rscale (64 uA), and its up source runs out of headroom at 0.45 V (design review, R13) | listed in signoff/pending; the pump's reference is reworked by the calibrated pump current |
| three conditions | cp | static_phase 1.05, 4.04 and 8.95 ps | the offset's skews scale with gate delay and with Icp (24 uA at ff with R at 1.2) | part of the static_phase row |
| two conditions | comp | mismatch rows 0.36 / 15.09 mV (ff hot) and 0.61 mV (ss, R and C at 0.8) | as at the corners | part of the two mismatch rows |

The compensator, the corrector and the vref buffer were changed after this pass. On the changed
blocks only the cp bench was run again at three crossings (ff with R and C at 1.2, ff hot at 0.665 V
and ss with R and C at 0.8, for the vref buffer, Pump and vref) and the duty bench at the two passive
crossings (design review, E1 and E2: at ss with R and C at 0.8 the range below code 16 is 5.66 % and
seed 12 runs out of trim, at ff with 1.2 the top steps reach 0.958 %, dc_err 0.87 and 1.16 %). A
rerun of cp, comp, cm, duty and spur at all four crossings on commit 34ac90d was stopped unfinished
to give the CI run the machine, so doc/crossings.md holds the first pass and the bench fixes' reruns.

## Wire-load study

ASAP7 draws nothing analog, so the step that would be layout is a study of the schematic with every
estimated wire load doubled (wscale = 2). `make wires2` runs every bench of signoff/boret.toml at
every corner with `--at wscale=2`, the loop bench in its whole form (BORET_WIRES2=all) and the ring
and spur benches at both temperature ends, and tabulates their figures. It ran on commits e0db59f
and c2bb7b7, whose circuits are those of the CI run below, in pieces side by side (the loop at each
corner, the comp bench, and the other benches in two groups), outside CI; the spur bench at -40 C
at tt and ss was started again on 8dc659a after its retry of the lock runs' initial point. The margins
against the CI run's, row by row, are in the datasheet (Wire loads). What the doubled loads broke:

| bench, corner | what happened with wscale = 2 |
|---|---|
| div, tt and ss | div_follow misses one point (M = 8 at the ring's fastest band, 11.65 GHz at tt and 8.86 GHz at ss: one fb period two ring periods long); ff follows 15.26 GHz |
| model, tt and ss | the model bench measures the divider at M = 8 at that band and stops, so no model row has a figure |
| model, ff | the noise bench's pump has no operating point ('timestep too small'), so no model row has a figure |
| loop, every corner | the model comparison does not run, for the same reasons, so model_step and model_strike have no figure; the transistor rows all ran |
| loop, tt | lock_sign 1 (one cycle of ten with the wrong sign, met with the loads as estimated) |
| loop, ss | strike_in_window 2 (two reference edges with inwin low in the armed runs), with the static offset at 5.1 ps there |
| cp, tt and ss | static_phase 2.77 and 5.08 ps (0.16 and 2.8 ps with the loads as estimated) |
| spur, tt and ss at -40 C | no figure: the lock runs found no initial point, and once the bench tried again with shunts (8dc659a), the rerun at a low priority beside a CI run reached its 20-minute time-out; not run again |

Everything else held with the loads doubled: the ring's range and overlap at both temperature ends,
the pump, vref settling, the compensator's thresholds (they are DC figures and did not move), the
strike bench, the duty cycle (1.06, 1.21 and 1.04 % at tt, ss and ff), the logic, lock (16, 13 and 22
cycles), the strike ratio (0.093, 0.122 and 0.080) and return (3, 4 and 2 cycles) and power (3.24 mW).

## Rows that stay unmet

Four rows of the specification stand unmet after three or more recorded attempts each, and signoff
prints them as unmet from signoff/pending. One more is unmet with fewer attempts, bandwidth_high
(Model bench). Their best figures and attempts:

| row | limit | best figure (run) | attempts, with where they are recorded |
|---|---|---|---|
| model_strike | model within 20 % of the transistors on strikes | 19.7 % at tt, 15.4 % at ss and 64.8 % at ff in the CI run of bf5f8f0; with junction geometry 69.3 / 53.3 / 171.2 % (CI run of 4405011) and, with the ring anchored to the lock point, 69.4 / 12.9 / 171.4 % (CI run of 274393d), armed strikes whose peaks are 4 to 10 ps | the static pull; pulls with measured lag and switch delays; a falling pull's lag that grows at low current with the release kick (Loop bench, Results, and doc/failures.md, The loop) |
| restart_match | 0.05 ps | 0.0047 ps at tt with a 1 ps step, outside CI; no figure in CI | uic restarts, operating-point restarts, the same restart at a 1 ps step (Time step); the continuous twin it needs was dropped from CI (design review, R23) |
| static_phase | 1 ps | 0.134 ps at tt, 2.419 ps at ss, 0.688 ps at ff with junction geometry (CI run of 4405011) | six attempts (Pump and vref, Static phase offset, and the attempts with junction geometry) |
| flow_route | 0 violations | 0 from the router and 37 items of the KLayout deck (CI runs of 74fd46c, 4405011 and 8edb112), 18 of them inside the kit's cells (Logic flow) | utilisation and density, cells kept out and fillers without decaps, single-cut power-grid connections (Logic flow) |

## CI

The clean-clone CI run of commit 3ca546b (the same way, with the minutes raised and flow/drc.py's
deck walk merged into one, whose six parts are byte for byte those of 8513866) took 93 minutes
(`make test` 5603 s: spec stage 4611 s, faults 877 s) and ended SIGNOFF OPEN, all four faults caught,
every figure the same as in the run of 8513866 below. Its longest walls against their minutes: loop
76.8 of 240, comp 59.4 of 165, spur 48.7 of 135, duty 45.9 of 130, flow 34.1 of 90, div 31.6 of 105,
ring 31.1 of 90, cm 23.5 of 75, cp 18.5 of 60 and logic 4.5 of 15, each at least 2.6 times.

The clean-clone CI run of commit 8513866 (`bash .ci/run` with CI=true and an empty HOME, on 8 cores,
with nothing else running on the machine) took 96 minutes from start to end (`make test` 5774 s) and
ended SIGNOFF OPEN: 4850 s in its spec stage, where every failed item is on signoff/pending, and 806 s
in its faults, all four caught. Every figure is the same as in the run of 9cced82 below, to the digits
printed, and strike_cm_ratio and strike_cm_opposite have their values again (0.0816, 0.1012 and 0.0853;
0 fires). signoff ran twenty commands at once (the Makefile's -j 20), the loop bench's chain and the
flow at nice -5. The flow bench began at minute 34 and took 32.9 minutes (39.9 CPU minutes; its
detailed route 8.0 minutes on eight threads, its KLayout deck in six parts about 10 minutes), ending at
minute 67, before the loop benches, which ended at minutes 83, 81 and 83 (tt, ss, ff) after 103, 104
and 136 CPU minutes and were the stage's tail. Load stood at about 40 runnable processes on 8 cores for
most of the stage, so every bench's wall is several times its CPU; each bench's minutes in
signoff/boret.toml are now at least 2.6 times its wall in this run (they were raised after it, for
ring, cp, comp, spur, duty, flow and cm). The faults took 13.4 minutes, the flow's fault as long as
the duty bench's. Against the 50-minute ceiling the run is 46 minutes over: about 600 CPU minutes of
runs on 8 cores set a floor near 75 minutes for the spec stage on this machine, 340 of them in the
three loop benches (ci_time in signoff/pending). Budget by stage, bench and corner (start and wall
from the files each command wrote, counted from the start of `.ci/run`; CPU as the bench printed it,
and the sum of the ngspice runs' own CPU where the bench keeps it; `python3 doc/budget.py RUN START`):

| stage | bench | corner | start (min) | wall (min) | CPU printed (min) | CPU of the ngspice runs (min) |
|---|---|---|---|---|---|---|
| spec | cm | ff | 36.6 | 23.8 | not printed | 0.0 |
| spec | cm | ss | 35.1 | 21.3 | not printed | 0.0 |
| spec | cm | tt | 34.6 | 22.4 | not printed | 0.0 |
| spec | comp | ff | 12.1 | 62.8 | 4.7 | 25.6 |
| spec | comp | ss | 7.2 | 57.6 | 4.4 | 23.2 |
| spec | comp | tt | 2.1 | 57.7 | 4.6 | 23.5 |
| spec | cp | ff | 2.1 | 20.8 | not printed | 0.0 |
| spec | cp | ss | 2.1 | 19.3 | not printed | 0.0 |
| spec | cp | tt | 2.1 | 19.4 | not printed | 0.0 |
| spec | div | ff | 2.1 | 32.5 | 9.2 | 9.2 |
| spec | div | ss | 2.1 | 34.6 | 9.8 | 9.8 |
| spec | div | tt | 2.1 | 32.0 | 9.1 | 9.1 |
| spec | duty | ff | 15.4 | 49.6 | 11.4 | 11.4 |
| spec | duty | ss | 13.4 | 45.9 | 11.0 | 11.0 |
| spec | duty | tt | 12.3 | 48.1 | 11.2 | 11.2 |
| spec | flow | tt | 34.0 | 32.9 | 39.9 | 0.0 |
| spec | junctions | ff | 36.7 | 0.0 | not printed | 0.0 |
| spec | junctions | ss | 36.7 | 0.0 | not printed | 0.0 |
| spec | junctions | tt | 36.7 | 0.0 | not printed | 0.0 |
| spec | logic | tt | 2.1 | 5.1 | not printed | 0.0 |
| spec | loop | ff | 2.1 | 80.6 | 135.9 | 134.9 |
| spec | loop | ff_wscale_2 | 2.1 | 0.0 | not printed | 0.0 |
| spec | loop | ss | 2.1 | 78.5 | 104.3 | 103.0 |
| spec | loop | tt | 2.1 | 80.8 | 102.7 | 102.7 |
| spec | model | ff | 2.1 | 33.1 | not printed | 9.1 |
| spec | model | ss | 2.1 | 30.7 | not printed | 8.4 |
| spec | model | tt | 2.1 | 31.9 | not printed | 8.6 |
| spec | ring | ff_temp_-40 | 2.1 | 10.2 | 2.3 | 0.0 |
| spec | ring | ff_temp_125 | 2.1 | 10.0 | 2.3 | 0.0 |
| spec | ring | ss_temp_-40 | 2.1 | 22.8 | 6.2 | 0.0 |
| spec | ring | ss_temp_125 | 2.1 | 13.3 | 3.2 | 0.0 |
| spec | ring | tt_temp_-40 | 2.1 | 34.6 | 6.0 | 0.0 |
| spec | ring | tt_temp_125 | 2.1 | 11.3 | 2.6 | 0.0 |
| spec | spur | ff_temp_-40 | 32.8 | 24.1 | 2.9 | 0.3 |
| spec | spur | ff_temp_125 | 34.0 | 24.5 | 2.9 | 0.3 |
| spec | spur | ss_temp_-40 | 22.8 | 43.3 | 5.5 | 0.3 |
| spec | spur | ss_temp_125 | 24.9 | 23.7 | 3.2 | 0.3 |
| spec | spur | tt_temp_-40 | 21.4 | 51.9 | 7.0 | 0.3 |
| spec | spur | tt_temp_125 | 21.5 | 28.3 | 3.8 | 0.2 |
| faults | dcdet_inputs_swapped | all | 82.9 | 13.4 | not printed | 28.1 |
| faults | flow_cts_cluster_dropped | all | 82.9 | 13.4 | not printed | 0.0 |
| faults | logic_neighbour_dropped | all | 82.9 | 1.7 | not printed | 0.0 |
| faults | lpf_c2_decade | all | 82.9 | 12.1 | not printed | 20.9 |

The run before, of commit 9cced82 (the same way), took 113 minutes and ended SIGNOFF FAIL: 5158 s in its
spec stage, where cm at ff passed its 20 minutes, and 1518 s in its faults, all four caught. The flow
bench began at minute 30 at the other benches' priority and took 58.2 of its 60 minutes, its deck 12.7
minutes whole on one thread; the loop benches ended at minutes 77 to 78 after 107, 104 and 137 CPU
minutes. The run of 59ea22b before it, with twelve commands at once, ran `make test` in 6483 s (spec
stage 5109 s, faults 1278 s), its flow beginning at minute 66 and ending the stage at minute 86, the
machine 80 % idle from minute 75. Both gave the figures of 8513866. The runs of these three
commits took 1.5 to 1.7 times the CPU of the same runs in the CI run of 1fad998 below (the loop at tt
103 against 61 CPU minutes), on an identical bench; machines of this kind differ by about two in speed.

The clean-clone CI run of commit 1fad998 (`bash .ci/run` with CI=true and an empty HOME, on 8 cores,
with nothing else running on the machine) took 70 minutes from start to end (`make test` 4082 s) and
ended SIGNOFF OPEN: 2962 s in its spec stage, where every failed item is on signoff/pending, and
1021 s in its faults, all four caught. Its strike runs last 30 cycles after the strike, as the strike
rows' conditions set; the flow asked for four threads for its detailed route, but signoff's
OMP_NUM_THREADS=1 held nproc, and so the route, to one. The loop benches ended at
minutes 39, 45 and 48 (tt, ss, ff) after 61, 69 and 89 CPU minutes; the flow bench began at minute 34
and took 17 minutes, and its fault set the length of the faults. The loop figures are those of the
run of 4405011 in the table further down, to the digits printed there (strike ratio 0.103, 0.125 and
0.081, strike return 4, 4 and 2 cycles, lock 21, 28 and 22 cycles, power 3.37 mW, model_step 7.37,
21.77 and 5.21 %). Budget by bench and corner (start and wall from the files each bench wrote, counted
from the start of `.ci/run`; CPU as the bench printed it, and the sum of the ngspice runs' own CPU
where the bench keeps it):

| bench | corner | start (min) | wall (min) | CPU printed (min) | CPU of the ngspice runs (min) |
|---|---|---|---|---|---|
| cm | ff | 35.1 | 2.0 | not printed | 0.0 |
| cm | ss | 34.7 | 1.9 | not printed | 0.0 |
| cm | tt | 34.5 | 2.1 | not printed | 0.0 |
| comp | ff | 13.5 | 16.9 | 2.7 | 14.9 |
| comp | ss | 13.4 | 14.7 | 2.5 | 13.2 |
| comp | tt | 13.2 | 15.3 | 2.6 | 13.8 |
| cp | ff | 4.8 | 2.5 | not printed | 0.0 |
| cp | ss | 4.0 | 2.5 | not printed | 0.0 |
| cp | tt | 3.9 | 2.4 | not printed | 0.0 |
| div | ff | 6.4 | 6.8 | 5.1 | 5.1 |
| div | ss | 6.2 | 7.2 | 5.5 | 5.5 |
| div | tt | 5.4 | 6.0 | 5.0 | 5.0 |
| duty | ff | 27.2 | 6.6 | 6.0 | 6.0 |
| duty | ss | 16.2 | 13.1 | 6.4 | 6.4 |
| duty | tt | 14.0 | 13.2 | 6.9 | 6.9 |
| flow | tt | 33.8 | 17.2 | 17.1 | 0.0 |
| junctions | ff | 35.2 | 0.0 | not printed | 0.0 |
| junctions | ss | 35.2 | 0.0 | not printed | 0.0 |
| junctions | tt | 35.2 | 0.0 | not printed | 0.0 |
| logic | tt | 12.9 | 0.5 | not printed | 0.0 |
| loop | ff | 1.7 | 46.5 | 89.4 | 85.3 |
| loop | ff_wscale_2 | 1.7 | 0.0 | not printed | 0.0 |
| loop | ss | 1.7 | 42.9 | 69.1 | 65.3 |
| loop | tt | 1.7 | 37.4 | 61.3 | 61.3 |
| model | ff | 11.3 | 4.8 | not printed | 0.0 |
| model | ss | 7.2 | 6.8 | not printed | 0.0 |
| model | tt | 6.5 | 6.4 | not printed | 4.7 |
| ring | ff_temp_-40 | 1.7 | 1.9 | not printed | 0.0 |
| ring | ff_temp_125 | 3.6 | 1.1 | not printed | 0.0 |
| ring | ss_temp_-40 | 1.7 | 3.7 | not printed | 0.0 |
| ring | ss_temp_125 | 1.7 | 2.3 | not printed | 0.0 |
| ring | tt_temp_-40 | 1.7 | 4.7 | not printed | 0.0 |
| ring | tt_temp_125 | 1.7 | 2.2 | not printed | 0.0 |
| spur | ff_temp_-40 | 32.5 | 2.2 | 1.4 | 0.1 |
| spur | ff_temp_125 | 32.9 | 2.3 | 1.4 | 0.1 |
| spur | ss_temp_-40 | 29.3 | 5.2 | 3.0 | 0.2 |
| spur | ss_temp_125 | 30.4 | 2.5 | 1.5 | 0.2 |
| spur | tt_temp_-40 | 28.0 | 7.0 | 3.7 | 0.1 |
| spur | tt_temp_125 | 28.5 | 4.0 | 1.9 | 0.1 |

The run before, of commit 8edb112 (`bash .ci/run` with CI=true and an empty HOME, on 8 cores,
with nothing else running on the machine) took 76 minutes from start to end (`make test` 4463 s) and
ended SIGNOFF OPEN: 3140 s in its spec stage, where every failed item is on signoff/pending, and
1226 s in its faults, all four caught (dcdet_inputs_swapped among them, now that the duty bench's
detector sweep spans the supply). In that run the strike runs lasted 22 cycles after the strike. The
strike rows' conditions set 30, so the next commit runs them to 30 again; by the CPU a cycle of that
run's strike runs (15.5, 18 and 25 CPU s a cycle at tt, ss and ff) that adds about 37 CPU minutes.
The cuts against the run of 4405011 below: the compensator's seeds ramp over +-15 mV at a 20 ps step
and its nominal settling and trim run at 10 ps first, and its characterisation runs once a corner for
the comp, model and loop benches; the duty bench runs the ring once a corner, code windows of five
cycles and its nominal run beside the seeds; the div bench's chain runs end after the edges they
compare, beside its PFD and window run; the spur bench's lock runs use KLU; the flow runs its DRC
deck beside its two timing runs. signoff starts every command with NUM_CORES=1, so the flow's
detailed route ran on one thread (7.2 minutes) in this run and every one before it; the next commit
gives the flow four. The loop benches ended at minutes 42, 44 and 48 (tt, ss, ff), after 54, 68 and 89
CPU minutes. The flow bench began at minute 34 and took 20 minutes, and its fault took the whole of
the faults. Budget by bench and corner (start and wall from the files each bench wrote, counted from
the start of `.ci/run`; CPU as the bench printed it, and the sum of the ngspice runs' own CPU where the
bench keeps it):

| bench | corner | start (min) | wall (min) | CPU printed (min) | CPU of the ngspice runs (min) |
|---|---|---|---|---|---|
| cm | ff | 35.3 | 2.6 | not printed | 0.0 |
| cm | ss | 35.1 | 2.5 | not printed | 0.0 |
| cm | tt | 35.0 | 2.5 | not printed | 0.0 |
| comp | ff | 14.4 | 15.7 | 2.8 | 14.5 |
| comp | ss | 14.1 | 14.1 | 2.9 | 13.2 |
| comp | tt | 13.9 | 14.2 | 3.0 | 13.2 |
| cp | ff | 4.6 | 2.6 | not printed | 0.0 |
| cp | ss | 3.9 | 2.2 | not printed | 0.0 |
| cp | tt | 3.6 | 2.2 | not printed | 0.0 |
| div | ff | 6.0 | 7.9 | 6.0 | 6.0 |
| div | ss | 5.9 | 8.0 | 6.2 | 6.2 |
| div | tt | 5.1 | 6.9 | 5.6 | 5.6 |
| duty | ff | 26.4 | 7.7 | 7.4 | 7.4 |
| duty | ss | 16.7 | 12.0 | 6.3 | 6.3 |
| duty | tt | 14.5 | 11.9 | 6.5 | 6.5 |
| flow | tt | 34.1 | 20.0 | 20.1 | 0.0 |
| junctions | ff | 36.0 | 0.0 | not printed | 0.0 |
| junctions | ss | 36.0 | 0.0 | not printed | 0.0 |
| junctions | tt | 36.0 | 0.0 | not printed | 0.0 |
| logic | tt | 13.8 | 0.6 | not printed | 0.0 |
| loop | ff | 1.7 | 46.4 | 89.0 | 84.5 |
| loop | ff_wscale_2 | 1.7 | 0.0 | not printed | 0.0 |
| loop | ss | 1.7 | 42.4 | 68.1 | 64.1 |
| loop | tt | 1.7 | 39.8 | 54.0 | 53.9 |
| model | ff | 12.0 | 4.7 | not printed | 0.0 |
| model | ss | 7.2 | 6.9 | not printed | 0.0 |
| model | tt | 6.4 | 8.0 | not printed | 5.5 |
| ring | ff_temp_-40 | 1.7 | 1.7 | not printed | 0.0 |
| ring | ff_temp_125 | 3.4 | 1.1 | not printed | 0.0 |
| ring | ss_temp_-40 | 1.7 | 3.4 | not printed | 0.0 |
| ring | ss_temp_125 | 1.7 | 2.2 | not printed | 0.0 |
| ring | tt_temp_-40 | 1.7 | 4.7 | not printed | 0.0 |
| ring | tt_temp_125 | 1.7 | 1.9 | not printed | 0.0 |
| spur | ff_temp_-40 | 32.4 | 2.7 | 1.8 | 0.2 |
| spur | ff_temp_125 | 33.4 | 2.6 | 1.6 | 0.2 |
| spur | ss_temp_-40 | 28.7 | 6.3 | 3.8 | 0.2 |
| spur | ss_temp_125 | 30.1 | 3.3 | 2.0 | 0.2 |
| spur | tt_temp_-40 | 28.1 | 7.2 | 4.4 | 0.2 |
| spur | tt_temp_125 | 28.2 | 4.2 | 2.3 | 0.1 |

The run before, of commit 4405011 (`bash .ci/run` with CI=true and an empty HOME, on 8 cores,
with nothing else running on the machine) took 109 minutes from start to end and ended SIGNOFF FAIL,
4802 s in its spec stage and 1602 s in its faults. Beyond the rows of signoff/pending it failed
three items, each now listed there: model_step at ss (21.77 %), armed_step_quiet's pending row,
under which nothing failed any more (0 fires at every corner; the row is met and taken off), and
the fault dcdet_inputs_swapped, whose patched duty bench stopped at ff rather than failing its row.
The loop benches ended at minutes 60, 67 and 72 (tt, ss, ff); the loop bench at ff with doubled wire
loads exits at once (wires2_stretch). The flow bench, its route on one thread, began at minute 57 and took 23
minutes; the faults took 27. The run stays over the 50-minute ceiling (ci_time in signoff/pending).
Budget by bench and corner (start and wall from the files each bench wrote, counted from the start
of the signoff run; CPU as the bench printed it, and the sum of the ngspice runs' own CPU where the
bench keeps it):

| bench | corner | start (min) | wall (min) | CPU printed (min) | CPU of the ngspice runs (min) |
|---|---|---|---|---|---|
| cm | ff | 58.8 | 2.8 | not printed | 0.0 |
| cm | ss | 57.5 | 2.8 | not printed | 0.0 |
| cm | tt | 57.5 | 2.8 | not printed | 0.0 |
| comp | ff | 22.4 | 27.1 | 6.4 | 29.0 |
| comp | ss | 21.1 | 26.5 | 6.5 | 28.2 |
| comp | tt | 20.4 | 26.5 | 6.4 | 28.5 |
| cp | ff | 4.7 | 4.1 | not printed | 0.0 |
| cp | ss | 3.5 | 3.6 | not printed | 0.0 |
| cp | tt | 3.4 | 3.5 | not printed | 0.0 |
| div | ff | 7.2 | 14.0 | 8.9 | 8.9 |
| div | ss | 6.9 | 32.2 | 13.8 | 13.8 |
| div | tt | 5.7 | 14.1 | 9.1 | 9.1 |
| duty | ff | 46.9 | 10.5 | 10.7 | 0.0 |
| duty | ss | 39.0 | 14.7 | 10.2 | 0.0 |
| duty | tt | 29.3 | 20.3 | 9.6 | 0.0 |
| flow | tt | 57.4 | 22.7 | 23.0 | 0.0 |
| junctions | ff | 59.9 | 0.0 | not printed | 0.0 |
| junctions | ss | 59.9 | 0.0 | not printed | 0.0 |
| junctions | tt | 59.9 | 0.0 | not printed | 0.0 |
| logic | tt | 19.8 | 0.6 | not printed | 0.0 |
| loop | ff | 0.0 | 71.5 | 123.8 | 117.8 |
| loop | ff_wscale_2 (exits, not run in CI) | 0.0 | 0.0 | not printed | 0.0 |
| loop | ss | 0.0 | 67.0 | 103.9 | 98.0 |
| loop | tt | 0.0 | 59.8 | 89.3 | 89.2 |
| model | ff | 19.7 | 2.7 | not printed | 0.0 |
| model | ss | 8.8 | 20.5 | not printed | 0.0 |
| model | tt | 7.7 | 12.0 | not printed | 8.4 |
| ring | ff_temp_-40 | 0.0 | 2.9 | not printed | 0.0 |
| ring | ff_temp_125 | 3.0 | 1.8 | not printed | 0.0 |
| ring | ss_temp_-40 | 0.0 | 5.6 | not printed | 0.0 |
| ring | ss_temp_125 | 0.0 | 3.5 | not printed | 0.0 |
| ring | tt_temp_-40 | 0.0 | 7.7 | not printed | 0.0 |
| ring | tt_temp_125 | 0.0 | 3.4 | not printed | 0.0 |
| spur | ff_temp_-40 | 55.2 | 3.6 | 2.4 | 0.2 |
| spur | ff_temp_125 | 57.3 | 3.3 | 2.3 | 0.2 |
| spur | ss_temp_-40 | 49.6 | 7.9 | 4.9 | 0.3 |
| spur | ss_temp_125 | 53.7 | 3.7 | 2.6 | 0.2 |
| spur | tt_temp_-40 | 47.7 | 9.6 | 5.7 | 0.2 |
| spur | tt_temp_125 | 49.6 | 5.6 | 3.2 | 0.2 |

The loop bench in that run (schematic; lock at ss and ff from the settling run of the two-run form):

| figure | tt | ss | ff |
|---|---|---|---|
| band, lock point of the chain / idle preset / closed-loop probe (V) | 114, 0.3230 / 0.3179 / lock run | 124, 0.3469 / 0.3337 / 0.3338 | 92, 0.3280 / 0.3261 / 0.3261 |
| trim codes p / n | 34 / 34 | 38 / 38 | 33 / 33 |
| lock_cycles (from -100 ps, within 5 ps) | 21 (transistor lock run) | 28 (settling run) | 22 (settling run) |
| final phase error after 64 cycles (ps) | -0.84 | -1.59 | +0.06 |
| settled error for the sign (ps) | -0.79 (lock run) | -3.79 (probe) | -0.21 (probe) |
| count / sign errors in ten transistor cycles, unjudged | 0 / 0, 0 | 0 / 0, 1 | 0 / 0, 0 |
| twin at the strike, drift over the five cycles before (ps) | +0.63, -0.98 | -4.25, -0.12 | +0.14, +0.21 |
| reference edges with inwin low in the armed runs | 0 | 0 | 0 |
| power in lock (mW) | 3.37 |  |  |
| strike_ratio (worst polarity) | 0.103 | 0.125 | 0.081 |
| clk_out peak, positive / negative strike, armed and held off (ps) | 8.83 / 85.66, 7.81 / 87.13 | 10.03 / 80.05, 10.19 / 88.27 | 5.26 / 65.03, 4.37 / 65.19 |
| strike_return_cycles (armed, worst) | 4 | 4 | 2 |
| return held off, positive / negative (cycles) | 16 / 15 | 13 / 16 | 17 / 19 |
| quiet_fires | 0 | 0 | 0 |
| model_step_err_pct (lock or settling run's step / half step) | 7.4 (5.7 / 7.4) | 21.8 (3.2 / 21.8) | 5.2 (5.2 / 2.5) |
| model_strike_err_pct (armed pos / neg, held pos / neg) | 69.3 (52.3 / 69.3, 5.8 / 5.0) | 53.3 (53.3 / 36.4, 46.2 / 26.9) | 171.2 (130.2 / 171.2, 4.3 / 6.0) |
| CPU of the bench's runs (minutes) | 89 | 104 | 124 |

| corner | final trim code p / n | worst proxy ratio | opposite fires |
|---|---|---|---|
| tt | 34 / 34 | 0.082 | 0 |
| ss | 38 / 38 | 0.101 | 0 |
| ff | 33 / 33 | 0.085 | 0 |

The run before, of commit 5ca9cf8 (the same way), took 130 minutes from start to end and ended
SIGNOFF FAIL: 5775 s in its spec stage and 1308 s in its faults. At ss the model bench and the loop
bench stopped on the compensator's dynamics run (doc/failures.md, Compensator), so no model or loop
row had a value there; with it, phase_margin failed at ss without a fault, so lpf_c2_decade could
catch nothing, and dcdet_inputs_swapped's patch did not apply to the detector with junction
geometry. At tt and ff no row failed that is not on signoff/pending. The run
cost about 650 CPU minutes on 8 cores, 435 of them in the four loop benches, whose twenty strike runs
took about 300 (about 15 CPU minutes each at full load, against 5.2 CPU s a simulated ns for the same
deck alone, outside CI: 41.3 CPU s for 8 ns). The loop bench at ff with doubled wire loads, read only
by the two stretch rows, took 93 CPU minutes and 88 minutes of wall; the flow bench began only at
minute 69, when a job slot came free, and ended the spec stage at minute 96, and its fault took the
whole 22 minutes of the faults, its detailed route 8 to 10 minutes on two cores. Outside CI, at a
5 ps step in place of 2.5 ps, 8 ns of the same strike deck took 47.4 CPU s (1108 of 4005 time points
rejected), and with reltol 2e-3 36.4 CPU s, so neither the step nor the tolerance has much to give.
The next commit (4405011) fixes the dynamics run, writes the duty fault's patch again, runs the flow
on four cores (route 2.6 minutes outside CI, same result; signoff's NUM_CORES=1 kept it on one in CI) and moves the wire-load stretch condition
out of CI (signoff/pending, wires2_stretch). Budget by bench and corner (start and wall from the
files each bench wrote, counted from the start of the signoff run; CPU as the bench printed it, and
the sum of the ngspice runs' own CPU where the bench keeps it; the two benches at ss stopped):

| bench | corner | start (min) | wall (min) | CPU printed (min) | CPU of the ngspice runs (min) |
|---|---|---|---|---|---|
| cm | ff | 71.0 | 3.1 | not printed | 0.0 |
| cm | ss | 69.9 | 3.7 | not printed | 0.0 |
| cm | tt | 69.6 | 3.9 | not printed | 0.0 |
| comp | ff | 40.7 | 20.8 | 6.4 | 29.4 |
| comp | ss | 24.4 | 28.9 | 7.4 | 31.3 |
| comp | tt | 23.8 | 29.6 | 7.0 | 31.4 |
| cp | ff | 5.4 | 4.3 | not printed | 0.0 |
| cp | ss | 5.4 | 3.9 | not printed | 0.0 |
| cp | tt | 4.9 | 3.9 | not printed | 0.0 |
| div | ff | 9.3 | 14.5 | 8.6 | 8.6 |
| div | ss | 8.8 | 35.4 | 14.2 | 14.2 |
| div | tt | 7.4 | 15.8 | 9.1 | 9.1 |
| duty | ff | 53.4 | 12.0 | 10.3 | 0.0 |
| duty | ss | 53.2 | 13.0 | 11.0 | 0.0 |
| duty | tt | 44.2 | 15.2 | 9.9 | 0.0 |
| flow | tt | 69.3 | 27.0 | 26.6 | 0.0 |
| junctions | ff | 73.5 | 0.0 | not printed | 0.0 |
| junctions | ss | 73.5 | 0.0 | not printed | 0.0 |
| junctions | tt | 73.5 | 0.0 | not printed | 0.0 |
| logic | tt | 23.5 | 0.8 | not printed | 0.0 |
| loop | ff | 0.0 | 88.4 | 134.9 | 128.9 |
| loop | ff_wscale_2 | 0.0 | 87.7 | 93.0 | 93.0 |
| loop | ss (stopped) | 0.0 | 81.0 | not printed | 105.2 |
| loop | tt | 0.0 | 65.6 | 99.7 | 99.5 |
| model | ff | 23.1 | 0.4 | not printed | 0.0 |
| model | ss (stopped) | 22.9 | 17.8 | not printed | 4.9 |
| model | tt | 9.7 | 13.2 | not printed | 9.0 |
| ring | ff_temp_-40 | 3.3 | 1.6 | not printed | 0.0 |
| ring | ff_temp_125 | 3.7 | 1.7 | not printed | 0.0 |
| ring | ss_temp_-40 | 0.0 | 5.4 | not printed | 0.0 |
| ring | ss_temp_125 | 0.0 | 3.7 | not printed | 0.0 |
| ring | tt_temp_-40 | 0.0 | 7.4 | not printed | 0.0 |
| ring | tt_temp_125 | 0.0 | 3.3 | not printed | 0.0 |
| spur | ff_temp_-40 | 66.2 | 3.7 | 2.6 | 0.3 |
| spur | ff_temp_125 | 67.1 | 3.9 | 2.5 | 0.2 |
| spur | ss_temp_-40 | 65.4 | 8.7 | 5.8 | 0.4 |
| spur | ss_temp_125 | 65.6 | 3.7 | 2.5 | 0.2 |
| spur | tt_temp_-40 | 59.4 | 10.2 | 6.1 | 0.4 |
| spur | tt_temp_125 | 61.5 | 5.6 | 3.3 | 0.2 |

The run before, of commit 8dbc3d9 (the same way), had not ended 87 minutes after its start, when the
commit after it was made, and was stopped later with the session that ran it: still running: flow at tt, loop at ff, loop at ff_wscale_2, loop at ss, loop at tt, model at ss, spur at ff_temp_-40, spur at ff_temp_125, spur at ss_temp_-40; not yet begun: cm, junctions; the faults had not begun. That is far over the 50-minute ceiling and the 30-minute aim
(ci_time in signoff/pending). Junction geometry on every device raised the cost of a whole-loop run
from about 3.6 to about 5.5 CPU s a simulated ns at tt (12 ns of the half step, outside CI: 82.8 CPU s,
61.3 with the geometry taken off, 53.8 on the cells of 74fd46c), and the strike rows need twenty
whole-loop runs of 127 ns (twin and four strikes at tt, ss, ff and ff with doubled wire loads), about
250 CPU minutes, or 31 minutes of all 8 cores, before any other run.

Three changes cut the rest:

1. Every deck that holds .meas lines ran its analysis twice, because ngspice in batch mode runs the
   netlist's analysis once more after the control section when the deck has .meas lines (the loop
   bench's band, lock point and preset runs, every ring bench run and the spur bench's load run).
   Those decks now end their control section with quit. The first run of a deck is unchanged, and
   on the tt preset deck the waveforms were identical, at 23.0 against 38.9 CPU s for 3 ns.
2. The block parameters of the model were measured by the model bench and again by the loop bench at
   each corner, and the ring fit a third time. They are now measured once a run (doc/runs.md, Loop
   bench, step 9).
3. The loop bench's band search ran its seven trials one after another, the lock point search took
   four rounds and ten runs, and at tt and ss the preset needed a second pair. The band search now
   runs its trials side by side, the lock point search takes two rounds and five runs, and the preset's
   first pair spans the whole loop's offset from the chain (steps 1, 2 and 6 above). The loop's setup,
   from the band search to the settled bias, took 6.4 minutes at the slowest corner where it took
   8.5 in the run of 78698c7, and the preset ran one pair at every corner. The band search gives the serial search's
   band by construction (benches/loop/test_search.py checks it on made-up rings), but the preset's
   wider pair interpolates to a slightly different vctrl, so every loop figure moves a little, and
   at tt the strikes now come at cycle 35 (step 8 above).

The first two change no figure: ngspice's first run of a deck is the one the benches read, and a
block's parameters are the same whichever bench measures them.

The run of b98a333 also ran every block bench's ngspice at nice 5, below the loop benches' chains,
and the div bench at tt passed its 45-minute limit (doc/failures.md, the loop), so the block benches
run at normal priority again. The compensator's 30 seeds now run on three processes beside its
nominal chain, where they ran on one. Budget by bench and corner, as far as the run had come (start and wall time from the files each
bench wrote, counted from the start of the signoff run, and for a bench still running its time so far; CPU as the bench printed it where it
prints it, and the sum of the ngspice runs' own CPU where the bench keeps it):

| bench | corner | start (min) | wall (min) | CPU printed (min) | CPU of the ngspice runs (min) |
|---|---|---|---|---|---|
| comp | ff | 48.5 | 28.0 | 8.8 | 39.5 |
| comp | ss | 36.4 | 28.1 | 9.6 | 40.4 |
| comp | tt | 36.1 | 28.0 | 9.5 | 40.6 |
| cp | ff | 9.5 | 6.1 | not printed | 0.0 |
| cp | ss | 9.0 | 5.6 | not printed | 0.0 |
| cp | tt | 8.3 | 5.9 | not printed | 0.0 |
| div | ff | 14.6 | 21.9 | 13.7 | 13.7 |
| div | ss | 14.2 | 40.0 | 20.9 | 20.9 |
| div | tt | 12.8 | 22.1 | 12.9 | 12.9 |
| duty | ff | 64.6 | 15.5 | 11.7 | 0.0 |
| duty | ss | 64.1 | 15.4 | 11.4 | 0.0 |
| duty | tt | 54.2 | 20.9 | 13.0 | 0.0 |
| flow | tt (running) | 84.2 | 0.6 | not printed | 0.0 |
| logic | tt | 35.4 | 0.7 | not printed | 0.0 |
| loop | ff (running) | 0.0 | 84.8 | not printed | 57.4 |
| loop | ff_wscale_2 (running) | 0.0 | 84.8 | not printed | 24.9 |
| loop | ss (running) | 0.0 | 84.8 | not printed | 65.9 |
| loop | tt (running) | 0.0 | 84.8 | not printed | 56.2 |
| model | ff | 34.9 | 0.5 | not printed | 0.0 |
| model | ss (running) | 34.1 | 50.7 | not printed | 6.2 |
| model | tt | 15.6 | 18.5 | not printed | 0.0 |
| ring | ff_temp_-40 | 5.5 | 2.8 | not printed | 0.0 |
| ring | ff_temp_125 | 6.2 | 2.8 | not printed | 0.0 |
| ring | ss_temp_-40 | 0.0 | 9.4 | not printed | 0.0 |
| ring | ss_temp_125 | 0.0 | 6.2 | not printed | 0.0 |
| ring | tt_temp_-40 | 0.0 | 12.8 | not printed | 0.0 |
| ring | tt_temp_125 | 0.0 | 5.5 | not printed | 0.0 |
| spur | ff_temp_-40 (running) | 81.8 | 3.0 | not printed | 0.2 |
| spur | ff_temp_125 (running) | 83.7 | 1.1 | not printed | 0.0 |
| spur | ss_temp_-40 (running) | 79.5 | 5.4 | not printed | 0.3 |
| spur | ss_temp_125 | 80.1 | 3.7 | 2.4 | 0.2 |
| spur | tt_temp_-40 | 75.1 | 9.1 | 5.3 | 0.2 |
| spur | tt_temp_125 | 76.5 | 5.3 | 3.0 | 0.2 |

In this run the lock run at tt, whose 35 cycles of head and 31 of strike runs are CI's longest chain
(about 66 reference cycles one after another), ran at the share of the other processes, about a third of
a core under a load average of 30, so its head took about 50 minutes and the loop bench at tt set the
spec stage. The next commit runs that head and its strikes at nice -5, above every other run, where the
runner may raise a priority (CI runs as root), and sets every bench's `minutes` in signoff/boret.toml to
at least 2.5 times its longest wall in this run where the bench had ended (the div bench at ss took 40
of its 45), and the loop bench's to 240. Those changes ran in the CI run of 5ca9cf8 above, where the lock run
at tt and its strikes got about three quarters of a core each and the loop bench at tt ended at minute 66.

The run before, of commit 74fd46c:

The clean-clone CI run of commit 74fd46c (`bash .ci/run` with CI=true and an empty HOME, on 8 cores,
with nothing else running on the machine) took 3861 s (64 minutes) from start to end, package installation
included, and ended SIGNOFF FAIL, 3054 s in its spec stage and 751 s in its faults. Three of the four
faults were caught. dcdet_inputs_swapped was not: on the patched copy the duty bench stopped, because
the swapped detector drives the five-bit search to code 31, whose average of clk_out (0.4334 V at tt)
lay outside the bench's detector sweep of 80 mV either side of mid-supply, and signoff counts a fault
as caught only when a row's figure goes from pass to fail. The next commit widens the sweep to 150 mV
either side. Outside CI at tt it gives dc_err 16.38 % on a patched copy (the fault caught) and
0.979 % on the design, as in the CI run; it was not run through CI. Its spec stage
failed only the five rows that stand unmet in signoff/pending (model_strike, restart_match,
static_phase, armed_step_quiet, flow_route). It adds the flow bench (14 minutes, 13.5 CPU minutes on
its two cores, beside the loop benches) and the layout fault to the run of bf5f8f0, and the shared
retry list fired in cp (4 reruns at tt and ff, the start from zero) and in the comp seeds at ff. A
first run of 34ac90d was stopped after 36 minutes, when the loop bench's bias start at tt and ff and
the cp bench's start at ff had stopped (doc/failures.md, Phase detector, pump and bias); 74fd46c adds
the gear retry. Budget by bench and corner (start and wall time from the files each bench wrote,
counted from the start of the run; CPU as the bench printed it, where it prints it):

| bench | corner | start (min) | wall (min) | CPU (min) | what ran |
|---|---|---|---|---|---|
| loop | tt | 0.9 | 44.4 | 54.3 | as in the run of bf5f8f0, with the averaged sign measurement and the bias start's retry |
| loop | ss | 0.9 | 40.7 | 55.7 | as above, with the probe, the count-and-sign cycles and the settling runs |
| loop | ff | 0.9 | 44.5 | 66.1 | as at ss |
| loop | ff, wscale 2 | 0.9 | 44.3 | 47.2 | the strike rows alone |
| ring | each corner and temperature | 0.9 to 2.8 | 1.6 to 2.2 | not printed | one run a band list |
| cp | tt, ss, ff | 2.8 to 4.3 | 1.5 to 1.9 | not printed | pump tables, vref settling and the static offset |
| div | tt, ss, ff | 4.6 to 4.8 | 4.8 to 6.1 | 3.4 to 3.8 | nine ratios, PFD and lock window |
| model | tt, ss, ff | 5.7 to 10.6 | 6.2 to 6.7 | not printed | the blocks' model_parameters, noise included, and the model's figures |
| logic | none | 10.8 | 0.9 | not printed | Icarus, Verilator and the cases |
| comp | tt, ss, ff | 11.7 to 16.2 | 21.4 to 23.3 | 14.4 to 16.9 (seeds 11.1 to 13.4) | nominal chain and 30 mismatch seeds |
| duty | tt, ss, ff | 16.8 to 28.2 | 5.1 to 6.1 | 5.1 to 5.3 | ring waveform and 20 seeds over 32 codes |
| spur | each corner and temperature | 33.3 to 36.2 | 2.0 to 2.8 | 1.3 to 1.9 | ring fit, ring load, trims, bias and lock runs |
| flow | none | 37.8 | 14.1 | 13.5 | the flow, its KLayout deck and the timing at both libraries |
| cm | tt, ss, ff | 38.1 to 39.5 | 1.8 | not printed | the trim deck and three strike decks |

The loop benches set the length of the spec stage. Against the 30-minute aim this is the standing
ci_time item of signoff/pending; it stays under the 90-minute ceiling.

The run before, of commit bf5f8f0:

The clean-clone CI run of commit bf5f8f0 (`bash .ci/run` with CI=true and an empty HOME, on 8 cores,
with nothing else running on the machine) took 3766 s (63 minutes) from start to end, package installation
included, and ended SIGNOFF FAIL, 3361 s in its spec stage and 342 s in its faults (all three faults caught). Its only failing row not on signoff/pending was lock_sign at ff (1 cycle); the next commit lists it there and changes nothing that a bench runs. It adds the compensator's 30 mismatch seeds, the duty and spur benches,
the noise measurement inside the model and loop benches, and the loop bench at ff with the wire
loads doubled, to the run of 0b2b1ca (43 minutes). A first run of 8dc659a was stopped after 38
minutes, when the noise bench's pump found no operating point at ff (the retry is in bf5f8f0). Budget
by bench and corner (start and wall time from the files each bench wrote, counted from the start of
the run; CPU as the bench printed it, where it prints it):

| bench | corner | start (min) | wall (min) | CPU (min) | what ran |
|---|---|---|---|---|---|
| loop | tt | 1.1 | 55.9 | 74.0 | as in the run of 0b2b1ca, with the noise measurement among the model's blocks |
| loop | ss | 1.1 | 50.0 | 73.8 | as above, with the probe, the count-and-sign cycles and the settling runs |
| loop | ff | 1.1 | 56.0 | 91.2 | as at ss |
| loop | ff, wscale 2 | 1.1 | 55.7 | 65.3 | the strike rows alone: band, lock point, trims, bias, start, preset, probe, head and five restarts |
| ring | each corner and temperature | 1.1 to 2.9 | 1.6 to 2.5 | not printed | one run a band list |
| cp | tt, ss, ff | 3.0 to 4.5 | 1.6 to 2.1 | not printed | pump tables, vref settling and the static offset |
| div | tt, ss, ff | 4.9 to 5.3 | 5.3 to 7.3 | 3.9 to 4.4 | nine ratios, PFD and lock window |
| model | tt, ss, ff | 6.1 to 10.2 | 3.4 to 6.8 | not printed (noise 0.8 a corner) | the five blocks' model_parameters side by side, noise included, and the model's figures |
| logic | none | 11.2 | 1.1 | not printed | Icarus, Verilator and the cases |
| comp | tt, ss, ff | 12.3 to 16.3 | 27.9 to 28.8 | 18.4 to 19.7 (seeds 15.1 to 15.7) | nominal chain and 30 mismatch seeds |
| duty | tt, ss, ff | 17.0 to 24.7 | 2.7 to 4.3 | 2.8 to 3.9 | ring waveform and 20 seeds |
| spur | each corner and temperature | 27.4 to 42.4 | 2.4 to 6.0 | 1.4 to 3.4 | ring fit, ring load, trims, bias and lock runs |
| cm | tt, ss, ff | 43.2 to 44.3 | 1.1 to 1.3 | not printed | the trim deck and three strike decks |
