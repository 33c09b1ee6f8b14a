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
| tail | one nfet, gate on CLK | 0.42 / 4 um, weak, so the pair works near moderate inversion |
| input pair | two nfets, gates on TOP and REF | W from the sizing, L = 2 um |
| latch | cross-coupled nfets on P and Q, cross-coupled pfets to VDD | |
| precharge | four pfets that pull OUTP, OUTN, P and Q to VDD while CLK is low | least size |
| output | an inverter on VDDL from OUTN to D and one from OUTP to DB | thick oxide, since the gates see 3.3 V |
| reset | one nfet from TOP and one from REF to VCM, gate on RST | matched, so their charge is common |
| trim | 18 MIM units on REF, each element switched between VA and VB or VC by two nfets | see below |
| replica | an instance of `cap_pair` on REF, C1 and the trim chains on VA, C2 shorted to REF, shield on VSS | |

D rises when TOP - REF exceeds the comparator's offset. D and DB are both low while CLK is low.

## Trim

Each trim element has its MIM units' top plates on REF and their bottom plates on a node that two
nfets switch between VA and a second level. VA is the V5 line (ladder tap 4). The levels are ladder
taps, so a trim step is a ratio of Vref.

| element | units | swings between | weight in steps |
|---|---|---|---|
| bit 0 to bit 3 | 1, 2, 4, 8 | VA and VB | 1, 2, 4, 8 |
| bit 4 | 2 | VA and VC, VC - VA = 8 (VB - VA) | 16 |
| half step | 1 | VA and VB | 1/2 |

The logic drives each element's control as the trim bit XOR the trim phase. While TOP and REF are
reset the element sits on the side its bit names, and once they float it moves to the other side.
Code c therefore moves REF by -(c - 15.5) s, where s = 2 (VB - VA) C_unit / C_REF, so the half
range is 15.5 s on each side and no code leaves the offset untouched. During the search the half
step moves from VA to VB and lifts REF by s/2, which centres the residual within +-s/2 (finding 3
of the review). Bit 4 swings eight times as far on two units instead of sixteen, so REF carries 18
units and not 32. With the pair's C2 shorted out of the replica, REF then matches TOP within a
few fF at every corner.

Only the trim bits and the half step are driven from the logic. VB and VC are two more ladder lines
across the bank, like V5. A disabled trim element stays on VA and moves no charge.

## Sizing

`jester-column build` sizes the comparator after the capacitor pair, from `[comparator]` in
`spec/column_sar.inputs.toml`, the pair's predicted loads, the kit's MIM model, the gm/ID tables of
both devices (`jester_column/gmid.py`, ngspice sweeps per corner) and the kit's mismatch
coefficients (Avt 8.2 mV um for the nfet, 12 mV um for the pfet; the kit models no current-factor
mismatch for these devices). Every size and its binding constraint go to `design/sizing.json`, and
the predictions per corner to `design/predictions.json`.

- The trim swing is tried from 1 to 15 taps. For each, the unit side is the largest on a 0.01 um
  grid whose step stays within 0.6 LSB at the input at every corner, and the least input width is
  found. The swing that needs the narrowest pair is kept.
- The input pair is the least width for which the predicted mean plus 3 sigma of the untrimmed
  offset stays within 0.55 of the half range at every corner.
- The input's capacitance between decisions, with the tail off and the pair's source floating, is
  not in any table, so an .ac of the comparator's transistors in that state gives it at two pair
  widths per corner (cached under `build/cache/comparator`).

The offset sigma is the pair's by Pelgrom plus the latch's referred to the input. The latch nfets
act once P and Q have fallen by their threshold, so their mismatch is divided by the pair's
integration gain, gm/ID x Vth_n at the tail's current. The latch pfets come in behind a second such
gain of the latch nfets. Everything is referred to C1's bottom plate through C1 / C_TOP.

The mean is the kick-back and reset charge landing on unequal plates. The kick-back is the pair's
whole channel, which the gates take once P and Q have fallen and the tail has pulled the sources
down; it is about 20 fC. A schematic run with 36 fF added to REF moved the offset by 0.97 LSB, which
matches that charge.

## Offset bench

The `offset` bench drives the extracted comparator through the extracted capacitor pair. TOP and REF
are reset and float, and nothing holds them from a source. One ngspice process runs a sample at a
corner:

1. the untrimmed offset, by a binary search of a step on C1's bottom plate, 11 halvings of +-32 LSB;
2. the trim range, from REF's move when every element leaves VA, with the clock held low, and the
   attenuation from C1 to TOP in the same run;
3. the trim search with the half step, five bits of 16 decisions each, TOP and REF reset once a bit
   and then floating through the 16 clocks, a bit kept when most decisions say the shift is still
   below the offset (a tie clears it);
4. the residual, by a binary search of the input with the found code, 8 halvings of +-2 LSB.

The comparator has no noise source yet, so the 16 decisions of a bit agree; the run says so. The
post-processor prints residual_lsb, range_fraction (untrimmed offset over the half range) and
over_predicted_sigma (untrimmed offset over the predicted sigma at the corner). The deck is written
by the build from the sizing, since VB and VC follow the sized swing.

The bench runs with reltol 1e-4. At the default 1e-3 the tolerance is about 0.5 LSB at VCM, and the
votes of a bit came out wrong by two codes in a probe.
