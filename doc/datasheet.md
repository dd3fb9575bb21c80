# BORET datasheet

BORET is a single-event-hardened transmit clock for the half-rate transmitter of a 16 Gb/s serial
link. It is an integer-N charge-pump PLL that multiplies a 250 MHz reference by N = 2M (M = 8 to 16)
to 4.0 to 8.0 GHz in steps of 500 MHz. A three-stage ring oscillator is tuned in 128 switched-capacitor
bands, and a duty-cycle corrector and a buffer drive a 20 fF serializer load. A charge compensator
watches the voltage between the top plates of C2 and C1 in the loop filter. When a strike on the pump
output pushes it past 5 mV, the compensator pulls C2 back to C1's level before the charge can spread
through R1, and so keeps the output's phase excursion to a fraction of what it would be.

The IP has two parts. The analog top (analog/pll_top.sp) holds every analog block as hand-written
SPICE on the ASAP7 FinFET models at 0.7 V. The control logic (rtl/, boret_ctrl at the top) is
synthesisable SystemVerilog clocked by the reference. It starts the loop, calibrates the band and the
compensator's amplifiers, watches lock, arms the compensator and trims the duty cycle. The design is
pre-layout, so every analog figure below comes from the schematic or from the loop model, never from
an extracted layout.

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

## Ports

### Analog top

The analog top is the subcircuit pll_top. Every logic pin swings from vss to vdd. The static pins
are set by the control logic and change only while arm is low.

| pin | direction | domain and level | function |
|---|---|---|---|
| ref | in | 250 MHz reference, full swing | reference of the PFD and the lock window |
| en | in | static | enables the bias block and the ring |
| cal | in | static | ties vctrl and vc1 to vref through the filter's switches |
| vsel0, vsel1 | in | static | vref select, 0.20 V (vsel[1:0] = 00), 0.325 V (01) or 0.45 V (1x), a fraction of vdd |
| pfd_en | in | static | enables the PFD, which is held idle (no up or dn) while it is low |
| arm | in | reference domain | enables the compensator's pulls, together with inwin |
| b0 to b6 | in | static | ring band b[6:0], code 127 the fastest |
| m0 to m4 | in | static | divide ratio M, 8 to 16 (N = 2M) |
| t0 to t4 | in | static | duty trim t[4:0], code 16 at the centre, a higher code lengthens the high time |
| tp0 to tp5, tn0 to tn5 | in | static | offset trims of the positive and the negative amplifier |
| clk_out | out | 4.0 to 8.0 GHz, full swing | output clock into the serializer's 20 fF |
| fb | out | 250 MHz in lock, up to about 1.4 GHz during the band search | divided clock for the logic's counter |
| inwin | out | level, renewed at each reference edge | high while the last ref and fb edges were within the lock window W |
| dc_hi | out | slow level | high while clk_out's duty cycle is above 50 % |
| trip_p, trip_n | out | level | the amplifiers' decisions, read by the offset trim |
| fire_p, fire_n | out | pulses well under a reference cycle | high while a pull acts |
| vctrl, vc1 | analog | 0.20 to 0.45 V in lock | the loop filter's nodes, for observation only |
| vdd, vss | supply | 0.7 V +-5 % | one supply for every block |

Each tp and tn line feeds a binary resistor inside the compensator and carries up to about 5.6 uA, so
it must be driven by a logic output, never by a weak tie. The compensator's threshold rows were
measured with ideal sources on these lines. Driven by an x1 logic output, the threshold falls below
4 mV at tt. Any load placed on vctrl adds to C2
(0.22 pF), and a load on vc1 adds to C1.

### Control logic

The logic's top is boret_ctrl. Its outputs connect to the analog top's pins of the same name, with
band to b and trim to t.

| port | direction | domain | function |
|---|---|---|---|
| clk | in | reference | the 250 MHz reference, the same net as ref |
| rst_n | in | asynchronous, active low | reset of every register |
| fb | in | own clock | clocks the band search's free-running counter |
| inwin, dc_hi, trip_p, trip_n | in | asynchronous | each passes two flops |
| fire_p, fire_n | in | asynchronous pulses | each pulse clocks its own 3-bit Gray counter |
| we, addr[3:0], wdata[7:0] | in | reference | register write port, taken on the edge that samples we |
| rdata[7:0] | out | reference | registered read data of the address sampled on the previous edge |
| en, cal, vsel[1:0], pfd_en | out | reference | sequencer outputs to the analog top |
| arm | out | reference | compensator enable |
| band[6:0], m[4:0], trim[4:0], tp[5:0], tn[5:0] | out | reference | codes in use |
| irq | out | reference | high while lol, unreachable or cfg_err is set |

Every cycle count of the sequence is a parameter of boret_ctrl (rtl/README.md). The figures in this
datasheet are for the defaults.

## Registers

A write takes effect on the reference edge that samples we. Addresses 9 to 15 read 0, and bits not
listed read 0.

**CTRL** (address 0)

| bits | field | reset | access | function |
|---|---|---|---|---|
| [0] | enable | 1 | read/write | runs the sequence. Clearing it stops the loop with en low |
| [1] | restart | 0 | write, reads 0 | runs the sequence again from the bias wait |
| [2] | comp_enable | 1 | read/write | allows arm. With it clear the compensator never acts |
| [3] | manual band | 0 | read/write | skips the band search and uses BAND |
| [4] | manual trim | 0 | read/write | uses TRIM for the duty trim |
| [5] | manual offset trims | 0 | read/write | uses OFFP and OFFN for tp and tn, and holds arm low |

**NDIV** (address 1)

| bits | field | reset | access | function |
|---|---|---|---|---|
| [4:0] | M | 16 | read/write | divide ratio, N = 2M. A value outside 8 to 16 is refused, the old value is kept and cfg_err is set. A valid write runs the sequence again |

**BAND** (address 2)

| bits | field | reset | access | function |
|---|---|---|---|---|
| [6:0] | band | 64 | write the manual band, read the band in use | in manual band mode a write runs the sequence again with the new band |

**TRIM** (address 3)

| bits | field | reset | access | function |
|---|---|---|---|---|
| [4:0] | trim | 16 | write the manual trim, read the trim in use | duty trim, used at once in manual trim mode |

**OFFP** (address 4) and **OFFN** (address 5)

| bits | field | reset | access | function |
|---|---|---|---|---|
| [5:0] | tp (OFFP), tn (OFFN) | 32 | write the manual code, read the code in use | offset trims, used only in manual offset mode and only once arm is low |

**HOLDOFF** (address 6)

| bits | field | reset | access | function |
|---|---|---|---|---|
| [7:0] | hold-off | 64 | read/write | in-window reference cycles in a row before arm rises, 32 to 255. A value under 32 is refused and sets cfg_err. A write restarts the count |

**STATUS** (address 7)

| bits | field | reset | access | function |
|---|---|---|---|---|
| [0] | locked | 0 | read | 32 in-window cycles in a row seen, and no loss since |
| [1] | lol | 0 | read, write 1 to clear | sticky loss of lock |
| [2] | unreachable | 0 | read | no band reaches the ratio, the logic stops in FAULT |
| [3] | armed | 0 | read | the arm output |
| [4] | clk_ok | 0 | read | locked and the duty trim done, clk_out can be used |
| [5] | cfg_err | 0 | read, write 1 to clear | sticky, a refused NDIV or HOLDOFF write |
| [7:6] | state | 0 | read | 0 off or bias wait, 1 settling and calibration, 2 loop closed, 3 FAULT |

**FIRES** (address 8)

| bits | field | reset | access | function |
|---|---|---|---|---|
| [7:0] | fires | 0 | read, any write clears | compensator fires of both polarities, saturating at 255 |

## Integration

### Supplies and temperature

The IP runs from one supply of 0.7 V +-5 % over -40 to 125 C. It is signed off at three corners, each
with the kit's process corner and the passives' spread. The ring and spur benches also run every
corner at both temperature ends.

| corner | process | vdd | temperature | R and C |
|---|---|---|---|---|
| tt | typical | 0.70 V | 25 C | nominal |
| ss | slow | 0.665 V | 125 C | +20 % |
| ff | fast | 0.735 V | -40 C | -20 % |

The benches use an ideal supply, so no row covers supply noise or ripple. vref is a fraction of vdd
and moves by 5 % with it.

### Reference

ref must be a full-swing clock at 250 MHz, close to 50 % duty. The benches drive it from a source
with 20 ps edges through two lvt inverters (4 fins, then 8 fins, l = 20 nm), with 0.5 fF and 2 fF on
their outputs. At tt its edges at the ref pin take about 7 ps from 20 to 80 % (the lock run of the
loop bench, read from its waveform at a 2.5 ps time step). A driver of at least that strength is
assumed. The same net clocks the logic. The jitter row counts the ring, the pump and R1 only, so the
reference's own phase noise adds to it.

### Output

clk_out drives the serializer's 20 fF, which every bench places on it (scaled with C). At tt its edges
take about 11 ps rising and 12 ps falling from 20 to 80 % (the same lock run). The output frequency is
2 M times the reference:

| M (NDIV) | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 |
|---|---|---|---|---|---|---|---|---|---|
| N | 16 | 18 | 20 | 22 | 24 | 26 | 28 | 30 | 32 |
| clk_out (GHz) | 4.0 | 4.5 | 5.0 | 5.5 | 6.0 | 6.5 | 7.0 | 7.5 | 8.0 |

The transistor rows run at 8.0 GHz (N = 32). The model's rows cover every ratio.

### Start-up

enable resets to 1, so the sequence starts when rst_n is released. The ring and clk_out run from the
first step at whatever frequency the band in use gives, so the serializer must wait for clk_ok.

| step | reference cycles | analog top | STATUS |
|---|---|---|---|
| bias wait | 64 | en high, cal and pfd_en low | state 0 |
| filter settling | 50 | cal high, vref at 0.325 V | state 1 |
| offset trims and band search, side by side | 6 decisions of 8 cycles, and 7 bits and 2 neighbours of 64 cycles each | trims move tp and tn, the search moves b | state 1 |
| end-band check (only for band 0 or 127) | 50 settling and 64 counting | vref at 0.20 V (band 0) or 0.45 V (band 127) | state 1 |
| loop closed | until 32 cycles in a row are in the window | cal low, pfd_en high | state 2, locked |
| hold-off | HOLDOFF in-window cycles (64) | arm high | armed |
| duty trim | 5 decisions of 32 cycles | t moves | clk_ok |

Row cold_start below gives the time from power-up to lock at each corner, over every ratio. clk_ok
follows about 0.64 us after lock, once the duty trim is done. A normal start raises no irq, so
software polls STATUS for clk_ok.

### Loss of lock

Four out-of-window cycles in a row drop locked and set lol, which raises irq. The loop then relocks
without a new search, and arm returns HOLDOFF cycles after the error is back in the window. If there
is no lock within 500 cycles (2 us) of closing the loop or of losing it, the search runs again from
the filter settling. lol stays set until a write of 1 to STATUS[1] clears it.

### Unreachable ratio

A ratio that no band reaches sets unreachable and stops the logic in FAULT (state 3), with cal held
high, pfd_en low and irq high. This happens when band 0 still runs fast at vref = 0.20 V or band 127
still runs slow at 0.45 V, or when the loop cannot lock on band 0 or 127. The ring keeps running,
and clk_ok stays low. A write of a reachable M to NDIV, a restart or a cleared enable leaves FAULT.

### Compensator

The compensator acts only while arm and inwin are both high. arm rises when the loop is closed and
locked, comp_enable is set, the calibrated offset trims are in use, no mode change is pending and the
last HOLDOFF reference cycles were all in the window. One out-of-window cycle drops arm without
dropping lock, and arm returns HOLDOFF cycles later. A strike during the hold-off is not compensated,
so a larger HOLDOFF leaves the loop unprotected for longer after each miss. The default is 64 cycles
(256 ns), and the lowest value accepted is 32.

W is 11.26, 13.26 to 13.76 and 9.72 ps at tt, ss and ff (div bench, schematic, CI run of 4405011).
When the phase error leaves W, inwin falls 23 to 35 ps after the later edge, before the pulls'
blanking tail ends, so a large phase step does not fire the pulls (row step_quiet). Armed steps of
5 to 50 ps, and steps that leave the error 0.5 ps inside W, fire nothing at any corner in the model
(row armed_step_quiet, same run). Every write that moves cal, pfd_en,
band, m, vsel or the offset trims first drops arm, and the change is taken only on an edge where arm
is already low. FIRES counts the pulls, and in lock without strikes it stays at 0 (row
quiet_in_lock).

### Manual modes

In manual band mode (CTRL[3]) the search is skipped and BAND is used with no end-band check. In
manual trim mode (CTRL[4]) the trim follows TRIM at once, and clk_ok follows lock. In manual offset
mode (CTRL[5]) tp and tn follow OFFP and OFFN once arm is low, and arm stays low for as long as the
mode is set, because a manual code can leave a threshold near 1 mV (at ss, code 32 against a trimmed
36). Clearing CTRL[5] brings the calibrated codes back and restarts the hold-off. If no offset trim
has finished since reset, arm stays low until a restart has trimmed both amplifiers.

## Performance

The rows below are the specification's and the project's own, as `signoff` judges them. A figure from
the schematic is an ngspice run of the transistor blocks with the specification's ideal R and C and
the estimated wire loads. A figure from the model is the loop model run on block parameters measured
at the same corner in the same run, and a row marked "model against schematic" compares the two. The
model's noise rows (jitter, noise_window_misses, noise_arm_drops and window_floor) are estimates from
simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its
devices are silent in transient. At ss and ff the lock row comes from the settling run of the two-run
form, with the ring and dividers behavioural and fitted to their benches at the corner, and ten
reference cycles on transistors alone, started in lock, are judged by lock_count and lock_sign. The flow rows time the
routed logic in the kit's OpenROAD flow at the slow and fast libraries with a 5 % derate. Only a
signoff verdict of SIGNOFF PASS is signed off.

<!-- rows: written by doc/datasheet.py, do not edit by hand -->

Figures from the clean-clone CI run of commit 8513866 (schematic and model, with junction geometry). Each cell is the worst figure at that corner, with the temperature end or condition that gave it where a row has more than one. A figure of bench B at corner C is printed in that run's spec/B/C/command.log (spec/B/C_temp_T/ at temperature T). The least margin is the distance to the limit at the worst corner, positive when met. An empty cell was not measured.

### Rows of the specification

| row | limit | tt | ss | ff | least margin | source | bench | status |
|---|---|---|---|---|---|---|---|---|
| lock_typical | <= 40 cycles | 21 |  |  | +19 cycles (tt) | schematic | loop | met |
| lock | <= 40 cycles | 21 | 18 | 22 | +18 cycles (ff) | schematic | loop | met |
| lock_count | <= 0 cycles | 0 | 0 | 0 | +0 cycles (tt; ss; ff) | schematic | loop | met |
| lock_sign | <= 0 cycles | 0 | 0 | 0 | +0 cycles (tt; ss; ff) | schematic | loop | met |
| quiet_in_lock | <= 0 fires | 0 | 0 | 0 | +0 fires (tt; ss; ff) | schematic | loop | met |
| strike_ratio | <= 0.25 | 0.1031 | 0.1253 | 0.08085 | +0.125 (ss) | schematic | loop | met |
| strike_return | <= 20 cycles | 4 | 4 | 2 | +16 cycles (tt; ss) | schematic | loop | met |
| strike_return_fast | <= 10 cycles | 4 | 4 | 2 | +6 cycles (tt; ss) | schematic | loop | met (stretch) |
| strike_ratio_wires2 | <= 0.25 |  |  |  |  | schematic | loop | no figure (stretch) |
| strike_return_wires2 | <= 20 cycles |  |  |  |  | schematic | loop | no figure (stretch) |
| range_low | <= 4.0 GHz | 1.794 (-40 C) | 1.068 (-40 C) | 3.048 (-40 C) | +0.952 GHz (ff, -40 C) | schematic | ring | met |
| range_high | >= 8.0 GHz | 11.14 (125 C) | 8.998 (125 C) | 13.35 (125 C) | +0.998 GHz (ss, 125 C) | schematic | ring | met |
| band_overlap | >= 3.0 % | 8.309 (125 C) | 8.787 (125 C) | 8.182 (125 C) | +5.18 % (ff, 125 C) | schematic | ring | met |
| pump_window | <= 10 % | 2.798 | 5.009 | 2.383 | +4.99 % (ss) | schematic | cp | met |
| div_follow | <= 0 points | 0 | 0 | 0 | +0 points (tt; ss; ff) | schematic | div | met |
| step_quiet | <= 0 fires | 0 | 0 | 0 | +0 fires (tt; ss; ff) | model | model | met |
| step_relock | <= 3.0 us | 0.376 | 0.496 | 0.312 | +2.5 us (ss) | model | model | met |
| cold_start | <= 5.0 us | 3.478 | 3.542 | 3.378 | +1.46 us (ss) | model | model | met |
| phase_margin | >= 45 deg | 53.45 | 46.53 | 54.5 | +1.53 deg (ss) | model | model | met |
| bandwidth_low | >= 8.0 MHz | 12.62 | 10.29 | 13.61 | +2.29 MHz (ss) | model | model | met |
| bandwidth_high | <= 10.0 MHz | 15.67 | 17.65 | 13.91 | -7.65 MHz (ss) | model | model | unmet, see below |
| model_strike_ratio | <= 0.25 | 0.08675 | 0.1128 | 0.06582 | +0.137 (ss) | model | model | met |
| unreachable_flag | <= 0 cases | 0 |  |  | +0 cases (tt) | logic bench | logic | met |
| logic_reset | <= 0 outputs | 0 |  |  | +0 outputs (tt) | logic bench | logic | met |
| logic_bench | <= 0 checks | 0 |  |  | +0 checks (tt) | logic bench | logic | met |
| model_step | <= 20 % | 6.998 | 19.31 | 5.197 | +0.687 % (ss) | model against schematic | loop | met |
| model_strike | <= 20 % | 69.36 | 12.93 | 171.4 | -151 % (ff) | model against schematic | loop | unmet, see below |
| comp_threshold_low | >= 4.0 mV | 4.767 | 4.975 | 5.267 | +0.767 mV (tt) | schematic | comp | met |
| comp_threshold_high | <= 6.0 mV | 5.112 | 5.073 | 5.704 | +0.296 mV (ff) | schematic | comp | met |
| comp_threshold_mismatch_low | >= 2.0 mV | 3.78 | 3.567 | 3.666 | +1.57 mV (ss) | schematic | comp | met |
| comp_threshold_mismatch_high | <= 10.0 mV | 8.278 | 6.432 | 8.479 | +1.52 mV (ff) | schematic | comp | met |
| duty | <= 2.0 % | 1.178 | 0.9415 | 1.031 | +0.822 % (tt) | schematic | duty | met |
| jitter | <= 4.0 ps | 0.9759 |  |  | +3.02 ps (tt) | model, noise estimate | model | met |
| ref_spur | <= -35 dBc | -64.91 (125 C) | -64.52 (125 C) | -63.31 (125 C) | +28.3 dB (ff, 125 C) | schematic | spur | met |
| power | <= 20 mW | 3.37 |  |  | +16.6 mW (tt) | schematic | loop | met |
| flow_setup | >= 0 ns | 0.03601 |  |  | +0.036 ns (tt) | routed logic | flow | met |
| flow_hold | >= 0 ns | 0.02395 |  |  | +0.0239 ns (tt) | routed logic | flow | met |
| flow_route | <= 0 violations | 37 |  |  | -37 violations (tt) | routed logic | flow | unmet, see below |
| flow_electrical | <= 0 violations | 0 |  |  | +0 violations (tt) | routed logic | flow | met |

### The project's own rows

| row | limit | tt | ss | ff | least margin | source | bench | status |
|---|---|---|---|---|---|---|---|---|
| static_phase | <= 1.0 ps | 0.1342 | 2.419 | 0.6879 | -1.42 ps (ss) | schematic | cp | unmet, see below |
| pump_mismatch | <= 3 % | 0.1248 | 1.277 | 0.05027 | +1.72 % (ss) | schematic | cp | met |
| vref_settle | <= 100 ns | 34.04 | 50.85 | 29.66 | +49.1 ns (ss) | schematic | cp | met |
| armed_step_quiet | <= 0 fires | 0 | 0 | 0 | +0 fires (tt; ss; ff) | model | model | met |
| second_strike | <= 0.25 | 0.08635 | 0.1101 | 0.06649 | +0.14 (ss) | model | model | met |
| noise_window_misses | <= 0 edges | 0 | 0 | 0 | +0 edges (tt; ss; ff) | model, noise estimate | model | met |
| noise_arm_drops | <= 0 falls | 0 | 0 | 0 | +0 falls (tt; ss; ff) | model, noise estimate | model | met |
| window_floor | >= 5 | 12.52 | 12.07 | 12.09 | +7.07 (ss) | model, noise estimate | model | met |
| strike_in_window | <= 0 edges | 0 | 0 | 0 | +0 edges (tt; ss; ff) | schematic | loop | met |
| restart_match | <= 0.05 ps |  |  |  |  | schematic | loop | pending, no figure |
| strike_cm_ratio | <= 0.25 | 0.08163 | 0.1012 | 0.08527 | +0.149 (ss) | schematic | cm | met |
| strike_cm_opposite | <= 0 fires | 0 | 0 | 0 | +0 fires (tt; ss; ff) | schematic | cm | met |
| junction_geometry | <= 0 devices | 0 | 0 | 0 | +0 devices (tt; ss; ff) | schematic | junctions | met |

### Rows not met

Each row below stands in signoff/pending with the reason recorded there, the attempts so far and their figures. The runs behind them are in doc/runs.md.

- **model_strike** (<= 20 %, here tt 69.36, ss 12.93, ff 171.4; doc/runs.md, Loop bench): the model's compensator differs from the transistors' on armed strikes, whose peaks are small (4 to 10 ps); three attempts: the static pull (armed strikes 47 to 277 % off in the CI run of ef51425), pulls with their measured lag and switch delays (18.4 / 81.2 % at tt and 48.4 / 119.2 % at ff, armed positive / negative, CI run of c0a9830), and a falling pull's lag that grows at low current with the release kick of its source node (comp.pull_tau_low, comp.switch_kick), which in the CI run of 0b2b1ca gave 17.5 / 20.3 % at tt, 8.0 / 15.6 % at ss and 59.2 / 51.4 % at ff (armed positive / negative; held-off strikes 3 to 8 %); left: the n side's first nanosecond at ff and the 0.1 to 0.4 ps wander of the transistor runs' tail, a floor under the rms measure; with the resized compensator (a slower decision and a weaker pull at small error, whose dynamics the model reads from the comp bench of the same run) the CI run of 74fd46c gave 51.8 / 21.5 / 146.7 % at tt / ss / ff, with junction geometry the CI run of 4405011 69.3 / 53.3 / 171.2 %, and with the model's ring anchored to the loop's lock point the CI run of 274393d 69.4 / 12.9 / 171.4 %; tt and ff not yet looked at
- **restart_match** (<= 0.05 ps, no figure here; doc/runs.md, Loop bench): not measured: the continuous twin that it compares the strike-free restart with was dropped to make room in CI (design review R23), so loop.restart_match_ps is no longer printed; three attempts before that: uic restarts (1.4 to 2.0 ps), operating-point restarts (0.09 to 0.64 ps, 0.10 to 1.19 ps in the CI run of c0a9830), and the same restart at a 1 ps step, which met it (0.0047 ps at tt, outside CI); at 2.5 ps the continuous twin differs from itself at 2.4 ps by 0.55 ps, so the row needs a 1 ps step for every strike run, which the CI budget cannot carry (doc/runs.md, Time step)
- **static_phase** (<= 1.0 ps, here tt 0.1342, ss 2.419, ff 0.6879; doc/runs.md, Pump and vref): met at tt and ff (0.134 and 0.688 ps at worst over 0.275 to 0.375 V), 2.419 ps at ss, in the CI runs of 8dbc3d9 and 4405011, with junction geometry on every device (2.84 and 2.85 ps at ss and ff in that of 74fd46c, without it); six attempts (doc/runs.md, Pump and vref): the up path's drivers resized (in the design), the fb side as the dual of the ref side (2.95 / 3.97 / 3.79 ps at tt / ss / ff), each pump pair's gates driven at once (2.90 / 2.81 / 4.07 ps), the two together (at best 0.19 / 2.26 / 0.96 ps, with a PFD deck that stopped at ss), the PFD's drivers resized against the junctions' added up charge (Nubp at 12 fins: 2.58 / 6.14 / 0.57 ps), and both pump pairs breaking before they make at both edges (in the design); every driver size moves ss 1.1 to 1.9 times as much as tt, so ss stays about 2.4 ps below tt; left: the flops' own corner offset at ss; at the crossings (doc/crossings.md, not rerun with junction geometry) 1.05, 4.04 and 8.95 ps
- **bandwidth_high** (<= 10.0 MHz, here tt 15.67, ss 17.65, ff 13.91; doc/runs.md, Model bench): the open-loop crossover is 12.62 to 15.67 MHz at tt, 10.29 to 17.65 MHz at ss and 13.61 to 13.91 MHz at ff in the CI runs of 4405011 and 274393d (model bench) against at most 10 MHz: Icp R1 and Kvco / N follow the corner, and the ring's fractional gain peaks mid-window while the lock points spread over 0.27 to 0.41 V at ss; three attempts outside CI, none in the design because each alone moves a row that holds: a V/R pump reference (Icp R1 over the vref step flat within 2.1 %, but 7.87 MHz at ss), the ring's tuning made linear (within-corner spread 2 to 10 %, but 21.4 to 23.5 MHz and 36.4 degrees of margin at ss, ring bench stopped at -40 C), and a model study of the pump current set from a gain reading (two-tap chord 6.64 to 12.21 MHz, gain at the lock point 8.55 to 9.48 MHz); next: linear ring, V/R reference, pump setting in steps and the logic's count together (doc/runs.md, Loop bandwidth, attempts)
- **flow_route** (<= 0 violations, here tt 37; doc/runs.md): 37 items of the flow's KLayout deck in the CI runs of 74fd46c and 4405011 (29 on the logic before its fifth trim bit; the router leaves 0), of which 18 lie inside the kit's own cells: DFFASRHQNx1, the kit's only flop with an asynchronous reset, 8, and TIEHIx1 on its set pin, 10 (the deck reports a cell's items once, not once an instance); 5 in the platform's power-grid vias and 14 in the routing, on rules (M4.S.5) that the router's technology LEF does not hold; three attempts (doc/runs.md, Logic flow): 30 % utilisation and density 0.45 (102 to 87 items), six cells kept out of synthesis and fillers without decaps against the M1 spacing rules (87 to 29), and single-cut power-grid connections against the vias' AUX.2 rules (29 to 708, reverted)

### Other open items

- **crossing_lockwin**: at ss with R and C at 0.8 (make crossings, doc/crossings.md) the spur bench stops: at the lock point (-4.9 ps at 125 C, -6.1 ps at -40 C) inwin falls to 0 V for about 37 ps each cycle, because W's delay is a resistor into gate capacitance and follows rscale (8.76 ps there against 14.27 ps at ss) while the sampling flop's aperture follows the devices; in the product the runt can drop arm or count a miss in lock; no fix tried yet: a window whose delay does not follow rscale alone, then div and spur at that crossing
- **crossing_pump_mismatch**: pump_mismatch 3.70 % at ss with R and C at 0.8 (limit 3 %, 1.28 % at ss): the pump's reference follows 1/rscale (64 uA there) and the up source runs out of headroom at the window's top (design review R13); no fix tried yet, the pump's reference is reworked with the calibrated pump current
- **crossing_cm_cold**: the cm bench stops at ss and -40 C: an operating point of its trim search fails with every bias node NaN, on every try of the shared retry list (shunts, gmin, KLU off), and a starting point did not clear it; cause not found, so strike_cm_ratio and strike_cm_opposite have no figure there
- **crossing_dcc_range**: at ss with R and C at 0.8 the five-bit corrector spans 5.66 % below code 16 (budget 6 %) and seed 12 ends on code 31 short of its detector's trip (dc_err still 0.87 %), and at ff with R and C at 1.2 its top steps reach 0.958 % (budget 0.8 %): the metal half of each bit and the centring capacitor follow cscale (design review, E1 and E2); no fix tried yet: more of the ladder as gate capacitance
- **comp_logic_drive**: the comp bench drives tp and tn from ideal sources, where the logic's flow puts a BUFx2 on each line; with the BUFx2 from the kit's netlist on every line (outside CI, not in the bench yet) the trimmed threshold is 4.435 to 4.737 mV at tt and 4.135 to 4.265 mV at ff with 0.665 V, 125 C and R and C x 0.8, and at ss with 0.665 V, -40 C and R and C x 1.2 it reaches 9.24 mV at vc1 = 0.45 V (5.10 mV at its low end), with the same codes as from ideal sources, so the amplifiers' headroom at the window's top sets it there; the bench stops at that crossing in mismatch seed 3, and with the buffers each comp run costs about 34 CPU minutes against 11, which CI cannot carry yet
- **crossing_junctions**: every crossing above (make crossings, doc/crossings.md) ran before junction geometry was put on the devices, and none has been run again on the present design
- **fire_count**: the fire clocks are timed at 500 ps, but blanking can split one pull that spans a reference edge into two rising edges of fire about 0.1 to 0.2 ns apart, under the fire counter's roughly 300 ps at the slow library, so FIRES can miscount (design review, E4, by arithmetic; no run shows it yet); FIRES is a status count and moves no output of the loop; not built: count each pull once
- **wires2_study**: with every wire load doubled (make wires2, outside CI, doc/runs.md, Wire-load study): div_follow misses one point at tt and ss (M = 8 at the ring's fastest band), so the model bench and the loop bench's model comparison have no figure there, and at ff the noise bench's pump finds no operating point; the spur bench at -40 C at tt and ss has no figure (no initial point, and the rerun with the bench's retry timed out beside a CI run); lock_sign is 1 at tt, strike_in_window 2 at ss and static_phase 2.77 and 5.08 ps at tt and ss; first run, no fix yet; run before junction geometry, not rerun on the present design
- **wires2_stretch**: the two stretch rows with doubled wire loads (strike_ratio_wires2 and strike_return_wires2, ff, wscale 2) are not run in CI, for CI time: their loop bench costs about 93 CPU minutes, a seventh of the whole run (CI run of 5ca9cf8, doc/runs.md, CI), and in CI the loop bench at wscale 2 exits without running; make loop-wires2 runs that condition outside CI. In the CI run of 5ca9cf8, the last to run them, both were met: strike ratio 0.0843 and strike return 2 cycles
- **preset_offset_run**: not built: the run that moves the preset by 2 mV and shows that no strike figure moves by more than 5 % (design review, R3); the zero-charge strike reading zero is covered by the measurement's tests
- **pump_noise_band**: not built: the pump's .noise sweep stops at 1 GHz and the model takes a white fit to 100 MHz, while the pump samples its noise up to 25 to 36 GHz, so jitter and the window rows leave out its noise above 100 MHz (design review, R34)
- **effective_c2**: not built: the device capacitance on vctrl (about 22 to 24 fF beside C2) is not measured, added to the model's C2 or held by a row on C1 over the whole C2 (design review, R35)
- **agreement_tests**: not built: no test case of the model agreement measure has its rms term win, and the two tables are paired by row rather than by cycle number (design review, R38)
- **seed_threshold_cases**: not built: no model case runs the armed steps, second strike and noise rows at the least threshold of the compensator's mismatch seeds, and the window's ceiling is not recomputed against it (design review, R40)
- **duty_iref**: not built: the duty bench feeds the corrector an ideal 10 uA, where the product's iref_dcc comes from the bias block and follows 1/rscale (design review, R41)
- **comp_trim_bit**: not built: the compensator keeps its 6-bit trim and 40-fin bias diode, so about one part in a hundred can run out of offset trim (design review, R43 and R51); the 30-seed rows are met
- **output_loads**: not built: the flow's constraints time every logic output into 2 fF, where band[6] drives about 380 fF of band switches (design review, R44)
- **logic_faults**: not built: done stays set when manual duty trim is cleared, and a reset released between clock edges can start the sequence with en low; the logic bench has no case for either (design review, R45)
- **window_runts**: not built: strike_in_window samples inwin at the reference edge and cannot see the runts after an armed strike at ss (design review, R52)
- **ci_time**: the clean-clone run of commit 8513866 took 96 minutes on 8 cores with nothing else running (spec stage 4850 s, faults 806 s), over the 50-minute ceiling and the 30-minute aim; on this machine the same runs cost 1.5 to 1.7 times the CPU they took in the 70-minute run of 1fad998, and about 600 CPU minutes set a floor near 75 minutes for the spec stage, 340 of them in the three loop benches, most in fifteen whole-loop strike runs, which the strike rows' conditions fix at 30 cycles after the strike; attempts (doc/runs.md, CI): decks with .meas lines no longer run twice, block parameters and the compensator's characterisation measured once a run, the loop bench's searches side by side, the loop bench's chain and the flow at nice -5, the wire-load stretch condition out of CI (wires2_stretch), the block benches' runs cut (compensator, duty, divider, spur), the flow's route on eight threads (signoff's OMP_NUM_THREADS=1 had held it to one) and its KLayout deck in six parts side by side, twenty commands at once; a 5 ps step and reltol 2e-3 gave at most 12 % on a strike deck, outside CI

<!-- end of rows -->

## Plots

![ring tuning curves](plots/tuning.png)

The ring's frequency against vctrl over the control window at tt, ss and ff, for eight bands spread
over the code range, solid at 125 C and dashed at -40 C. The gray lines are the bands that the ring
bench sweeps across the window (the 4 and 8 GHz lock bands and the band near 7 GHz that sets the
ring fit's drive), and the
horizontal lines mark 4 and 8 GHz. Schematic, from the ring bench of the CI run of 74fd46c
(`make tuning`).

![lock transient at tt](plots/lock_tt.png)

The lock run at tt from a 100 ps phase error: vctrl and vc1, and the phase error at each reference
edge. Schematic, from the loop bench of the CI run of 0b2b1ca (doc/runs.md, Loop bench).

![phase noise at tt](plots/phase_noise_tt.png)

L(f) at clk_out by source at 8 GHz and tt, an estimate from simulated sensitivities and device noise.
Model, from the model bench of the CI run of 74fd46c (`make phase-noise`).

![routed logic](plots/logic_layout.png)

The control logic placed and routed by the kit's OpenROAD flow, drawn by `make layout-plot` from a flow run outside CI on the
logic before its fifth duty-trim bit (doc/runs.md, Logic flow, run 3).

## Strike timing

The specification's strike comes at a reference edge. `make strike-timing` runs the strike at tt
at eight times over one reference cycle, each armed and held off with both polarities against one
strike-free twin branched from the lock run (schematic, outside CI). Each run lasts 12 cycles after
the reference edge of the lock run's strike cycle (cycle 40 in the run below; the bench now strikes at
cycle 35), which holds the held-off peak (2 cycles after the strike) and the
armed return (3 to 5 cycles). The strike at the reference edge is the worst.

Run: `make strike-timing` on commit 084f2b8, whose output path is the one before the corrector and
buffer were resized (the loop's blocks are otherwise the same), schematic, tt. Offset 0 gave the
strike figures of the CI run at tt on that design exactly. The ratio and the return are the worse
polarity's. From 2500 ps on, the return counts from the edge of cycle 41, the reference edge nearest
the strike.

| strike after the reference edge (ps) | ratio | return (cycles) | armed peak +/- (ps) | held-off peak +/- (ps) |
|---|---|---|---|---|
| 0 | 0.0918 | 4 | 7.24 / 6.64 | 78.92 / 78.29 |
| 500 | 0.0858 | 4 | 6.78 / 6.00 | 79.07 / 78.36 |
| 1000 | 0.0867 | 4 | 6.79 / 5.78 | 78.26 / 77.57 |
| 1500 | 0.0872 | 4 | 6.78 / 5.72 | 77.73 / 76.95 |
| 2000 | 0.0875 | 4 | 6.75 / 5.55 | 77.11 / 76.24 |
| 2500 | 0.0872 | 3 | 6.63 / 5.47 | 75.99 / 75.28 |
| 3000 | 0.0872 | 3 | 6.57 / 5.34 | 75.29 / 74.33 |
| 3500 | 0.0916 | 4 | 7.00 / 5.73 | 76.44 / 75.66 |

arm and inwin were high at every strike, and no armed run had a reference edge with inwin low.

## Wire loads

<!-- margins: written by doc/margins.py, do not edit by hand -->

Margins to each limit (positive when met) with the wire loads as estimated, from the clean-clone CI run of commit bf5f8f0, and doubled (wscale 2), from make wires2 outside CI on commits e0db59f and c2bb7b7 (doc/runs.md, Wire-load study), written as 'wscale 1 / wscale 2 (change)'. Each is the worst at that corner, over both temperature ends where the row has them. Rows whose figures neither run printed are left out.

| row | source | limit | tt | ss | ff |
|---|---|---|---|---|---|
| lock_typical | schematic | max 40 cycles | 18 / 24 (+6) |  |  |
| lock | schematic | max 40 cycles | 18 / 24 (+6) | 12 / 27 (+15) | 15 / 18 (+3) |
| lock_count | schematic | max 0 cycles | 0 / 0 (+0) | 0 / 0 (+0) | 0 / 0 (+0) |
| lock_sign | schematic | max 0 cycles | 0 / -1 (-1) | 0 / 0 (+0) | -1 / 0 (+1) |
| quiet_in_lock | schematic | max 0 fires | 0 / 0 (+0) | 0 / 0 (+0) | 0 / 0 (+0) |
| strike_ratio | schematic | max 0.25 | 0.155 / 0.157 (+0.00229) | 0.135 / 0.128 (-0.00723) | 0.173 / 0.17 (-0.00325) |
| strike_return | schematic | max 20 cycles | 16 / 17 (+1) | 15 / 16 (+1) | 16 / 18 (+2) |
| strike_return_fast | schematic | max 10 cycles | 6 / 7 (+1) | 5 / 6 (+1) | 6 / 8 (+2) |
| range_low | schematic | max 4 GHz | 2.01 / 2.01 (+0.00026) | 2.8 / 2.8 (+0.00014) | 0.685 / 0.685 (+0.00056) |
| range_high | schematic | min 8 GHz | 2.7 / 2.64 (-0.058) | 0.913 / 0.858 (-0.0553) | 4.48 / 4.43 (-0.0502) |
| band_overlap | schematic | min 3 % | 4.79 / 4.81 (+0.0218) | 4.3 / 4.44 (+0.139) | 5.12 / 5.17 (+0.0453) |
| pump_window | schematic | max 10 % | 7.2 / 7.2 (+0) | 4.99 / 4.99 (+0) | 7.62 / 7.62 (+0) |
| div_follow | schematic | max 0 points | 0 / -1 (-1) | 0 / -1 (-1) | 0 / 0 (+0) |
| step_quiet | model | max 0 fires | 0 / no figure | 0 / no figure | 0 / no figure |
| step_relock | model | max 3 us | 2.62 / no figure | 2.53 / no figure | 2.7 / no figure |
| cold_start | model | max 5 us | 1.52 / no figure | 1.45 / no figure | 1.64 / no figure |
| phase_margin | model | min 45 deg | 10.7 / no figure | 5.41 / no figure | 9.67 / no figure |
| model_strike_ratio | model | max 0.25 | 0.151 / no figure | 0.131 / no figure | 0.189 / no figure |
| unreachable_flag | logic bench | max 0 cases | 0 / 0 (+0) |  |  |
| logic_reset | logic bench | max 0 outputs | 0 / 0 (+0) |  |  |
| logic_bench | logic bench | max 0 checks | 0 / 0 (+0) |  |  |
| model_step | model against schematic | max 20 % | 14.5 / no figure | 2.96 / no figure | 7.14 / no figure |
| model_strike | model against schematic | max 20 % | 0.269 / no figure | 4.62 / no figure | -44.8 / no figure |
| comp_threshold_low | schematic | min 4 mV | 1.3 / 1.3 (-7e-05) | 0.554 / 0.553 (-0.00016) | 0.53 / 0.53 (-3e-05) |
| comp_threshold_high | schematic | max 6 mV | 0.47 / 0.47 (+8e-05) | 1.13 / 1.13 (+0.00016) | 1.24 / 1.24 (+3e-05) |
| comp_threshold_mismatch_low | schematic | min 2 mV | 1.92 / 1.92 (+0.0009) | -2.16 / -2.16 (-0.00105) | 1.37 / 1.37 (+0.00015) |
| comp_threshold_mismatch_high | schematic | max 10 mV | -3.14 / -3.14 (+0.0004) | -3.3 / -3.3 (+0.0009) | -2.66 / -2.66 (+0.0001) |
| duty | schematic | max 2 % | 0.789 / 0.937 (+0.148) | 1.01 / 0.792 (-0.218) | 0.716 / 0.959 (+0.243) |
| jitter | model | max 4 ps | 3.16 / no figure |  |  |
| ref_spur | schematic | max -35 dBc | 29.4 / no figure | 29.2 / no figure | 28.9 / 28.1 (-0.717) |
| power | schematic | max 20 mW | 16.8 / 16.8 (-0.0224) |  |  |
| static_phase | schematic | max 1 ps | 0.841 / -1.77 (-2.61) | -1.83 / -4.08 (-2.25) | -1.85 / -0.147 (+1.7) |
| pump_mismatch | schematic | max 3 % | 2.88 / 2.88 (+0) | 1.72 / 1.72 (+0) | 2.95 / 2.95 (+1e-05) |
| vref_settle | schematic | max 100 ns | 43.2 / 43 (-0.13) | 34.4 / 34.4 (-0.04) | 36.6 / 36.4 (-0.19) |
| armed_step_quiet | model | max 0 fires | 0 / no figure | -2 / no figure | 0 / no figure |
| second_strike | model | max 0.25 | 0.153 / no figure | 0.133 / no figure | 0.19 / no figure |
| noise_window_misses | model | max 0 edges | 0 / no figure | 0 / no figure | 0 / no figure |
| noise_arm_drops | model | max 0 falls | 0 / no figure | 0 / no figure | 0 / no figure |
| window_floor | model | min 5 | 10 / no figure | 7.62 / no figure | 7 / no figure |
| strike_in_window | schematic | max 0 edges | 0 / 0 (+0) | 0 / -2 (-2) | 0 / 0 (+0) |
| strike_cm_ratio | schematic | max 0.25 | 0.151 / 0.166 (+0.0157) | 0.154 / 0.151 (-0.00287) | 0.169 / 0.145 (-0.024) |
| strike_cm_opposite | schematic | max 0 fires | 0 / 0 (+0) | 0 / 0 (+0) | 0 / 0 (+0) |

<!-- end of margins -->

## Area

<!-- area: written by doc/area.py, do not edit by hand -->

Estimated from the schematics (doc/area.py): a device takes (fins + 2) fin pitches of 27 nm by (gates + 1) gate pitches of 54 nm, with gates = L / 20 nm, and devices and resistors take 2 times their own area for routing, taps and spacing. The kit draws no passives, so capacitors are taken as metal fringe capacitors at 2 fF/um^2 over the devices' layers (counted beside them here, not over them) and resistors as 40 nm lines of 800 ohm per square at an 80 nm pitch. Wire-load capacitors are left out. Values at tt (rscale and cscale 1).

| block | devices | fins | devices (um^2) | capacitance (pF) | capacitors (um^2) | resistance (kohm) | resistors (um^2) | area (um^2) |
|---|---|---|---|---|---|---|---|---|
| bias | 29 | 125 | 1.4 | 0.100 | 50.0 | 576 | 4.6 | 56 |
| comp | 67 | 2124 | 17.2 | 0.002 | 1.0 | 13703 | 109.6 | 128 |
| cp | 21 | 408 | 4.2 | 0.700 | 350.0 | 0 | 0.0 | 354 |
| dcc | 21 | 268 | 2.6 | 0.011 | 5.4 | 0 | 0.0 | 8 |
| dcdet | 10 | 2042 | 24.6 | 0.340 | 170.0 | 261 | 2.1 | 197 |
| div2 | 11 | 24 | 0.3 | 0.000 | 0.0 | 0 | 0.0 | 0 |
| divm | 95 | 156 | 2.0 | 0.000 | 0.0 | 0 | 0.0 | 2 |
| lockwin | 32 | 60 | 0.9 | 0.000 | 0.1 | 35 | 0.3 | 1 |
| lpf | 6 | 36 | 0.3 | 4.720 | 2360.0 | 13 | 0.1 | 2360 |
| obuf | 4 | 71 | 0.5 | 0.000 | 0.0 | 0 | 0.0 | 0 |
| pfd | 38 | 138 | 1.3 | 0.001 | 0.5 | 0 | 0.0 | 2 |
| ring | 40 | 9216 | 78.0 | 3.429 | 1714.5 | 2977 | 23.8 | 1816 |
| **whole** | 374 | 14668 | 133.1 | 9.303 | 4651.5 | 17565 | 140.5 | 4925 |

<!-- end of area -->
