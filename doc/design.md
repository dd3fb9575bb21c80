# BORET design

## Loop

The loop multiplies the 250 MHz reference by N = 2M. The ring's output is divided by two in a TSPC
stage and then by M in a programmable counter, and the PFD compares the counter's output (fb) with
the reference. The pump drives a second-order filter: R1 from vctrl to vc1, C1 on vc1 and C2 on
vctrl. The loop runs at N = 32 (8.0 GHz) in every transistor run so far.

The ring's gain came out at 3.2 GHz/V at 8 GHz (band 57, vctrl = 0.326 V, in the ring's own test
deck at tt), not the 2.4 GHz/V first planned, because a band span of at least 7.5 % across the
0.20 to 0.45 V window needs that gain with this ring. We kept the filter and scaled the pump current
instead, so the product Icp R1 Kvco and with it the crossover and the zero stay where they were
planned:

| quantity | value |
|---|---|
| Icp | 37.5 uA |
| R1 | 13.4 kohm |
| C1 | 4.5 pF |
| C2 | 0.22 pF (C1 / C2 = 20.5) |
| crossover, Icp R1 Kvco / (2 pi N) | 8.0 MHz |
| zero, 1 / (2 pi R1 C1) | 2.64 MHz, the crossover over 3.0 |
| pole, (C1 + C2) / (2 pi R1 C1 C2) | 57 MHz, 7.1 times the crossover |
| phase margin (linear estimate) | 64 deg |
| strike charge, 50 mV x C2 | 11 fC |
| spreading time of C2 into C1, R1 C1 C2 / (C1 + C2) | 2.8 ns |

These are the arithmetic of the values above, not a simulation. The behavioural loop
(behav/loop_behav.sp, at 2.41 GHz/V and 50 uA, the same product) settled from a 100 ps step in 37
cycles at a 2.5 ps step, as the plan predicts.

## Compensator

Two amplifiers compare vctrl with vc1. Each has a 6-bit offset trim of about 1 mV a step, set at
start-up with vctrl = vc1 by an MSB-first successive approximation. The search keeps the largest
code that still trips at zero input, and the code in use is the next one up (the first that does not
trip) plus 5. The amplifiers have no hysteresis while no pull acts, so the search reads a clean trip
point, and a replay of the search in transient lands on the same code as the search by operating
points (benches/cases/trim_replay.py at tt). When vctrl - vc1 passes the positive threshold, an
NMOS pull discharges vctrl, and past the negative one a PMOS pull charges it. The pull current
follows the error, and about 3 codes of hysteresis, present only while a pull acts, let it run on
to about 1.5 mV. The pulls are blanked while up or dn is high and for about 0.1 ns after, and act
only while arm and inwin are both high.

The compensator's own strike bench (benches/cases/strike_cm.sh, the cm bench) trims the amplifiers
at the corner and strikes the filter at vctrl = 0.20, 0.325 and 0.45 V. Its figures at the three
corners, from that bench run outside CI while the block was finished, were:

| corner | final code | threshold at 0.325 V | pull at 50 mV, 0.20 V (p / n) | worst proxy ratio | opposite fires |
|---|---|---|---|---|---|
| tt | 35 | +5.28 / -5.26 mV | 61 / 69 uA | 0.094 | 0 |
| ss | 30 | +4.46 / -4.45 mV | 48 / 37 uA | 0.125 | 0 |
| ff | 36 | +5.22 / -5.18 mV | 67 / 81 uA | 0.082 | 0 |

The proxy ratio is the integral of |vctrl - vctrl_quiet| over 10 ns, armed over held off. The
loop's own strike ratio is measured on the whole loop by the loop bench. The cm rows in signoff
hold the proxy to 0.25 at every corner.

The lock window (lockwin) raises inwin when the last ref and fb edges were within W of each other.
We made W about 10 ps, narrower than the 15 to 20 ps first planned, so that a phase error just
inside the window moves C2 by less than the lowest trimmed threshold: W Icp / C2 is 1.7 mV at
nominal C2 and 2.1 mV with C2 20 % low, against a 4 mV lowest threshold.

## Blocks

| block | ports | transistors | function |
|---|---|---|---|
| bias | en vsel0 vsel1 iref_cp iref_comp iref_dcc vref vdd vss | 19 | beta-multiplier reference sinking 10 uA at each iref, vref from a ladder (0.20, 0.325 or 0.45 V for vsel1 vsel0 = 00, 01, 1x) |
| pfd | ref fb en up upb dn dnb vdd vss | 28 | tri-state PFD of two precharge flops, 40 ps reset pulse |
| cp | up upb dn dnb iref vctrl vdd vss | 21 | current-steering pump, replica amplifier for equal up and dn, dump node buffered to vctrl |
| lpf | vctrl vc1 vref cal vdd vss | 6 | R1, C1, C2 and transmission gates to vref while cal is high |
| comp | vctrl vc1 up dn arm inwin iref tp0..tp5 tn0..tn5 trip_p trip_n fire_p fire_n vdd vss | 66 | the compensator above |
| ring | vctrl b0..b5 en out vdd vss | 37 | three inverters with a binary capacitor bank each, vctrl current in parallel with the pull-downs |
| div2 | clk out vdd vss | 11 | TSPC divide-by-2 |
| divm | clk m0..m4 out vdd vss | 79 | TSPC ripple counter dividing by M = 8 to 16, fb high for M - 1 input cycles |
| lockwin | ref fb inwin vdd vss | 28 | each input sampled on the other's delayed edge, W about 10 ps |
| dcc | in iref t0..t3 out vdd vss | 14 | duty corrector, switched capacitance on a current-limited edge, code 8 at the centre |
| dcdet | in hi vdd vss | 10 | RC average of clk_out against vdd/2 |
| obuf | in out vdd vss | 4 | two inverters into the 20 fF serializer load |

The whole loop is 323 transistors. dcc has one port more than the plan (iref, second), because the
bias block sinks a 10 uA current meant for it and the corrector biases its current-limited edge
from that current. dcdet senses clk_out, after the output buffer, since the duty cycle that counts
is the one at the serializer.

The trim codes of comp feed binary resistors inside the block, so each code line carries up to
4.5 uA and must be driven by a logic output.
