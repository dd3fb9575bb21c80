# BORET control logic

The control logic starts the PLL, calibrates the compensator's amplifiers and the band, watches
lock, arms the compensator and trims the output duty cycle. It is synthesisable SystemVerilog,
clocked by the 250 MHz reference, with boret_ctrl at the top.

| module | file | function | yosys cells |
|---|---|---|---|
| boret_ctrl | boret_ctrl.sv | top, input synchronisers | 1679 in all |
| seq | seq.sv | start-up sequence, offset trims, mode changes | 370 |
| band_search | band_search.sv | fb counter, band search, neighbours, end-band check | 673 |
| lock_det | lock_det.sv | lock, loss of lock, lock time-out, hold-off and arm | 177 |
| dcc_trim | dcc_trim.sv | duty-cycle trim | 102 |
| regs | regs.sv | registers, fire counter, irq | 346 |
| sync | sync.sv | two-flop synchroniser | 2 a bit |

The cell counts are from `synth` in yosys with each module as its own top and the default
parameters. The whole logic has 346 flip-flops and no latch.

## Start-up

After reset the sequencer raises en and waits 64 cycles for the bias. It then raises cal with vref
at 0.325 V and waits 50 cycles (0.2 us, the filter's share of the cold-start budget) so that vctrl
and vc1 have settled before any trim decision. Only then do the offset trims and the band search
start, side by side.

Each offset trim is a successive approximation over the six bits of tp (or tn), MSB first. A trial
bit is kept while its amplifier trips (trip_p or trip_n high) at zero input, and each decision waits
8 cycles. The code in use is the trip code plus 1 plus 5, the 5 mV threshold at about 1 mV a code,
held at 63 when the sum overflows. tp and tn are registers (see below), so a trial code reaches the
amplifier one cycle after it is set, and the amplifier and its two synchroniser flops share the
remaining 7 cycles. A trim cut short by manual offset mode keeps the last complete result.

The band search counts fb over 64 reference cycles for each of the seven bits, MSB first, against a
target of 64 counts. A trial bit is kept unless fb runs fast, so the search ends on the band just
under the target. The two bands next to the result are then measured and the nearest count wins,
with a tie keeping the result. A result of 0 or 127
is checked once more with vref at the window's far end (vsel 2'b00, 0.20 V, for code 0 and 2'b10,
0.45 V, for code 127) after another 50 cycles of settling. If band 0 still runs fast there, or band
127 still runs slow, no band reaches the ratio, and the sequencer sets unreachable and stops in
FAULT with cal high and pfd_en low.

The loop is then closed (cal low, pfd_en high). Lock is declared after 32 in-window cycles in a
row, and the duty trim starts. It is a successive approximation over trim[4:0] from the mid code
16, keeping a bit while dc_hi is low (a higher code lengthens the high time), with 32 cycles a
decision. The five decisions take 160 cycles (0.64 us), one decision and 128 ns more than the
earlier 4-bit trim. clk_ok follows lock once the trim is done. With the default counts the logic
bench locks about 3.4 us after reset and raises clk_ok at about 4.0 us.

## Lock, loss of lock and arm

Four out-of-window cycles in a row drop locked and set the sticky lol flag. The loop then relocks
without a new search. If there is no lock within 500 cycles (2 us) of closing the loop or of losing
lock, the search runs again from the settling step. When that happens on band 0 or 127 the ratio is
treated as unreachable and the logic stops in FAULT, because a new search would end on the same
band.

arm is high only while the loop is closed and locked, comp_enable is set, no mode change is pending,
the calibrated offset trims are in use and the last HOLDOFF cycles were all in the window. Any miss
or a HOLDOFF write clears that count, so one missed cycle drops arm and it returns HOLDOFF cycles
later, without losing lock.

A write that would move cal, pfd_en, band, m or vsel (a valid NDIV write, a restart, enable cleared
or set, manual band switched, or a BAND write in manual band mode) is held pending. arm falls on the
next edge, and the sequencer takes the change only on an edge where arm is already low, so arm is
always low for at least one cycle before any of those outputs moves. The change runs the sequence
again from the bias wait, with the new M loaded into m.

The offset trims move the compensator's thresholds, so they wait for arm as well, but they need no
new sequence. tp and tn are registers that load their target only on an edge where arm is already
low. The target is OFFP and OFFN in manual offset mode and the calibrated codes otherwise, and arm
is held low while tp or tn differs from it. Setting CTRL[5] while armed therefore drops arm on the
next edge, and tp and tn move on the edge after that. arm then stays low for as long as CTRL[5] is
set, because a manual code can sit close to the amplifier's trip point. At ss, code 32 against a
trimmed 36 leaves a threshold of about 1 mV, under the 2.1 mV that an in-window error puts on C2
(the design review, R27). OFFP and OFFN can be written at any time. While CTRL[5] is clear they only
store the manual values, and neither the codes in use nor arm change. Clearing CTRL[5] brings the
calibrated codes back on the next edge and starts the hold-off count from zero, so arm returns
HOLDOFF cycles later if the loop stays in the window. If no offset trim has finished since reset
(CTRL[5] set before the first one), arm stays low in automatic mode too, until a restart has
trimmed both amplifiers.

## Clock domains

inwin, dc_hi, trip_p and trip_n pass through two flops. fb clocks a free-running 10-bit counter in
its own domain. At the start and at the end of each 64-cycle window the reference domain toggles a
request, which reaches the fb domain through two flops and makes it copy the counter into a snapshot
register and toggle an answer. The answer returns through two flops, and only then is the snapshot
read, so it is stable when it crosses. Both ends of the window see the same hand-over delay, and the
count is right to one edge whether fb runs slower than the reference or several times faster (it can
reach about 1.4 GHz with band 127 and M = 8 at the fast corner). If no answer comes within 32 cycles
(fb stopped), the measurement reads zero counts. Each fire_p and fire_n pulse clocks its own 3-bit
Gray counter, which the reference domain samples through two flops and adds to FIRES. Pulses far
shorter than a reference cycle are counted this way, up to seven a polarity between two reference
edges. The fb and fire counters take the asynchronous reset directly. Their release is not
synchronised to fb or the fire lines, which is safe because only differences of their counts are
used. Note that several fire pulses can land between two reference edges, so the bits of
each fire Gray count must reach their first flops with a skew well under the closest pulse spacing
(about 0.5 ns), which the flow's constraints have to hold.

## Registers

Writes take effect on the reference edge that samples we. rdata is registered and shows the
register addressed on the previous edge. Addresses 9 to 15 read 0.

| addr | name | bits | reset | access |
|---|---|---|---|---|
| 0 | CTRL | [0] enable, [1] restart, [2] comp_enable, [3] manual band, [4] manual trim, [5] manual offset trims | 0x05 | read/write, restart reads 0 |
| 1 | NDIV | [4:0] M | 16 | read/write, 8 to 16 |
| 2 | BAND | [6:0] band | 64 (manual) | write manual value, read band in use |
| 3 | TRIM | [4:0] duty trim | 16 (manual) | write manual value, read trim in use |
| 4 | OFFP | [5:0] tp | 32 (manual) | write manual value, read tp in use |
| 5 | OFFN | [5:0] tn | 32 (manual) | write manual value, read tn in use |
| 6 | HOLDOFF | [7:0] hold-off in reference cycles | 64 | read/write, 32 to 255 |
| 7 | STATUS | [0] locked, [1] lol, [2] unreachable, [3] armed, [4] clk_ok, [5] cfg_err, [7:6] state | 0 | read, write 1 to bit 1 or 5 clears it |
| 8 | FIRES | [7:0] compensator fires, saturating at 255 | 0 | read, any write clears |

An NDIV value outside 8 to 16 or a HOLDOFF value under 32 is refused. The old value stays and the
sticky cfg_err flag is set. The state field reads 0 while off or waiting for the bias, 1 during
settling and calibration, 2 with the loop closed and 3 in FAULT. irq is high while lol, unreachable
or cfg_err is set.

In manual band mode the search is skipped and the BAND value is used, with no end-band check. In
manual trim mode trim follows TRIM at once and clk_ok follows lock. In manual offset mode tp and tn
follow OFFP and OFFN once arm is low, and arm stays low.

## Parameters

Every cycle count is a parameter of boret_ctrl, and the benches use the defaults.

| parameter | default | meaning |
|---|---|---|
| BIAS_CYCLES | 64 | wait for the bias after enable |
| SETTLE_CYCLES | 50 | filter settling at vref before the trims, and before an end-band check |
| OFFSET_WAIT | 8 | cycles per offset trim decision |
| THRESHOLD_CODES | 5 | codes added above the trip code, besides the one code that stops the trip |
| COUNT_CYCLES | 64 | fb counting window per band decision |
| ANSWER_CYCLES | 32 | longest wait for the fb domain's snapshot after a window closes |
| LOCK_CYCLES | 32 | in-window cycles in a row for lock |
| LOSS_CYCLES | 4 | out-of-window cycles in a row for loss of lock |
| LOCK_TIMEOUT | 500 | cycles without lock before a new search |
| DCC_WAIT | 32 | cycles per duty trim decision |
| HOLDOFF_DEFAULT | 64 | HOLDOFF after reset |
| HOLDOFF_MIN | 32 | smallest HOLDOFF accepted |

## Checks

`verilator --lint-only -Wall --top-module boret_ctrl rtl/*.sv` is clean with no waiver, and
`yosys -p "read_slang rtl/*.sv --top boret_ctrl; synth -top boret_ctrl"` synthesises with no error
and no latch. The Icarus reset test and the self-checking bench around the loop model are in
benches/logic and run with `bash benches/logic/run.sh`.
