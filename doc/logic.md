# SAR and calibration logic

`rtl/sar_logic.v` is the column's digital half on vddl. It runs the successive approximation, the
comparator's offset-trim search and the C2 calibration, and it has a DAC test mode for the carries
bench. Its sizes come from `rtl/sar_params.vh`, which the build writes from `design/sizing.json`.

The block has one clock at 4 MHz. The clock is high for 200 ns and low for 50 ns. Its rising edge is
the logic's sampling edge, and the DAC settles in the high phase. The falling edge is the decision
instant, where the comparator clock rises. We take the comparator's output at the next rising edge.
Every output changes on the rising edge, except three switch edges that fall on the falling edge
(Sm opening, Ssw opening and TOP's release in calibration).

## Ports

| port | width | direction | use |
|---|---|---|---|
| clk | 1 | in | 4 MHz clock |
| rst_n | 1 | in | reset, low active, asserts at once and releases through two flops at the rising edge |
| start | 1 | in | starts a conversion at the next rising edge, and held high runs conversions back to back |
| cal | 1 | in | runs the calibration once, from idle, while cal_done is low |
| test_mode | 1 | in | DAC test mode, taken from idle |
| test_code | 10 | in | code put on the trees in the test mode |
| d | 1 | in | comparator decision after its vddl inverter, high when TOP is above REF |
| vm | 7 | out | V_M tree lines, D9 to D3 |
| vl | 3 | out | V_L tree lines, D2 to D0 |
| cal_sel | 1 | out | CAL of the V_L tree, passes ladder tap 8 j to C2 |
| ssw | 1 | out | sampling switch Ssw, closed when high |
| sm | 1 | out | series gate Sm between the V_M tree and C1, closed when high |
| rst_top | 1 | out | resets TOP and REF to VCM while high |
| comp_clk | 1 | out | comparator clock, the inverted clock gated by the decide enable |
| trim | 5 | out | comparator trim lines X0 to X4, each the code bit XOR the trim phase |
| half | 1 | out | half-step element H, rises with the trim phase in the trim search only |
| c2_trim | 2 | out | C2 trim bits |
| code | 10 | out | result of the last conversion |
| done | 1 | out | code is valid |
| cal_done | 1 | out | calibration finished, stays high until reset |
| trim_clipped | 1 | out | the comparator trim ended on an end code and its flag round still pointed past it |
| c2_clipped | 2 | out | a C2 search ended at an end of its range, bit 0 forward and bit 1 reverse |

Reset holds Ssw and Sm open, TOP and REF at VCM, the comparator clock low and done low. Idle is the
same state, with the trees left where the last conversion, calibration or test code put them. The
comparator trim resets to code 16 and the C2 trim to code 2, the upper of the two codes around
C2 = C0.

## Trim phase

The comparator cell (`doc/comparator.md`) moves REF only when a trim element's line changes after
TOP and REF are released. The logic therefore drives each trim line as its code bit XOR a trim
phase. The phase is 0 while rst_top holds TOP and REF at VCM, so every element sits on the side its
bit names. It rises once they float, and every element swings to the other side. Code c then moves
REF by -(c - 15.5) s, where s is the trim step referred to TOP. No code leaves REF where it was.

| mode | phase 0 | phase 1 | half |
|---|---|---|---|
| conversion | sample 0 to sample 3 | decision 0 to the last spare | 0 |
| trim search | clock A, on the trial code | clock B, on the trial code | rises with the phase |
| C2 search | clock A, on the final code | clock B, on the final code | 0 |
| idle, reset and DAC test mode | always, on the code | never | 0 |

In a conversion the phase rises at the rising edge of decision 0, where Sm closes, and falls when
rst_top rises at the next sampling phase. rst_top falls one clock earlier, so the trim moves REF
after the release, as in the offset bench. The half line moves REF by s/2 when it rises, and it rises
only in the trim search. It is low at every release of TOP.

## Conversion

A conversion is 16 clocks: 4 sampling, 10 deciding with D9 first, and 2 spare. Times are from the
rising edge of the first sampling clock.

| clock | edge | time (ns) | what happens |
|---|---|---|---|
| last spare of the previous conversion | falling | -50 | Sm opens, when the next conversion follows |
| sample 0 | rising | 0 | Ssw closes, rst_top rises, trees to 10'b1000000100 (V_L on V5), trim phase falls and the lines carry the code |
| sample 3 | rising | 750 | rst_top falls and TOP's charge is held, the lines still carry the code |
| sample 3 | falling | 950 | Ssw opens |
| decision 0 | rising | 1000 | Sm closes, the D9 trial 10'b1000000000 goes on the trees, trim phase rises and the lines carry the code XOR 11111 |
| decision k | falling | 1200 + 250 k | comp_clk rises and the comparator fires |
| decision k + 1 | rising | 1250 + 250 k | d is taken, its bit kept or cleared, the next trial goes on |
| spare 0 | rising | 3500 | the final code stays on the trees, code and done are valid |
| spare 1 | rising | 3750 | start is read for the next conversion |

The V_M tree waits on D9's tap through the sampling phase, so Sm closes onto a settled tree. The SAR
clears the bit under trial when d is high, since d high means the DAC's level is above the sample.
With ideal taps the trial level of code n is n LSB, so a conversion returns the largest code whose
level is not above the input.

From idle Sm is already open, and the first sampling clock follows the rising edge that sees start.
done stays high until the next conversion, calibration or test mode begins.

## Calibration

The calibration runs with Ssw open and Sm closed, with the input held elsewhere. Every decision takes
two clocks. In clock A TOP and REF are reset and the first state is set up, rst_top falls at A's
falling edge, and clock B puts on the second state. The comparator fires at B's falling edge and d
is counted at the next rising edge, which is the next decision's clock A.

| clock | edge | time (ns) | trim search | C2 search |
|---|---|---|---|---|
| A | rising | 0 | rst_top high, trim on the trial, half 0 | rst_top high, first state, c2_trim on the trial, trim on the code |
| A | falling | 200 | rst_top low | rst_top low |
| B | rising | 250 | trim on the trial XOR 11111, half 1 | second state, trim on the code XOR 11111 |
| B | falling | 450 | comparator fires | comparator fires |
| next A | rising | 500 | d counted | d counted |

Each round takes 16 decisions, and its result is the majority. The sequence is as follows.

1. Comparator trim, as the trim search of the offset bench (`jester_column/benches/offset.py`) runs
   it. The trees sit on code 10'b1000000100. For each trim bit from the top, the trial is the code
   with that bit set. d high means the trial's shift already passes the offset, so the bit is
   cleared when 8 or more of the 16 votes have d high, and kept when more than 8 have d low. One
   more round at the final code, half still rising, sets trim_clipped when the code is 31 and more
   than 8 votes are still low, or the code is 0 and 8 or more are high. Then half stays low and the
   lines carry the code with the phase.
2. C2 trim, as `behaviour.trim_search` and `behaviour.calibrate` run it, with j = 5 and m = 61.
   Forward samples state 1 and decides in state 2, reverse the other way round. For each C2 bit from
   the top, the trial is kept unless it is too large, which is a majority of d high in forward order
   and a majority of d low in reverse order. A tie keeps the bit in both orders. A last round at code
   0 gives the flag, which is set when code 0 is already too large or the search ended on code 3.
3. c2_trim becomes (forward + reverse + 1) / 2 and cal_done rises.

| state | vm | vl | cal_sel | C1 on | C2 on |
|---|---|---|---|---|---|
| 1 | 66 | 0 | 0 | tap m + j | V_L tap 0 |
| 2 | 61 | 0 | 1 | tap m | ladder tap 8 j = 40 |

We take 16 votes a round in the C2 search too, although one decision a bit is enough without noise.
The comparator's noise budget is 0.8 mV rms, about 0.3 LSB at the input, and one C2 step moves the
top plate by only 0.54 LSB at j = 5 at the least cap corner. A single decision near balance would
often take the wrong side.

The whole calibration is 384 clocks (96 us). The trim takes 6 rounds and the C2 trim 3 rounds in
each order, 32 clocks a round.

## DAC test mode

While test_mode is high the logic neither samples nor decides. Ssw is open, Sm closed, rst_top low
and the comparator clock off. test_code goes on the trees at each rising edge, with cal_sel low, and
the trims keep their calibrated codes. The trim phase stays 0, since no decision needs REF moved.
The carries bench steps it through 8k - 1, 8k and 8k + 1.

## Hardening notes

- comp_clk is the inverted clock ANDed with a flop that changes at the rising edge, when the
  inverted clock falls. The gate's clock input must fall before that flop's output moves, so the
  hardened block needs a clock-gating cell or a timing check on that path.
- ssw, sm and rst_top are each the AND of a rising-edge flop and an inverted falling-edge flop. The
  two never change on the same edge, so these outputs cannot glitch.
- trim and half are flops on the rising edge that take the code XOR the phase, not an XOR gate after
  the code flops. At a round's end the code and the phase change on the same edge, and a gate there
  could glitch a line.

## Open points

- At the top end the flag round repeats the last trial, code 31 with half risen, so a search that
  ends on all ones is flagged even when its residual is just inside. An offset between +9.0 and
  +9.6 LSB (15 and 16 steps) is flagged with a residual within half a step, and `trim.search` flags
  only past 9.6 LSB. At the low end the flag round decides at -16 steps, as `trim.search` does.
  An exact match at the top needs a decision at +16 steps, which the half element gives only by
  swinging down after the release, and the cell's protocol has it rise. We keep the flag as it is.

## Tests

`tb/sar_logic_tb.v` holds a behavioural model of the analog half and the tests. The model has ideal
taps V(k) = (k + 0.5) Vref / 128 with Vref = 2.5 V, C1 = 8, C2 = 1 + c2_error + (c2_trim - 1.5) 0.024
and 2 units of parasitics. TOP follows the charge on C1 and C2 from the voltages held at rst_top's
fall. REF follows the trim lines in the same way. It sits at VCM while rst_top is high, and after
the release each line's change since the release moves it by the line's weight in half steps, 2^k
for trim bit k and 1 for half, with s = 0.6 LSB at the input. A rise lifts REF. Code c with the
phase thus moves REF by -(c - 15.5) s and half lifts it by s/2. The model never reads a code, so a
logic that forgets the XOR or the phase trims nothing. d is high when TOP - REF exceeds the
offset. It is taken at the comparator clock's rise, appears 10 ns later and falls 2 ns after the
comparator clock falls, so the logic must take it at the rising edge. The offset is a voltage at
TOP, and the tests give it in LSB at the input.

```
mkdir -p build/tb && iverilog -g2005 -Wall -I rtl -o build/tb/sar_logic_tb rtl/sar_logic.v tb/sar_logic_tb.v && vvp -n build/tb/sar_logic_tb
```

| test | holds |
|---|---|
| reset | Ssw and Sm open, TOP reset, comparator clock and done low, before the first clock |
| dac_test_mode | vm and vl follow test_code at each rising edge with Ssw open, Sm closed and rst_top low |
| ramp | 1024 back-to-back conversions at every code's centre give exactly the code, with reset trims |
| timing | Sm opens 50 ns before Ssw closes, rst_top falls 200 ns before Ssw opens, Sm closes 50 ns after it, and done comes 14 clocks after Ssw closes |
| trim_positive_offset, trim_negative_offset | +5.3 and -4.1 LSB end on the offset bench's codes 24 and 9, with a residual within half a step and no flag |
| trim_clip_high, trim_clip_low | +12 and -12 LSB end on 31 and 0 with trim_clipped, and every round tries the offset bench's trial with half rising |
| trim_clip_high_just_past, trim_clip_low_just_past | +9.7 and -9.7 LSB end on 31 and 0 with trim_clipped, as `trim.search` flags them |
| trim_top_just_inside_flagged | +9.4 LSB ends on 31 with a residual of 0.1 LSB and trim_clipped, where `trim.search` raises no flag |
| trim_low_just_inside | -9.5 LSB ends on 0 with a residual of -0.2 LSB and no flag, as in `trim.search` |
| c2_high_positive_offset and three more | C2 errors of +2 % and -3 % with residual offsets of +0.2 and -0.2 LSB end on `behaviour.calibrate`'s code and flags, within one step of C0 |
| ramp_calibrated | after a calibration with +5.3 LSB and +2 %, every code is exact |
| conversion_trim_phase | in that ramp the lines carry code 24 at every clock while rst_top is high and up to decision 0, and 24 XOR 11111 from decision 0 until rst_top rises |
| c2_clip_high_error, c2_clip_low_error | C2 errors of +8 % and -8 % end on 0 and 3 with both flags |
| votes_tie_and_majority, votes_low_end, votes_high_end_tie, votes_high_end | scripted vote counts of 0 and 6 to 9 give the majority rule, the tie rule of each search, the trim flag at both ends with a tie flagging code 0 and not code 31, the C2 flags, half rising in the trim rounds alone and the trial of every round |
| sense | with the model's d inverted, calibration and ramp leave more than half the codes wrong |
| mutation_phase_held | with the model's trim lines held at the code through each decision, a calibration at +5.3 LSB and +2 % leaves more than half the ramp's codes wrong |
| half_low_in_conversions | over the whole run half is low at every clock and never rises out of calibration |
| edges_whole_run | over the whole run Ssw and Sm never close together, the comparator fires only at a falling edge and never in reset, calibration releases TOP at the falling edge, every release finds half low, every trim line has swung between the release and the decision, and the other outputs change only at a rising edge |

The sense test holds the inverter's sense (`doc/sar_logic.md`). With d inverted the trim runs to 0
with trim_clipped, both C2 searches end clipped and all 1024 codes come out wrong. The mutation
test holds the bench itself. A model that read the code instead of the lines' moves would let a
logic without the phase pass, and with the lines held the offset survives in 1023 of the 1024 codes.

## Co-simulation

`make cosim` compiles the module with Verilator through ngspice's vlnggen into
`build/cosim/sar_logic.so`, about 10 s of CPU. The compile runs in an emptied environment, so no
CXXFLAGS of the caller reach it, and the target fails if its log shows -march=native.

d_cosim takes the ports as Verilator holds them, not in the module's order. Ports of up to 8 bits
come first, in the module's order, then those of 9 to 16 bits, each bus MSB first. So the inputs are
clk, rst_n, start, cal, test_mode, d and then test_code[9:0], and code[9:0] comes after c2_clipped.
ngspice exits with 0 when d_cosim cannot load its library, so a deck's log must be read for that.

`tests/test_cosim.py` runs the compiled logic alone in ngspice: it holds Ssw and Sm open in reset
and in idle, and puts a test code on the tree lines in the DAC test mode.

The `cosim` bench runs the logic against a behavioural stand-in of the analog half, named as such in
the deck: ideal ladder taps reached through 20 kohm, C1, C2 with its trim units, TOP's reset, a REF
with the comparator's trim elements, and a comparator that decides while its clock is high. The
stand-in has a comparator offset of 3.3 LSB and a C2 error of 1.2 %. After its own calibration the
logic converts six inputs at code centres across the range, and the bench counts the codes that
differ from the input's (`x_cosim_wrong_codes`, at most 0, and `x_cosim_conversions`, at least 6).
Ssw and Sm go through the extracted level shifter. The other 21 lines go through stand-ins that
follow their input linearly, because an extracted shifter on a line that moves every clock costs
about 16 s of CPU over the 132 us of the run, and a deck with all 23 took 2.4 s a microsecond.

At each of the six corners the logic finished 8 conversions after its calibration and gave no
wrong code (`signoff sim signoff/column_sar.toml cosim`). A run costs 26.5 to 26.9 s of CPU, timed
at tt_cold, ss_hot and ff_hot on that run's folders. The fault `inverted_decision_sense` takes the
decision in the sense it has before the vddl inverter; the logic's trim then runs to its end and
every code is wrong (8 of 8 at tt_cold).
