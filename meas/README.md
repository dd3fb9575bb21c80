# Loop measurements

`loopmeas` turns the loop bench's ngspice waveforms into the `loop.*` figures. It reads files
written by `wrdata` after `set wr_singlescale`, `set wr_vecnames` and `set numdgt=15`, and it prints
only `name = value` lines on stdout. Signals are named exactly as in the file's header (`v(ref)`,
`i(vdd)`), and every time is given in seconds.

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
g++ -std=c++17 -O2 -Wall -Wextra -o build/bin/loopmeas meas/loopmeas.cpp meas/measure.cpp meas/waveform.cpp
g++ -std=c++17 -O2 -Wall -Wextra -o build/bin/test_measure meas/test_measure.cpp meas/measure.cpp meas/waveform.cpp
build/bin/test_measure
```

`test_measure` writes synthetic waveforms in the ngspice format to a folder of its own under
/tmp and checks known answers: phase errors of a delayed square wave to 0.05 ps with both signs, a
decaying error that settles at cycle 18, strike sets where each polarity in turn is the worse one,
a zero-charge strike, twins that disagree before the strike, power of constant and square currents,
charge signs against settled errors of both signs, inwin counts in both orders, and every malformed
input. The command line is tested through `run_loopmeas`, which `main` calls.
It prints `ok NAME` or `FAIL NAME: detail` for each case and ends with `N passed, M failed`.
