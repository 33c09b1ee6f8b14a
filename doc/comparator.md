# comparator: StrongARM latch with a Vref-derived offset trim

The comparator is a StrongARM latch on thick-oxide devices. Its inputs are the top plate TOP and a
reference input REF. Both are reset to VCM by a matched pair of nfet switches and then float, as in
a conversion. The input pair's gates follow TOP and REF through two switches that open when the
clock rises, before the tail turns on, so the pair's kick-back lands on the two gate nodes and not
on TOP and REF. The offset trim moves REF by a voltage taken from the ladder, so its range in volts
does not depend on the input pair's gm. REF carries a replica of the capacitor pair, so the reset's
charge and kT/C land on two nearly equal capacitances. The outputs OUTP and OUTN drive one inverter
each on VDDL, so the decision reaches the 1.8 V logic as D and DB.

## Circuit

| part | devices | note |
|---|---|---|
| clock | two inverters on VDD, CLK to CLKB and CLKB to CLKD | least size |
| isolation | one nfet from TOP to GT and one from REF to GR, gate on CLKB | least size |
| gate capacitors | a copy of the input device on GT and one on GR, drain and source on VSS | as the pair |
| tail | one nfet, gate on CLKD, drawn as two mirrored fingers | 0.84 / 2 um |
| input pair | two nfets, gates on GT and GR | W from the sizing, L = 2 um |
| latch | cross-coupled nfets on P and Q, cross-coupled pfets to VDD | |
| precharge | four pfets that pull OUTP, OUTN, P and Q to VDD while CLKD is low | least size |
| output | an inverter on VDDL from OUTN to D and one from OUTP to DB | thick oxide, since the gates see 3.3 V |
| reset | one nfet from TOP and one from REF to VCM, gate on RST | matched, so their charge is common |
| trim | 11 MIM units on REF, each element switched between VA and VB or VC by two nfets | see below |
| replica | an instance of `cap_pair` on REF, C1 and the trim chains on VA, C2 shorted to REF, shield on VSS | |

D rises when TOP - REF exceeds the comparator's offset. D and DB are both low while CLK is low.

## Input isolation

TOP's plates reach their taps through Sm and the tap trees, several kilohms a gate, and carry only
tens of fF of their own, so over the few nanoseconds of a decision TOP looks into tens of fF. REF's
replica has its C1 on VA, a ladder line, and looks into the whole replica. A kick-back common to
both inputs would therefore move TOP several times as far as REF, and by an amount that follows the
tap. We keep it off both instead.

While CLK is low the isolation switches are closed and the gate nodes GT and GR follow TOP and REF
(the switch's resistance and the node's capacitance settle within a nanosecond). When CLK rises,
CLKB falls and opens the switches, and one inverter delay later CLKD turns the tail on and releases
the precharge. The decision is then taken on TOP - REF as it stood when the switches opened, and the
pair's kick-back, its whole channel once the tail has pulled the sources down, lands on GT and GR.
The two nodes are drawn as mirror images, so it is common to both. When CLK falls the switches close
before the tail turns off, and the charge on GT and TOP together is the same as before the decision,
so no charge is left on TOP from one decision to the next.

Each gate node carries a copy of the input device with drain and source on VSS. It is in strong
inversion at VCM, so it adds its whole gate to the node and holds the kick-back's fall of the gate
to a few hundred mV. Without it the gate follows the falling source and the pair hardly conducts.
The copy also loads TOP and REF while CLK is low, 116 to 120 fF with the pair's gate, so the
attenuation from C1 to TOP is 0.67 to 0.71 and the sizing widens the pair to hold the offset's
share of the trim range. The tap settling bench leaves this load out (pending row
plan:tool:sizing); 95 fF more on its TOP at ss_hot moved its worst tap error from 0.006 to 0.038 LSB
and its tail from 18.7 to 21.5 ns (`signoff sim` of the settling deck with a capacitor added).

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

The cell is 22.97 um wide and 165.64 um tall; the replica takes 99 um of it.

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
inputs then differ by 2.1 fF (ff_hot) to 7.3 fF (ss_hot) in the prediction, REF the heavier. The
extracted difference has not been measured since the input isolation was drawn.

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
  kept, among those that hold C_REF within 2 % of C_TOP at every corner (`ref_match`): 4 taps (VB on
  tap 8, VC on tap 36), units of 1.33 um and two coarse bits. Without that bound the narrowest pair
  came with 31 units of 2.64 um on REF, 460 fF heavier than TOP.
- The input pair is the least width for which the predicted mean plus 3 sigma of the untrimmed
  offset stays within 0.55 of the half range at every corner.
- The input's capacitance between decisions, through the closed isolation switch to the gate
  capacitor and the pair's gate with the tail off and the source floating, is not in any table, so
  an .ac of the comparator's transistors in that state gives it at two pair widths per corner
  (cached under `build/cache/comparator`). It is 116 to 120 fF at the sized pair.
- REF's and TOP's own wiring comes from the drawn cell with the replica placed in it, by the
  project's routing estimate in its silicon view (`parasitics.py`, met2 to met5). The drawing
  follows the sizes, so the two are found in turn until the wiring holds still. REF carries 17 fF
  of its own, the shorted C2's bottom plate included; TOP's stub is all met1 and mirrors REF's.
- The input pair comes out at 14.70 / 2 um, and each gate capacitor with it.

The offset sigma is the pair's by Pelgrom plus the latch's referred to the input, all referred to
C1's bottom plate through C1 / C_TOP. A closed form for the latch, the pair's integration gain
gm/ID x Vth_n dividing the latch's mismatch, read 2.5 to 5 times the latch's share in a schematic
Monte Carlo with the pair's own mismatch taken out. The sizing therefore measures each latch
device's referral in ngspice: a source in series with the device's gate shifts its threshold by
10 mV, and a binary search finds the trip point's shift against the same shift on the pair's own
device, at two pair widths a corner (cached). The latch nfets come in at 0.04 to 0.06 and the
pfets at 0.04 to 0.07 of the pair, so the pair's own mismatch is nearly all of the sigma.

The mean is the reset switch's charge landing on unequal plates, half its channel on each input
when RST opens. The sizing keeps C_REF within 2 % of C_TOP at every corner (`ref_match`), so the
mean stays under 0.01 LSB. The sizing also reports the kick-back, the pair's saturated channel,
cgg x W x (VCM - Vth), 38 to 50 fC at the sized pair, which lands on the gate nodes and not in the
mean. Two schematic runs at ff_hot, one with 15 fF more on REF, bound the charge that reaches REF
before the decision to a tenth of it (`tests/test_offset_bench.py`).

## Timing

VCM is 1.5 V. With VCM at 1.25 V and a weak tail (0.84 / 8 um) the extracted comparator at ss_hot had
not decided 48 ns after its clock, since the pair's overdrive was under 0.1 V, and the offset searches
read the late decisions as low. VCM is therefore 1.5 V with a 0.84 / 2 um tail. The clock inverters
add about a nanosecond before the tail turns on, and the kick-back's fall of the gates slows the
integration a little; the decision times are in the results.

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

## Tree offset bench

The `tree_offset` bench runs the same searches with the pair's bottom plates where a conversion and
the calibration put them. C1's plate reaches its tap through Sm and the extracted V_M tree, with the
input step in series between Sm's output and the plate, and C2's reaches V_L through its tree. The
sampling switch is open with its trim selectors on V5, the ladder taps are ideal sources, and the
comparator's VA, VB and VC are taps 4, 8 and 36. With the trees on the calibration's code (V_M on tap
64, V_L on V5) one ngspice process finds the untrimmed offset in a window of +-64 LSB, the trim range
and the trim search, then puts V_M on taps 8, 64 and 120 and finds the residual at each. The post
prints residual_lsb, the largest of the three, which row x_tree_residual holds to 0.5 LSB, with the
tap it was found on, the residuals' spread, the untrimmed offset and its share of the half range.
The bench has no mismatch and no other column on the ladder.

## Results

The sign-off (`signoff run signoff/column_sar.toml`, 40 samples at six corners, extracted cells) of
the tree committed with the input isolation gives the figures below; the seeds are fixed, and the
clean-clone CI run of that commit repeats them. Means and sigmas are of the untrimmed offset at the
input, in LSB; the predictions are from `design/predictions.json`.

| corner | mean, measured (predicted) | sigma, measured (predicted) | sigma over predicted | half range, measured (predicted) | mean + 3 sigma over half range | largest residual | decision time + / - | slack |
|---|---|---|---|---|---|---|---|---|
| tt_cold | 0.24 (0.00) | 1.24 (1.32) | 0.945 | 8.77 (8.49) | 0.453 | 0.367 | 12.7 / 13.3 ns | 35.2 ns |
| tt_hot | 0.25 (0.00) | 1.31 (1.36) | 0.967 | 8.78 (8.49) | 0.477 | 0.383 | 16.5 / 17.1 ns | 31.4 ns |
| ss_cold | 0.24 (0.00) | 1.20 (1.28) | 0.938 | 9.49 (9.27) | 0.404 | 0.398 | 14.9 / 15.5 ns | 33.0 ns |
| ss_hot | 0.24 (0.00) | 1.26 (1.31) | 0.959 | 9.50 (9.27) | 0.423 | 0.367 | 18.8 / 19.5 ns | 29.0 ns |
| ff_cold | 0.24 (0.00) | 1.30 (1.36) | 0.952 | 8.07 (7.71) | 0.513 | 0.367 | 11.0 / 11.5 ns | 37.0 ns |
| ff_hot | 0.24 (0.00) | 1.38 (1.41) | 0.980 | 8.07 (7.71) | 0.545 | 0.477 | 14.6 / 15.2 ns | 33.3 ns |

The `tree_offset` bench, without mismatch, from the same run:

| corner | untrimmed offset (LSB) | trim code | residual, V_M on tap 8 / 64 / 120 (LSB) |
|---|---|---|---|
| tt_cold | +0.42 | 16 | +0.133 / +0.133 / +0.133 |
| tt_hot | +0.45 | 16 | +0.164 / +0.164 / +0.164 |
| ss_cold | +0.39 | 16 | +0.070 / +0.070 / +0.070 |
| ss_hot | +0.42 | 16 | +0.102 / +0.102 / +0.102 |
| ff_cold | +0.45 | 16 | +0.180 / +0.180 / +0.180 |
| ff_hot | +0.48 | 16 | +0.211 / +0.211 / +0.211 |

- offset_residual: at most 0.477 LSB against 0.5, at ff_hot. offset_in_range: at most 0.545
  against 0.667, at ff_hot. predicted_offset_spread: 0.938 to 0.980 against 0.75 to 1.25.
  decision_slack: at least 29.0 ns against 0, at ss_hot. x_tree_residual: at most 0.211 LSB against
  0.5, and the residual is the same on the three taps to the search's 0.016 LSB.
- The extracted gate nodes differ by 0.4 fF (GT 10.6 fF and GR 11.0 fF of wiring), which with some
  40 fC of kick-back on about 130 fF gives about +0.5 LSB at the input. The bench's +0.39 to +0.48
  LSB without mismatch is of that size, and the prediction, which takes the two nodes as equal,
  reads 0.00.
- The residual search takes the first decision after a reset, and the trim search's votes are
  mostly later decisions. In the schematic at tt_hot without mismatch, TOP - REF before the first
  decision differs from that before the later ones by 0.17 mV, the same before and after the
  isolation, since the pair's common source starts from its rest level only before the first. With
  mismatch, 31 of the 240 residuals lie past half a step (0.25 to 0.30 LSB), up to 0.477 LSB.
- The seeds 1 to 40 draw the extracted pair's threshold difference with a mean of about +0.6 mV,
  and the same seeds serve every corner, so the means of the 40 samples differ from the predicted
  mean by the same amount at every corner.
- The planted faults, each on a patched copy of the tree: doubled_trim_step puts residuals up to
  0.711 LSB (26 of 240 past 0.5, sign-off fault run); halved_input_pair puts offset_in_range at
  0.840 at ff_hot (`signoff sim` of offset at ff_hot and tt_cold, 40 samples); no_input_isolation,
  a strip of li across each isolation switch, puts the tree bench's untrimmed offset at +36.3 LSB
  at tt_hot with trim code 31 and every residual at the search's edge (`signoff sim`). The gate
  capacitors have their own size, so halved_input_pair halves the pair alone.

A run of `offset` (one sample at tt_cold, extracted cells) costs 3.8 s of CPU, against 2.5 s for
the same deck with the comparator extracted before the isolation (/usr/bin/time, user time, one
thread, the two in turn on a copy of the sign-off's run folder). The sign-off runs `offset` 240
times and 240 more for each of its two faults, about 46 CPU minutes in all. A run of `tree_offset`
costs 128 s of CPU at tt_cold and 153 s at ss_hot (one thread), about 14 CPU minutes for the six
corners and as much again for no_input_isolation.
