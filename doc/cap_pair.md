# cap_pair: the C1/C2 capacitor pair

The pair holds C1 = 8 C0, which samples the column line and then follows V_M, and C2, which follows
V_L. C2 is a fixed MIM rectangle a little smaller than C0 plus a 3-bit binary trim bank. A trim unit
whose bit is off stays at V5, so it adds no charge. The calibration searches the trim code for
8 C2 = C1.

## Sizing

`jester-column build` sizes the pair from `spec/column_sar.inputs.toml` and the MIM data of the
kit's model files (`design/sizing.json`). The unit side is set by the trim step. The smallest own
trim element is a series pair of 1 x 1 um units, and the unit is chosen so that this step lies
between 2 and 3 % of C0 at nominal, high and low capacitance. The other constraints are checked
and met.

| size | value | bound by |
|---|---|---|
| unit (C0) | 5.03 x 5.03 um, 53.7 fF | trim step of a series pair of 1 x 1 um units, 2.15 to 2.79 % over the cap corners |
| C1 | 8 units | the converter's weight |
| C2,fixed | 5.03 x 4.85 um, 51.8 fF | 3.4 % below C0, so a whole step is spare below and the reach stays under 4 % |
| trim bank | bit 0: series pair of 1 x 1 um; bit 1: one unit; bit 2: two units | smallest own MIM rectangle |

| constraint | figure | limit |
|---|---|---|
| sampling slew (1 pF + C1) x 2.5 V / 5 uA, cap high | 0.748 us | 0.8 us |
| kT/C on the whole top plate, cap low, 85 C | 0.109 mV rms | 0.2 mV rms |
| sigma of 8 C2 / C1 before trim, nominal | 0.096 % | 0.1 % |

Matching is the next constraint to bind. A unit about 3 % smaller would break it.

## Layout

The array is three columns of eleven units. The centre column holds a dummy, four C1 units, C2,
four C1 units and a dummy, so C1's centroid lies on C2. The outer columns are dummies, and every
dummy has both plates on VSS. The top plates are joined on met4 and shielded by a met5 plate on
VSS. The bottom plates of C1 and C2 leave on met2 buses at the top edge. Below the array, the trim
units sit in two rows that mirror about the centre line (T2 T1 T2, then the two halves of T0,
whose bottom plates share one met3 plate as the middle node).

| port | metal | net |
|---|---|---|
| TOP | met4 | top plate, to the comparator |
| C1 | met2 | bottom plate of C1 (sampling switch and V_M tree) |
| C2 | met2 | bottom plate of C2,fixed (V_L tree) |
| T0, T1, T2 | met4, met2, met2 | trim bits, V_L when on and V5 when off |
| VSS | met5 | shield and dummies |

The cell is 20.8 x 88.1 um. It is clean in drc, lvs and pex, and `make check-layout` finds its
dummy ring whole (`signoff run signoff/column_sar.toml` and `make check-layout`, 2026-12-24).

## Extracted weights

The `weights` bench holds TOP at 0 V and reads the current into it with 1 V of AC on C1, or on C2
and the bits that a trim code turns on. Figures from `signoff sim signoff/column_sar.toml weights
--corner CORNER` on the extracted pair, 2026-12-24 (the MIM model has no temperature term, so each
hot corner equals its cold one):

| corner | C1 (fF) | C2 at code 0 (fF) | C2 at code 7 (fF) | reach below (%) | nominal code | smallest step (%) | largest step (%) |
|---|---|---|---|---|---|---|---|
| tt | 448.5 | 54.27 | 64.24 | 3.19 | 1.31 | 2.22 | 3.14 |
| ss | 515.6 | 62.41 | 75.21 | 3.17 | 1.18 | 2.55 | 3.38 |
| ff | 387.4 | 46.87 | 54.52 | 3.21 | 1.44 | 1.91 | 2.93 |

The project rows x_trim_reach_below (at most 4 %), x_trim_spare_below and x_trim_spare_above (at
least one step) are met at all six corners.

The extracted code steps are less even than the sizing predicts. Magic adds about 0.12 fF per um
of plate edge between each bottom plate and the top plate, which raises the whole units (bits 1 and
2) by about 14 %. The series pair of bit 0 loses about 1.2 fF to its middle node, so bit 0 comes out
at 1.25 fF where the sizing expects 1.32 fF. The step from code 1 to code 2 (bit 1 less bit 0) is
therefore 3.1 to 3.4 %, and bit 0 at ff is 1.9 %. Both lie outside the sizing's band of 2 to 3 %.
The trim is still monotonic, and half the largest step leaves a ratio error of 1.7 %, about
0.12 LSB at a carry. Building every bit from series pairs would even the steps, and the sizing
would need the extracted edge term to hold the band after extraction.
