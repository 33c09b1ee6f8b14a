# Tap settling: the bench and its prediction

The `settling` bench times the reference path of a bank as the converter uses it. The extracted
ladder feeds the extracted `tap_mux` and `cap_pair` of one column, and every tap also gives seven
more times what that column draws, through a current-controlled source behind a 0 V sense source.
A flat image puts all eight columns of a bank on the same taps with the same controls, so the mirror
is the load of the other seven exactly, at an eighth of the simulation. The deck,
`benches/settling.sp`, is written by `python3 -m jester_column.benches.settling --deck` from the
specification and committed; a test holds the two equal.

## Stimulus

Each conversion samples for one bit cycle with the tree parked on the first trial code, V_L on V5
(tap 4), TOP reset to Vref / 2 and C1's bottom plate on the input through an ideal switch. Sm opens
5 ns before the sampling switch closes and closes 5 ns after it opens. Ten bit cycles of 250 ns
follow. The tree lines switch at the start of each cycle, with 1 ns edges, and the decision instant
is 200 ns later (`tap_mux.settling_time`).

| conversion | input | V_M taps of the ten trials | V_L taps |
|---|---|---|---|
| 1 | 0 V | 64, 32, 16, 8, 4, 2, 1, then 0 | 0, then 4, 2, 1 |
| 2 | Vref | 64, 96, 112, 120, 124, 126, 127 | 0, then 4, 6, 7 |

The first trial of each conversion is a step of 512 LSB into the mid tap, where the ladder's
Thevenin resistance is largest, from below and from above. Both trim bits of C2 follow V_L, the
heaviest V_L load.

## Figures

The deck prints the tap voltages of an operating point before the transient, which are the values
each tap settles to since no DC current flows into a column, and the voltages of C1's and C2's
bottom plates at each decision instant. `jester_column/benches/settling.py` reads them:

- `tap_error_lsb`: the largest |e_M| + |e_L| / 8 over the 20 decision instants, in LSB of
  Vref / 1024. e_M and e_L are the errors of C1's and C2's bottom plates against their taps, and an
  error of V_L reaches the input divided by C1 / C2 = 8.
- `tau_ns`: the time constant of the first step's tail, (t_0.1% - t_1%) / ln 10 from the instants
  at which C1's bottom plate crosses 1 % and 0.1 % of the step's error.
- `tau_over_predicted`: `tau_ns` over the predicted `tau_ns` of the same step in
  `design/predictions.json`.

## Prediction

`jester_column/predict.py` takes the first step (C1 from 0 V to tap 64) at each specification corner
from the sized parts: the ladder's resistances and its own capacitance, the tree gates' and Sm's
on-resistance and terminal capacitances at each tap's voltage (`jester_column/mos.py`), the drawn
column's V_M load from `cap_pair` and the trees' wiring. Two figures are written:

- `elmore_ns`, with its ladder, tree and Sm parts: the Elmore sum that the sizing holds under its
  budget. It counts half the string's capacitance on the tap.
- `tau_ns`: the slowest mode of the whole network, the 128 taps of the string with its capacitance
  spread over them, every column's open leaf gate and tap wiring on every tap, and the selected path
  of the bank's columns on tap 64 (`settling.slowest_mode`, an eigenvalue of the RC network). The
  tail of a step's error decays with it, and the bench's `tau_ns` times that tail.

The two differ in both directions. A distributed line's slowest mode is R C / pi^2 against the Elmore
sum's R C / 8 at its middle, so the Elmore sum overstates the string. The Elmore sum leaves out the
open leaf gates and tap wiring of the other 127 taps, which the bank puts on the string
(128 x 8 x about 7 fF). `tests/test_elmore.py` holds the slowest mode of a bare line to R C / pi^2.

Note that ngspice 45 drops the temperature coefficients of the xhigh_po body, whose value depends on
a node voltage, so the simulated ladder keeps its 25 C resistance at -40 and 85 C. The prediction
follows the kit's coefficients. The measured time constant therefore reads low against the
prediction at the cold corners, where the kit's string is 16 % above its 25 C value.

## Results

`signoff run signoff/column_sar.toml`, on the extracted ladder, tap_mux and cap_pair:

| corner | worst tap error (LSB) | at | tail (ns) | predicted (ns) | ratio | Elmore sum (ns) |
|---|---|---|---|---|---|---|
| tt_cold | 0.0025 | conversion 2, cycle 9 | 14.50 | 16.97 | 0.854 | 15.76 |
| tt_hot | 0.0058 | conversion 2, cycle 9 | 15.37 | 14.68 | 1.047 | 16.32 |
| ss_cold | 0.0030 | conversion 2, cycle 7 | 17.49 | 20.98 | 0.834 | 20.11 |
| ss_hot | 0.0062 | conversion 2, cycle 9 | 18.75 | 18.37 | 1.020 | 21.22 |
| ff_cold | 0.0021 | conversion 2, cycle 6 | 11.66 | 13.61 | 0.857 | 12.39 |
| ff_hot | 0.0055 | conversion 2, cycle 6 | 12.04 | 11.77 | 1.023 | 12.68 |

tap_settling is met with its worst at 0.0062 LSB against 0.25, and predicted_settling at 0.834 to
1.047 against 0.8 to 1.25. The first step settles far inside its 200 ns: a 512 LSB step with a tail
of 18.7 ns is at e^(-10.4) of its size by the decision. The cold corners sit near the row's lower
bound for the reason in the note above.
