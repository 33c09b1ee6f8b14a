# cap_pair: the C1/C2 capacitor pair

The pair holds C1 = 8 C0, which samples the column line and then follows V_M, and C2, which follows
V_L. C2 is a fixed MIM rectangle a little smaller than C0 plus a 3-bit binary trim bank. A trim unit
whose bit is off stays at V5, so it adds no charge. The calibration searches the trim code for
8 C2 = C1.

## Sizing

`jester-column build` sizes the pair from `spec/column_sar.inputs.toml` and the MIM data of the
kit's model files (`design/sizing.json`). The unit side is set by the trim step. Every trim element
is a series pair of own 1 x 1 um units, and the unit is chosen so that one pair's step is centred
in 2 to 3 % of C0 at nominal, high and low capacitance. The sizing works with the drawn pair: each
unit gains an edge coupling of 0.122 fF per um of plate perimeter to the top plate, and the
middle node of a pair carries 0.74 fF of its own. Both figures are fitted to the extracted pair
(`python3 -m jester_column.benches.weights --fit LOG` on the run log of `signoff sim ... weights
--corner tt_cold`: C1 gives the edge term, the step of bit 0 the middle node); a refit after the last layout change gave 0.120 fF per um and 0.72 fF,
within 3 % of the values in use. The other constraints are checked and met.

| size | value | bound by |
|---|---|---|
| unit (C0) | 5.07 x 5.07 um, 54.5 fF by the kit's model, 57.0 fF drawn | trim step of one series pair, 2.18 to 2.75 % over the cap corners |
| C1 | 8 units | the converter's weight |
| C2,fixed | 5.07 x 4.89 um, 55.0 fF drawn | 3.4 % below C0, so a whole step is spare below and the reach stays under 4 % |
| trim bank | bit k: 2^k series pairs of 1 x 1 um units (1, 2 and 4 pairs) | smallest own MIM rectangle; equal elements give even steps |

| constraint | figure | limit |
|---|---|---|
| sampling slew (1 pF + C1) x 2.5 V / 5 uA, at the largest C0 (cap high) | 0.762 us | 0.8 us |
| kT/C on the whole top plate, at the smallest C0 (cap low), 85 C | 0.106 mV rms | 0.2 mV rms |
| sigma of 8 C2 / C1 before trim, nominal | 0.0955 % | 0.1 % |

Matching is the next constraint to bind, with 4.5 % margin; the slew keeps 4.8 %.

## Layout

The array is three columns of eleven units. The centre column holds a dummy, four C1 units, C2,
four C1 units and a dummy, so C1's centroid lies on C2. The outer columns are dummies, and every
dummy has both plates on VSS. The top plates are joined on met4 and shielded by a met5 plate on
VSS. The bottom plates of C1 and C2 leave on met2 buses at the top edge.

Below the array, the seven trim pairs stand in one row, ordered T2 T1 T2 T0 T2 T1 T2, so that each
bit mirrors about the centre line. In each pair the upper unit's top plate is on the met4 TOP bar,
the lower unit's top plate is on the bit's met4 stub, and the two units share one met3 bottom plate,
which is the pair's middle node. The stubs of one bit are joined by a met3 bar through via3.

| port | metal | net |
|---|---|---|
| TOP | met4 | top plate, to the comparator |
| C1 | met2 | bottom plate of C1 (sampling switch and V_M tree) |
| C2 | met2 | bottom plate of C2,fixed (V_L tree) |
| T0, T1, T2 | met4, at the bottom edge | trim bits, V_L when on and V5 when off |
| VSS | met5 | shield and dummies |

The cell is 20.9 x 88.0 um (1839.5 um2). It is clean in drc, lvs and pex, and `make check-layout`
finds its dummy ring whole (`signoff run signoff/column_sar.toml` and `make check-layout`,
2026-12-24).

## Extracted weights

The `weights` bench holds TOP at 0 V and reads the current into it with 1 V of AC on C1, or on C2
and the bits that a trim code turns on. Figures from `signoff sim signoff/column_sar.toml weights
--corner CORNER` on the extracted pair, 2026-12-24 (the MIM model has no temperature term, so each
hot corner equals its cold one; `signoff run` gives the same rows at all six corners):

| corner | C1 (fF) | C2 at code 0 (fF) | C2 at code 7 (fF) | reach below (%) | nominal code | smallest step (%) | largest step (%) |
|---|---|---|---|---|---|---|---|
| tt | 455.4 | 55.13 | 64.98 | 3.17 | 1.29 | 2.42 | 2.61 |
| ss | 523.4 | 63.37 | 76.05 | 3.14 | 1.14 | 2.72 | 2.89 |
| ff | 393.5 | 47.62 | 55.15 | 3.18 | 1.47 | 2.13 | 2.35 |

The project rows x_trim_reach_below (at most 4 %), x_trim_spare_below and x_trim_spare_above (at
least one step) are met at all six corners: reach 3.14 to 3.18 %, 1.14 steps spare below (ss) and
5.53 steps spare above (ff). Every extracted step lies inside the sizing's band of 2 to 3 %.

The sizing predicts a reach of 3.33 to 3.42 % and a step of 2.18 to 2.75 %; the extracted reach
is about 0.2 points lower, which leaves more room below 4 %. The cause of the difference has not
been traced. The bench `tests/test_weights_bench.py` compares the weights of
the schematic netlist, simulated with ngspice, with the hand calculation C1 = 8 C0 and
code 7 less code 0 = 7 pairs of half a 1 x 1 um unit.
