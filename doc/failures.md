# Design failures

Each failure met while building BORET, with its symptom, cause and fix. Block figures of the first
loop come from the block's own schematic test decks at tt (2.5 ps maximum step), which are not part
of the project; later ones come from the block benches in benches/ (ring, cp, comp, div) at the
corner named. Loop failures come from the loop bench and name the run.

## Blocks

### Ring

| Symptom | Cause | Fix |
|---|---|---|
| Code 63 ran 5 times faster than code 0 | the bank alone set the tuning ratio, because the inverters' own load was small | a fixed 82 fF per stage, with the bank's unit capacitor sized for 3.3 to 9.5 GHz |
| Each band spanned only 4 to 5.5 % across the window | the always-on footer was too strong next to the vctrl footer | more vctrl share, then the change of topology below |
| Gain varied from 0.34 to 4.2 GHz/V across the window with a series vctrl footer | the series footer compresses at the top, and an lvt device turns on near 0.2 V | tuning current moved into a parallel pull-down with an slvt control device, giving 1.8 to 3.2 GHz/V |
| After en fell, a stage node stayed at 0.49 V for over 2 ns | with the footer off, nothing pulled a low node up | three 8-fin PMOS pull-ups on en |
| The ring's gain at 8 GHz came out at 3.2 GHz/V, not the planned 2.4 GHz/V | a band span of at least 7.5 % needs this gain with the curve of this ring | the pump current was scaled from 50 uA to 37.5 uA, so Icp R1 Kvco / N and the zero at w_c/3 stay as planned with the same filter |
| The 6-bit ring with a fixed 82 fF a stage reached only 5.95 GHz at ss and 125 C, and its slowest band ran at 5.95 GHz at ff and -40 C | the fixed capacitor scales with cscale and widens the spread over corners | a 7-bit bank with no fixed load, and l = 70 nm to slow the bare ring |
| Without the fixed load the fastest band ran at 23 to 25 GHz at l = 40 nm | the inverters' own load is small | l = 70 nm on the inverters and tuning devices |
| Band steps of 4.53 % (ss, 125 C) and then 4.52 % (ss, -40 C) with 8.5 fF and 8.2 fF units | the steps are largest at the fast end and grow at ss | a 7.9 fF unit |
| A band read 20 % off just after a large capacitor was switched in, in the ring bench | the disturbed periods were counted | two periods dropped after a band change |
| The same band read up to 1.2 % apart in two runs of the ring bench | whichever run finished last set the value | the earlier run in the list is kept and the difference printed (repeat_diff_pct) |
| The ring fit missed bands off its chain by up to 3.3 %, and its first form missed the 4 GHz lock band | a bit's capacitance looks smaller at fast bands, because of its switch's Ron C of about 3 ps | the fit runs through a chain of bands that passes the 8 and 4 GHz lock bands; off the chain the error stands (doc/design.md, Model) |
| With junction areas and perimeters on every device, the fastest band reached 6.64 GHz at ss and 125 C (ring bench), against at least 8.0 GHz | every figure before had been taken with no junction capacitance, and the top band is set by the devices alone: the drain sidewalls of 1,732 inverter, aux and hold fins on each stage node and of 2,540 band-switch fins behind the off capacitors | tuning devices at 660 fins and 50 nm in place of 1056 at 70 nm, band switches at 10 fins for a 9 fF unit in place of 20 for 7.9 fF (Ron C about 7 ps): 9.00 GHz at ss and 125 C, and the slowest band 3.05 GHz at ff and -40 C |
| The resized ring's fit chain at tt and -40 C stopped with 'timestep too small' at the run's last breakpoint | trapezoidal steps at a ring edge that fell on the final breakpoint; the bench had no retry | the ring bench runs through the shared retry list, and gear integration clears it |

### Phase detector, pump and bias

| Symptom | Cause | Fix |
|---|---|---|
| The operating point failed, so the transient ignored .ic and vctrl started at 0.226 V | the PFD flop's output node floats between edges and has no DC path | a weak l = 40n PMOS keeper on each of those nodes |
| Reset pulse of 31 ps | the NOR, flop and driver loop was too fast | 1 fF on the reset node gives 40.6 ps |
| 0.3 fC net charge per cycle at zero phase error (about 6 ps of static offset) | the up switch is driven two stages after the flop and the dn switch one stage after, so up ran about 7 ps longer | a strong upb pull-up and a weaker dn pull-down, leaving -0.011 fC |
| Up and dn currents 8 % apart at 0.20 V and 0.45 V | PMOS and NMOS mirrors lose current in opposite directions with vctrl | a replica branch whose amplifier sets the dn mirror's gate for equal currents |
| Icp 9.6 % low at 0.45 V | headroom of the up source at 2.5 uA per fin | 1.25 uA per fin |
| vref 5 mV high on every tap | on-resistance of the ladder's enable switch | a wider switch, and the bottom resistor reduced by its on-resistance |
| The pump was 16 % low at vctrl = 0.45 V at ss, with 6.6 % up/dn mismatch (cp bench) | the up source and its switch had 0.215 V there, and the source left saturation | sources in weak inversion at 0.5 uA a fin with l = 60 nm, 32-fin up switches (18 mV at 37.5 uA), replica switches scaled with them: 5.0 % and 1.3 % at ss |
| A .dc sweep of the pump with up on converged to dump at -52 V and 36 A | the dump node has no DC path once one source is steered into it | the cp bench takes its tables from a transient staircase |
| The current through the source holding vctrl alternated by about 2 % between time points | trap ringing on the held node | each current is a 4 ns average |
| vctrl and vc1 were 55 mV short of vref and 2.2 mV apart 200 ns after cal, and the transient trim then gave +8.0 and -4.1 mV thresholds | vref came from a ladder tap of 17 kohm, which charges the filter with a time constant over 100 ns (design review R18) | vref is buffered from the ladder tap |
| The filter took 107 ns to settle at ss and 0.45 V even from an ideal vref | the lpf's cal switches (6 and 2 fins) | switches doubled (12 fins on vc1, 4 on vctrl, 2 in the cal inverter): 66 ns |
| Bias start-up from zero stopped with 'timestep too small' at xbias.vbn with a 0.5 ns step at ff | the core's start-up edge is fast | the loop bench's bias deck uses a 50 ps step, and the block benches 2.5 ps |
| The loop settled at +3.8 ps (tt), +5.7 ps (ss, settling run) and +2.4 ps (ff), against -0.9 ps for the first loop, so ss never counted as locked (CI run of ef51425) | the 32-fin up switches of the new pump, driven by PFD drivers skewed for the first pump: the cp bench's static offset was +4.9, +6.2 and +6.5 ps at the lock points | Nupp 4 to 6 fins and Nubn 2 to 8, so the up current starts earlier: 0.17 ps at tt, -2.8 ps at ss and +2.7 ps at ff; every driver's skew scales with the corner's gate delay, so ss and ff stay about 5 ps apart (static_phase, signoff/pending) |
| The cp bench's static-offset deck had no operating point at ff (the point search ended in NaN) | not found in any one block; no ngspice option fixed it reliably | the deck starts from zero with the clocks low for 200 ns, and the clocked run starts from that run's last point by .ic |
| That start run stalled at ff with a 50 ps step ('timestep too small' at 87 ps) | the bias core's start-up edge, as in the row above | the 0.1 ns step of the pump's table runs |
| At ff and 0.275 V the first cycle after a change of the ref-to-fb offset differed by 0.03 fC (0.7 ps) from the next | the pump's bias nodes move with the new pulse widths | the first cycle of each segment is dropped and the others must agree within 0.01 fC |
| A PFD with the fb side built as the dual of the ref side put the offset within 0.5 ps over the corners at 0.325 V, but 2.95 / 3.97 / 3.79 ps over the window at tt / ss / ff (cp bench, outside CI) | both pulses then start at the dump switches' thresholds, which rise with vctrl, so the up pulse narrows and the dn pulse widens as vctrl rises (5.5 to 6.4 ps per 100 mV) | not kept (static_phase, signoff/pending, attempt 2) |
| Driving each pump pair's two gates at once through an inverter and a pass gate gave 2.90 / 2.81 / 4.07 ps | the pass gate lags the inverter, and the inverter drives the up pair's control gate but the dn pair's dump gate, so the lag acts on the two pumps with opposite signs; dsrc fell to 0.17 V and dn ran at 35 uA against 41 uA | not kept (attempt 3) |
| The dual fb side with each pair's gates driven at once gave 0.19 / 2.26 / 0.96 ps with 2-fin pass gates, but the div bench's PFD deck stopped at ss at 161 ns, and with 3-fin pass gates 1.02 / 2.73 / 0.94 ps with the PFD's delays nearly doubled | a corner offset of about 2.2 ps at ss, most likely the dual flop's pmos stack (not separated); the stop was not found | not kept (attempt 4); the PFD and pump stay as they were |
| With junction geometry on every device the static offset went from -0.16 / -2.84 / +2.85 ps to -3.73 / -8.37 / -0.61 ps at tt / ss / ff, net up at every corner (cp bench, outside CI) | at tt about 3 ps of it comes from the pump's source nodes, whose junctions (75 source fins and the switches' 64 fins on usrc, 107 fins on dsrc) hold them through the break-before-make gaps at the up start and the dn end, so the up dump switch turns off sooner and the dn switch turns off sooner, and about 0.9 ps from the PFD's own nodes; sizing any one driver moves tt and ff by nearly the same amount, so no resize puts both within 1 ps | Nubp 5 to 12 fins shortens the up path's last stage: -2.58 / -6.14 / +0.57 ps; tt and ss still missed (static_phase) |
| With junctions and Nubp at 12 fins the static offset stayed at -2.58 / -6.14 / +0.57 ps, and tt and ff moved together under every driver resize | each pump pair broke before it made at one edge only (up start, dn end), so the held source nodes added net up that grows with the gate delay. Driving both dump gates first at the start took the corners within 2.3 ps of each other, but the offset then rose about 4 ps per 100 mV of vctrl, because both pulses started at dump switch thresholds that follow vctrl and move the two pumps in opposite directions | both pairs break before they make at both edges, by one stage (up is a NAND of rset and upb, dnb a NOR of dnbuf and dn), so each pulse runs from its dump switch turning off to its pump switch turning off, on two edges of one direction: +0.13 / -2.42 / +0.69 ps worst over the window (ss still in signoff/pending) |
| vref_settle took 182.8 ns at ff with R and C at 1.2 (a crossing, 100 ns limit) | when cal rises the pass device charges C1 with about 300 uA and vctrl overshoots to 0.589 V, and only the sink, a mirror of the bias current that falls with rscale, pulls it back at about 1 mV/ns | the sink at four times the bias current and the pass mirror at 8: 54.8 ns there, 34 / 51 / 30 ns at the corners |
| In the first CI run with the resized compensator (commit 34ac90d), the cp bench's start from zero at ff and 0.375 V and the loop bench's bias start at tt and ff stopped at about 70 ps ('timestep too small' at ref_mid and xbias.vbn) on every try of the retry list | the start from zero with uic is stiff with the larger compensator (the same decks with the earlier compensator run through); the trapezoidal steps ring | gear integration as a retry, in the shared list before the smaller step and in the loop bench's bias start: both decks run through in seconds, and only the settled state is kept |

### Compensator

| Symptom | Cause | Fix |
|---|---|---|
| Threshold of 6.2 mV at vctrl = 0.45 V | the 20 nm tail lost current through DIBL at a 0.1 V drop, which raised the trim step | l = 40n mirrors, a lower-density tail and a resized trim resistor |
| A pull of 3 to 5 uA at zero error, which overshot the release | the untrimmed pull amplifier had a DIBL offset | the pull amplifier now takes the trimmed first-stage outputs, and a constant sink sets its zero |
| The pull ran 2 mV past zero | the comparator's release lagged by 170 to 200 ps at small overdrive while the pull still conducted | 3 codes of hysteresis in place of 4, with the pull's zero just under the release |
| Trip release took 138 ps | the second stage swung to 0.43 V and the next inverter switched near 0.2 V | a 16 uA second-stage tail and an inverter that switches near 0.3 V, giving 101 to 108 ps |
| At ss and vctrl = 0.20 V one pull gave only 21.8 uA at 50 mV, released at 5.4 to 5.8 mV and left a strike ratio of 0.28 (strike bench at the window's ends, C3 of the review) | the input pair ran into triode at 0.15 V, which halved the first stage's swing and left the pull amplifier half steered | first-stage loads from 23 to 19.5 kohm with the trim recentred, pulls of 32 and 10 fins, a larger zero sink, giving a worst ratio of 0.125 |
| The quiet filter drifted 1.5 mV in 10 ns at ss | the off slvt switch of the PMOS pull sourced 205 nA into vctrl and the NMOS side sank 90 nA | rvt pull switches, leaving 9.3 nA |
| A 12-fin PMOS-side pull overshot 4.8 mV past zero at ff | the stronger pull outran the release | 10 fins, the most that keeps the overshoot 2.8 mV from the opposite threshold |
| The armed strike deck had no operating point at ss | the fire feedback through the hysteresis resistor has no unique DC solution while armed | the strike bench raises arm at 0.2 ns, after the operating point |
| The trimmed threshold reached 6.04 mV at tt (vc1 = 0.45 V) and 6.83 mV at ss (vc1 = 0.20 V) in the comp bench, against 6 mV | the trim is made at 0.325 V and the threshold moves by 1 to 2.7 mV across the window, and the 5 added codes are about 1.1 mV each at ss | not fixed yet (comp_threshold_high on signoff/pending) |
| The comp bench's transient trim at ss came out 3 codes high | the bench's 10 fF hold capacitor, precharged high, dumped charge onto trip_p at each sample | trip is copied by a controlled source before the sample switch |
| The comp bench's characterisation had no operating point at ff with codes 36 | the trim deck's operating point failure (trim_op) | the codes are applied 0.3 ns after the operating point |
| comp and div bench runs stopped with 'timestep too small' (xbias.vbn, a driver's middle node) at 10 to 50 ps steps | convergence at fast edges with the compiled models | a 2.5 ps step in every run |
| comp_threshold_high was missed at tt (6.04 mV) and ss (6.83 mV): the trimmed threshold moved by 1 to 2.7 mV across the window (CI run of ef51425) | the second stage's slvt mirror rested about 0.12 V below the decision inverter's switching point, so the second stage needed 13 to 20 mV from the first to trip, and that offset over a first-stage gain that falls at both ends of the window raised the threshold there; the pair's gm, and with it the trim step, also moved by 12 % over the window | rvt mirror and pair in the second stage, a stacked input tail, 36-fin input devices, 15 kohm loads and a 4 Mohm to 125 kohm trim ladder: 4.53 to 5.53 mV at every corner and both ends of the window (comp bench, outside CI) |
| With the second stage balanced, the cm bench's ratio at tt rose from 0.094 to 0.187, and the pulls released at 2.2 mV instead of 0.9 mV | the pull's zero had sat 13 to 20 mV of first-stage output below the trip point only because of the old second-stage offset; without it, the zero sat about 7.7 mV above the release point | Ndz from 5 to 2 fins (0.5 uA): 0.099 |
| The pull-dynamics deck's operating point failed at ff ('timestep too small' at xbias.vbn) | inwin was high at the operating point | inwin and arm stay low until after the operating point |
| The pull current through the source holding vctrl alternated by about 2 % between time points and failed the dynamics deck's settling check | trap ringing on the held node | a 1-2-1 smoothing over neighbouring points, placed at the matching mean time |
| The second-stage resize met both mismatch rows with the ladder at 0.85, but the nominal threshold at ff reached 6.08 mV at vc1 = 0.45 V (6 mV limit) | the larger pair's gm and the shorter ladder moved the threshold up most at ff | the ladder at 0.9 of the first block's values |
| ff seed 10 of the resized block found no operating point for its ramps in any of the seed's six tries | the operating point under KLU; the same deck with KLU off runs through | the comp bench's runs go through the shared retry list, whose third try turns KLU off |
| With junction geometry on every device the cm bench at ff gave 3 opposite fires and a ratio of 0.155, the pulls releasing up to 6.7 mV past zero (0.136 and 0.117 at tt and ss) | the 96-fin input pair's drain junctions added about 1.3 fF to each first-stage output, which moved the first stage's pole from 2.9 to 2.4 GHz at ff, and the junctions on the pulls' gate nodes slowed them further, so each pull's gate still drove it hard when the error crossed zero | 9.6 kohm loads on a 32 uA tail with the trim, balance and hysteresis resistors scaled to match, which keeps the gain, drain levels and trim step, and the pulls' gate drive at 9 uA into 2-fin diodes: ratio 0.082 / 0.101 / 0.085 at tt / ss / ff and no opposite fires |
| In the clean-clone CI runs of 8dbc3d9 and 5ca9cf8 the model bench and the loop bench stopped at ss on the compensator's dynamics run (side p: fire fell to 0.00269 V during the step), so no model row and no loop row had a value at ss | the run's second step held vctrl - vc1 at a fixed 3 mV, which with the resized first stage lay only 0.58 mV above the armed release point at ss (2.42 mV), and the p pull let go 1.7 ns into the step | the second step sits 1.5 mV above the higher of the two sides' armed release points that the same characterisation measures (3.37, 3.92 and 3.80 mV at tt, ss and ff on that run's netlists, outside CI, every pull held on) |

### Dividers

| Symptom | Cause | Fix |
|---|---|---|
| No DC operating point for divm with its clock low (M = 8 and 11) | a TSPC toggle whose clock sits at a rail or mid-rail leaves a node with no DC solution | the loop decks start with uic from zero, with the ring kicked by an initial condition, and the bench ignores fb edges in the first 6 ns |
| fb rose in about 30 ps with its two loads | the output inverter and the flop's pull-down stack were small | a 6/4-fin output inverter and a 4-fin pull-down stack give 19 ps |
| With junction geometry, fb came one div2 cycle late at M = 8 above about 8.5 GHz of ring clock at ss 125 C, while M = 9 to 16 followed to 12 GHz | at M = 8 q3 ripples in last, and det rose through seven pmos in series whose six inner nodes carry the junction capacitance, so q3 to detb took 124 ps and detb reached the retime flop after its edge | the compare split into two levels of two-high stacks (hi and lo, then a NAND to detb) with the bit selects decoded once from m: q3 to detb in 20 ps at 10.5 GHz, and in a driven-clock deck M = 8 follows to 15.5 GHz at ss 125 C |

### Lock window and output path

| Symptom | Cause | Fix |
|---|---|---|
| The lock window never reported in-window | one minimum inverter gave 3 ps, less than the flop's setup | an RC ahead of the delay inverter |
| The window's flop sampled on a slow edge | a capacitor on the inverter's output made a 25 ps clock edge | the delay moved into an RC before the inverter, which stays sharp |
| inwin fell 50 to 70 ps after the later edge | the keeper was as strong as the pull-up, and a 1-fin NOR drove 2 fF | keeper with l = 200n and a 2-fin NOR |
| Dynamic outputs of the window would decay at 125 C | lvt leakage of 0.2 to 1 nA on sub-fF nodes | keepers on the flop outputs, and rvt devices where a leak would corrupt a state |
| The corrector's duty moved unevenly with its code (3 % and 8 % end steps) | trim by switched current makes the delay go as 1/I | trim by switched capacitance on a current-limited edge |
| The corrector's operating point was singular | trim capacitor plates floated when switched off | a PMOS parks each unused plate at vdd |
| The corrector's low bits were too heavy | 0.12 fF of fixed switch and wire capacitance per plate | each capacitor set 0.12 fF under its binary value |
| An armed positive strike at tt held inwin low at two reference edges (CI run of c0a9830), so in the product the logic would drop arm for the hold-off | W was 9.75 ps against a settled error of -1.6 ps and an armed excursion of 8.4 ps, and its RC spread it by 1.36 and 0.74 over the corners, so a W wide enough at ff met the threshold ceiling at ss | a delay loaded mostly by gate capacitance, which does not follow cscale: W 11.8 / 14.3 / 10.2 ps at tt / ss / ff |
| The div bench's window deck stopped at ss with 'timestep too small' at 161 ns with the window's resistor at 19.5 kohm (old and new window alike) | KLU at the breakpoint of the reset cycle after the sweep's widest offset; the same deck ran to the end without KLU | the window kept at 20 kohm, where the deck runs with KLU at every corner; the default solver is the fallback |
| The duty detector's input offset was 21.5 mV at one sigma with the stated mismatch (3.1 % of duty), not the 15 mV of its pair alone | the pair and the mirror both run in weak inversion, so the mirror's offset reaches the input almost undivided (gm ratio 0.5 in the old sizing) | 448-fin pair and mirror: 2.58 mV over 20 seeds at every corner (make dcdet-offset, outside CI) |
| With a 448-fin lvt mirror the detector's seeds spread by 9.3 mV at ss | at 125 C the mirror's diode held its current with 61 mV of source-gate drop and left saturation, so the first stage's gain fell to about 3 | pmos_rvt mirror and gain stage at l = 80 nm with a 20 uA tail |
| A detector decision took 73 ns at 0.2 % of duty past the trip | the large pair's gate-drain capacitance coupled the first stage's swing onto the tap, which drained it through 100 kohm | a 20 kohm tap with 290 fF, the same 6.1 ns as the average: 37 ns, inside the trim's 128 ns a decision |
| The detector check's deck with 31 detectors side by side failed its operating point at ff | gmin and source stepping failed over many high-impedance nodes at -40 C | one deck a case |
| With the ring's own waveform the first corrector could not reach 50 % at tt or ss (code 15 gave 49.8 % and 47.1 %) | it was centred for a 50 % input, and ring_out runs at 44 to 47 % at its 8 GHz band | the trim centred by a weak predriver pull-up in obuf, a gate delay that tracks the ring's shortfall over the corners |
| A fixed 5 fF on the corrector's ramp node centred the trim, but the worst duty seed reached 4.48 % at tt | a longer current-set ramp carries more of the 2-fin mirror diode's mismatch (3.8 % of duty at one sigma) | centring moved to obuf, mirror and switches enlarged (8 and 80 fins) |
| A 16/160-fin corrector mirror made the duty fall with the code at ss and the steps 0.1 % at ff | most likely the source's large drain node sharing its charge with the ramp node when the switch closes | 8/80 fins |
| clk_out's edges are 28.8 / 27.8 ps at ss, over the plan's 20 ps (no row judges them) | the output stage drives 24 fF at ss and 125 C; the first buffer gave 28.5 / 24.4 ps there | open: a larger output stage and predriver, with their power |
| One of 30 compensator seeds at every corner needs more trim than the 6-bit code has (13.1 to 13.3 mV at seed 11, signoff/pending) | the trip code spreads by about 10 codes rms, two thirds of it from the 12-fin second stage, against 28 codes of trim each way | open: a larger second stage and pair with the trim ladder scaled by the pair's gm |
| At ss one trimmed amplifier's threshold falls through zero at vctrl = 0.20 V (-0.16 mV at seed 27, signoff/pending) | most likely the trim current taking the trimmed side's input device towards triode at the window's low end (not separated) | open, with the resize above |
| The comp bench's .dc thresholds and operating-point trims did not converge near the trip points at ff, even at 2 uV steps, and a failed point spent up to 526 CPU s in gmin, source and transient stepping | near its trip an amplifier's output moves by up to 10 mV a uV | the seeds use the bench's own trim run from the operating point and out-and-back ramps of 2 mV/ns at a 10 ps step (25 to 31 CPU s a seed); a run that still fails is tried with 1 pS shunts, a smaller gmin, a 2.5 ps step and an operating point at the ramp's start, each try counted |
| A five-bit ladder of metal capacitors spread 1.8 to 2.2 times wider at ss than at ff, so a span of 6 % below code 16 at ff stepped 1.0 to 1.6 % at ss | metal follows cscale (1.2 at ss, 0.8 at ff) | each bit half metal and half pmos gate capacitance, which moves the other way over the corners |
| At ss with R and C at 0.8 (a crossing) inwin falls to 0 V for about 37 ps each cycle at the lock point, so the spur bench stops | W's delay is a resistor into gate capacitance and follows rscale (8.76 ps there against 14.27 ps at ss), while the flop's aperture follows the devices, so at the settled error of -4.9 ps the sampling flop works near its aperture and gives a runt | open (signoff/pending): a window whose delay does not follow rscale alone |
| The planted fault dcdet_inputs_swapped was not caught in the CI run of 74fd46c: the duty bench stopped on the patched copy | the swapped detector drives the five-bit search to code 31, whose average of clk_out (0.4334 V at tt) lay outside the bench's detector sweep of 80 mV either side of mid-supply, so no row went from pass to fail | the sweep spans the whole supply, so the bench measures whatever code the search ends on: 17.0 % at tt and 21.1 % at ff on a patched copy outside CI (the sweep of 150 mV either side still stopped at ff, 0.5194 V, in the CI run of 4405011) |

## Logic and model

| Symptom | Cause | Fix |
|---|---|---|
| The Icarus reset test counted one unknown output | flops clocked by fb with an asynchronous reset never saw a reset edge, because rst_n started low at time 0 and fb never toggled | the testbench asserts reset with an edge (rst_n high, falling at 1 ns) |
| The first fb count handed to the reference domain was wrong at fast ratios | a free-running Gray count through two flops cannot follow fb running several times faster than the reference | fb runs a free counter in its own domain, copied to a snapshot by a request and answer toggle at each window's end |
| A manual offset trim reached the armed compensator on the next edge, and arm came back after the hold-off with a manual code about 1 mV from a threshold | seq.sv assigned tp and tn straight from the registers, while every other mode change waited for arm to fall | tp and tn are registers that load only while arm is low, and arm stays low while manual offset trims are selected |
| Setting manual offset trims in the middle of a trim could leave a half-finished trial code as the automatic code | the trial code and the calibrated code were one register | separate trial and calibrated codes; an interrupted trim keeps the last complete result |
| The model's cold start trimmed both amplifiers to code 63 | the model's amplifiers decided only while cal was low, so the trips set at power-up held through the trim | the amplifiers decide at all times |
| The model stopped at loop closure with vctrl below 0 V | a typed pump table held full current down to 0 V | tables from the cp bench, which fall to zero near the rails |
| end_slow chose band 68 in the logic bench | the bench never wrote NDIV for M other than 16 | the cases write NDIV at 20 ns |
| Armed strikes in the model missed the transistor runs by 47 to 277 % of their peaks, while held-off strikes agreed within 8 % (CI run of ef51425) | the model's pull followed its static table at once and switched with fire, so its current collapsed under about 8 mV and the pull stalled above its release level, while the transistors' pull gate lags vctrl - vc1 by 60 to 80 ps and the switch lags fire by 3 to 50 ps | two equal lags set by comp.pull_tau and the switch delays comp.switch_on and comp.switch_off, measured on the comp block (benches/comp/dynamics.py); against the kept transistor tables of that run the armed error fell to 10.7 / 33.3 % at tt, 19.8 / 200.2 % at ss and 37.5 / 36.4 % at ff (positive / negative), so the row is still missed |
| Noise runs of the ring drifted by 0.2 % over 12 ns and the ring had no operating point at ff | a uic start leaves the band capacitor plates at zero, and they settle through their resistors for tens of ns; at -40 C gmin and source stepping fail | the noise bench starts the ring with the stage nodes at mid-supply and every plate at its running level by .ic |
| The spur bench's lock point wandered between runs 0.02 ps apart (618 uA of apparent pump current) | at a 10 ps step the drift per cycle moved by several aC from cycle to cycle | a 2.5 ps step, the slope from two runs 4 ps apart, and two runs of opposite drift blended to zero net charge |
| The loop bench's bias settling stops at ss and -40 C with 'timestep too small' on xbias.vbn (found by the spur bench; the loop bench never runs that condition) | not found; the operating point fails there too | the spur bench runs the same deck at a 5 ps step without KLU there; open for the crossings |
| With the cp bench's static offset in every model run, an armed -35 ps step at ss fires once at M = 8 and 16 | the error re-enters the window 15 ps from the balance point (settled at -2.8 ps, W 14.3 ps) with 2.4 mV still on C2, two edges before arm falls | open: the static offset (static_phase); W cannot narrow at ss (signoff/pending) |
| openroad crashed in OpenSTA's fanout check in the flow bench | the kit's Liberty sets no fanout limit | the SDC sets 16, and the bench fails when no limit is set |
| 14 fanout violations a library on the clock tree's leaves (17 to 21 flops each) | the flow's default cluster size | CTS_CLUSTER_SIZE 14 |
| The flow's KLayout deck flagged 102 items at 35 % utilisation, 87 at 30 % | M1 spacing of six cells against their neighbours, decap cells beside most markers | those cells kept out of synthesis and fillers without decaps: 29, of which 18 lie inside the kit's flop and tie cells (flow_route, signoff/pending) |
| lock_sign counted one wrong cycle at ff in the CI run of bf5f8f0 (cycle 4, -0.90 ps against -0.14 ps, +0.007 fC) | the ring's 24 GHz ripple on vctrl (1.9 mV peak at ff) was sampled at single instants at each end of a cycle and added up to 0.1 fC a cycle; the probe's settled error was fitted on the same samples | loopmeas sign and the probe average the charge over a quarter period either side of each edge: 0 at every corner on the CI waveforms and in fresh ss and ff runs |

## The loop

Runs of the loop bench at tt while it was brought up (benches/loop.py, in folders outside the
project).

| Symptom | Cause | Fix |
|---|---|---|
| At ss the strike chain's twin drifted from +0.8 ps to -14.1 ps by cycle 9 and left the lock window, so the armed strikes ran disarmed (ratio 0.9997, CI run of c0a9830) | every run started from a 3 ns start run, while the band capacitors' bottom plates were still settling through their resistors, so the ring sped up by about 1.5 mV of vctrl over the next tens of ns; the leakage out of vc1 (18 nA at ss, 0.29 mV across R1) was too small to explain it | a 25 ns start run; at ss and ff a closed-loop probe finds the lock point and the settled error, and the head starts there (twin drift -0.11 ps over the five cycles before the strike at ss, outside CI) |
| At ff the twin drifted to +5.8 ps at the strike and two armed-run edges left the window (outside CI) | the chain started vc1 1.5 mV below vctrl, on the current that the settled-bias deck's vc1 source delivered (140 nA at ff), but in the running loop all of R1's current charges C1 (under 0.1 nA leaves vc1), so that current is no leakage of the loop | the strikes start with vc1 = vctrl at the probe's lock point |
| At ff the ten count-and-sign cycles counted one wrong sign (outside CI) | they started from the idle preset, 2.5 to 2.8 mV off the closed loop's lock point, so the loop was still correcting that error | they start from the probe's settled state, 20 ps off the settled error |
| From the settled state, the ten count-and-sign cycles at ff still counted one wrong sign against the twin's last ten cycles (+1.26 ps, outside CI) | the twin was still drifting (+0.11 ps at the strike, +1.26 ps at its end), so its mean was no balance point, and the cycle at +1.83 ps carried the charge of an error above the loop's true balance | the sign at ss and ff is judged against the probe's zero of net charge against phase error (+0.05 ps at ff, -3.56 ps at ss): no wrong sign at either, on the same waveforms |
| The lock run at tt counted a wrong sign at cycle 5 (-1.23 ps) on its way to a settled -1.63 ps | the sign was judged against zero phase error, where the loop's net charge is not zero | the sign is judged against the loop's settled error from the same bench run, with a 0.5 ps band left unjudged |
| An armed positive strike at tt held inwin low at one reference edge even from the settled loop (-10.37 ps against W = 9.75 ps, outside CI) | the first lock window was narrower than the settled error plus the armed excursion | the wider window (doc/design.md, Compensator) |
| With W widened to 16.3 ps at ss, armed reference steps of 35 ps fired the compensator in the model (3 fires, armed_step_quiet) | the error re-entered the window a cycle or two after the step, while C2 still held the out-of-window pulses' charge and the logic had not yet dropped arm, so the pulls were enabled above the threshold | W taken back to 14.3 ps at ss (17.6 kohm); in the model such steps fire above about 15.2 ps |
| The ring-and-divider deck stopped with "timestep too small" at a ring node for bands 48 and 57 | the bench's load inverters on fb and the reference driver's middle node had no capacitance at their outputs | a capacitor on every bench node, and a charge tolerance of 0.1 fC for the femtofarad nodes |
| The lock point search read 8.97 GHz for a band that the ring alone put at 8.0 GHz, and found no lock point | with uic the divider gives two short start-up pulses on fb, which were counted as periods | fb edges are taken only after 6 ns in the chain runs |
| The trim deck had no operating point with the behavioural bias | the bench wired vsel1 to a node named after the supply parameter | vsel pins tied to vdd and ground |
| The strike-free twin started 513 ps away from lock | the divider comes up in another count in the whole loop than in the ring-and-divider deck, so fb edge times from that deck do not carry over | a preset run of the whole loop with the PFD held idle gives the fb edge that the loop runs are timed from |
| The whole loop at the chain's lock point ran 245 ppm fast | the loop's own loads and the ring's injection on vctrl move the lock point by about 0.5 mV | the preset runs at two vctrl values 1 mV apart and interpolates to a 4.000 ns fb period |
| The first pump pulses of every loop run raised vctrl by 10 mV although fb led the reference, and the twin stayed out of the lock window until cycle 16, so the compensator never saw the strike | the runs start from zero (uic), and the pump's dn mirror gate (0.5 pF, fed by a 5 uA tail) takes about 30 ns to reach its level, so at first only up pulses carried current | the PFD is enabled only after 42 ns, once the pump's bias nodes have settled, and the preset measures fb there |
| The twin started 11.9 ps off lock and the lock run 110.8 ps, not 100 ps | the reference driver was timed in the chain deck from the source's own crossing, which leaves out the 10 ps from the source's start to that crossing | the preset runs time the reference from the source's start to the crossing at the ref pin, in the whole loop |
| At tt the loop bench reached its 50-minute limit in CI during the lock run | the bench's steps before the loop runs took about 20 minutes on a shared machine, and the 300 ns lock run about 45 CPU-minutes | the lock point search times the ring over 64 cycles in 14 ns runs instead of fb over 34 ns, the wire-load corner skips the loop runs that no row judges, and the limit is 105 minutes |
| The whole loop's operating point failed (singular matrix at the lock window's and divider's dynamic nodes, then gmin and source stepping failed), with or without a 1e12 ohm shunt on every node | the TSPC flops' inner nodes have no DC path, so the loop runs had started from zero with uic and settled the pump's bias for 42 ns in every run | the bias, idle PFD, pump, filter and compensator settle alone from zero in 200 ns of a cheap deck (11 CPU s), a 3 ns whole-loop start run takes their node voltages, and every loop run starts from the start run's last point |
| A restart that set every node by .ic with uic ran 1.4 to 2.0 ps off the continuous run after 1 ns, and vctrl 1.7 mV high | each transistor's internal nodes (name#di and name#t in the raw file) cannot be set by .ic, so with uic they started at 0 V and drew charge from vctrl | restarts clamp every node by .ic without uic, so the operating point sets the internal nodes; the same restart then ran within 0.07 ps of the continuous run over its first nanosecond |
| In the whole-loop start run the pump's dump node fell to 6 mV in 3 ns and vctrl rose 1.5 mV above vc1 | the start run set the pump's nodes but the PFD's came up from 0 V with uic, so upb and dnb began low and steered both sources the wrong way | the bias deck includes the idle PFD, and its up, upb, dn and dnb start the loop runs |
| The preset pair at vctrl +-0.5 mV did not bracket the 4.000 ns fb period (the loop ran 0.13 % fast at the ring-and-divider lock point) | the first 7-bit ring puts a ripple of about +-1.4 mV on vctrl through its control device, and the whole loop runs off the chain runs by about 2 mV of vctrl | the preset moves its pair to the interpolated point and runs again, at most three times |
| The bias deck stopped at once ("indexing a scalar") | its analysis kept only the last 20 ps, and at a 50 ps step that is a single point | the last 0.2 ns are kept |
| The settling run of the two-run form cost as much CPU as the transistor lock run (1994 s at ss in the CI run of ef51425) | its fitted ring still drew every 8 GHz edge, so the behavioural dividers and the remaining transistors were solved at the ring's time step | the ring and dividers of the settling run are one phase in the phase domain, squared up only at fb: 547 CPU s at ss, within 0.5 ps of the earlier run (doc/runs.md, Time step) |
| The phase-domain settling run at ff stopped with 'timestep too small' at its first reference edge (4.997 ns) with a 10 ps maximum step, which at ss had followed the 2.5 ps run within 0.14 ps | not found; the run's only fast events are the reference, fb and the pump's pulses | the settling run keeps the loop's 2.5 ps step |
| With the raw-file reader shared by the benches, every preset run warned 'IC on non-existent node' for tend and i(varm) and stopped | the shared reader took every vector that is not a device-internal node, and a state file also holds the deck's let vectors and the sources' currents | the reader keeps only the vectors that the raw file types as voltage |
| In the CI run of c0a9830 the armed strikes at ss ran as held-off ones (strike_ratio 0.9997, return 22 cycles) | the preset pair landed 3.97 mV from the whole loop's lock point and was extrapolated, which left the twin about 1 mV off lock; it drifted to -14.1 ps by cycle 9, outside the 13 ps lock window, so inwin was low when the strikes came | not made: with the preset limited to 1 mV of extrapolation (outside CI) the twin still reached -12.1 ps at cycle 9, so the twin must start from the loop's own settled state rather than from a preset with the PFD idle (signoff/pending) |
| The clean-clone CI run of 78698c7, with junction geometry on every device, did not end within the project's CI time (the run on record stopped at 120 minutes); its whole-loop runs cost about 5.5 CPU s a simulated ns against about 3.6 before, and the preset ran two pairs at tt and ss | junction geometry adds about 35 % to each whole-loop run in lock (12 ns of the half step, outside CI: 82.8 CPU s, 61.3 without the geometry, 53.8 on the cells of 74fd46c), every deck that holds .meas lines ran its analysis twice, since ngspice in batch mode runs it once more after the control section (the band, lock point and preset runs of the loop bench, every ring bench run, the spur bench's load run), the block parameters of the model were measured by the model bench and again by the loop bench at each corner, and the chain of the lock point search times the ring from rest, with its band plates still settling, so the whole loop locked up to 14.6 mV below the chain's point | those decks end their control section with quit, block parameters are measured once a run and shared, the band search runs its trials side by side in two or three rounds, the lock point search takes two rounds, and the preset's first pair spans 14 mV below and above the chain's point |
| In the clean-clone CI run of b98a333 the div bench at tt passed its 45-minute limit and was stopped | that commit ran every block bench's ngspice at nice 5, below the loop benches' chains, to shorten the loop at tt; with up to 20 strike runs at normal priority on 8 cores the block benches got about an eighth of a core each, so they also held signoff's job slots and the compensator, duty, spur and flow benches had not started after an hour | block benches run at normal priority again, and only the loop bench's own side runs (strikes, half step, count-and-sign cycles, settling run) run at nice 4 |
| The clean-clone CI run of 5ca9cf8 took 130 minutes (spec stage 96, faults 22) and ended SIGNOFF FAIL | about 650 CPU minutes of runs on 8 cores, 435 of them in the four loop benches, whose 20 strike runs alone took about 300; the loop bench at ff with doubled wire loads, read only by two stretch rows, took 93 and ran 88 minutes; the flow bench started at minute 69 and its detailed route took 8 to 10 minutes on two cores, in the spec stage and again in the flow fault; the duty fault's patch no longer applied to the detector with junction geometry | the wire-load stretch condition runs outside CI (make loop-wires2, signoff/pending), the flow runs on four cores (the route in 2.6 minutes, same result), and the duty fault's patch is written again on the present file |
| model_step missed at ss with junction geometry (21.77 % on the half-period step, 17.2 % before) | the ring bench's fit is 5 % slow at ss on band 124 at the lock point, so the model and the settling run lock at 0.43 V where the transistors lock at 0.334 V | the fit's cap0 is moved so that the band in use runs at 8 GHz at the chain's lock point, for the model and the settling run together (anchoring the model alone gave 19.3 % on the half step but moved the lock comparison to 37 %): 7.00 / 19.31 / 5.20 % at tt / ss / ff in the CI run of 274393d |
| The CI run of the commit after 4405011 passed CI's 7200 s, and the flow's detailed route ran on one thread in every CI run although its script asked for four | about 590 CPU minutes on 8 cores with junction geometry, three quarters in the loop benches; signoff starts every command with NUM_CORES=1 | the block benches' runs cut (compensator, duty, divider, spur), the flow's DRC beside its timing, and four threads asked for its route (it still routed on one, see the next row but one): 70 minutes in the CI run of 1fad998 (ci_time in signoff/pending) |
| The loop's crossover spans 10.3 to 17.7 MHz against 8 to 10 MHz (CI run of 274393d) | Icp R1 follows the corner (0.43 to 0.68 V), Kvco / N follows the corner, and the ring's fractional gain peaks mid-window while lock points spread over 0.27 to 0.41 V at ss | not made yet: a V/R pump reference gave 7.87 MHz at ss, a linear ring's tuning 36 degrees of margin at ss, and a model study shows only a pump current set from the gain at the lock point reaches 8.55 to 9.48 MHz (doc/runs.md, Model bench) |
| The project's CI run of fbf00f1 reached its 7200 s in the faults stage, after a spec stage of 5737 s; the clean-clone run here took 96 minutes in its spec stage, against 49 for 1fad998, whose runs differ only by the ring fit's anchoring, and its flow's detailed route still ran on one thread (14 of the flow bench's 35 minutes) | the machine ran every bench at about half speed; signoff sets OMP_NUM_THREADS=1 for every command, GNU nproc obeys it, and flow/run.sh capped the flow's cores at nproc's count; at ss and ff the loop bench's strike restarts ran at nice 4, below every other bench, and were the spec stage's tail | flow/run.sh counts the processors without that variable and the flow bench asks for eight; the loop bench's chain, strike restarts included, runs at nice -5 at every corner; signoff runs twelve commands at once |
| The project's CI run of 9cced82 ended SIGNOFF FAIL after 6897 s: flow_electrical failed without the flow's fault, so that fault could catch nothing; the clean-clone run here of the same commit took 113 minutes, its flow bench 58.2 of its 60 minutes, and cm at ff passed its 20 | with twenty commands at once every bench's wall grew (cm 2 to 19.5 minutes, ring 4.7 to 27.8), and the flow, started at minute 30 at the other benches' priority, ran its steps at 11 to 15 % of a core and its KLayout deck whole on one thread (12.7 minutes) | the deck's rule checks run in six parts side by side (flow/drc.py; 4.4 minutes outside CI, the same 37 items), the flow runs at nice -5 as the loop's chain does, and every bench's minutes are at least 2.5 times its wall at twenty commands |

## The swap record

Runs of `make swap` (behav/swap.sh), the loop bench's lock run at tt with the transistor blocks
brought into the behavioural loop one at a time. The table of every step is in doc/runs.md.

| Symptom | Cause | Fix |
|---|---|---|
| With the transistor PFD on the behavioural pump (step 6) the loop settled at +4.4 ps instead of -0.9 ps, so it stayed within 5 ps only from cycle 54 | the PFD's drivers are skewed for the transistor pump's switches (a strong upb pull-up and a slow dn fall, see the phase detector above), while the behavioural pump steers on the mean of each true and complement input at vdd/2, so the pulses it sees at zero phase error differ by about 5 ps | none in the PFD, which is tuned for the pump that follows it; with the transistor pump in (steps 9 and 10) the loop settles at -2.7 and -2.4 ps |
| Steps 7 and 8 (transistor PFD and pump, behavioural compensator) stopped with "timestep too small" at the dn node 0.15 ns (step 7) and 1.1 ns (step 8) after the PFD was enabled | not found. The behavioural compensator is all that differs from step 9, which runs through. In step 7 ref, fb, up and dn stayed quiet from the PFD's enable to the stop, so no PFD edge was being resolved. The gear method stopped at the same point, a blanking source without its dn term stopped 5 ps earlier at another node (a vsel source's branch), and a 2 fF load on the behavioural dn pin in place of 0.5 fF passed the point but had not reached 60 ns after 9 CPU minutes, where the stop at 43 ns came after 2 | none; steps 7 and 8 were not run again, and the compensator's swap at step 9 runs |
| Step 11 stopped in the offset trim, before any loop run: the operating point of the trim deck (bias, pump and compensator with vctrl = vc1 = 0.313273 V, code 32) did not converge | the trim deck's operating point has no converging path at a few scattered vctrl values: at code 32, 2 of 120 values from 0.300 to 0.330 V failed, a nodeset on the bias core left 1 failing, and itl1 = 500 left 2 of 240 (15 with itl6 = 200 as well). The same deck converges at 0.313270 V. With the 7-bit ring, band 116 at tt, 6 of 121 values from 0.300 to 0.330 V in 0.25 mV steps failed at code 32 | a failed trial runs again with vctrl = vc1 moved by 20 uV (the threshold moves by about 4 mV a volt of common mode, so well under 1 uV); all 6 failing values then converged at the first shift |
