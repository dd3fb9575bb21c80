# BORET design

## Loop

The loop multiplies the 250 MHz reference by N = 2M. The ring's output is divided by two in a TSPC
stage and then by M in a programmable counter, and the PFD compares the counter's output (fb) with
the reference. The pump drives a second-order filter: R1 from vctrl to vc1, C1 on vc1 and C2 on
vctrl. The loop runs at N = 32 (8.0 GHz) in every transistor run so far.

The first ring's gain came out at 3.2 GHz/V at 8 GHz, not the 2.4 GHz/V first planned, because a
band span of at least 7.5 % across the 0.20 to 0.45 V window needs that gain. We kept the filter and
scaled the pump current instead, so the product Icp R1 Kvco and with it the crossover and the zero
stay where they were planned. With the 7-bit ring that replaced it the crossover lies above the
specification's 8 MHz, and it is listed unmet (bandwidth_high in signoff/pending):

| quantity | value |
|---|---|
| Icp | 37.5 uA |
| R1 | 13.4 kohm |
| C1 | 4.5 pF |
| C2 | 0.22 pF (C1 / C2 = 20.5) |
| crossover over the lock points in use (model bench) | 10.29 to 17.65 MHz |
| zero, 1 / (2 pi R1 C1) | 2.64 MHz |
| pole, (C1 + C2) / (2 pi R1 C1 C2) | 57 MHz |
| least phase margin over the lock points, with the sampling delay (model bench) | 46.53 deg |
| strike charge, 50 mV x C2 | 11 fC |
| spreading time of C2 into C1, R1 C1 C2 / (C1 + C2) | 2.8 ns |

The crossover and the margin are model figures on the blocks' parameters in the clean-clone CI runs of
1fad998 and 274393d; the other rows are the arithmetic of the values above. The behavioural loop
(behav/loop_behav.sp, at 2.41 GHz/V and 50 uA, the same product) settled from a 100 ps step in 37
cycles at a 2.5 ps step, as the plan predicts.

## Compensator

Two amplifiers compare vctrl with vc1. Each has a 6-bit offset trim of about 0.9 mV a step, set at
start-up with vctrl = vc1 by an MSB-first successive approximation. The search keeps the largest
code that still trips at zero input, and the code in use is the next one up (the first that does not
trip) plus 5. The amplifiers have no hysteresis while no pull acts, so the search reads a clean trip
point, and a replay of the search in transient lands on the same code as the search by operating
points (tests/cases/review/trim_replay.py at tt). When vctrl - vc1 passes the positive threshold, an
NMOS pull discharges vctrl, and past the negative one a PMOS pull charges it. The pull current
follows the error, and about 3 codes of hysteresis, present only while a pull acts, let it run on
to about 1.5 mV. The pulls are blanked while up or dn is high and for about 0.1 ns after, and act
only while arm and inwin are both high.

Each amplifier trips within a fraction of a millivolt of its second stage's balance, because that
stage's rvt mirror rests at the decision inverter's switching point. The trim steps by vdd / 2.88 Mohm
over the input pair's gm, about 0.9 to 1 mV from ss to ff, because the bias current tracks the same
resistors, and a stacked tail holds gm, and so the step, within about 4 % over the 0.20 to 0.45 V
window. The input pair is 96 fins of lvt on a 32 uA tail and 9.6 kohm loads, low enough that the 1.3 fF of
the pair's own drain junctions on each output leaves the stage's pole near 2.6 GHz at tt, so the
pull releases before it runs past zero after a strike. The second stage is 24 fins on 80 uA,
because over the 30 mismatch seeds the second stage of the first block (12 fins) gave 9.0 mV rms of
offset at the input and the 36-fin slvt pair 7.1 mV, against a trim of 28 codes each way. A larger
slvt pair made the low threshold at ss worse: at vctrl = 0.20 V and 125 C its devices had only 0.07
to 0.12 V across them and the trimmed side went into triode, where lvt keeps 0.17 V. With 5 codes of margin the thresholds lie between 4.77 and 5.70 mV at every corner and both
ends of the window (comp bench, doc/runs.md). The trip code moves by 0.35 codes or less over the
window; before the second stage was re-biased it needed 13 to 20 mV from the first stage, and the
threshold rose by about 1.5 codes at both ends of the window at ss.

The compensator's own strike bench (benches/cm/strike_cm.sh, the cm bench) trims the amplifiers
at the corner and strikes the filter at vctrl = 0.20, 0.325 and 0.45 V. Its figures at the three
corners, schematic, with junction geometry, from the clean-clone CI run of 4405011:

| corner | final code | threshold at 0.325 V | pull at 50 mV, 0.20 V (p / n) | worst proxy ratio | opposite fires |
|---|---|---|---|---|---|
| tt | 34 | +4.85 / -4.85 mV | 65 / 75 uA | 0.082 | 0 |
| ss | 38 | +5.07 / -5.07 mV | 49 / 54 uA | 0.101 | 0 |
| ff | 33 | +5.37 / -5.36 mV | 80 / 96 uA | 0.085 | 0 |

The proxy ratio is the integral of |vctrl - vctrl_quiet| over 10 ns, armed over held off. The
loop's own strike ratio is measured on the whole loop by the loop bench. The cm rows in signoff
hold the proxy to 0.25 at every corner.

The lock window (lockwin) raises inwin when the last ref and fb edges were within W of each other.
W has a floor and a ceiling. An armed strike must not take the phase error out of the window, or the
logic drops arm and the next strike in the hold-off goes uncompensated (design review, R25), so W
must hold the settled error plus the worst armed excursion. The charge that an in-window error puts
on C2, (W + the settled error) x Icp / C2, times the share of the last cycle's charge still on C2 at
the next edge, must stay under the lowest trimmed threshold (R31).

W is the delay from ref (or fb) to the clock of the flop that samples the other input, less that
flop's aperture. The first window used an RC of 20 kohm and 0.3 fF, which follows rscale x cscale,
so W moved by 1.36 at ss and 0.74 at ff. A W wide enough at ff then ran into the ceiling at ss. The
delay now carries most of its load as gate capacitance, a 4-fin NMOS and a 4-fin PMOS gate on the
delayed node with 0.15 fF beside them, through 17.6 kohm. Gate capacitance does not follow cscale, so
W moves by 1.22 at ss and 0.85 at ff. Both gate types are used because the NMOS gate takes up load as
the node rises while the PMOS gate gives it up, so the load does not rest on one device's threshold.

A second ceiling showed up in the model. With W at 16.3 ps at ss, armed reference steps of 35 ps fired
the compensator: the error left the window, the pump pulses charged C2 while the pulls were disabled,
and a cycle or two later the error came back inside W with C2 still charged and arm still high, since
the logic sees the miss only through its synchroniser. Such steps fire above about 15.2 ps at ss in
the model, so the resistor was set for 14.3 ps there.

| corner | W + / - (ps) | worst phase error of an armed strike run (ps) | lowest threshold (mV) | in-window ceiling figure (mV) |
|---|---|---|---|---|
| tt | 11.26 / 11.26 | -9.4, +6.7 | 4.77 | 2.67 |
| ss | 13.26 / 13.76 | -13.7, +5.9 | 4.98 | 3.86 |
| ff | 9.72 / 9.72 | -5.3, +2.3 | 5.27 | 2.63 |

W is from the div bench, the thresholds from the comp bench and the armed runs from the loop bench
(the loop's settled error plus the largest shift of an armed strike run against its twin), all in the
CI run of 8edb112 (schematic, junction geometry on every device). The ceiling figure is (W + the
settled error) x Icp / C2 times the carry-over, with Icp from the cp bench (39.4, 42.4 and 40.1 uA),
the settled errors of the loop bench (-0.80, -3.79 and -0.21 ps, taken at 0.69 ps at ff from the cp
bench's static offset to be safe) and the carry-over taken as one plus exp(-4 ns / tau),
tau = R1 C1 C2 / (C1 + C2) (1.24, 1.37 and 1.11), an upper bound because the loop
has removed part of the error by the second edge. At ss the armed positive strike takes the error to
-13.7 ps against a W of 13.76 ps, inside it by 0.06 ps, with the window's flop resolving late that near
its end (signoff/pending, window_runts). The block has no bias input, so W cannot follow
C2 / Icp itself, and the pump code of the planned gain calibration must be checked against both
ceilings at its largest step. On a miss inwin falls 21 to 32 ps after the later edge, well inside the
blanking tail.

## Ring

The ring is three inverters (330 fins each side, l = 70 nm) with a 7-bit binary bank of switched
capacitors on every stage node. Bit i connects 2^i x 9 fF through a PMOS switch of 2^i x 10 fins, so
code 127 has every capacitor off and runs fastest. There is no fixed load. The devices' own
capacitance sets the top band, which keeps the spread over corners narrower than a capacitor that
scales with cscale would. Most of that capacitance is junction sidewall (see Junction geometry):
each stage node carries the drains of 1,336 fins of inverter, tuning and hold devices, and behind
each off capacitor the drain of its switch, 1,270 fins a stage in all. Both loads are kept as small
as their jobs allow. The switches have 10 fins for each 9 fF (Ron C about 7 ps, small next to a
stage delay of about 20 ps at 8 GHz), and the three tuning devices are 660 fins at 50 nm. The 70 nm
inverters slow the bare ring to about 12.3 GHz at tt and keep flicker noise down. Tuning adds a
vctrl-set current in parallel with each pull-down (an slvt control device feeding the three tuning
devices), so the ring is only lightly starved.

The step between adjacent bands is at most 3.6 % at tt, 5.0 % at ss and 2.6 % at ff, largest at
the fast end (125 to 127). Each band spans 10.4 to 14.1 % across the 0.20 to 0.45 V window, so
adjacent bands overlap by 8.2 % or more at every corner and both temperature ends. The gain is close
to a fixed fraction of the frequency, 0.43 to 0.95 per volt at the lock points. Within one band it
peaks near 0.33 V and falls towards both ends of the window, so a lock point near an end (tt and
-40 C at 8 GHz, 0.247 V) has the lowest gain. At the lock points the ring bench found these gains in
the clean-clone CI run of commit 8dbc3d9 (schematic, with junctions; the run of 78698c7, stopped
before its end, gave the same ring figures):

| corner | 8.0 GHz: band, vctrl, gain | 4.0 GHz: band, vctrl, gain |
|---|---|---|
| tt -40 C | 113, 0.247 V, 3.44 GHz/V | 76, 0.310 V, 3.56 GHz/V |
| tt 125 C | 117, 0.292 V, 5.56 GHz/V | 84, 0.332 V, 2.75 GHz/V |
| ss -40 C | 120, 0.339 V, 7.63 GHz/V | 101, 0.285 V, 3.49 GHz/V |
| ss 125 C | 125, 0.295 V, 5.20 GHz/V | 104, 0.306 V, 3.24 GHz/V |
| ff -40 C | 92, 0.328 V, 6.48 GHz/V | 28, 0.324 V, 3.19 GHz/V |
| ff 125 C | 103, 0.319 V, 4.86 GHz/V | 52, 0.263 V, 2.70 GHz/V |

The fastest band reaches 9.00 GHz at ss and 125 C, 12.5 % over the range row's 8.0 GHz, and the
slowest 3.05 GHz at ff and -40 C. The loop takes Kvco at each lock point from the ring fit, and the
model bench gives the crossover and phase margin over every lock point in use (doc/runs.md, Model
bench).

## Pump and bias

The pump's sources run in weak inversion at 0.5 uA a fin with l = 60 nm, so the up source stays in
saturation with 0.18 V across it at ss and vctrl = 0.45 V. Icp is set only by the fin ratio of the
sources to the reference diode and the replica (75 to 20 for 37.5 uA; it measures about 39 uA,
because the sources see more drain voltage than the diode). The up switches (32 fins) drop under
30 mV at 60 uA. A replica branch at 10 uA, with switch copies in the same ratio, holds dn equal to up
within 1.3 % over the window at every corner.

Each pump pair breaks before it makes at both edges, by one gate stage. upb comes from the ref
flop through two inverters and up is a NAND of the flop's node and upb, so the dump switch turns off
one stage before the pump switch turns on and the pump switch turns off one stage before the dump
switch turns back on. dn comes through three inverters and dnb is a NOR of the first of them and dn,
which gives the dn pair the same order. In each gap the source node's junctions (75 source fins and
the switches' own) hold the source current, which is delivered when the pump switch turns on, so each
pulse runs from its dump switch turning off to its pump switch turning off. Those are edges of the
same sense on each pump, and the switch thresholds, which follow vctrl, move both ends of a pulse
together. The offset is therefore flat over the window: the cp bench gives 0.13 ps at tt, 2.42 ps at
ss and 0.69 ps at ff at worst over vctrl = 0.275 to 0.375 V (clean-clone CI run of 8dbc3d9),
and ss stays in signoff/pending (static_phase) because every driver size moves ss 1.1 to 1.9 times as
much as tt. The extra stages lengthen the PFD's delays to about 17 ps (up) and 23 ps (dn) and its
reset pulse to about 53 ps at tt. The running ring also pushes about 12 nA into vctrl at tt, which
moves the loop's static error by about -1.2 ps against the cp bench's figure.

vref is a buffered ladder tap. The ladder (10 uA) feeds a PMOS-input amplifier that drives the pass
device through an NMOS and a PMOS mirror, and the NMOS driver matches the amplifier's load, so vref
rests within 1.7 mV of the tap. The pass device sources tens of uA while C1 charges, and a 10 uA
sink of four times the bias current (40 uA) pulls vref down. The sink sets how fast the filter's
overshoot after cal is removed, and it follows 1/rscale, so with one times the bias current the filter
took 183 ns to settle at ff with R and C at 1.2. With the lpf's cal switches doubled (12 fins on vc1,
4 on vctrl) the filter settles at vref within 51 ns at the corners and 55 ns at that crossing. vref is a fraction of
vdd, so it moves by 5 % with the supply.

## Logic

The control logic in rtl/ runs on the reference clock. After a 64-cycle bias wait it raises cal and
waits 50 cycles (0.2 us) for the filter. It then trims both amplifiers and, alongside, searches the
7-bit band MSB first, counting fb over 64 cycles a bit. It measures the two neighbouring bands and
keeps the nearest count, and checks band 0 or 127 with vref at the window's far end. It declares lock
after 32 in-window cycles and arms the compensator after HOLDOFF more. fb is counted in its own clock
domain and handed over by a request and answer toggle, and each fire pulse clocks its own Gray
counter. The register map is in rtl/README.md.

The offset trims wait for arm like every other mode change (design review, R27). tp and tn are
registers that load their target only on an edge where arm is already low, and arm is held low while
either differs from its target. Setting manual offset trims (CTRL[5]) while armed therefore drops arm
on the next edge, and the codes move on the edge after. arm then stays low for as long as CTRL[5] is
set, because a manual code can leave a threshold of about 1 mV at ss (code 32 against a trimmed 36),
under the 2.1 mV that an in-window error puts on C2. Writes of OFFP and OFFN with CTRL[5] clear only
store the manual values. When CTRL[5] is cleared the calibrated codes return on the next edge and the
hold-off starts again, so arm comes back HOLDOFF cycles later. If no offset trim has finished since
reset, arm stays low in automatic mode too, until a restart has trimmed the amplifiers.

The logic is laid out by the kit's stock OpenROAD flow for asap7 (flow/, doc/runs.md, Logic flow)
at 30 % utilisation in a core of 919 um2, with the slow and fast libraries both repaired, 20 ps of
setup and hold margin, and the clock tree's clusters held to 14 flops under the fanout limit of 16
that the SDC sets. The SDC times clk at 4 ns, fb at 600 ps (it reaches about 1.4 GHz at band 127
and M = 8 at ff) and each fire line at 500 ps, the closest spacing of its pulses. Each crossing into a
synchroniser gets a maximum delay with the clock latency ignored and no hold check, and the Gray bits
of the fire counters 200 ps, which keeps their skew under about a third of the closest pulse spacing.
Six cells whose M1 broke the flow's KLayout deck beside their neighbours are kept out of synthesis,
and the fillers carry no decap cells for the same reason.

## Model

The loop model (model/) steps the loop from event to event: reference and fb edges, PFD states,
amplifier decisions after their delays, blanking tails, window decisions and strikes. Between events
the filter moves in closed form under the held pump and pull currents, and the ring's phase is
integrated by Gauss-Legendre quadrature to within 0.001 ps of a fine integration. Its inputs are
the block benches' tables at the corner (benches/NAME/NAME.py, model_parameters), and reading any
table outside its grid stops the model. The logic is the Verilated boret_ctrl, or fixed codes for the
comparison with the transistor runs. The ring is described by a fit, f = drive(vctrl) / (cap0 +
the set bits' capacitance), from a chain of measured bands through the 4 and 8 GHz lock bands. On
those bands it is within 1 %, and on other bands in the lock range it is off by up to 3.3 %, because
a bit's capacitance looks smaller at fast bands (its switch's Ron C is about 3 ps). For the comparison
with the transistor runs, the loop bench moves the fit's cap0 so that the band in use runs at 8 GHz at
the transistors' own lock point, because at ss the fit ran 5 % slow there and the model locked
0.1 V away from the transistors.

The compensator's pulls are modelled with their measured dynamics. A pull's gate follows vctrl -
vc1 whether or not its switch is on, so the model passes each pull's static current through two
equal lags whose step response reaches 1/e at comp.pull_tau, and switches it comp.switch_on and
comp.switch_off after the fire edges (benches/comp/dynamics.py). Without the lag the model's pull
current collapsed under about 8 mV and the pull stalled above its release level.

A pull's gate recovers through its own diode, so a falling pull slows as its current falls. The
dynamics run therefore takes a second step, from 8 mV down to 1.5 mV above the higher of the two
sides' armed release points at the corner (3.4 to 3.9 mV; at a fixed 3 mV the pull let go at ss,
doc/failures.md, Compensator), and the model passes a falling
pull through a lag that follows a power of the current between the two steps' 1/e levels
(comp.pull_tau at the upper, comp.pull_tau_low at the lower). A rising gate is driven by the first
stage and keeps comp.pull_tau. When a pull's switch opens, its gate throws the pull's source node past
the rail, and that node then drains through the pull into vctrl. The dynamics run takes this charge
at the release point (comp.switch_kick, about 0.1 to 0.17 fC), and the model adds it as a short pulse
whenever a switch opens.

The linear loop includes the PFD's sampling delay of half a reference period, e^(-sT/2), in the
open-loop phase. It leaves the crossover where it was and takes 9 to 11 degrees off the margin at the
model's 12 to 15 MHz. The model prints the crossover at every lock point in use, from N = 16 to 32
over the bands that the logic chose (unity_min_mhz, unity_max_mhz), beside the one at N = 32. The
model also runs two strikes 20 reference cycles apart with the Verilated logic driving arm, and armed
reference steps that take the phase error to 0.5 ps inside W on either side of its settled error.

The pump tables give the static phase offset of the up and dn mismatch over the reset pulse and of
the leakage, but not of the switches' skew, which the cp bench's static offset includes (-2.8 ps at
ss, +2.2 ps at ff at the lock point). Before any run the model settles at fixed codes, compares its
own settled error with the cp bench's at the lock point's vctrl (cp.static_offset against
cp.offset_vctrl), and delays dn in its PFD by the difference, so every run settles where the
transistors do. With that skew, in the CI run of 74fd46c, an armed -35 ps step at ss re-entered the
window 15 ps from the balance point with about 2.4 mV still on C2, before arm had fallen, and fired
once (row armed_step_quiet). With junction geometry on every device the static offset at ss is
-2.42 ps and W 13.26 / 13.76 ps (+ / -), and in the CI run of 4405011 no armed step fired at any
corner (model bench).

The model also estimates the loop's noise, from the ring's and the pump's noise sensitivities
measured at the corner (Noise, below). In the linear loop the ring's phase noise reaches the output
through 1/(1 + G), the pump's current noise through 2 pi N / Icp times G/(1 + G), and R1's thermal
noise through the filter's transfer to vctrl and the ring's gain. The pump conducts its noise only
during the reset pulse, so its white part is scaled by pfd.reset / T and its flicker part by the
square of that. The model integrates L(f) from 10 kHz to 125 MHz at 8 GHz (jitter_ps, and by source)
and writes L(f) by source beside its parameters. In the time domain the same sources are drawn once
a reference cycle from fixed seeds (the ring's white and flicker FM, the pump's charge per reset
pulse, R1's noise voltage), and 100 000 cycles in lock with the logic driving arm count the
reference edges outside the window and the falls of arm (rows noise_window_misses, noise_arm_drops),
and the margin (W less the static offset) over the rms phase error at the PFD (row window_floor, at
least 5, design review R19).

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the loop's phase
noise and jitter are estimates from simulated sensitivities and device noise, made in
benches/noise inside the model bench at every corner. The method follows Hajimiri and Lee, "A
general theory of phase noise in electrical oscillators", in its sections on the impulse
sensitivity function and on cyclostationary noise sources.

The ring runs at its 8 GHz lock point with its loads (div2, dcc, obuf and the 20 fF load), started
with the band plates at their running levels so that it does not drift. One transient carries 48
charge kicks of 2 fC, 16 phases on each stage node, against a kick-free twin with the same
breakpoints, and the phase step after each kick over its charge gives the impulse sensitivity. A
third run repeats eight kicks at 4 fC, and the two agree within 3.5 %. The sources come from .noise
at 16 held bias points of the cycle, with the current into each stage node read through a zero-volt
source and a 1 ohm CCVS, each spectrum fitted to white plus flicker. The white part of the phase
noise is the cycle's mean of the sensitivity squared times the white source, and the flicker part
the square of the mean of the sensitivity times the flicker source's root, summed over the three
nodes as uncorrelated sources. The pump's output noise is taken by .noise with up and dn both on at
the lock point's vctrl, with its bias from the bias block.

Two parts are left out. The ring's tail and control devices are shared by the stages, so their
noise is correlated between nodes, and the pump's output noise rises above about 100 MHz (at 1 GHz
it is 11.6 times its white level at tt, 5.0 at ss and 39.4 at ff), from the bias block's core
reaching the pump through iref_cp, while the fit that the model takes runs to 100 MHz. The pump
conducts for tens of ps a cycle and so samples noise up to several GHz, so the model's pump
noise is low by up to the square root of those factors.

## Junction geometry

Every transistor carries source and drain junction areas and perimeters (asej, adej, psej, pdej).
The kit's model cards set none, and BSIM-CMG with zero geometry adds no junction capacitance and no
junction diode. We take every device as fingers that share their diffusions, so each terminal owns
half the diffusion between two gates: the kit's 54 nm contacted gate pitch less the 20 nm gate,
halved, is 17 nm along each fin. The junction is the base of the fin under that diffusion.

| per fin and terminal | value | from |
|---|---|---|
| area (asej, adej) | 6.5 nm x 17 nm = 1.105e-16 m2 | the fin width (the cards' tfin) times the terminal's share of the diffusion |
| perimeter (psej, pdej) | 2 x 17 nm = 3.4e-8 m | the fin's two sides along that share |

A device's values are nfin times these. The epitaxial source and drain merge across the 27 nm fin
pitch above the isolation oxide, so the space between fins adds no junction, and the edge against
the gate falls to the cards' gate-edge term, which is zero. The cards' defaults give the rest
(CJS 0.5 fF/um2, CJSWS 0.5 fF/um), so a fin adds about 15 aF to each terminal at 0.35 V of
reverse bias, where a 20 nm device has about 11 aF a fin of its own on the drain. Nearly all of it
is the sidewall term. The outer diffusion of a device with one or two fingers is longer than 17 nm
(the kit allows 20 to 25 nm past the gate), and we keep the same rule there, because such nodes are
loaded mostly by gates and wire. The junctions bench counts the devices whose geometry is missing or
off this rule, and the junction_geometry row holds that count at zero.

## Blocks

| block | ports | transistors | function |
|---|---|---|---|
| bias | en vsel0 vsel1 iref_cp iref_comp iref_dcc vref vdd vss | 29 | beta-multiplier reference sinking 10 uA at each iref, vref from a ladder tap (0.20, 0.325 or 0.45 V for vsel1 vsel0 = 00, 01, 1x) through a buffer |
| pfd | ref fb en up upb dn dnb vdd vss | 38 | tri-state PFD of two precharge flops, drivers that break each pump pair before they make, about 53 ps reset pulse at tt |
| cp | up upb dn dnb iref vctrl vdd vss | 21 | current-steering pump, replica amplifier for equal up and dn, dump node buffered to vctrl |
| lpf | vctrl vc1 vref cal vdd vss | 6 | R1, C1, C2 and transmission gates to vref while cal is high |
| comp | vctrl vc1 up dn arm inwin iref tp0..tp5 tn0..tn5 trip_p trip_n fire_p fire_n vdd vss | 67 | the compensator above |
| ring | vctrl b0..b6 en out vdd vss | 40 | three inverters with a 7-bit binary capacitor bank each and no fixed load, vctrl current in parallel with the pull-downs |
| div2 | clk out vdd vss | 11 | TSPC divide-by-2 |
| divm | clk m0..m4 out vdd vss | 95 | TSPC ripple counter dividing by M = 8 to 16, fb high for M - 1 input cycles |
| lockwin | ref fb inwin vdd vss | 32 | each input sampled on the other's delayed edge, W 9.7 to 13.8 ps over the corners |
| dcc | in iref t0..t4 out vdd vss | 21 | duty corrector, switched metal and gate capacitance on a current-limited edge, code 16 at the centre |
| dcdet | in hi vdd vss | 10 | RC average of clk_out against a supply tap, 448-fin pair and mirror for 2.6 mV of offset at one sigma |
| obuf | in out vdd vss | 4 | two inverters into the 20 fF serializer load |

The whole loop is 374 transistors. dcc has one port more than the plan (iref, second), because the
bias block sinks a 10 uA current meant for it and the corrector biases its current-limited edge
from that current. dcdet senses clk_out, after the output buffer, since the duty cycle that counts
is the one at the serializer.

The duty detector (dcdet) averages clk_out through 100 kohm and compares the average with a tap of
the supply, and the duty trim stops wherever it balances, so its input offset must stay under
3.5 mV at one sigma (0.5 % of duty, design review R24). The pair and the mirror both run in weak
inversion at about 22 nA a fin, so the mirror's threshold offset reaches the input almost undivided
(gm ratio 0.92), and the mirror needs as many fins as the pair. With 448 fins in each, every device
contributes 1.3 to 1.4 mV at the input. A mirror in moderate inversion would divide its share, but
at 130 fins it needs about 90 uA a side, over the block's power budget. The mirror and gain stage
are pmos_rvt at 80 nm, which keeps the diode in saturation at ss and 125 C. The pair's gate-drain
capacitance kicks the tap during a decision, so the tap is 20 kohm with 290 fF, the average's time
constant (6.1 ns). The tap sits 1.45 % high to centre the trip on clk_out's edge-shape offset over
the corners. `make dcdet-offset CORNER=C` (tests/cases/dcdet, outside CI) gave 2.58, 2.58 and
2.56 mV at one sigma over seeds 1 to 20 at tt, ss and ff (22.0 mV for the first detector), and a
nominal duty error of -0.09, +0.27 and -0.23 % at 8 GHz through dcc and obuf.

The ring's own output is not at 50 %: at its 8 GHz band ring_out runs at 45.9 % at tt, 44.3 % at ss
and 47.3 % at ff with its loads. The corrector's trim is therefore centred by the output buffer's
predriver, whose pull-up is weak (4 fins against 7), so clk_out's fall comes late and lifts the duty
cycle. Being a gate delay, the lift grows at ss and shrinks at ff as the ring's shortfall does. The
corrector's own mismatch dominates what the trim must cover, mostly from its mirror diode (about 1 %
of duty at one sigma), which runs in weak inversion at 8 fins, so a larger mirror from the 10 uA
reference does not help. The trim has five bits, so that it gives at least 6 % each way with every
step under 0.8 % at every corner. A ladder of metal capacitors alone cannot, because metal follows
cscale (1.2 at ss, 0.8 at ff) and its span came out about twice as wide at ss as at ff. The kit's
pmos gate capacitance moves the other way (0.14, 0.19 and 0.26 fF a fin at ss, tt and ff, l = 80 nm),
so each bit is about half metal (0.14 to 4.47 fF) and half gate (1 to 16 fins), and a step is about
the same size at every corner. This holds because the corners pair slow devices with large passives;
the cross of the two was not run. A fixed 2.5 fF on the ramp node holds the mid code at ss. The mirror
is 8 and 120 fins (about 150 uA), the pull-down 10 fins and the output inverter 36 and 3 fins. Code 16
gives 52.5, 51.0 and 53.5 % at tt, ss and ff, codes 0 and 31 reach -6.6 and +8.3 % of it at tt,
-8.2 and +9.3 % at ss and -6.2 and +8.8 % at ff, and the steps are 0.25 to 0.79 % (duty bench, outside
CI, doc/runs.md).

The trim codes of comp feed binary resistors inside the block, so each code line carries up to
about 5.6 uA and must be driven by a logic output.
