# comparator: StrongARM latch with a Vref-derived offset trim

The comparator is a StrongARM latch on thick-oxide devices. Its inputs are the top plate TOP and a
reference input REF. Both are reset to VCM by a matched pair of nfet switches and then float, as in
a conversion. The offset trim moves REF by a voltage taken from the ladder, so its range in volts
does not depend on the input pair's gm. REF carries a replica of the capacitor pair, so the pair's
kick-back and the reset's charge land on two nearly equal capacitances. The outputs OUTP and OUTN
drive one inverter each on VDDL, so the decision reaches the 1.8 V logic as D and DB.

## Circuit

| part | devices | note |
|---|---|---|
| tail | one nfet, gate on CLK, drawn as two mirrored fingers | 0.84 / 2 um |
| input pair | two nfets, gates on TOP and REF | W from the sizing, L = 2 um |
| latch | cross-coupled nfets on P and Q, cross-coupled pfets to VDD | |
| precharge | four pfets that pull OUTP, OUTN, P and Q to VDD while CLK is low | least size |
| output | an inverter on VDDL from OUTN to D and one from OUTP to DB | thick oxide, since the gates see 3.3 V |
| reset | one nfet from TOP and one from REF to VCM, gate on RST | matched, so their charge is common |
| trim | 11 MIM units on REF, each element switched between VA and VB or VC by two nfets | see below |
| replica | an instance of `cap_pair` on REF, C1 and the trim chains on VA, C2 shorted to REF, shield on VSS | |

D rises when TOP - REF exceeds the comparator's offset. D and DB are both low while CLK is low.

## Ports

| port | use |
|---|---|
| TOP | the pair's top plate, one input |
| REF | the reference input, held inside the cell; labelled for probing |
| VCM | reset level of TOP and REF, a bank line (1.5 V) |
| VA, VB, VC | trim levels from the ladder: V5 (tap 4), tap 4 + n and tap 4 + 8 n, n from the sizing |
| RST | resets TOP and REF while high |
| CLK | evaluates while high, precharges while low |
| X0 .. X4, X0B .. X4B | trim elements: bit XOR trim phase, and its complement |
| H, HB | half step: on during the trim search after the reset, and its complement |
| D, DB | decision on VDDL: D high when TOP - REF is above the offset |
| VDD, VDDL, VSS | 3.3 V, 1.8 V and ground |

The cell is 22.97 um wide and 152.66 um tall; the replica takes 99 um of it.

## Trim

Each trim element has its MIM units' top plates on REF and their bottom plates on a node that two
nfets switch between VA and a second level. VA is the V5 line (ladder tap 4). The levels are ladder
taps, so a trim step is a ratio of Vref.

| element | units | swings between | weight in steps |
|---|---|---|---|
| bit 0 to bit 2 | 1, 2, 4 | VA and VB | 1, 2, 4 |
| bit 3 and bit 4 | 1, 2 | VA and VC, VC - VA = 8 (VB - VA) | 8, 16 |
| half step | 1 | VA and VB | 1/2 |

The logic drives each element's control as the trim bit XOR the trim phase. While TOP and REF are
reset the element sits on the side its bit names, and once they float it moves to the other side.
Code c therefore moves REF by -(c - 15.5) s, where s = 2 (VB - VA) C_unit / C_REF, so the half
range is 15.5 s on each side and no code leaves the offset untouched. During the search the half
step moves from VA to VB and lifts REF by s/2, which centres the residual within +-s/2 (finding 3
of the review). Bits 3 and 4 swing eight times as far on an eighth of the units, so REF carries 11
units and not 32. The pair's C2 is shorted out of the replica, and with REF's own routing the two
inputs then differ by under 2 fF in the prediction and 3.6 fF in the extraction (ff_hot, an .ac of
the extracted cells with the clock and reset low).

Only the trim bits and the half step are driven from the logic. VB and VC are two more ladder lines
across the bank, like V5. A disabled trim element stays on VA and moves no charge.

## Sizing

`jester-column build` sizes the comparator after the capacitor pair, from `[comparator]` in
`spec/column_sar.inputs.toml`, the pair's predicted loads, the kit's MIM model, the gm/ID tables of
both devices (`jester_column/gmid.py`, ngspice sweeps per corner) and the kit's mismatch
coefficients (Avt 8.2 mV um for the nfet, 12 mV um for the pfet; the kit models no current-factor
mismatch for these devices). Every size and its binding constraint go to `design/sizing.json`, and
the predictions per corner to `design/predictions.json`.

- The trim swing is tried from 1 tap up to the ladder's end, with no, one or two bits on VC. For
  each, the unit side is the largest on a 0.01 um grid whose step stays within 0.6 LSB at the input
  at every corner, and the least input width is found. The choice that needs the narrowest pair is
  kept: 4 taps (VB on tap 8, VC on tap 36), units of 1.33 um and two coarse bits.
- The input pair is the least width for which the predicted mean plus 3 sigma of the untrimmed
  offset stays within 0.55 of the half range at every corner.
- The input's capacitance between decisions, with the tail off and the pair's source floating, is
  not in any table, so an .ac of the comparator's transistors in that state gives it at two pair
  widths per corner (cached under `build/cache/comparator`). It is 20 to 22 fF at the sized pair.
- REF's and TOP's own wiring comes from the drawn cell with the replica placed in it, by the
  project's routing estimate in its silicon view (`parasitics.py`, met2 to met5). The drawing
  follows the sizes, so the two are found in turn until the wiring holds still. REF carries 17 fF
  of its own, the shorted C2's bottom plate included; TOP's stub is all met1 and mirrors REF's.
- The input pair comes out at 10.52 / 2 um.

The offset sigma is the pair's by Pelgrom plus the latch's referred to the input, all referred to
C1's bottom plate through C1 / C_TOP. A closed form for the latch, the pair's integration gain
gm/ID x Vth_n dividing the latch's mismatch, read 2.5 to 5 times the latch's share in a schematic
Monte Carlo with the pair's own mismatch taken out. The sizing therefore measures each latch
device's referral in ngspice: a source in series with the device's gate shifts its threshold by
10 mV, and a binary search finds the trip point's shift against the same shift on the pair's own
device, at two pair widths a corner (cached). The latch nfets come in at 0.04 and the pfets at
0.03 to 0.05 of the pair, so the pair's own mismatch is nearly all of the sigma.

The mean is the kick-back and reset charge landing on unequal plates. The sizing takes the
kick-back as the pair's saturated channel, cgg x W x (VCM - Vth), 34 to 36 fF at the sized pair.
Two schematic runs at ff_hot, one with 15 fF more on REF, give the charge that lands before the
decision as about 23 fC, so the sizing's charge is about 1.5 times high (`tests/test_offset_bench.py`
bounds the ratio within a factor of 2). Every fF between the plates moves the offset by about 0.04
LSB.

## Timing

VCM is 1.5 V. With VCM at 1.25 V and a weak tail (0.84 / 8 um) the extracted comparator at ss_hot had
not decided 48 ns after its clock, since the pair's overdrive was under 0.1 V, and the offset searches
read the late decisions as low. At 1.5 V with the 0.84 / 2 um tail it decides within 13 ns.

## Offset bench

The `offset` bench drives the extracted comparator through the extracted capacitor pair. TOP and REF
are reset and float, and nothing holds them from a source. One ngspice process runs a sample at a
corner:

1. the untrimmed offset, by a binary search of a step on C1's bottom plate from mid scale, 10
   halvings of +-16 LSB (an offset past that fails the run);
2. the trim range, from REF's move when every element leaves VA, with the clock held low, and the
   attenuation from C1 to TOP in the same run;
3. the trim search with the half step, five bits of 16 decisions each, TOP and REF reset once a bit
   and then floating through the clocks, a bit kept when most decisions say the shift is still
   below the offset (a tie clears it). Nine decisions settle a majority of 16, so a bit takes nine
   and runs all 16 only when the nine split;
4. the residual, by a binary search of the input with the found code, 7 halvings of +-1 LSB.

The comparator has no noise source yet, so the 16 decisions of a bit agree; the run says so. The
post-processor prints residual_lsb, range_fraction (untrimmed offset over the half range) and
over_predicted_sigma (untrimmed offset over the predicted sigma at the corner). The deck is written
by the build from the sizing, since VB and VC follow the sized swing.

The bench runs with reltol 1e-4. At the default 1e-3 the tolerance is about 0.5 LSB at VCM, and the
votes of a bit came out wrong by two codes in a probe.

## Results

The sign-off in the clean-clone CI runs of commits 3eead95 and 3b4bb34 (`bash .ci/run`, 40 samples
at six corners, extracted cells) gives the figures below, the same in both. Means and sigmas are of the untrimmed offset at the
input, in LSB; the predictions are from `design/predictions.json`.

| corner | mean, measured (predicted) | sigma, measured (predicted) | sigma over predicted | half range, measured (predicted) | mean + 3 sigma over half range | largest residual | decision time + / - | slack |
|---|---|---|---|---|---|---|---|---|
| tt_cold | 0.44 (0.14) | 1.38 (1.33) | 1.034 | 8.75 (8.48) | 0.522 | 0.289 | 7.8 / 7.9 ns | 40.6 ns |
| tt_hot | 0.46 (0.17) | 1.46 (1.35) | 1.080 | 8.76 (8.48) | 0.553 | 0.320 | 11.2 / 11.3 ns | 37.2 ns |
| ss_cold | 0.46 (0.18) | 1.35 (1.31) | 1.024 | 9.46 (9.26) | 0.476 | 0.320 | 9.0 / 9.2 ns | 39.3 ns |
| ss_hot | 0.48 (0.23) | 1.42 (1.33) | 1.066 | 9.48 (9.26) | 0.500 | 0.320 | 12.6 / 12.8 ns | 35.7 ns |
| ff_cold | 0.43 (0.09) | 1.41 (1.35) | 1.047 | 8.06 (7.71) | 0.579 | 0.305 | 6.9 / 7.0 ns | 41.5 ns |
| ff_hot | 0.44 (0.11) | 1.51 (1.38) | 1.097 | 8.06 (7.71) | 0.617 | 0.336 | 10.0 / 10.1 ns | 38.4 ns |

- offset_residual: at most 0.336 LSB against 0.5. offset_in_range: at most 0.617 against 0.667,
  at ff_hot. predicted_offset_spread: 1.024 to 1.097 against 0.75 to 1.25. decision_slack: at least
  35.7 ns against 0. The slack allows 1 ns for the SAR register's setup.
- The seeds 1 to 40 draw the extracted pair's threshold difference (four fingers a side) with a
  sigma of 2.45 mV, against 2.48 mV over 296 seeds and 2.53 mV by Pelgrom, and a mean of +0.62 mV
  (op runs printing each finger's delvto). That mean is about 0.33 LSB at the input, and the same
  seeds serve every corner, so the means of the 40 samples sit about 0.3 LSB above the predicted
  mean at every corner. Without mismatch the extracted comparator's offset is 0.14, 0.17 and 0.11
  LSB at tt_cold, ss_hot and ff_hot, against 0.14, 0.23 and 0.11 predicted (the CI run's decks and
  cells with MC_MM_SWITCH=0, the untrimmed search alone). The charge the sizing takes is about 1.5
  times high and the plate difference it sees about half the extracted one, and the two cancel to
  within 0.06 LSB at these corners. With the seeds' mean, offset_in_range reads 0.617 at ff_hot
  where the sizing aimed at 0.55.
- Both planted faults fail their rows: halved_input_pair puts offset_in_range at 0.763 (ff_hot,
  6 of 12 corner statistics past the limit), and doubled_trim_step puts residuals up to 0.758 LSB
  (40 of 240 past 0.5).

A run costs 2.7 to 3.7 s of CPU for `offset` (one sample, extracted cells) and 2.1 to 3.5 s for
`comparator` (one corner), measured with /usr/bin/time on copies of the CI run's folders, three and
two repeats at tt_cold, ss_hot and ff_hot. The sign-off runs `offset` 240 times and 240 more for
each of the two faults, about 40 CPU minutes, and `comparator` six times. A build with an empty
cache takes 150 s more CPU than before the comparator (the gm/ID sweeps, the input and gain runs
of six corners; 199 s against 47 s in all, the second run reads the cache).
