# Linearity: the behavioural loop and its bench

The dnl and inl rows are judged on a behavioural model of the converter, fed with what one ngspice
run reads from the extracted capacitor pair and ladder at each corner and mismatch sample. The model
(`jester_column/behaviour.py`) runs the C2 calibration as the logic will run it, then takes every
one of the 1,024 codes at the chosen trim code.

## Transfer

Code n = 8 m + l puts C1 on ladder tap m (D9 to D3) and C2 on tap l (D2 to D0). Its DAC level, the
input at which the comparator flips, is

    T(n) = V(m) + (V(l) - V5) C2 / C1

with V5 on tap 4. The tap of V5 and the split of the code into m and l come from the bit weights of
`jester_column/derive.py`. Only the trim chains that are switched on count in C2, since a chain that
is off stays at V5 and moves no charge. A fixed offset at the top plate moves every level alike and
drops out of DNL and INL.

We take the transitions T(1) to T(1023) and fit the end points, so one LSB is
(T(1023) - T(1)) / 1022. The DNL of code n is (T(n + 1) - T(n)) / LSB - 1 for n = 1 to 1022, the
INL at transition n is (T(n) - T(1)) / LSB - (n - 1), and each row takes the largest magnitude.
Level 0 is never compared against, so it is no transition.

## C2 calibration

The input is held and the stimulus moves both bottom plates between two states:

| state | C1 on V_M tap | C2 on V_L tap |
|---|---|---|
| A | m + j | 0 |
| B | m | 8 j |

From A to B the top plate moves by [C1 (V(m) - V(m + j)) + C2 (V(8 j) - V(0))] / C_total, which is
zero when C2 = C1 / 8 on an even ladder. We place the stimulus mid-ladder, m = (128 - j) / 2
rounded down (taps 61 and 66 for j = 5, centred on Vref / 2), as the logic does.

- The search sets the trim bits from the top one down. A bit is kept while the comparator does not
  find C2 too large, so the search stops on the last code below balance and never tries code 0.
- The forward search samples in A and decides in B, the reverse search the other way round. The
  comparator's residual offset adds to the move in one order and subtracts in the other.
- The chosen code is the mean of the two codes. A mean that falls halfway is rounded up, since
  both searches stop below balance.
- A search clips when every code gets the same decision. The offset then no longer cancels.

The model reports the code of each search and whether it clipped. While the offset stays under one
step and neither search clips, the searches end on floor(x - o) and floor(x + o) for a balance at
code x and an offset of o steps. The chosen code is then floor(x), or the code above it when the
balance lies in the upper half of the step, and never further from balance than the search without
offset.

## Offset assumption

The bench takes the comparator's residual offset at the specification's worst, the max of
offset_residual (0.5 LSB), runs the loop once with each sign and keeps the worse of each figure.
The `offset` bench measures the drawn comparator's residual at up to 0.34 LSB (`doc/comparator.md`),
so the assumption is the safe side. The bench prints a `note:` line saying so, and one line for each
sign with the chosen code and the codes of both searches. C_total is the whole top plate of the
extracted pair. The comparator's input, 20 to 22 fF between decisions, adds to it and shrinks the
move of one trim step by the same ratio; the tap_mux sizing counts it for j.

j is read from `tap_mux.sizes.calibration_taps` in `design/sizing.json` (4). The command also takes
it as `--stimulus-j`, and refuses a value that differs from the sizing.

## Bench

`python3 -m jester_column.benches.linearity` is a command bench. signoff runs it once for each
corner and sample, with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VREF set. It writes
`linearity.sp` in the run folder, which includes the header and the netlist, and runs ngspice there
on one thread with HOME set to the folder. The deck holds TOP at 0 V and reads the current into it:

| printed | analysis | drive |
|---|---|---|
| tapK_v | .op | VREF at the corner's vref |
| c1_ff | AC, 1 MHz | C1 |
| c2_codeK_ff | AC, 1 MHz | C2 and the trim bits of code K |
| c_total_ff | AC, 1 MHz | TOP, every other port at AC ground |

The log is read strictly. A print that is garbled, repeated, outside the expected codes or taps,
or missing fails the run, as does any ngspice error or a capacitance of the wrong sign. The command
then exits 1 with one line on stderr. Otherwise it prints `dnl_max_lsb` and `inl_max_lsb`.

SIGNOFF_NETLIST holds only the cells that the bench names. With `cell = "cap_pair"` the file had the
extracted cap_pair alone, and with `cell = ["cap_pair", "ladder"]` it had both (the ladder as its
schematic while it has no layout). The bench entry in `signoff/column_sar.toml` therefore lists both
cells. The command checks the ports of both subcircuits against the sizing's trim bits and the 128
taps before it simulates, and names the missing cell otherwise.

A mismatch run costs 3.1 to 3.5 s of CPU (user and system), about 2 s of it in ngspice, whose
netlist now holds the 1,470 legs of the ladder (`/usr/bin/time` around the command, five repeats in
a copy of the sign-off's run folder tt_cold_sample_7). The bit weights come from
`jester_column/derive.py` once and are kept in `build/cache/derive`, since loading sympy in every
run took another 0.7 s.

## Results

`signoff run signoff/column_sar.toml` ran 40 samples at each corner on the extracted cap_pair and
ladder (unit sigma 0.43 %, ten legs of 5.73 x 1.77 um a unit):

| corner | worst DNL (LSB) | worst INL (LSB) | chosen code, both offset signs of 40 samples |
|---|---|---|---|
| tt_cold | 0.198 | 0.633 | 1 in all 80 |
| tt_hot | 0.198 | 0.636 | 1 in all 80 |
| ss_cold | 0.179 | 0.619 | 1 in all 80 |
| ss_hot | 0.179 | 0.621 | 1 in all 80 |
| ff_cold | 0.217 | 0.647 | 1 in 76, 2 in 4 |
| ff_hot | 0.217 | 0.650 | 1 in 76, 2 in 4 |

Both rows are met on every sample: dnl at 0.217 LSB (ff_hot, sample 38) against 0.5, inl at
0.650 LSB (ff_hot, sample 32) against 1. No search clipped. The MIM model has no temperature term
and ngspice holds the xhigh_po body fixed over temperature, so each hot corner repeats its cold one
within 0.003 LSB. An earlier run on a ladder of four legs of 5.73 x 3.5 um a unit (unit sigma 0.5 %)
gave 0.240 and 0.719 LSB.

Before the ladder was drawn we ran the same command on stand-in ladders of 5.73 x 2.7 um legs. With
one leg a unit (a unit sigma near 1.2 %) the worst INL was 1.556 LSB, with 84 of 240 samples over
1 LSB, and at each ff corner two samples had one search clipped at the top code, one step past the
code that the search finds without offset. Their mean still came out on that code.

## Open points

- The search stops below balance, so the chosen code lies up to one step under C1 / 8. At tt the
  balance sits near code 1.5 and every sample took code 1, about 1.2 % low, which leaves the carries
  near -0.08 LSB before any mismatch. Half a step of C2 switched in during the search would centre
  it, as the comparator trim's half step does.
- One trim step moves the top plate by only 0.54 LSB at the low cap corner with j = 5, which counts
  the comparator's input and gate capacitor. About 54 fF more on the top plate (the slice's wiring)
  brings that to the 0.5 LSB limit, after which an offset at the limit can move a search by two
  codes.
- The stimulus position m is an assumption of this model.
