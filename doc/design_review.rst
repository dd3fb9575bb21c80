Design review
=============

The plan was broken on paper before any circuit was drawn, and the faults found are kept here with
the test or run that covers each one and where it stands now. R1 to R10 come from the first review
of the plan, R11 to R20 from the review of the first transistor loop and of the plan it changed, and
R21 to R31 from the review of the loop at three corners and of the plan as revised for it. C1 to C3 come from a second reading of the plan and the specification, which simulated
nothing; we ran the shortest simulation that shows each of them. D1 to D6 are failures that the runs of the
last step found (the crossings of the ranges, the compensator's mismatch seeds, the corrector's range
and the sign measurement), and E1 to E4 come from a review of the changes made for them, by a reviewer
who had no part in them and got the requirements and the changed plan. F1 is a fault found in the netlists
themselves after those reviews. R32 to R51 come from the review of the repairs, mismatch, noise and
flow landings and of the plan revised after it, and R52 from a reading of the strike waveforms at ss.

Status words: *covered* means the named run exists and passes, *open* means the run exists and the
case is not met yet, *not built* means the part or bench is not written yet and the case is on
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and status
   * - R1
     - A strike leaves 50 mV on C2. A 0.35 ns blanking tail and a 0.25 ns amplifier delay cost
       8 to 10 ps before any pull conducts, and a strong pull overshoots past the opposite threshold.
       The ratio lands near 0.3 against 0.25.
     - high
     - Blanking tail of about 0.1 ns, amplifiers that decide within 0.1 ns, a pull driven in
       proportion to the error, and hysteresis that is present only while a pull acts.
     - Loop bench strike runs at every corner (loop.strike_ratio), and the cm bench at every corner. The
       loop's strike ratio is 0.111 at tt, 0.104 at ss and 0.090 at ff in the CI run of ef51425,
       within the 0.25 limit and the 0.18 aim. Covered.
   * - R2
     - With the zero at w_c/4.5 the 100 ps step is still outside 5 ps at cycle 43.
     - high
     - Zero near w_c/3 with C1 = 20 C2, and a 64-cycle lock run.
     - loop.lock_cycles (rows lock and lock_typical): 21, 28 and 22 cycles at tt, ss and ff in the
       CI run of 4405011 (the settling run of the two-run form at ss and ff). The model's linear
       settling from 100 ps is 23 to 29 cycles at every corner. Covered.
   * - R3
     - A loop deck preset from two ring points starts a few mV off lock, and the strike figures
       would measure the preset transient.
     - high
     - Lock point found on the ring and divider at the loop's time step, and every strike figure
       taken as the difference of a strike run and a strike-free twin from the same start.
     - Loop bench twin and strike runs. A zero-charge strike reads zero in the measurement tests
       (meas/test_measure.cpp), and the lock point is found on the whole loop at the loop's time
       step. Covered, except the 2 mV preset-offset run, which is not built (signoff/pending,
       preset_offset_run).
   * - R4
     - The band search decides at mid-window, flags reachable ratios as unreachable at the range
       ends, and can end a band off.
     - high
     - vref at 0.20, 0.325 or 0.45 V for the end-band checks, 64-cycle windows and a final
       comparison of the two neighbouring bands.
     - Logic bench cases neighbour_above, neighbour_kept, boundary_25 to _75, end_fast, end_slow and
       unreachable_fast and _slow (rows logic_bench and unreachable_flag), and model.cold_start_us
       at every corner (row cold_start). Covered.
   * - R5
     - Amplifier offset of about 10 mV swamps the 5 mV threshold.
     - high
     - A 6-bit offset trim per amplifier, set with vctrl = vc1 by successive approximation, then
       5 codes added.
     - The comp bench's 30 seeds at every corner, each trimmed before its thresholds are read
       (comp_threshold_mismatch_low and _high), and the logic bench's cold start, which checks the
       trim codes. The loop bench runs the trim before every loop run. Covered.
   * - R6
     - Loop decks of 500 devices at 1 ps steps push CI past an hour.
     - high
     - Deck under 400 devices, time step chosen once from a recorded 1 ps and 2.5 ps comparison,
       faults aimed at block benches.
     - The loop deck is 323 transistors plus 4 in the bench's reference driver. The step
       comparison in doc/runs.md (``make step-compare``) gave 37 cycles at 1 ps and 36 at
       2.5 ps, at 1.8 to 2.0 times the CPU, so the step stays 2.5 ps. The clean-clone CI run of
       4405011 took 109 minutes on 8 cores, over the 50-minute ceiling that R47 set. Open
       (signoff/pending, ci_time).
   * - R7
     - arm never returns after a short burst of missed cycles, and a mode change while armed fires
       a pull against the cal switch.
     - medium
     - arm follows a hold-off count that any miss restarts, and falls before any mode change.
     - Logic bench cases with 1, 3, 4 and 5 missed cycles, NDIV, restart and HOLDOFF writes while
       armed (row logic_bench), and the model's two strikes (row second_strike). Covered.
   * - R8
     - Fire pulses shorter than a reference cycle are lost by the synchroniser.
     - medium
     - Each fire sets a flag asynchronously, which is then synchronised and counted.
     - Logic bench case of 100 short fire pulses at random phases, each counted (row logic_bench).
       Covered.
   * - R9
     - Steps and acquisition drive vctrl outside the characterised window.
     - medium
     - Pump and ring tables from 0 V to vdd, and a model that stops outside its tables.
     - The loop bench's 20-cycle half-period step on transistors against the model (model_step):
       7.00 / 19.31 / 5.20 % at tt / ss / ff in the CI run of 274393d, with the model's ring
       anchored to the lock point (21.8 % at ss before). Met.
   * - R10
     - The start point's C1/C2 is 19.25.
     - low
     - C1 = 4.5 pF and C2 = 0.22 pF (ratio 20.5).
     - analog/lpf.sp, and the model bench prints the ratio read from the netlist (c1_c2). Covered.
   * - C1
     - An armed loop takes a 19 ps phase step that stays inside a 20 ps window. The pump puts
       0.95 fC on C2, about 5 mV with C2 20 % low, and the compensator fires.
     - high
     - The lock window was built narrower than planned, about 10 ps at tt, so an in-window error
       puts at most about 2.4 mV on vctrl - vc1 against a lowest trimmed threshold near 4.5 mV.
       The window's R and C scale with the corner, so it narrows to about 9 ps with C2 20 % low.
     - tests/cases/review/window.sp (``make cases``), run at tt before the compensator's last change:
       20 armed cycles at the window's edge (+-10 ps) gave no fire at cscale 1 and 0.8, peak
       vctrl - vc1 within 3.2 mV. At +-19 ps inwin is low, so the pulls are disabled. The model's
       armed steps of 5 to 50 ps (armed_step_quiet) gave no fire at any corner in the CI run of
       4405011. Covered.
   * - C2
     - Hysteresis that is present during the offset trim lets the search end about 4 mV high.
     - high
     - Hysteresis only while a pull acts, so the amplifiers have none during the trim.
     - tests/cases/review/trim_replay.py replays the successive approximation in transient with the
       state carried from trial to trial, at tt, and lands on the same trip code as the search by
       operating points (28 before the compensator's last change). Hysteresis was measured only
       while a pull acts (3 codes). The comp bench's trim in transient from a discharged filter,
       as the sequencer runs it, gives the nominal thresholds (comp_threshold_low and _high).
       Covered.
   * - C3
     - Strike rows pass at mid-window while the compensator is too slow at 0.20 V or 0.45 V.
     - medium
     - Pull devices and first-stage loads resized for 0.20 V at ss, and rvt pull switches to stop
       a 115 nA leak into vctrl at 125 C.
     - The cm bench (benches/cm/strike_cm.sh) strikes compensator and filter at vctrl = 0.20,
       0.325 and 0.45 V at every corner, with the trims found at the corner. It read a proxy ratio
       of 0.28 at ss and 0.20 V before the fix and 0.125 after. Rows strike_cm_ratio (0.25) and
       strike_cm_opposite (0) of signoff/boret.toml keep it. Covered.
   * - R11
     - The 6-bit ring with a fixed 82 fF a stage reaches only 5.95 GHz at ss and 125 C, and its
       slowest band runs at 5.95 GHz at ff and -40 C, so the loop bench finds no lock point at ss.
     - high
     - A 7-bit bank (b[6:0]) with no fixed capacitor, covering about 2.1 to 13.5 GHz at tt, with
       steps of at most 3.75 % and spans of at least 8 %.
     - Ring bench (range_low, range_high, band_overlap) at every corner and both temperature ends,
       and a sweep of all 128 bands outside CI (``make ring-sweep``). The 7-bit ring covers 1.05 to
       8.9 GHz at ss and 125 C and 3.3 to 15.3 GHz at ff and -40 C, with at least 7.3 % overlap;
       the sweep at tt found its least overlap (9.05 %, bands 126 and 127) among the bench's pairs.
       Covered (figures at every corner in the README).
   * - R12
     - The loop bench costs about 270 CPU minutes a corner, so three corners and the stretch
       condition take over two hours of CI on 8 cores.
     - high
     - Strike runs restarted from the twin a cycle before the strike, no run settling the pump's
       bias for 42 ns, and the step and tolerances chosen by a recorded comparison.
     - A strike-free restart within 0.05 ps of the twin (row restart_match), and CI's time with a
       budget table in doc/runs.md. The strike runs restart from a head run's node voltages 1 ns
       before the reference edge of cycle 9, and every run starts from a whole-loop start run (3 ns, 25 ns since R21)
       on a bias settled in its own 200 ns deck. Open: at the 2.5 ps step the restart matches the
       twin within 0.09 to 0.64 ps, not 0.05 ps; at a 1 ps step it matches within 0.005 ps, and the
       same continuous run at 2.4 and 2.5 ps differs by 0.55 ps, so the row needs a step that the CI
       budget cannot carry (doc/runs.md, Time step; signoff/pending). The continuous twin that the
       check needs was then dropped to make room in CI (R23), so restart_match has no figure now.
       The strike runs still restart from a head's node voltages, at tt from the lock run itself.
   * - R13
     - At ss the up source and its switch have 0.215 V at vctrl = 0.45 V, and the pump is about
       16 % low there.
     - high
     - Up source in weak inversion with its switch's drop under 30 mV, and the replica holding dn
       equal to up.
     - cp bench (pump_window) at every corner: 2.8, 5.0 and 2.4 % at tt, ss and ff, up and dn
       within 1.3 % of each other (row pump_mismatch). Covered.
   * - R14
     - Tables of f(vctrl) for every band that a cold start visits need several hundred ring runs a
       corner.
     - medium
     - The model describes the ring by a fit at the corner, held against the bands that the ring
       bench measures.
     - Model bench, the fit's worst error on its chain of measured bands within 1 % (0.04 to
       0.84 %). Off the chain, bands in the lock range are off by up to 3.3 % (doc/design.md,
       Model). Covered for the chain. The band in use is anchored in the loop bench (R37).
   * - R15
     - With a window near 10 ps and 4 ps rms of jitter, an error leaves the window about one
       cycle in 80, and the compensator is seldom armed.
     - medium
     - W at least 5 times the rms phase error in lock and under 4 mV x C2 / Icp.
     - The model bench's 100 000 cycles in lock at every corner with the noise estimated from
       the ring's and the pump's measured sensitivities and device noise (benches/noise), the logic
       driving arm: rows noise_window_misses and noise_arm_drops, both 0 at every corner in the CI
       run of bf5f8f0. Covered.
   * - R16
     - Icp was scaled for the ring's gain at vmid, and a lock point half a band step away sees
       about a fifth less gain, which takes the linear settling to 42 cycles at tt.
     - high
     - Icp R1 sized for the lowest gain over the lock points of every corner with Icp at its low
       bound.
     - Model's linear settling over gain and Icp at every corner (model bench, settle_cycles and
       pm_min_deg), and the lock rows. The lowest Kvco / N is at ss and 8 GHz (3.26 GHz/V over 32),
       where the first loop's Icp R1 already gives an 8.5 MHz crossover, so Icp and R1 were kept
       (doc/design.md, Ring). Covered.
   * - R17
     - The bank's capacitors scale with cscale and the devices' own capacitance does not, so the
       band steps grow at ss and the overlap falls under 3 %.
     - medium
     - Steps of at most 3.75 % at tt and spans of at least 8 %.
     - band_overlap at ss at both temperature ends: steps of at most 3.32 % at tt and 4.36 % at ss,
       overlap at least 7.3 %. Covered.
   * - R18
     - vref charges the filter through about 17 kohm, and a trim that ends 72 ns after cal reads
       about 20 mV as zero.
     - medium
     - vref settles the filter within about 100 ns, and the trims start only after it has.
     - Logic bench case (the trims start 50 cycles after cal), the model's cold start at every
       corner, the comp bench's transient trim from a discharged filter, and the cp bench's
       vref_settle row (66 ns at ss and 0.45 V with a buffered vref and wider cal switches). The
       logic and comp benches check that vctrl has settled, not vctrl - vc1, because the model
       charges both with one time constant. The loop bench trims from operating points, and a
       trial whose point does not converge runs again with vctrl = vc1 moved by 20 uV
       (doc/failures.md, the loop). Covered.
   * - R19
     - The window's floor leaves out the static phase offset from pump mismatch over the reset
       pulse and leakage into vctrl.
     - medium
     - W less the static offset at least 5 times the rms phase error.
     - The model's 100 000-cycle check settles at the cp bench's static offset at the lock point
       (the pump tables' own offset plus a skew of dn for the switches), and row window_floor holds
       W less that offset over the rms phase error at the PFD at 5 or more: 15.0, 12.6 and 12.0 at
       tt, ss and ff in the CI run of bf5f8f0. Covered. The static offset itself is 2.42 ps at ss
       in the CI run of 4405011 (static_phase, signoff/pending).
   * - R20
     - The CI budget of the first plan misadds, and restarts and a larger step alone cannot bring
       the transistor strike runs at three corners and the stretch condition under 60 minutes.
     - high
     - Lock rows at ss and ff in the two-run form (lock_count, lock_sign), every run budgeted
       from the cycles its rows need, and a CI ceiling of 90 minutes on 8 cores.
     - The budget table with every CI run (doc/runs.md). The two-run form runs at ss and ff:
       a 64-cycle settling run with the ring and dividers behavioural in the phase domain (the ring
       fitted at the corner, fb squared up with the divider's edges) and the output path
       behavioural, and ten transistor cycles started 20 ps off lock for the count and sign rows.
       The phase-domain settling run costs about 550 to 650 CPU s against about 2000 for the
       fitted ring that drew every ring edge. CI took 109 minutes in the run of 4405011. Open
       (signoff/pending, ci_time).
   * - R21
     - The strike chain started from a preset found with the PFD idle. At ss the twin drifted from
       +0.8 ps to -14.1 ps by cycle 9, inwin fell, and the armed strikes ran disarmed (ratio
       0.9997, return 22 cycles).
     - high
     - The preset error came from the ring's band capacitors, whose bottom plates were still
       settling after a 3 ns start run, so the ring sped up by about 1.5 mV of vctrl over the next
       tens of ns at ss. The start run lasts 25 ns, and a closed-loop probe of 6 cycles finds the
       loop's own lock point and settled error, from which the head and its restarts start. The
       bench prints the twin's error at the strike and its drift over the five cycles before, and
       stops when arm or inwin is low at an armed strike.
     - Loop bench at every corner (twin_error_ps, twin_drift_ps, the window check at the strike).
       In the CI run of 0b2b1ca the twin sits at -0.21, -4.53 and +0.11 ps at the strike (tt, ss,
       ff) and drifts by -0.89, +0.16 and +0.74 ps over the five cycles before; every armed strike
       ran armed, and strike_ratio is 0.092, 0.113 and 0.079, strike_return 4, 5 and 3 cycles.
       Covered.
   * - R22
     - lock_sign judged the pump's charge against zero phase error, so the lock run at tt, which
       crosses zero at cycle 5 (-1.23 ps) on its way to a settled -1.63 ps, counted a wrong sign.
     - medium
     - The sign is judged against the error less the loop's settled error at the same corner in
       the same bench run (the lock run's last ten cycles at tt, the strike-free twin's last ten at
       ss and ff). Cycles within 0.5 ps of it are left unjudged and printed, and fewer than six
       judged cycles of ten fail.
     - loopmeas sign's known-answer tests with a settled error of both signs (make meas-test), and
       lock_sign at every corner. In the CI run of 0b2b1ca lock_sign is 0 at every corner, with the
       settled error at -1.61 ps at tt (lock run), -3.56 ps at ss and +0.05 ps at ff (probe); the
       twin's own mean could not serve at ff, where it still drifts (doc/failures.md, the loop).
       Covered.
   * - R23
     - The rows still to come did not fit CI as the benches were built (85 to 91 minutes, 594 CPU
       minutes, three quarters in the loop benches).
     - high
     - The loop bench drops the continuous twin and with it the restart check, at tt its strike
       runs branch from the lock run (so a separate head and the lock run's last 24 cycles go), and
       the stretch rows with doubled wire loads at ff run outside CI (make loop-wires2).
     - The budget table of the CI run in doc/runs.md. The clean-clone CI run of 0b2b1ca took 43 minutes on 8 cores
       (91 before), the loop benches 74, 75 and 89 CPU minutes (160, 138 and 170 before). With the
       remaining rows and the stretch rows back in CI (the loop bench at ff with doubled wire loads
       runs the strike rows alone), the clean-clone run of bf5f8f0 took 3766 s (63 minutes). The compensator's
       seeds cost 15 CPU minutes a corner, not the 10 CPU s a seed that operating points and .dc
       sweeps would have, because those did not converge near the trip points at ff. With junction
       geometry the stretch condition took 93 of about 650 CPU minutes (CI run of 5ca9cf8) and runs
       outside CI again (make loop-wires2, signoff/pending, wires2_stretch). Open: the CI run of
       4405011 took 109 minutes (ci_time).
   * - R24
     - The duty detector's offset was about 15 mV at one sigma from its pair alone (21.5 mV with
       its mirror, as measured), 2 to 3 % of duty against the 2 % row.
     - high
     - 448-fin pair and mirror in weak inversion, rvt mirror at 80 nm, a 20 kohm tap.
     - make dcdet-offset at tt, ss and ff, outside CI: 2.58, 2.58 and 2.56 mV at one sigma over
       seeds 1 to 20 (22.0 mV for the first detector). The duty bench's 20 seeds at 8 GHz with
       every device of the corrector, buffer and detector mismatched and the trim found as the
       logic finds it give 1.21, 0.99 and 1.28 % at tt, ss and ff (dc_err_pct) in the CI run of bf5f8f0. Covered.
   * - R25
     - An armed strike at tt held inwin low at two reference edges, so the logic would drop arm and
       leave the next strike in the hold-off uncompensated.
     - medium
     - W widened to 11.8, 14.3 and 10.2 ps at tt, ss and ff by a delay loaded mostly by gate
       capacitance (doc/design.md, Compensator).
     - Project row strike_in_window (reference edges with inwin low in the armed strike runs) and
       the model's two strikes 20 cycles apart with the logic driving arm (row second_strike).
       In the CI run of 0b2b1ca no armed run had inwin low at any reference
       edge at any corner, and the model's second strike is compensated at every corner (ratio
       0.097, 0.117 and 0.060, arm never low between the strikes). Covered.
   * - R26
     - The loop's crossover is 12 to 15 MHz against the specification's 8 MHz, and the linear
       margin left out the PFD's sampling delay.
     - medium
     - The model's linear loop includes a delay of half a reference period and prints the least and
       largest crossover over the lock points. The pump current calibrated from the measured gain
       is not built.
     - model.pm_min_deg with the delay, model.unity_min_mhz and unity_max_mhz. In the CI run of 0b2b1ca pm_min_deg with the delay is 55.8, 50.4 and
       54.7 degrees at tt, ss and ff (65.5, 61.6 and 63.4 without it), and the crossover over the lock
       points spans 11.6 to 15.2 MHz. Rows bandwidth_low and bandwidth_high hold the crossover in
       8 to 10 MHz. A V/R pump reference and a linear ring were each tried alone and each broke a
       row (doc/runs.md, Loop bandwidth, attempts). Open (signoff/pending, boret:spec:bandwidth_high).
   * - R27
     - A manual offset trim reached the armed compensator at once, and arm came back after the
       hold-off with a manual code about 1 mV from a threshold.
     - medium
     - tp and tn load only while arm is low, and arm stays low while manual trims are selected.
     - Logic bench cases writing CTRL[5], OFFP and OFFN while armed (153 checks, 0 failures; 20
       failures on the logic before the change). Covered.
   * - R28
     - A gain count at two vref settings cannot see Icp R1 or the vref step.
     - high
     - A pump reference of a voltage across a resistor of the filter's kind.
     - Waits for the pump-current calibration. Not built (signoff/pending,
       boret:spec:bandwidth_high).
   * - R29
     - 64-cycle counts read the gain to 14 %, and longer counts do not fit the cold start.
     - high
     - Counts sized for about 5 %, paid for by shorter counts on the band search's upper bits.
     - Waits for the pump-current calibration. Not built (signoff/pending,
       boret:spec:bandwidth_high).
   * - R30
     - A crossover pinned at 8 MHz puts the zero at w_c/4.4 at ss, where lock takes about 42
       cycles.
     - medium
     - R1, C1 and C2 placed against both ends of the calibrated band.
     - Waits for the pump-current calibration. Not built (signoff/pending,
       boret:spec:bandwidth_high).
   * - R31
     - The window's ceiling left out the settled error and the charge left on C2 from the last
       cycle.
     - medium
     - The ceiling (W + the settled error) x Icp / C2 x the carry-over, under the lowest trimmed
       threshold, bounds the widening (carry-over 1.24, 1.37 and 1.11 at tt, ss and ff, an upper
       bound), and re-entry after an out-of-window armed step bounds it further at ss.
     - armed_step_quiet with armed steps to 0.5 ps inside W on either side of the model's settled
       error, M = 8 and 16, at every corner. In the CI run of 0b2b1ca no armed step fires at any corner. Widening W
       to 16.3 ps at ss had made armed 35 ps steps fire in the model as the error re-entered the
       window with C2 still charged and arm still high, so W was taken back to 14.3 ps there (11.8 at
       tt, 10.2 at ff); in the model such steps fire above about 15.2 ps at ss. Since the model
       settles at the cp bench's static offset (-2.8 ps at ss), an armed -35 ps step re-enters the
       window 15 ps from the balance point and fires once at M = 8 and 16 at ss (2 fires in
       the CI run of bf5f8f0). W cannot narrow there, so the static offset itself is the fix
       (static_phase). In the CI run of 4405011 no armed step fired at any corner. Covered.
   * - D1
     - A 4-bit duty trim cannot give the corrector's budget of 6 % each way with every step under
       0.8 %; at ff only 0.13 % of range was left at the low end over the 20 seeds.
     - medium
     - A fifth bit (trim[4:0], TRIM [4:0] from 16), each bit half metal and half pmos gate
       capacitance so that a step is about the same size at every corner.
     - Duty bench at every corner (duty.dc_err_pct), and outside CI its range and steps: 6.2 % or more
       each way and steps of 0.79 % at most at the corners (doc/runs.md, Duty cycle). Covered at the
       corners; see E1 and E2 for the crossings.
   * - D2
     - Over 30 mismatch seeds the compensator's threshold reached 13.3 mV and fell through zero at
       ss and vctrl = 0.20 V: the 12-fin second stage gave 9.0 mV rms of input offset, and the
       36-fin slvt pair went into triode there.
     - high
     - A 96-fin lvt pair on 12 kohm, a 24-fin second stage on 80 uA, the trim ladder scaled by 0.9.
     - Comp bench, 30 seeds at every corner (comp_threshold_mismatch_low and _high): 3.64 to 8.53 mV
       outside CI. Covered by the CI run named in doc/runs.md.
   * - D3
     - The vref buffer's sink follows 1/rscale, so at ff with R and C at 1.2 the filter's overshoot
       after cal took 183 ns to remove (vref_settle, 100 ns).
     - medium
     - The sink at four times the bias current and the pass mirror at 8.
     - cp bench at that crossing (make crossings, outside CI): 54.8 ns, before junction geometry.
       Open (signoff/pending, crossing_junctions).
   * - D4
     - The lock window's delay follows rscale, so at ss with R and C at 0.8 W is 8.8 ps and the
       sampling flop gives a runt on inwin at the settled error of -4.9 ps.
     - high
     - A window delay that does not follow rscale alone. Not made yet.
     - spur and div benches at that crossing (make crossings). Open (signoff/pending,
       crossing_lockwin).
   * - D5
     - The pump's reference follows 1/rscale, so at ss with R and C at 0.8 the pump runs at 64 uA
       and its up source loses headroom at 0.45 V (pump_mismatch 3.70 %).
     - medium
     - The pump's reference as a voltage across a resistor of the filter's kind, with the
       calibrated pump current (R28).
     - cp bench at that crossing. Open (signoff/pending, crossing_pump_mismatch).
   * - D6
     - The sign of a cycle's correction was read from the filter charge at single instants, where
       the ring's 24 GHz ripple on vctrl adds up to 0.1 fC, more than 1 ps of error is worth; one
       cycle at ff was counted wrong.
     - medium
     - The charge at each end of a cycle averaged over half a reference period, in the measurement
       and in the probe that finds the settled error.
     - loopmeas tests (sign_averages_ring_ripple) and the loop bench's lock_sign at every corner.
       Covered.
   * - E1
     - At ss with R and C at 0.8 the five-bit corrector spans only 5.66 % below code 16, and seed 12
       ends on code 31 at 49.40 % against its detector's 50.89 %, out of range (dc_err still 0.87 %).
     - medium
     - More of each bit and of the centring capacitor as gate capacitance, so that the centre and
       the span follow the devices rather than cscale, then the ladder centred again.
     - Duty bench at that crossing (make crossings). Open (signoff/pending, crossing_dcc_range).
   * - E2
     - At ff with R and C at 1.2 the corrector's top steps reach 0.958 % (budget 0.8 %), and code 16
       sits at 55.7 %; the seeds used codes 2 to 15, so dc_err (1.16 %) is not hurt.
     - low
     - As E1.
     - Duty bench at that crossing. Open (signoff/pending, crossing_dcc_range).
   * - E3
     - The flow's recorded figures were for the logic before the fifth trim bit; on the present logic
       the deck reports 37 items (14 in the routing), not 29.
     - medium
     - The flow's figures taken from the CI run of the present logic.
     - The flow bench in CI (flow_route): 37 items in the CI run of 4405011. Open
       (signoff/pending, boret:spec:flow_route).
   * - E4
     - The fire clocks are timed at 500 ps, but blanking can split one pull into two rising edges of
       fire 0.1 to 0.2 ns apart when a pull spans a reference edge (about 206 ps at ss), while the
       fire counter needs about 300 ps at the slow library, so FIRES can miscount.
     - low
     - Count each pull once: gate the count with the blanking signal, or let fire set a flag that the
       reference domain clears.
     - No run shows it yet (a cm strike timed so that the pull spans a reference edge would).
       FIRES is a count for software and moves no output of the loop. Not built (signoff/pending,
       fire_count).
   * - F1
     - No device had junction geometry; with it the ring's top band fell to 6.64 GHz at ss, 125 C.
     - high
     - Geometry on every device by one rule; ring, divider, compensator and PFD resized.
     - junction_geometry row and the block benches. Covered.
   * - R32
     - CI failed on a machine half as fast as the developers', where the comp bench at tt passed its
       limit.
     - not rated
     - CI within the ceiling on the developers' machine, every bench's limit at least 2.5 times its
       wall, the stretch rows in make loop-wires2.
     - The budget table of the clean-clone CI run in doc/runs.md. The run of 8513866 took 96
       minutes; every limit is now at least 2.6 times its wall there. Open (signoff/pending, ci_time).
   * - R33
     - The crossover of 12 to 15 MHz misses the specification's 8 MHz, and no row gated it.
     - not rated
     - Rows bandwidth_low and bandwidth_high on the crossover over every lock point in use, 8 to 10
       MHz.
     - bandwidth_low and bandwidth_high. The crossover reaches 17.65 MHz at ss in the CI run of
       4405011. Open (signoff/pending, boret:spec:bandwidth_high).
   * - R34
     - The pump's noise above 100 MHz is left out of the jitter and window rows.
     - not rated
     - Sweep the pump's noise to about 2/t_on and fold it with the pulse's shape, and filter iref_cp
       at the pump's mirror gate.
     - Not built (signoff/pending, pump_noise_band).
   * - R35
     - The device capacitance on vctrl (about 23 fF) is left out of C2, so C1 over the whole C2 is
       about 18.4.
     - not rated
     - vctrl's capacitance measured at the lock point and added to the model's C2, and C1 placed
       against it.
     - model_step and model_strike. The project's own row on the effective ratio is not built (signoff/pending, effective_c2),
       and model_step and model_strike are open (boret:spec:model_step, boret:spec:model_strike).
   * - R36
     - The model's pull lets go too late, so its armed strike at ff overshoots through zero.
     - not rated
     - The model's turn-off taken from the comp bench's characterisation, and its vctrl - vc1
       checked against the cm bench.
     - model_strike at every corner: 69.3, 53.3 and 171.2 % in the CI run of 4405011. Open
       (signoff/pending, boret:spec:model_strike).
   * - R37
     - At ss the model locks 37 mV away from the transistors, because its ring fit leaves out the
       band in use.
     - not rated
     - The fit passes through the band in use, and the model starts at the transistors' lock point.
     - model_step and model_strike at ss. The loop bench moves the fit's cap0 onto the chain's lock
       point for the model and the settling run: model_step 19.31 % and model_strike 12.9 % at ss in
       the CI run of 274393d. model_step is met; model_strike stays open at tt and ff
       (signoff/pending, boret:spec:model_strike).
   * - R38
     - The agreement measure's tests cannot see its rms half, and the tables are paired by row.
     - not rated
     - A case where the rms term wins, in both orders, and a failure when the tables' cycles differ.
     - Not built (signoff/pending, agreement_tests).
   * - R39
     - The up pair's dump and main switches are driven one inverter apart, so the source surges into
       vctrl at every up pulse.
     - not rated
     - Both pump pairs break before they make at both edges.
     - static_phase at every corner (2.42 ps at ss in the CI run of 4405011) and armed_step_quiet at
       ss (no fire). Open (signoff/pending, boret:spec:static_phase).
   * - R40
     - The window's ceiling lies above the least mismatched threshold at ss.
     - not rated
     - A model case at the seeds' least threshold, and the ceiling recomputed with the calibrated pump
       current.
     - Not built (signoff/pending, seed_threshold_cases).
   * - R41
     - The crossings and the wire-load study were run on blocks that have since changed, and the
       duty bench feeds the corrector an ideal 10 uA.
     - not rated
     - The crossings and make wires2 run again on the final design, with iref_dcc from the bias
       block.
     - make crossings and make wires2, both run before junction geometry. The duty bench still uses
       an ideal iref_dcc. Open (signoff/pending, crossing_junctions, wires2_study and duty_iref).
   * - R42
     - The compensator's input pair may lose headroom at ss, -40 C with vctrl at 0.45 V, and at ff,
       125 C with vctrl at 0.20 V.
     - not rated
     - None yet. The crossings show whether it happens.
     - comp and cm benches at those crossings (make crossings). The cm bench stops at ss and -40 C.
       Open (signoff/pending, crossing_cm_cold and crossing_junctions).
   * - R43
     - About one part in a hundred runs out of offset trim, and the 40-fin bias diode moves the tail
       by about 15 % a sigma.
     - not rated
     - A seventh trim bit or more first-stage gain, and a bias diode of about 160 fins.
     - comp_threshold_mismatch_low and _high, 30 seeds at every corner, met in the CI run of
       4405011. The fix is not built: the trim has six bits and the diode 40 fins (signoff/pending,
       comp_trim_bit).
   * - R44
     - The logic's outputs are timed into 2 fF, while band[6] drives about 380 fF.
     - not rated
     - A load per port from the analog pins, with drivers sized for it.
     - Not built (signoff/pending, output_loads).
   * - R45
     - Leaving manual duty trim keeps done set, and a reset released between edges can start the
       sequence with en low.
     - not rated
     - done clears when manual falls, and a reset synchroniser.
     - Not built (signoff/pending, logic_faults).
   * - R46
     - Of the flow deck's 37 items, 19 are the design's (5 in the power grid's vias, 14 in the
       routing).
     - not rated
     - A run-time LEF with the V1 and M4 rules, grid vias matched to the cut rules, and a cell set
       without flagged cells.
     - flow_route: 37 items in the CI run of 4405011. Open (signoff/pending, boret:spec:flow_route).
   * - R47
     - CI cannot reach 40 minutes by the listed levers.
     - not rated
     - A ceiling of 50 minutes on the developers' machine, the tt strikes kept on the lock run,
       fewer side-by-side processes.
     - The budget table of the clean-clone CI run: 109 minutes for 4405011. Open (signoff/pending,
       ci_time).
   * - R48
     - With the zero below the crossover, the phase margin binds at the least crossover at ff.
     - not rated
     - R1 C1 placed for 45 degrees at ff at 8 MHz, and the settled error at ss kept under about +1
       ps.
     - pm_min_deg at both ends of the calibrated band, and lock at ss. phase_margin and lock are met
       at today's crossover. Not built (signoff/pending, boret:spec:bandwidth_high).
   * - R49
     - The calibration's error budget does not fit the 8 to 10 MHz band once the zero's lift is
       counted.
     - not rated
     - The gain resolved to about 2 %, code steps of about 4 % and tracking within 1 %.
     - The bandwidth rows at every corner and a logic bench case per count resolution. Not built
       (signoff/pending, boret:spec:bandwidth_high).
   * - R50
     - An asynchronous reset on every flop needs DFFASRHQNx1 and a tie cell, whose deck items keep
       flow_route failing.
     - not rated
     - Reset asserted asynchronously at the outputs, and every flop reset synchronously from a two-
       flop synchroniser.
     - The Icarus reset test, the logic bench's release between edges and flow_route. The flops
       still reset asynchronously. Not built (signoff/pending, boret:spec:flow_route).
   * - R51
     - Cutting the compensator's first stage for speed would widen the trip-code spread past the
       trim.
     - not rated
     - Keep the first stage, take the seventh trim bit and the larger bias diode (R43), and let the
       model take the measured turn-off (R36).
     - comp_threshold_mismatch_low and _high, met in the CI run of 4405011. The fix is not built:
       the seventh trim bit and the larger diode (signoff/pending, comp_trim_bit).
   * - R52
     - The lock window runts after an armed strike at ss, and strike_in_window cannot see it.
     - not rated
     - The row counts any stretch of inwin low longer than 10 ps, and W takes off the flop's
       resolution time.
     - Not built (signoff/pending, window_runts).
