# Behavioural blocks

The files here are plain ngspice stand-ins for the twelve blocks in analog/, with the same subcircuit
names and ports. We close the loop on them first and then swap in the transistor blocks one at a
time, so that a loop failure points at a single block. They are used in no sign-off row.

Every output that a transistor block reads swings from 0 to vdd with edges of 10 to 20 ps, and the
analog pins (iref, vref, vctrl, vc1) load their nets the way the real blocks do. On the timing paths
the flop gates and buffers are linear across the input edge rather than sharp thresholds. A sharp
threshold moves an edge onto the next time point, and at a 2.5 ps step that alone made the phase
error of an early loop run move in 2.5 ps steps.

## Values

| block | behaviour | values |
|---|---|---|
| bias | a current sink on each iref pin that falls off below about 50 mV, and vref from a source behind 3 kohm, all off while en is low | 10 uA each, vref 0.20, 0.325 and 0.45 V for vsel1 vsel0 = 00, 01 and 1x |
| pfd | two master-slave flops with d = 1, reset together after an RC delay, and held in reset while en is low | up and dn overlap 40 ps |
| cp | up and dn current sources on vctrl, each steered by its true and complement inputs, mirrored from a square-law PMOS diode on iref | 50 uA (5 times iref), iref pin near vdd - 0.4 V at 10 uA |
| lpf | ideal passives, with cal tying vctrl and vc1 to vref through 1 kohm each | R1 = 13.4 kohm, C1 = 4.5 pF, C2 = 0.22 pF, scaled by rscale and cscale |
| comp | one amplifier a side on vctrl - vc1, a pull on each side gated by arm, inwin and blanking | threshold (code - 32) x 1 mV, decision 0.1 ns on and off, blanking tail 0.1 ns, pull 50 uA x min(1, error / 20 mV) |
| ring | phase integrated on a capacitor, output shaped by a tanh of the phase | f = 11.1 GHz / (6.0 - 5.0 code / 127) x (1 + 0.60 (vctrl - 0.325 V)), a 7-bit code, edges 15 ps |
| div2 | master-slave flop with d = not q | 50 % duty |
| divm | count held as a voltage, wrapping at M - 1, and a registered output that is high for counts below M/2 | M from m4..m0 |
| lockwin | each input sampled by a flop clocked by the other input delayed by W | W = 10 ps |
| dcc | both edges delayed by about 17 ps, the falling edge further by a share of the period measured over the last high and low phases | (t - 16) x 0.5 % of duty |
| dcdet | three 1 ns averages of the squared-up input, compared with vdd/2 | |
| obuf | buffer with a soft transfer curve behind 340 ohm | 15 ps edges into 20 fF |

Band 117 is 7.96 GHz at vctrl = 0.325 V, so the loop locks at 0.332 V for 8.0 GHz, near the middle of
the window. Kvco is then 4.8 GHz/V, close to the transistor ring at tt.

## Loop deck

loop_behav.sp runs the 100 ps phase step at N = 32 for 64 reference cycles. It starts from vctrl =
vc1 = 0.313274 V with uic, because the filter has no DC path while cal is low. The divider comes up
in count 0 and raises fb once just after time zero, so pfd_en is held low until 3 ns and the
reference is delayed until 100 ps after the next fb rising edge.

When a transistor block replaces a behavioural one, the fb edge and the lock voltage can move, and
both presets must be found again. We run the deck for 12 ns with pfd_en held low, read the second
rising edge of fb at vdd/2, and set the PULSE delay of Vref to that time plus 90 ps (the reference
crosses vdd/2 10 ps after its delay). A swapped ring also needs its own lock voltage in the .ic line.
