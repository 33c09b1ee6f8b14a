# tap_mux: the column's tap multiplexers

Each column picks its V_M tap with a binary tree of transmission gates, one level a SAR bit and no
decoder. D3 chooses between taps 2n and 2n+1 at the leaves and D9 the half next to the output, so
the tap index is the code D9..D3 in binary. The tree's output reaches C1's bottom plate through the
series gate Sm, which is open while C1 samples the column line, so the parked tree cannot pull the
line. V_L comes from a tree of three levels (D0 to D2) over taps 0 to 7, and one more level before
C2: CALB passes that tree's output, CAL passes tap 8 j for the C2 calibration.

Every gate is an nfet_g5v0d10v5 and a pfet_g5v0d10v5 in parallel with 3.3 V gates, because V_M
reaches 2.5 V. The nfet of the gate that passes child 1 of a level takes Dk and its pfet DkB, the
gate for child 0 the opposite, so every control comes in both polarities from its level shifter.
nfet bodies are on VSS (substrate), pfet bodies on VDD (n-well). The cell holds 254 V_M gates, Sm,
14 V_L gates, CALB and CAL: 271 gates, 542 devices.

## Settling model

A tap is an ideal source behind the ladder's Thevenin resistance, 4 R_mid x (1 - x) with
x = (k + 1/2) / 128, R_mid the ladder sizing's `thevenin_mid_ohm`. Eight columns hang on it, each
with its selected path: seven tree gates, Sm and C1's load (`column_loads(...)["vm"]`). An inner
tree node carries the gate above it, the selected gate below and the open one beside it, and the
tree's output one open gate and Sm. `jester_column/settling.py` gives the Elmore time constant of
that tree in three parts: the ladder (its resistance times everything the eight columns hang on
the tap, and half the string's own capacitance, which a distributed line puts on any of its taps),
the tree gates, and Sm. V_L is the same with three levels, CALB and the open CAL gate on
C2, and its own load; the calibration tap has CAL alone.

Every node also carries its wiring. The figures come from the extracted strip and are inputs
(`[tap_mux]` in `spec/column_sar.inputs.toml`): 3.1 fF per um of row pitch on an inner node,
7.3 fF per um on the tree's output and 6 fF on a tap line a column. The inner-node figure is the
uniform value that gives the drawn path's weighted Elmore sum, since the output counts in every
gate's term and a leaf node in one.

The gate data come from `jester_column/mos.py`: one ngspice run a specification corner, with the
kit's models, sweeps the conductance of each width at every tap voltage (1 mV across the device)
and an .ac at 1 MHz gives each terminal's capacitance to everything else, on and off, with the
drawn source and drain (0.29 um). Results are cached in `build/cache/mos` under a hash of the deck
and the kit's model files. A cold build adds about 45 s for the six corners, a warm one under 1 s.

Checks of the model (`tests/test_mos.py`, `tests/test_elmore.py`, `tests/test_tap_mux_netlist.py`):

- The on-resistance of a 0.99/1.32 um gate at tap 64 and tt_hot agrees within 2 % with a DC run
  that forces 1 uA through it.
- The nfet alone at the bottom tap lies within a factor 1.5 of the square law
  L / (mu Cox W (Vgs - Vth)) with 400 cm2/Vs and 0.8 V, and its on-less-off terminal capacitance
  within 20 % of Cox W_eff L_eff / 2.
- The first moment of a 5 mV step at tap 80 (tt_cold, one column behind 8 R_th, 100 fF on C1) in a
  transient of the schematic netlist agrees with the Elmore figure within 10 %. It reads 13.34 ns
  against 12.95 ns from the model for the 0.99/1.93 um gates.

## Sizing

The tree gates (both trees and CAL/CALB) share one size and Sm has its own, at L = 0.5 um, each
width from a geometric series of ratio 1.1 between 0.42 and 6 um. The tool takes the least total
gate area whose Elmore time constant stays within `settling.tau_max` for every tap from 0 to 127,
every specification corner and the V_L and calibration taps too. That limit is 0.85 of the
26.2 ns that settles a 512 LSB step to 1/4 LSB in 200 ns, since the Elmore model read 3 % low
against a transient and the extraction adds to it. The row pitch of the drawn strip follows the
tree gate's width, so the wiring does too. The ladder is sized first and comes in through its
`thevenin_mid_ohm` and `line_capacitance_fF` per corner.

| size | value | bound by |
|---|---|---|
| tree gates | nfet 0.68 um, pfet 1.93 um, L 0.5 um | least area within the time constant, with Sm |
| Sm | nfet 0.82 um, pfet 1.32 um, L 0.5 um | the same |
| j | 5 taps, V_L tap 40 for the calibration | least j whose trim step moves TOP by 0.5 LSB |

| constraint (worst corner and tap) | figure | limit |
|---|---|---|
| V_M time constant (ss_cold, tap 80) | 22.24 ns | at most 22.30 ns |
| V_L time constant, taps 0 to 7 (ss_cold) | 3.44 ns | at most 22.30 ns |
| calibration tap time constant (ss_cold) | 8.72 ns | at most 22.30 ns |
| TOP move of one trim step over j taps (low cap corner) | 0.541 LSB | at least 0.5 LSB |
| calibration tap | 40 | at most 127 |

| corner | ladder mid (ohm) | tree gate (ohm) | worst V_M tap | ladder (ns) | tree (ns) | Sm (ns) | V_M total (ns) |
|---|---|---|---|---|---|---|---|
| tt_cold | 2425 | 2610 to 7226 | 74 | 9.66 | 6.75 | 0.52 | 16.93 |
| tt_hot | 1819 | 3939 to 7882 | 68 | 7.33 | 8.42 | 0.67 | 16.42 |
| ss_cold | 2807 | 2808 to 9142 | 80 | 12.05 | 9.41 | 0.78 | 22.24 |
| ss_hot | 2068 | 4301 to 9407 | 68 | 9.51 | 10.99 | 0.87 | 21.37 |
| ff_cold | 2050 | 2439 to 5905 | 70 | 7.14 | 5.05 | 0.38 | 12.56 |
| ff_hot | 1565 | 3626 to 6701 | 67 | 5.52 | 6.67 | 0.52 | 12.71 |

The gate is weakest between 1.3 and 1.6 V, where the nfet has little overdrive left and the pfet
not yet much, so the worst tap lies there and not at the rails. The ladder's part is mostly the
string's own capacitance (4.7 pF at nom), so the smallest gates win: a larger gate puts more on
every tap than it saves in the path.

## Calibration stimulus j

The C2 calibration moves TOP by j (8 C2 - C1)(Vref/128) / C_total. One trim step dC2 then moves it
by 64 j dC2 / C_total LSB, and that must reach the specification's worst residual comparator
offset r (0.5 LSB, `offset_residual`), so j >= r C_total / (64 dC2). dC2 is the smallest trim step
of the sized pair (`step_min_pct` of C1/8), C_total all that TOP carries with the comparator's
input and gate capacitor (C_TOP of the comparator's sizing).

| cap corner | C_total (fF) | smallest step (fF) | j needed | move with j = 5 (LSB) |
|---|---|---|---|---|
| nom | 736.71 | 1.442 | 3.99 | 0.626 |
| high | 828.27 | 1.840 | 3.52 | 0.711 |
| low | 653.42 | 1.105 | 4.62 | 0.541 |

The low cap corner binds, so j = 5 and CAL passes tap 40. The sizing refuses a j whose tap 8 j would
lie past tap 127.

## Ports

| port | metal | net |
|---|---|---|
| T0 .. T127 | met4, across the whole strip | ladder taps; neighbouring columns abut on them |
| D9, D9B .. D0, D0B | met3, bottom edge | SAR bits and complements, 3.3 V |
| CAL, CALB | met3, bottom edge | V_L calibration select |
| SM, SMB | met3, bottom edge | series gate, open while sampling |
| C1 | met2, top edge | C1's bottom plate |
| C2 | met2, bottom edge | C2's bottom plate |
| VDD | met1 rail, top | pfet bodies (n-wells) |
| VSS | met1 rail, bottom | nfet bodies (substrate) |

## Layout

The strip is a row of column pairs, each with its nfets left and its pfets right in an n-well, and
a routing channel at the right edge. The leaves (level 1) and level 2 have the same two controls in
every row, so their gates are poly stripes the height of the array, contacted once below it. A row
holds one leaf pair, two taps sharing a drain, and every second row a level-2 pair. Levels 3 to 7
sit in a third column in the tree's in-order sequence, each node between its two subtrees, so a
node's children lie close to it. Each of its pairs ties its two gates of the same control with a poly strap
above or below the devices, contacted between the n and p devices. The tree's inner nodes reach
their parents through met2 tracks in the channel, the controls run down to the bottom edge on met3,
and the taps run across on met4, two to a row. The V_L tree with CAL and CALB sits below the array
and takes taps 0 to 7 and 32 down the channel. Sm sits in the free slot at the top, next to the tree
output. Tap strips on each side of the devices hold every diffusion within 15 um of a tap.

With the sizes above the row pitch is 2.24 um and the strip is 23.73 x 186.21 um. The p-tap strips
outside the wells are 0.48 um wide, so the thick-oxide marker Magic writes around them is wider
than its 0.84 um minimum and Magic never widens it into a step that faces a neighbour's marker
closer than the 0.7 um of hvi.2a (`tests/test_tap_mux_layout.py` checks the spacing over a range
of widths). The cell is clean in drc, lvs and pex in the sign-off of the whole configuration
(`signoff run signoff/column_sar.toml`).

Wiring of the extracted strip with the earlier 0.99/1.93 um tree gates, at the same 2.24 um row pitch
(`signoff extract build/tap_mux/tap_mux.toml tap_mux`, all
capacitance on each net, largest of a class), against the model's allowance at this pitch:

| net | extracted (fF) | model (fF) |
|---|---|---|
| level 1 to 6 nodes | 2.29, 4.59, 4.32, 5.00, 6.38, 8.69 | 6.94 each (6.12 for the drawn path, weighted) |
| tree output VM | 15.33 | 16.35 |
| tap line, mean over 128 | 5.20 | 6.0 |
| taps 0 to 7 and 32 (down the channel) | up to 18.84 | 6.0 |
| C1, C2 | 1.84, 2.02 | |

The taps that also feed the V_L tree carry its channel wire, 13 fF more than the model's tap
figure. They are not the worst V_M taps (the gate is strong at the bottom of the range), and V_L
keeps more than 20 ns of margin.
