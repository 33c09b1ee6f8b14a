# cap_pair: the C1/C2 capacitor pair

The pair holds C1 = 8 C0, which samples the column line and then follows V_M, and C2, which follows
V_L. C2 is a fixed MIM rectangle a little smaller than C0 plus a 2-bit binary trim. A trim element
is a chain of four own MIM units of 1.75 um in series, and bit k switches 2^k equal chains. A chain
whose bit is off stays at V5, so it adds no charge. The calibration searches the trim code for
8 C2 = C1.

## Trim reach

A carry's DNL is 7 times the ratio error e = 8 C2 / C1 - 1. The planted fault draws C1 one unit
short, and its mirror one unit long, and the carries must still show it past 0.5 LSB after trim:

- C1 = 7 C0 and C2 trimmed to (1 - r) C0 give e = (1 - 8 r) / 7, so the reach below nominal must stay
  at or below (1 - 0.5) / 8 = 6.25 %.
- C1 = 9 C0 and C2 trimmed to (1 + r) C0 give e = (8 r - 1) / 9, so the reach above nominal must stay
  at or below (1 - 0.5 x 9/7) / 8 = 4.46 %.

The sizing takes 4 % below (the plan's figure, with room) and 4.46 % above, and refuses an input
reach past either bound. The bounds are computed from the dnl_carries limit and the bit counts, not
typed in.

A trim reach this tight needs a step that follows C0 over the cap corners. A series pair of 1 x 1 um
units is mostly edge while C0 is mostly area, so the earlier step ran from 2.13 % of C0 (ff) to
2.89 % (ss). A chain of larger units is mostly area too. Its inner nodes still carry a fixed
parasitic to the shield and substrate, which takes a larger share at the low cap corner, so the step
spreads from 2.02 to 2.63 % over the corners instead of tracking C0 exactly.

## Sizing

`jester-column build` sizes the pair from `spec/column_sar.inputs.toml` and the MIM data of the
kit's model files, and writes every size with its binding constraint to `design/sizing.json`. The
search tries 1 to 4 trim bits, chains of 2, 4 or 6 units and trim unit sides from 1.0 to 2.0 um, and
for each the unit side with the widest range for C2,fixed's deficit below C0. It takes the fewest
bits for which any range is left. Within that range every cap corner keeps its step inside 2 to 3 %
of C0, a whole step spare on each side with 5.5 sigma of the ratio mismatch, and both reaches
inside their bounds. C2,fixed keeps the unit's width, and its length puts the deficit in the middle
of the range.

The search models a chain from the kit's model and its own routing under the met5 shield, and
C2,fixed from the kit's model alone. The pair drawn for its choice then gives the weights as they
will be: every MIM plate from the kit's model, and the routing as silicon has it (MIM plates screen
met3 from the metal above, see below). From that drawing the tool corrects the models per corner
and searches again, until it chooses what it drew. A drawn chain keeps its own corrections, and the
last drawing's stand in for the chains not drawn. Where nothing fits that way, the chains not drawn
are taken from the model alone, and then with its step band widened by 10 %, only to find the next
pair to draw. The present inputs take two drawings, and the tool stops after twelve. On them the
drawn steps come out 3 to 5 % above the model on average and the smallest within 0.6 % of it,
while C2,fixed's deficit falls 0.11 to 0.15 points (`jester-column build`, 2026-12-25). Every trim
constraint is checked on the drawn pair twice, in silicon and as Magic's deck extracts it, since the
weights bench sees the latter. Nothing in the sizing is fitted to an extraction.

| size | value | bound by |
|---|---|---|
| unit (C0) | 5.49 x 5.49 um, 63.62 fF by the kit's model at nom | trim range, within the sampling slew |
| C1 | 8 units | the converter's weight |
| C2,fixed | 5.49 x 5.28 um, deficit 3.65 % of C0 at nom | middle of the range 3.49 to 3.81 % |
| trim | 2 bits, bit k as 2^k chains of 4 units of 1.75 x 1.75 um | fewest bits with a range left |

| constraint (worst cap corner) | silicon | deck | limit |
|---|---|---|---|
| smallest step between neighbouring codes (low) | 2.019 % | 2.005 % | at least 2 % |
| largest step between neighbouring codes (high) | 2.633 % | 2.650 % | at most 3 % |
| steps spare below, 5.5 sigma of ratio mismatch (high) | 1.183 | 1.182 | at least 1 |
| steps spare above, 5.5 sigma of ratio mismatch (low) | 1.044 | 1.060 | at least 1 |
| reach below nominal (low) | 3.640 % | 3.640 % | at most 4 % |
| reach above nominal (high) | 4.222 % | 4.232 % | at most 4.46 % |
| sampling slew (1 pF + C1) x 2.5 V / 5 uA (high) | 0.793 us | | at most 0.8 us |
| kT/C on the whole top plate (low, 85 C) | 0.100 mV rms | | at most 0.2 mV rms |
| sigma of 8 C2 / C1 before trim (nom) | 0.088 % | | at most 0.1 % |

The smallest step at the low cap corner binds, with 0.005 points to spare in the deck's view. The
slew leaves 0.8 %, so C0 cannot grow by more than about one grid step.

## Layout

The array is three columns of eleven units. The centre column holds a dummy, four C1 units, C2,
four C1 units and a dummy, so C1's centroid lies on C2. The outer columns are dummies, and every
dummy has both plates on SHIELD. Each active unit reaches its top plate through one 0.5 um mimcc
under a 0.7 um met4 pad, as small as the via needs, and a 0.6 um met4 trunk joins the pads. A met5
plate on SHIELD covers the cell. Under the centre column, met2 strips on SHIELD fill every gap
between units, so no part of TOP is open from below. A met2 spine joins the strips to the end
dummies' tie strips, and a met2 sheet covers the space between the array and the trim row. The
bottom plates of C1 and C2 leave on met2 buses at the top edge.

Below the array the three chains stand in one row, ordered T1 T0 T1. Two units of a chain share a
met3 bottom plate, and the next two are joined on met4, so the chain alternates between its met3
and met4 nodes. The chains' TOP ends meet on a met4 bar, and their bit ends leave on met4 stubs, the
two stubs of bit 1 joined by a met3 bar.

| port | metal | net |
|---|---|---|
| TOP | met4 | top plate, to the comparator |
| C1 | met2 | bottom plate of C1 (sampling switch and V_M tree) |
| C2 | met2 | bottom plate of C2,fixed (V_L tree) |
| T0, T1 | met4, at the bottom edge | trim bits, V_L when on and V5 when off |
| SHIELD | met5 | shield above and below TOP and the dummies; tied in the slice to the comparator's reference ground |

The cell is 22.17 x 98.79 um (2190.2 um2). It is clean in drc, lvs and pex, and `make
check-layout` finds the dummy ring whole (9 active and 24 ring units) and no TOP area open from
below (`make update-views`, `signoff run signoff/column_sar.toml` and `make check-layout`,
2026-12-25).

### TOP's couplings

Routing capacitance from TOP to every other net of the extracted pair (`signoff run`, netlist
`build/signoff/column_sar/netlists/cap_pair.spice`, 2026-12-25), beside the silicon estimate of
`design/predictions.json`. The MIM units themselves come on top: 8 C0 to C1, C2,fixed to C2 and one
chain unit to each chain.

| net | extracted (fF) | silicon (fF) |
|---|---|---|
| C1 | 8.529 | 0.190 |
| C2 | 1.108 | 0.103 |
| SHIELD | 14.228 | 21.505 |
| substrate | 3.377 | 3.566 |
| inner nodes of the trim chains | 1.070 | 0.144 |
| T0, T1 | none | none |

A 10 mV step on SHIELD at a decision moves TOP by 14 to 22 fF x 10 mV / 570 fF, 0.25 to 0.38 mV or
0.1 to 0.16 LSB, so SHIELD must be the comparator's reference ground and not a supply return.

## Extraction-only term

Magic's deck counts met4 over met3 inside a MIM plate (84 aF/um2) and the fringe of the met4 on it,
where in silicon the capm plate, on TOP, lies between the two. The tool estimates every coupling
twice from the drawn shapes, once as the deck counts it and once with each MIM plate standing in for
the met3 it covers (`jester_column/parasitics.py`), and states the difference apart in
`design/predictions.json` (`extraction_only`). Its largest parts are TOP to C1 (8.34 fF, 1.04 fF a
unit), TOP to C2 (1.00 fF) and TOP to the chains' upper nodes (0.95 fF), and it moves 7.28 fF of
TOP's coupling from SHIELD to these. It raises C1 / 8 by 1.6 % and C2,fixed by 1.6 % alike, so the
deficit and the reach below hardly move, and it adds 2.3 fF to the V_M tap load and 1.6 fF to the
V_L tap load.

## Tap loads

With TOP and the chains' inner nodes floating and every other port at AC ground, each column loads
its V_M tap and its V_L tap as below (`design/predictions.json`, silicon). C1's bottom plate to
SHIELD, substrate and C2 is 26.8 fF of the V_M load. "C1 in series with the rest of the top plate"
alone would be 23 to 28 % low.

| cap corner | V_M tap (fF) | V_L tap (fF) | C1 bottom plate (fF) | C1 in series with the top plate (fF) |
|---|---|---|---|---|
| nom (tt) | 105.84 | 64.78 | 26.82 | 79.02 |
| high (ss) | 115.33 | 73.20 | 26.82 | 88.51 |
| low (ff) | 97.19 | 57.10 | 26.82 | 70.37 |

With the extraction-only term the prediction at nom is 108.15 fF on V_M and 66.35 fF on V_L. An
ngspice AC run of the extracted pair at tt gives 108.14 and 66.35 fF (`tests/test_predict.py`,
2026-12-25), within 0.02 %.

## Extracted weights

The `weights` bench holds TOP at 0 V and reads the current into it with 1 V of AC on C1, or on C2
and the bits that a trim code turns on. Figures from `signoff run signoff/column_sar.toml` on the
extracted pair, 2026-12-25 (the MIM model has no temperature term, so each hot corner equals its
cold one):

| corner | reach below (%) | reach above (%) | nominal code | smallest step (%) | largest step (%) |
|---|---|---|---|---|---|
| tt | 3.597 | 3.489 | 1.524 | 2.246 | 2.420 |
| ss | 3.553 | 4.231 | 1.363 | 2.485 | 2.650 |
| ff | 3.640 | 2.738 | 1.725 | 2.004 | 2.187 |

The project rows x_trim_reach_below (at most 4 %), x_trim_reach_above (at most 4.46 %),
x_trim_spare_below and x_trim_spare_above (at least one step), and x_trim_step_min and
x_trim_step_max (2 to 3 %) are met at all six corners. The sizing's deck view predicts these to
within 0.002 points of reach and step. The steps spare in these rows count from the nominal ratio
without the 5.5 sigma of mismatch, so they read higher than the sizing's.

`tests/test_weights_bench.py` runs the bench on the schematic netlist with ngspice and compares C1,
C2,fixed and each code's chains with the kit's model by hand.
