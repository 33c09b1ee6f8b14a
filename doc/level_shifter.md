# level_shifter: 1.8 V to 3.3 V

Every control the logic drives into the analog half passes through one of these shifters: the tree
lines, Ssw, Sm, the top-plate reset, the comparator clock and the trim bits. The shifter gives both
polarities, since every switch of the column is a transmission gate.

An inverter on VDDL makes the input's complement. Two pull-downs, driven by the input and its
complement at vddl's levels, flip a latch of long cross-coupled pfets on VDD, and an inverter on each
latch node drives one output. The cross-coupled pfets are 1 um long, so the pull-downs win against
them with only 1.8 V on their gates. All devices are thick-oxide, including the input inverter,
whose pfet sits in its own n-well on VDDL.

Before vddl is up both pull-downs are off and the latch would come up either way. PU, a line from
the bank that is high while vddl is not yet valid, holds the latch node X low through a small nfet,
so OUT stays low and Ssw, Sm and RST stay open whichever supply comes first. Once vddl is up the
logic's reset state holds them open, and PU falls.

| port | use |
|---|---|
| IN | the logic's output, on vddl |
| OUT | the same polarity at 3.3 V |
| OUTB | the complement at 3.3 V |
| PU | power-up hold from the bank, high while vddl is not valid |
| VDDL, VDD, VSS | 1.8 V, 3.3 V and ground |

## Sizing

The heaviest line is a leaf control of the V_M tree. It drives one gate of each of the 64 pairs of
the leaf level, 206 fF with 50 fF of wiring, the gate capacitance taken from the gm/ID tables with
the gate fully on. The tool tries pull-down and output widths in order of area and keeps the first
pair whose outputs pass half of vdd within 10 ns of the logic's edge on that load at every corner.
The limit is a fifth of the clock's 50 ns low phase, which the comparator's decision and the
logic's setup share. Every device came out at the thick oxide's least width.

| size | value | bound by |
|---|---|---|
| input inverter | nfet 0.42 um, pfet 0.84 um, L 0.5 um | the least, the pfet twice the nfet |
| pull-downs | 0.42 um, L 0.5 um | least area within 10 ns |
| cross-coupled pfets | 0.42 um, L 1 um | input: the least, long |
| output inverters | nfet 0.42 um, pfet 1.05 um, L 0.5 um | least area within 10 ns, pfet 2.5 times the nfet |
| hold | 0.42 um, L 0.5 um | the least |

| corner | delay, sizing (ns) | delay, bench (ns) | charge from vdd a cycle (fC) | current at 250 kS/s (uA) |
|---|---|---|---|---|
| tt_cold | 3.22 | 3.96 | 1453 | 0.364 |
| tt_hot | 3.80 | 4.67 | 1443 | 0.362 |
| ss_cold | 3.77 | 4.69 | 1448 | 0.363 |
| ss_hot | 4.44 | 5.59 | 1439 | 0.360 |
| ff_cold | 2.81 | 3.43 | 1449 | 0.363 |
| ff_hot | 3.30 | 4.00 | 1445 | 0.362 |

The charge is almost all the two loads swung once each way (2 x 206 fF x 3.3 V = 1.36 pC), so a
leaf line costs 0.36 uA at one cycle a conversion and the lines nearer the tree's output far less.
The sizing's delays come from the schematic; the extracted cell is 1.2 to 1.3 times slower.

The cell is 5.2 um wide and 11.4 um tall with every device at its least. The VDDL well reaches the
bottom edge and the VDD well the top edge, so stacked copies alternate in mirror. drc, lvs and pex
pass.

## Bench

`level_shifter` runs the extracted cell at six corners with both outputs on the heaviest line's
load, and with a copy of Ssw on OUT and OUTB that passes current from the converter's top input
level into 10 kohm when it closes. The supplies come up twice. In order A vdd rises with vddl down
and PU high, then vddl, then PU falls. In order B both supplies fall, vddl rises alone with PU low,
and then vdd. The input stays low through both, as the logic's reset holds it, and toggles once
between them for the delays. The probe's source level follows vdd, since every level of the 3.3 V
domain comes from it.

| row | figure | limit | worst (corner) |
|---|---|---|---|
| x_shifter_delay | logic's edge to either output, both edges | at most 10 ns | 5.59 ns (ss_hot) |
| x_shifter_static | current from vdd and vddl at rest, either state | at most 20 nA | 0.66 nA (ff_hot) |
| x_shifter_powerup | largest current through the Ssw copy while the supplies come up | at most 1 uA | 0.018 uA (ff_cold) |

A closed Ssw passes about 190 uA into the probe. The 0.014 to 0.018 uA seen is the pfet's
subthreshold current while vdd is still under a threshold and the output inverter cannot yet hold
OUTB at vdd. The figures are from `signoff sim signoff/column_sar.toml level_shifter` on this
sizing. A run costs about 0.3 s of CPU.
