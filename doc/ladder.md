# ladder: the shared 7-bit reference ladder

The ladder is a string of 128 units of sky130_fd_pr__res_xhigh_po between VSS and VREF, shared by
the eight slices of a bank. The units at both ends are half units, so tap k sits at
(k + 1/2) Vref / 128 and each V_M step is one unit, 8 LSB at Vref = 2.5 V. A unit is ten legs of
5.73 x 1.77 um in parallel, and a half unit is two units' legs in parallel (twenty legs), so its
resistance is exactly half a unit's, heads included. Every leg is its own instance of the kit's
fixed-width subcircuit sky130_fd_pr__res_xhigh_po_5p73, with r0 on the lower node, r1 on the upper
one and the body terminal on VSS.

Unit mismatch is DNL at the carries, and its running sum along the string is INL. The inl row takes
the worst |INL| of 128 taps and 40 samples, which is the maximum of a Brownian bridge rather than
the mid-scale sigma, so the unit sigma is held low (0.43 %, see the Monte Carlo below).

The string is also a distributed RC line. Each leg's poly body and contact heads lie on field oxide,
4.7 pF for the whole string at nom, and a tap's Elmore sum takes half of it wherever the tap sits.
That capacitance, more than the eight columns' C1 loads, sets the ladder's resistance and so its
current.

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
For each of the kit's five drawn widths and 1 to 12 legs a unit, the tool finds the shortest leg
(on a 0.01 um grid, at least 1 um) that holds the unit sigma and the current, checks the settling,
and keeps the smallest drawn unit area, counted at the array pitch.

| size | value | bound by |
|---|---|---|
| units | 128 (127 units and two half units) | 2^ladder_bits |
| leg width | 5.73 um (sky130_fd_pr__res_xhigh_po_5p73) | smallest unit area |
| leg length | 1.77 um | ladder current at ff_hot |
| legs per unit | 10, a half unit 20 | smallest unit area |
| unit area | 400.5 um2 at the array pitch | |

| constraint | figure | limit | margin |
|---|---|---|---|
| unit sigma, body and head mismatch | 0.430 % | 0.43 % | under 0.001 points |
| ladder current at ff_hot | 399.4 uA | 400 uA | 0.6 uA |
| mid-tap Thevenin resistance at ss_cold x (8 V_M tap loads at the high cap corner + half the string's capacitance) | 10.39 ns | 11.15 ns | 0.76 ns |

The settling limit is LADDER_SHARE (0.5) of the sizing's time-constant budget, 0.85 x 200 ns /
ln(512 / 0.25). The V_M tap load at the high cap corner is 115.3 fF a column, from the drawn
cap_pair. The string's capacitance is the kit's poly-to-substrate model (0.106 fF/um2 times
sw_fox_poly_cap on (w - 0.056) x (l + 2.08) um a leg) and the drawn heads' poly past what the model
counts (2.08 um more of each leg's length).

| corner | unit (ohm) | largest tap Thevenin (kohm) | current (uA) | string (pF) | ladder term (ns) |
|---|---|---|---|---|---|
| tt_cold | 75.8 | 2.43 | 257.7 | 4.67 | 7.90 |
| tt_hot | 56.9 | 1.82 | 343.6 | 4.67 | 5.93 |
| ss_cold | 87.7 | 2.81 | 222.7 | 5.56 | 10.39 |
| ss_hot | 64.6 | 2.07 | 302.2 | 5.56 | 7.66 |
| ff_cold | 64.1 | 2.05 | 304.9 | 3.78 | 5.77 |
| ff_hot | 48.9 | 1.57 | 399.4 | 3.78 | 4.40 |

The plan's first cut (six legs of 5.73 x 2.7 um, about 120 uA) left the string's capacitance out.
Counted, it doubles the ladder's part of the tap time constant, so the string needs about three
times the plan's current. We keep the current as the price: the body area is set by matching, and
the heads' area grows with the total width, so no leg shape lowers the capacitance much.

## Monte Carlo

The tool draws every leg's body and head mismatch from the kit's coefficients, 200 seed sets of 40
samples with seed 1, at nom and 25 C, with the substrate coefficient's bow in every sample. INL is
taken against the line through tap 0 and tap 127, in LSB of Vref / 1024.

| figure | value |
|---|---|
| bow alone, mid scale | +0.154 LSB (taps above the line) |
| median worst |INL| of 40 samples | 0.675 LSB |
| largest worst of a set | 0.970 LSB |
| seed sets over the 1 LSB inl limit | 0 of 200 |

At a unit sigma of 0.5 %, the first cut of finding 4, the same run put 11 of 200 seed sets past the
limit (median 0.759 LSB). The bow adds about 0.09 LSB to the worst of 40 and the heads' own mismatch
grows as the legs get short, so the plan's 0.3 % of failing sets holds only without either. We hold
the unit sigma at 0.43 %.

An ngspice operating point of the committed netlist at nom and 25 C (kit model, no mismatch) puts
tap 40 at 791.35 mV against 791.02 mV ideal, and tap 63 0.377 mV (0.155 LSB) above the line through
the end taps, against the model's 0.154 LSB (`tests/test_ladder.py::test_ngspice_taps_and_bow` holds
the two within 30 %).

## Layout

The array is 40 legs wide and 33 rows tall, with four unit widths in a row. The string runs as a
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
