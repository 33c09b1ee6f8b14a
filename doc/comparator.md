# comparator: figures ahead of the drawing

The comparator is not drawn yet. This note keeps the figures of the plan and of its reviews that the
comparator must meet, so that the cell's note can grow from them.

## Offset trim

The trim step is s = 0.6 LSB, with a half-step element that is on during the search and off after
it, so the residual stays within +-s/2. Sixteen decisions a bit keep the noise's share small. The
half range is 15.5 s = 9.3 LSB, and the input pair is sized so that the mean plus 3 sigma of the
offset sits at 0.55 of it (sigma about 1.7 LSB, 4.2 mV). Sized at the offset_in_range limit itself
(0.667), the 40-sample statistic would fail in about six seed sets of ten.

The fault halved_input_pair halves the pair's W and keeps its instances, so the fixed seeds give
sigma times sqrt(2) and the fraction rises from 0.55 to 0.78. This holds only while the trim range
in volts stays fixed. A trim that unbalances a current or a load is referred to the input through
1/gm. At equal current gm goes as sqrt(W) in strong inversion and does not depend on W in weak
inversion, so the range grows by a factor k between 1 and sqrt(2), and the fraction becomes
0.55 x 1.41 / k. The fault then escapes the 0.667 limit for any k above 0.78 / 0.667 = 1.17, which
the EKV interpolation of gm/ID puts at an inversion coefficient of about 0.5 to 1. Trim devices in
parallel with the pair give k = 2 and a fraction of 0.39. The trim is therefore a voltage derived
from Vref in series with the Vcm input.

## Reference input

Each decision takes about 5 fC from the input pair's gates (2/3 x 2.97 fF/um2 x 8 um2 x 0.3 V). On
TOP, about 560 fF, that is 9 mV. On a reference input of 60 fF it would be 83 mV, so the two inputs
would differ by 74 mV, about 30 LSB, in every column alike. That is three times the trim's half
range. REF therefore carries a replica of TOP's capacitance, with its shield, dummies and reset
switch, and the trim array is a small part of it. Reset injection, kT/C and shield bounce then
match between the inputs as well.

## Output and noise

The output reaches the 1.8 V logic through an inverter on vddl. The comparator's share of the noise
budget is about 0.8 mV of 1.22 mV rms, found from .noise in its evaluation phase, because the latch
has no static operating point.
