# ladder: the shared 7-bit reference ladder

The ladder is a string of 128 units of sky130_fd_pr__res_xhigh_po between VSS and VREF, shared by
the eight slices of a bank. The units at both ends are half units, so tap k sits at
(k + 1/2) Vref / 128 and each V_M step is one unit, 8 LSB at Vref = 2.5 V. A unit is four legs of
5.73 x 3.5 um in parallel, and a half unit is two units' legs in parallel (eight legs), so its
resistance is exactly half a unit's, heads included. Every leg is its own instance of the kit's
fixed-width subcircuit sky130_fd_pr__res_xhigh_po_5p73, with r0 on the lower node, r1 on the upper
one and the body terminal on VSS.

Unit mismatch is DNL at the carries, and its running sum along the string is INL. The inl row takes
the worst |INL| of 128 taps and 40 samples, which is the maximum of a Brownian bridge rather than
the mid-scale sigma, so the unit sigma is held at 0.5 % or less.

## Device data

`jester_column/devices.py` reads the resistor from the kit's model files per res corner (tt, hh and
ll sections of the combined library, since no FET corner section carries res high or low):

| term | nom | high | low | file |
|---|---|---|---|---|
| sheet resistance (ohm/sq) | 2000 | 2300 | 1700 | parameters_res_*.spice |
| head scale | 1.0 | 1.125 | 0.875 | parameters_res_*.spice |
| body tc1 (1/K), -1.47e-3 - 5e-7 rs | -2.47e-3 | -2.62e-3 | -2.32e-3 | models_resistors.spice |

One head is 188.2 ohm um / (weff + 1.41 um), with weff = w - 0.056 um and leff = l - 0.0592 um.
Body mismatch is 4.64 % um over sqrt(w l), and both heads of a leg share one draw of 6.3 % um^0.5
over sqrt(w). The substrate voltage coefficient scales the body by
(1.2 + 0.04126 tanh(0.008697 (2 V(sub, r1) + 39.86))) / (1.2 + 0.04126 tanh(0.008697 x 39.86)), about
-0.053 % per volt of r1 above the substrate. The model counts r1 twice and r0 not at all.

Note that ngspice 45 ignores the tc1 and tc2 of a resistor whose value depends on a node voltage, so
in every ngspice run the xhigh_po body does not move with temperature (only the heads do). A leg of
5.73 x 3.0 um reads 1089.7 ohm at 25 C and 1088.3 ohm at -40 C, where the model's coefficients give
1266.5 ohm. The sizing follows the model's coefficients, which is the conservative side for both
the current and the settling.

## Sizing

`jester-column build` sizes the ladder after the cap_pair and writes it to `design/sizing.json`.
For each of the kit's five drawn widths and 1 to 16 legs a unit, the tool finds the shortest leg
(on a 0.01 um grid, at least 1 um) that holds the unit sigma and the current, checks the settling,
and keeps the smallest drawn unit area, counted at the array pitch.

| size | value | bound by |
|---|---|---|
| units | 128 (127 units and two half units) | 2^ladder_bits |
| leg width | 5.73 um (sky130_fd_pr__res_xhigh_po_5p73) | smallest unit area |
| leg length | 3.5 um | unit sigma |
| legs per unit | 4, a half unit 8 | smallest unit area |
| unit area | 203.2 um2 at the array pitch | |

| constraint | figure | limit | margin |
|---|---|---|---|
| unit sigma, body and head mismatch | 0.4994 % | 0.5 % | 0.0006 points |
| ladder current at ff_hot | 83.1 uA | 150 uA | 66.9 uA |
| mid-tap Thevenin resistance at ss_cold x 8 V_M tap loads at the high cap corner | 12.59 ns | 13.12 ns | 0.53 ns |

The settling limit is LADDER_SHARE (0.5) of 200 ns / ln(512 / 0.25). The V_M tap load at the high
cap corner is 115.3 fF a column, from the drawn cap_pair.

| corner | unit (ohm) | largest tap Thevenin (kohm) | current (uA) |
|---|---|---|---|
| tt_cold | 368.0 | 11.78 | 53.1 |
| tt_hot | 273.4 | 8.75 | 71.4 |
| ss_cold | 426.3 | 13.64 | 45.8 |
| ss_hot | 310.9 | 9.95 | 62.8 |
| ff_cold | 310.6 | 9.94 | 62.9 |
| ff_hot | 235.0 | 7.52 | 83.1 |

The plan's first cut (six legs of 5.73 x 2.7 um) has half the Thevenin resistance (7.05 kohm at
ss_cold) but 35 % more unit area, and at ff_hot it would draw 160 uA, past the current limit. The
chosen ladder sits 4 % inside its share of the settling budget, so the tap trees are left with the
other half and little more.

## Monte Carlo

The tool draws every leg's body and head mismatch from the kit's coefficients, 200 seed sets of 40
samples with seed 1, at nom and 25 C, with the substrate coefficient's bow in every sample. INL is
taken against the line through tap 0 and tap 127, in LSB of Vref / 1024.

| figure | value |
|---|---|
| bow alone, mid scale | +0.161 LSB (taps above the line) |
| median worst |INL| of 40 samples | 0.763 LSB |
| largest worst of a set | 1.314 LSB |
| seed sets over the 1 LSB inl limit | 5 of 200 (2.5 %) |
| the same without the bow: median, sets over | 0.673 LSB, 1 of 200 |

Without the bow the median agrees with the Brownian bridge's worst-of-40 (0.694 LSB, from the
Kolmogorov distribution) within 3 %. The bow moves the worst of 40 up by about 0.09 LSB and puts
2.5 % of seed sets past the limit, against about 0.4 % for the bridge alone. The plan's 0.3 % holds
only without the bow.

An ngspice operating point of the netlist at nom and 25 C (kit model, no mismatch) puts tap 40 at
791.36 mV against 791.02 mV ideal, and its bow at +0.1611 LSB at tap 63, equal to the model's within
0.1 % (`tests/test_ladder.py::test_ngspice_taps_and_bow`).

## Layout

The array is 16 legs wide and 33 rows tall, with four unit widths in a row. The string runs as a
serpentine from the bottom left: half unit H0, then units 1 to 127, then half unit H1 in the top
row, with one unit's width of dummies after it. A row's legs alternate their current direction,
and neighbours in a row share the met1 strap of the tap between them. A row that ends on its upper
heads joins the next row across the gap on met1. A row that ends on its lower heads climbs to the
next one on a met2 line over its own last legs (31 such rows). A ring of dummy legs (one column on
each side and one row at the top and bottom) surrounds the array, every dummy with both heads on
VSS, and a p-tap ring on VSS closes it. The xhigh_po body therefore sits on VSS through the tap ring.
All shapes are own rectangles (xpc heads, xres body, viali and met1), drawn as the kit's generator
draws a leg.

| port | metal | net |
|---|---|---|
| VREF | met1, on H1's upper strap in the top row | reference top, from the bank's reference buffer |
| VSS | met1, tap ring | reference ground and substrate |
| T0 ... T127 | met1, each on its tap's strap inside the array | taps to the V_M and V_L trees |

The taps are labelled where they lie inside the array, so the tap trees will reach them from above
on met2 or higher.

The cell is 113.03 x 287.51 um (32497 um2) with 630 legs (524 in the string and 106 dummies). It
is clean in drc (the kit's KLayout deck and Magic's full rules), lvs (630 devices and 130 ports) and
pex (1320 fF of wiring). The command was `signoff run build/ladder/ladder.toml --only drc,lvs,pex`,
on a configuration that lists only this cell, after the Tcl from `jester_column/layout/ladder.py` was
run through Magic as the Makefile's views target does.
