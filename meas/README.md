# Loop measurements

`loopmeas` turns the loop bench's ngspice waveforms into the `loop.*` figures, the duty bench's
into its duty cycles and the spur bench's ripple into `spur.*`. It reads files written by `wrdata`
after `set wr_singlescale`, `set wr_vecnames` and `set numdgt=15`, and it prints only `name = value`
lines on stdout. Signals are named exactly as in the file's header (`v(ref)`, `i(vdd)`), and every
time is given in seconds.

Edges are the rising crossings of `--level`, interpolated between samples. After an edge the signal
must fall below level minus `--band` (0.05 V unless given) before the next one counts, so ringing
near the threshold is not read as a second edge. The phase error of a cycle is t(fb) - t(ref) for
the feedback edge nearest each reference edge at or after `--start`, so a late fb reads positive.
A reference edge with no feedback edge within half a period is a missing cycle, and it is never
inside a tolerance. A cycle is inside a tolerance when |error| <= tol. A cycle at the end of the run
is left out when a nearer feedback edge could still lie past the data, that is when the data stop
less than |error| after its reference edge (half a period when no edge was found). A run that
stops half a period after its last reference edge therefore has every cycle judged.

## Lock and power

```
loopmeas lock --wave F --ref NAME --fb NAME --level V --period S --start S --tol S
              [--band V] [--table FILE]
loopmeas power --wave F --current NAME --vdd V --from S --to S
```

| Figure | Meaning |
|---|---|
| `lock_cycles` | Reference cycles before the phase error stays inside `--tol` to the end of the run (0 if every cycle is inside) |
| `lock_final_error_ps` | Phase error of the last cycle, in ps |
| `power_mw` | -vdd times the time average of the supply current over the window, in mW |

The table written by `--table` starts with a `#` header line and has one row per cycle (cycle
number from 0 at `--start`, reference edge time in s, error in ps or `missing`). It is written
before the run is judged, so a run that fails can still be plotted. The lock command fails when the
last cycle is missing. Power takes the trapezoid over the simulator's own time steps. The window
may reach up to 1 ps past either end of the run, which covers a stop time rounded in the deck, and
anything more is an error. Note that ngspice reports a source's current as negative while the
source delivers power.

## Strike

```
loopmeas strike --twin F --armed-pos F --held-pos F --armed-neg F --held-neg F
                --ref NAME --fb NAME --clk NAME --fire-p NAME --fire-n NAME
                --level V --period S --start S --strike-time S [--tol S] [--band V]
```

Every strike figure is the difference of a strike run and its strike-free twin (R3). The clk_out
edges and the per-cycle phase errors of the two runs are matched by index, and the runs must agree
within 1 ps before `--strike-time`, otherwise the command fails. The strike's reference cycle is the
one whose edge is nearest the strike time.

| Figure | Meaning |
|---|---|
| `strike_ratio` | Larger of the two ratios below |
| `strike_ratio_pos`, `strike_ratio_neg` | Peak excursion armed over held off, for each polarity |
| `strike_peak_armed_pos_ps`, `strike_peak_held_pos_ps`, `strike_peak_armed_neg_ps`, `strike_peak_held_neg_ps` | Peak of \|t(strike) - t(twin)\| over clk_out edges from the strike on, in ps |
| `strike_return_cycles` | Larger of the two armed return counts |
| `strike_return_pos_cycles`, `strike_return_neg_cycles` | Reference cycles after the strike's cycle until the phase error difference stays within `--tol` (2 ps unless given) |
| `strike_return_held_pos_cycles`, `strike_return_held_neg_cycles` | The same for the held-off runs |
| `quiet_fires` | Rising edges of fire_p and fire_n in the whole twin, plus those in the armed runs before the strike |

A held-off run with no excursion is an error, because the ratio would have nothing to compare
against.

## Count, sign and window

```
loopmeas count --wave F --ref NAME --fb NAME --level V --period S --start S --cycles N [--band V]
loopmeas sign --wave F --ref NAME --fb NAME --vctrl NAME --vc1 NAME --c1 F --c2 F
              --level V --period S --start S --cycles N --settled S [--floor S] [--band V]
              [--table FILE]
loopmeas window --armed-pos F --armed-neg F --ref NAME --inwin NAME --arm NAME --level V
                --start S --strike-time S [--band V] [--disabled fail|report]
```

The count and sign commands judge the first `--cycles` reference cycles at or after `--start`. A
cycle's window runs from half a period before its reference edge to half a period after.

The sign command takes the net charge that a cycle leaves on the filter, C1 dv(vc1) + C2 dv(vctrl)
over the cycle's window, and compares its sign with the cycle's phase error less `--settled`, the
phase error at which the same loop sits once settled. In lock the pump's net charge is zero at that
error, not at zero phase error, so a cycle between zero and the settled error is not judged wrong.
For example, with the loop settled at -1.6 ps, a cycle at -1.0 ps must carry charge in. A cycle
within `--floor` (0.5 ps unless given) of the settled error is left unjudged, and a missing feedback
edge counts as wrong. Fewer than six judged cycles (or fewer than `--cycles`, if that is under six)
fail the command, with the unjudged cycles listed.

The charge at each end of the window is the mean over a quarter period either side of it, not the
value at that instant. The ring puts a ripple of up to 1.9 mV on vctrl at ff (0.33 fC on C2), and its
phase at a fixed instant moves with the feedback edge, by 5 ps a cycle early in the check run. A
sampled charge then picks up as much as 0.1 fC a cycle, while a 1 ps error moves only about
0.04 fC at 40 uA. Half a period holds M whole ring periods at lock, so the ripple averages out. The
mean is clipped to the run, and a span wholly before the run takes its first point. `--table`
writes each cycle's edge time, phase error, error less the settled error (ps) and charge (fC).

| Figure | Meaning |
|---|---|
| `count_errors` | Cycles whose window holds other than exactly one feedback edge |
| `sign_errors` | Judged cycles whose net charge has the wrong sign, plus missing cycles |
| `sign_unjudged` | Cycles within the floor of the settled error |
| `sign_settled_error_ps` | The settled error given |
| `sign_unjudged_cycle_K_ps` | Phase error of each unjudged cycle K, in ps |

The window command reads the two armed strike runs. It counts the reference edges at or after
`--start` where inwin is below `--level`, as the logic samples it, and it fails unless both arm and
inwin are at or above `--level` at `--strike-time`, because a strike that lands on a disabled
compensator is a held-off strike. The strike-timing runs, whose strikes can land anywhere in the
cycle, give `--disabled report`, and the command then prints both levels at the strike for each run.

| Figure | Meaning |
|---|---|
| `window_misses` | Larger of the two counts below |
| `window_misses_pos`, `window_misses_neg` | Reference edges with inwin low in each armed run |
| `armed_at_strike_pos`, `armed_at_strike_neg` | 1 where arm is at or above the level at the strike (`--disabled report` only) |
| `inwin_at_strike_pos`, `inwin_at_strike_neg` | 1 where inwin is at or above the level at the strike (`--disabled report` only) |

`loopmeas compare` prints `restart_match_ps`, the largest difference of matching edges of two runs,
and `loopmeas agree` prints `model_err_pct` for a model table against a schematic one, the worse of
the rms difference over the schematic's rms and the peak difference over the schematic's peak.

## Ring impulse sensitivity and noise fits

```
loopmeas isf --twin F --kicked F --kicks F --signals NAME,NAME,... --level V --settle S --table FILE
             [--band V] [--match S] [--check F --check-kicks F]
loopmeas noisefit --spectrum F --from HZ --to HZ
loopmeas ringnoise --isf FILE --sources FILE
```

These commands serve the noise bench, which estimates the ring's phase noise from simulated
sensitivities and device noise. ngspice has no periodic noise analysis and its devices are silent in
transient, so every figure below is an estimate. The method follows Hajimiri and Lee, "A general
theory of phase noise in electrical oscillators", in its sections on the impulse sensitivity
function and on cyclostationary noise sources.

The isf command compares a kicked ring run with its kick-free twin. The kick file has one kick a
line (time in s, charge in C, node name) with times increasing. Both slopes of every signal in
`--signals` give edges, which are paired by index between the runs, and the shift after a kick is
the mean of kicked less twin over the edges from `--settle` after it to a quarter of `--settle`
before the next kick (to the end of the record for the last). A kick's sensitivity is the phase
advance over its charge, -2 pi (shift after - shift before) / period / charge in rad/C, so a kick
that delays the edges reads negative. The period comes from the twin's rising edges of the first
signal from the cycle of the first kick on, which leaves out the ring's start, and the phase of a kick is its time after the kicked run's last rising edge of that signal,
in cycles. The runs must agree within `--match` (1 fs unless given) before the first kick, which
holds exactly when both runs carry the same kick breakpoints. `--check` gives a second kicked run,
normally with twice the charge on a few kicks, and the command then prints how far its
sensitivities lie from the first run's at the same node and phase (interpolated).

| Figure | Meaning |
|---|---|
| `isf_kicks` | Kicks measured |
| `isf_period_s` | The twin's period |
| `isf_twin_match_ps` | Largest edge difference before the first kick |
| `isf_spread_ps` | Worst spread (largest less smallest edge difference) inside a kick's window, which stays small once the shift has settled |
| `isf_shift_max_ps` | Largest accumulated shift |
| `isf_linearity_pct` | Worst difference of the check run's sensitivity, in % of the largest magnitude at that node |

The table has one row a kick: node, time, charge, phase, shift, spread and sensitivity. Like the
lock table, it is written before the run is judged.

The noisefit command reads an ngspice noise density (frequency, then V/sqrt(Hz), as `wrdata`
writes `onoise_spectrum`), squares it and fits white + flicker / f over `--from` to `--to` by least
squares with each point weighted by its own value, so every decade counts alike. Both parts must
come out positive. It prints `noise_white` (A^2/Hz when the output is a 1 ohm CCVS on a current),
`noise_flicker` (A^2) and `noise_fit_err_pct`, the worst departure of the fit from a point.

The ringnoise command combines the isf table with a table of noise sources (node, phase, white,
flicker), one row for each node and bias point. For each node it interpolates the sensitivity h
at the sources' phases and takes means over the cycle by the periodic trapezoid rule. The white
part is the mean of h^2 S_white, and the flicker part is the square of the mean of
h sqrt(S_flicker), because only the sensitivity's average turns flicker noise into close-in phase
noise. Each is divided by 4 pi^2 and summed over the nodes, whose sources are taken as
uncorrelated. The result is S_phi(df) = ring_white / df^2 + ring_flicker / df^3, one-sided.

| Figure | Meaning |
|---|---|
| `ring_white` | rad^2 Hz |
| `ring_flicker` | rad^2 Hz^2 |
| `ring_l_1mhz_dbc`, `ring_l_10mhz_dbc` | 10 log10(S_phi / 2) at 1 and 10 MHz, in dBc/Hz |

A node that was kicked but has no sources, fewer than four kicks or bias points at a node, and a
source without positive white and flicker parts all fail the command.
## Duty cycle

```
loopmeas duty --wave F --signal NAME --level V --from S [--to S] [--cycles N] [--min-cycles N]
              [--band V] [--vdd V]
```

A cycle runs from one rising crossing of `--level` to the next, with the same hysteresis as the
other commands. The duty cycle is the summed high time over the summed length of the whole cycles
whose rising edges lie between `--from` and `--to` (the end of the data unless given). With
`--cycles N` exactly the first N of them are used, which is how the duty bench averages one cycle
of each of div2's alternate loads. Otherwise every whole cycle counts and fewer than `--min-cycles`
(2 unless given) fail. A signal that does not swing through the level band, a cycle without
exactly one falling edge and a cycle more than 25 % off the median period (a glitch that splits a
cycle in two) fail as well. For example, a 125 ps clock that crosses mid-supply 56.25 ps after each
rising edge reads 45 %, whatever its edges look like.

| Figure | Meaning |
|---|---|
| `duty_pct` | High time over cycle time at `--level`, in % |
| `mean_v` | Time average of the signal over the same cycles, in V |
| `period_ps` | Mean cycle length, in ps |
| `cycles` | Whole cycles used |
| `rise_ps`, `fall_ps` | Mean 10 to 90 % edge times of a swing from 0 to `--vdd`, given only with `--vdd` |

## Reference spur

```
loopmeas spur --wave F --signal NAME --frequency HZ --start S --periods N
              [--harmonics N] [--gain HZ_PER_V] [--detrend 0|1]
```

The spur bench reads the ripple on vctrl in lock and turns it into the reference spur at clk_out.
The command takes the component of `--signal` at `--frequency` over `--periods` whole periods from
`--start`, and the harmonics up to `--harmonics` (1 unless given) over the same window. The samples
are joined by straight lines, as ngspice's own interpolation does, and each segment is integrated
against the sine and cosine in closed form, so uneven time steps need no resampling. The offset
drops out over whole periods. With `--detrend 1` (the default) the straight line through the values
at the two ends of the window is taken off first, which leaves a periodic ripple unchanged and
removes a slow drift of the lock point from it.

A ripple of amplitude A at f_ref on the control voltage moves the output frequency by Kvco A peak,
which is narrow-band FM with index beta = Kvco A / f_ref. For beta well under 1 the carrier keeps
nearly all its power and the first sidebands at f_ref either side stand at beta / 2 of it (B.
Razavi, Design of Analog CMOS Integrated Circuits, the chapter on oscillators, section "Mathematical
Model of VCOs", for a sinusoid on the control line; S. Haykin, Communication Systems, the section on
frequency modulation, for narrow-band FM). The spur is therefore

    ref_spur_dbc = 20 log10(Kvco A / (2 f_ref))

with Kvco in Hz/V, A in V and f_ref in Hz. For example, 100 uV at 250 MHz through 5 GHz/V gives
-60 dBc. The harmonics of the ripple put sidebands at their own offsets, and the command prints
only their amplitudes.

| Figure | Meaning |
|---|---|
| `ripple_uv` | Amplitude (peak) of the component at `--frequency`, in uV |
| `ripple_hK_uv` | Amplitude of harmonic K, for K from 2 to `--harmonics`, in uV |
| `ref_spur_dbc` | The sideband above, printed when `--gain` is given |

Fewer than two periods, a window that starts before the record or ends after it, a gain that is not
positive and a ripple of exactly zero are errors.

## Junction geometry

```
junctions NETLIST [NETLIST ...]
```

`junctions` is a command of its own (build/bin/junctions). It reads ngspice netlists and counts the
BSIM-CMG devices without junction geometry, which simulate with no drain and source junction
capacitance. A device follows the rule when asej, adej, psej and pdej are all given and each lies
within 1 % of nfin times nf (1 unless given) times its value for one fin:

| Parameter | One fin | Origin |
|---|---|---|
| `asej`, `adej` | 1.105e-16 m^2 | The 6.5 nm fin times 17 nm, half the diffusion between two gates at the 54 nm pitch less the 20 nm gate |
| `psej`, `pdej` | 3.4e-8 m | The two sides of that 17 nm |

Each device takes half of the diffusion because neighbouring fingers share it. For example, a device
with `nfin=330` needs `asej=3.646e-14` and `psej=1.122e-05`. Netlists carry four digits, which the
1 % covers with room to spare, while a factor of two or an area given as a perimeter is caught.

The files are read as included netlists, with no title line. Devices are the lines that start with N.
Continuation lines (`+`) are joined, and comment lines and the text after ` $ ` or `;` are dropped.
Parameter names may be in any case, and a value may carry one scale suffix (`70n`, `2meg`). Lines
inside `.control` and after `.end` are not read.

| Figure | Meaning |
|---|---|
| `junctions.devices` | N instances read |
| `junctions.without_geometry` | Instances off the rule, each listed on stderr with its file, line, subcircuit and what is wrong |

The command fails without printing a figure on a file that can't be read, netlists without an N
instance, an instance without nfin, an nfin or nf that is not a positive whole number, a value that is
not a plain number (expressions in braces or quotes are not evaluated) and a garbled instance. An
instance is garbled when it has fewer than four nodes and a model, a word after its parameters that
is not `name=value`, or a parameter given twice. An `.include` or `.lib` line fails too, because the
devices of that file would be missing from the count.

The junctions bench runs the command on the netlist that signoff writes for the twelve cells. It
prints the figures without the `junctions.` prefix, since signoff adds the bench's name itself.

## Errors

A missing or empty file, an unknown column, a row with the wrong number of fields, a field that is
not a finite number and a time that does not increase all stop the command with the file and line
on stderr. With the default 8 digits, and still with 10, ngspice prints the short steps after a
breakpoint as repeated times, which is why the decks must set `numdgt=15` before `wrdata`. The exit
status is 2 for a bad command line and 1 for any other error, and a failing command prints no
figures.

## Build and test

```
mkdir -p build/bin
g++ -std=c++17 -O2 -Wall -Wextra -o build/bin/loopmeas meas/loopmeas.cpp meas/measure.cpp meas/waveform.cpp meas/noise.cpp meas/duty.cpp meas/spur.cpp
g++ -std=c++17 -O2 -Wall -Wextra -o build/bin/test_measure meas/test_measure.cpp meas/measure.cpp meas/waveform.cpp meas/noise.cpp meas/duty.cpp meas/spur.cpp
g++ -std=c++17 -O2 -Wall -Wextra -o build/bin/junctions meas/junctions_main.cpp meas/junctions.cpp
g++ -std=c++17 -O2 -Wall -Wextra -o build/bin/test_junctions meas/test_junctions.cpp meas/junctions.cpp
build/bin/test_measure
build/bin/test_junctions
```

`test_measure` writes synthetic waveforms in the ngspice format to a folder of its own under
/tmp and checks known answers: phase errors of a delayed square wave to 0.05 ps with both signs, a
decaying error that settles at cycle 18, strike sets where each polarity in turn is the worse one,
a zero-charge strike, twins that disagree before the strike, power of constant and square currents,
charge signs against settled errors of both signs, small charges of both signs under a ring ripple
ten times larger whose phase slips each cycle, inwin counts in both orders, kick shifts with
known steps of both signs and both charge signs, a white plus flicker spectrum fitted back to its
two parts, phase noise of a known sensitivity and source modulation, 45 % and 55 % clocks with
finite edges starting high and low, a sine with an offset and a second harmonic on uneven steps
(300 and 100 uV to 1 uV), a triangle sampled only at its corners, a drifting sine, the sideband of
100 uV at 5 GHz/V (-60 dBc), and every malformed input. The command line is tested through
`run_loopmeas`, `run_duty` and `run_spur`, which `main` calls.
It prints `ok NAME` or `FAIL NAME: detail` for each case and ends with `N passed, M failed`.

`test_junctions` writes small netlists to its own folder under /tmp. It checks a device on the rule
with and without fingers, a missing parameter, psej at half, area and perimeter swapped, values just
inside and outside 1 %, zero and negative values, continuation lines with comments between them,
suffixed values, devices at the top level and in several files, and the failures above (an
expression, a missing file, no devices, no nfin and garbled lines). `make meas-test` runs both.
