# Sampling network: sample_switch, pixel_bias and the pixel neighbour

C1's bottom plate samples the column line through Ssw while TOP is held at VCM, and the series gate
Sm in `tap_mux` keeps the parked V_M tree away from the line. The line is driven by the 3T pixel's
source follower against the column's bias sink in `pixel_bias`. TOP's reset is the comparator's RST
switch, drawn there in a matched pair with REF's (`doc/comparator.md`), so `sample_switch` holds Ssw
and the C2 trim selectors only. Moving TOP's reset into this cell would part it from REF's, whose
injection, kT/C and RST coupling it matches.

## Row timing

The sampling phase is 4 clocks (1 us). We move the row select when Ssw opens, at the end of the
sampling phase. The line then settles to the next row during the 12 clocks of the conversion with
C1 away from it, and the sampling phase sees only the charge that C1 brings back from the tap the
last conversion left it on. That charge pushes the line up, where the follower cannot follow, so
the sink slews the line and C1 together at its own current before the follower settles them.

| phase | what the line does | budget (worst corner) | window |
|---|---|---|---|
| conversion, 12 clocks | the dark row's level falls to the bright one, 1 pF alone | 200 ns (ff_hot) | 3000 ns |
| sampling, 4 clocks | C1 back from the top tap (2.49 V) onto the bright level, slew then settle to 1/4 LSB | 469 ns (ss_hot) | 750 ns |

The sampling phase binds. With the row select moving as Ssw closes instead, both steps fall in the
sampling phase and take 551 ns at ss_hot for the pixel's own swing, but 1072 ns for a step of the
converter's whole 2.5 V range, which does not fit. The budget takes the follower's conductance, gm
and body effect from the kit at the bright level of each corner, and the sink's current there.

The edges of the sampling phase are those of the logic (`doc/logic.md`). Its 4 MHz clock is high
for the DAC's 200 ns and low for 50 ns, and the switches move on its edges. Times are from Ssw's
closing.

| time | edge | event |
|---|---|---|
| -50 ns | falling | Sm opens |
| 0 | rising | Ssw closes, RST closes |
| 750 ns | rising, last sampling clock | RST opens, and TOP's charge is held from here |
| 950 ns | falling | Ssw opens, the row select moves to the next row |
| 1000 ns | rising | Sm closes and the conversion starts |

## sample_switch

Ssw is a transmission gate, because the converter's input reaches 2.5 V on a 3.3 V supply. Each C2
trim bit has a selector of two transmission gates that put its units on V_L while the bit is set
and on V5 while it is clear. V5 is a line on ladder tap 4 in every column, so a clear bit moves no
charge. nfet bodies are on VSS, pfet bodies on VDD.

| port | use |
|---|---|
| LINE | column line |
| C1 | C1's bottom plate, and Sm's output in `tap_mux` |
| VL | the V_L tree's output, C2's bottom plate |
| V5 | ladder tap 4 |
| T0, T1 | the trim chains of `cap_pair` |
| SSW, SSWB | Ssw's gates |
| E0, E0B, E1, E1B | the trim bits, both polarities |
| VDD, VSS | 3.3 V and ground |

| size | value | bound by |
|---|---|---|
| Ssw | nfet 2.57 um, pfet 6.0 um, L 0.5 um | least area whose resistance over 0 to 2.5 V adds at most 0.1 to the follower's time constant (0.09999 at ss_cold) |
| selectors | nfet and pfet 0.42 um, L 0.5 um | the least; each carries a few fF of trim (3.9 to 7.3 kohm over taps 0 to 7) |

The cell is 10.6 um wide and is clean in drc, lvs and pex.

## pixel_bias

The sink is one nfet_g5v0d10v5 in two fingers about a shared drain on LINE, its gate on the bank's
bias line VBN. The bank feeds VBN from a diode copy of the sink at the bias current (5 uA); in the
benches that copy and its current source stand for the bank's bias generator.

| port | use |
|---|---|
| LINE | column line |
| VBN | the bank's bias line |
| VSS | ground |

| size | value | bound by |
|---|---|---|
| sink | 6.66 um in two fingers, L 2 um | least width that keeps 0.95 of its current down to 0.3 V at every corner (knee 0.288 V at ff_hot) |

The sink needs no cascode. Its knee sits 0.25 to 0.29 V above ground, and a cascode would take about
as much again off a swing of only 0.36 to 0.49 V. The sampling budget is taken with the sink's
current at the bright level, 4.71 to 4.83 uA, and its output resistance between the bright and dark
levels is 1.8 to 2.9 Mohm.

## Pixel neighbour

The benches' 3T pixel has a reset device (0.42/0.5 um), a follower (2/0.5 um) and a row select
(2/0.5 um), all nfet_g5v0d10v5, and a photodiode of the kit's n+ to p-well diode (16 um^2) with a
current source. It is reset hard from a reset drain at 1.8 V, which the reset gate clears by 0.23 V
at ss_cold, so the reset leaves no lag. The dark pixel is reset with its row selected. The bright
pixel integrates its full-scale charge with its row off and is then selected, which pulls its FD
down through the follower's gate by 30 to 50 mV. The full-scale charge is 6.85 fC, the least that
takes the line to the sink's knee at any corner (ff_cold binds), so the bright level stays inside
the swing everywhere.

| corner | dark line (V) | bright line (V) | knee (V) | swing (V) | g of the line (uS) | gm, gmb (uS) |
|---|---|---|---|---|---|---|
| tt_cold | 0.690 | 0.274 | 0.250 | 0.416 | 96.9 | 89.5, 15.5 |
| tt_hot | 0.788 | 0.383 | 0.284 | 0.405 | 64.7 | 59.5, 10.4 |
| ss_cold | 0.638 | 0.272 | 0.244 | 0.367 | 95.0 | 87.3, 16.0 |
| ss_hot | 0.734 | 0.376 | 0.279 | 0.358 | 63.7 | 58.3, 10.8 |
| ff_cold | 0.741 | 0.255 | 0.255 | 0.486 | 98.7 | 91.8, 14.9 |
| ff_hot | 0.841 | 0.370 | 0.288 | 0.472 | 65.7 | 60.6, 10.0 |

The line's usable swing is therefore 0.36 to 0.49 V, well inside the converter's 0 to 2.5 V input
range. It is small because both ends lose a threshold: the nfet reset must stay 0.1 V above its own
threshold to reset hard, and the follower with its body effect drops about 1.1 V. These figures come
from the tool's pixel runs (`jester_column/sampling.py`) on the sized sink, cached in
`build/cache/sampling`.

## Budget per corner

Predicted by the sizing (`design/sizing.json`, `sample_switch.corners`; `design/predictions.json`,
`sampling`). C1's node is C1, its bottom-plate parasitics and the open Sm and closed Ssw on it; the
line is 1 pF and Ssw's side.

| corner | C1's share (mV) | slew (ns) | tau, follower + Ssw (ns) | settling (ns) | sampling (ns) | conversion (ns) |
|---|---|---|---|---|---|---|
| tt_cold | 777 | 255 | 16.0 + 1.2 | 123 | 378 | 156 |
| tt_hot | 739 | 237 | 24.0 + 1.4 | 180 | 417 | 185 |
| ss_cold | 847 | 293 | 17.1 + 1.7 | 136 | 429 | 146 |
| ss_hot | 807 | 273 | 25.6 + 1.8 | 197 | 469 | 176 |
| ff_cold | 714 | 224 | 15.0 + 0.9 | 112 | 336 | 172 |
| ff_hot | 677 | 207 | 22.5 + 1.0 | 165 | 372 | 200 |

The error left when RST opens is under 1e-5 LSB at every corner by this model, so what the bench
measures comes from effects the model leaves out.

## Reset injection and kT/C

The sampled noise is kT/C of TOP with C_TOP from the comparator's sizing (its input and wiring
included), referred to the input by C1 / C_TOP. RST opening steps TOP down. Half the reset device's
channel accounts for only 0.15 to 0.25 mV of that step; the gate's overlap and RST's 0.23 fF of
wiring to TOP (the same to REF in the extraction) give the rest. The bench measures the whole step
on the extracted cells. REF takes the same step from its own reset, so only the two's difference is
offset, and that is in the comparator's offset model.

| corner | kT/C at the input (uV rms) | (LSB rms) | TOP's step at RST opening, bench (mV) | channel part, model (mV) |
|---|---|---|---|---|
| tt_cold | 96 | 0.039 | -1.67 | -0.18 |
| tt_hot | 118 | 0.048 | -1.73 | -0.21 |
| ss_cold | 88 | 0.036 | -1.48 | -0.15 |
| ss_hot | 109 | 0.045 | -1.54 | -0.18 |
| ff_cold | 105 | 0.043 | -1.88 | -0.22 |
| ff_hot | 129 | 0.053 | -1.96 | -0.25 |

## Bench

`sampling` runs the extracted `pixel_bias`, `sample_switch`, `cap_pair`, `tap_mux` and `comparator`
with two pixel neighbours on 1 pF of line, at six corners. The dark pixel drives the line until the
row select moves at 1 us; the conversion's 3 us follow with C1 on the top tap through the tree and
Sm, then the sampling phase runs as tabled above. The ladder's taps are sources, since the sampling
path does not pass through the ladder. The controls are ideal sources with 2 ns edges at the logic's
times; the level shifters that will drive them are benched on their own (`doc/level_shifter.md`).

The error is C1's bottom-plate voltage at the instant RST opens, less TOP's own distance from VCM
divided by C1 / C_TOP, against the line's settled level, in LSB at the input (`sampling.error_lsb`).
The bright pixel's diode leaks at 85 C and moves the line by up to 0.9 mV/us, so the settled level is
read 1 us after Ssw opens and taken back to the sampling instant along the drift measured over the
last 0.5 us. The bench also prints the time constant of the last decade of settling (20 mV to 2 mV
above the settled level), TOP's step at RST opening, the row's step and C1's share.

| corner | error (LSB) | tau, bench (ns) | tau, model (ns) | bright line, bench (V) | C1's share, bench (mV) |
|---|---|---|---|---|---|
| tt_cold | 0.0010 | 21.0 | 17.2 | 0.273 | 706 |
| tt_hot | 0.0069 | 31.2 | 25.3 | 0.375 | 645 |
| ss_cold | 0.0011 | 23.6 | 18.8 | 0.271 | 758 |
| ss_hot | 0.0081 | 35.0 | 27.3 | 0.370 | 689 |
| ff_cold | 0.0004 | 19.6 | 15.8 | 0.254 | 658 |
| ff_hot | 0.0062 | 28.6 | 23.5 | 0.358 | 604 |

The bench's figures are from the sign-off of the tree committed with the comparator's input
isolation (its gate capacitor adds about 100 fF to TOP), and the clean-clone CI run of that commit
repeats them. sample_settling is met with
about 30 times margin. The bench's time constant is 1.2 to 1.3 times the model's, which leaves out
RST's resistance in series with TOP while C1 settles. A run costs 7.2 to 11.8 s of CPU in ngspice
(one thread, tt_cold, ss_hot and ff_hot timed), so the six corners add about a minute to the
sign-off.

The project's fault `sm_closed_while_sampling` (`tests/faults/`) writes the deck with Sm left closed,
so the parked tree stays on C1 while it samples, as in the plan's first draft (review finding 2). The
held sample is then 760 to 856 LSB off at the six corners, and sample_settling fails.

## Checks

- `tests/test_sample_switch_sizing.py` holds the budget against a hand calculation with round
  numbers and the sizing's time constant at ss_hot against C_total / g + R_Ssw C_node from the
  sizing's own figures.
- `tests/test_sampling.py` checks the pixel run's readers, the line's conductance against gm + gmb
  of the follower, and the charge over FD's swing against a hand figure for the photodiode.
- `tests/test_sampling_bench.py` checks the deck's timing and runs its measurement on ideal stand-in
  cells with a known TOP offset and a known drift.
- `tests/test_pixel_bias_sizing.py`, `tests/test_pixel_bias_layout.py` and
  `tests/test_sample_switch_layout.py` cover the sink's sizing and both drawings.
