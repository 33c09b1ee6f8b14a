# SAR and calibration logic: the comparator sense its benches must hold

The logic and its Icarus bench are described in `doc/logic.md`. This note keeps the case that its
benches must catch.

## Comparator sense

The comparator reaches the logic through an inverter on vddl. If the RTL and its Icarus model both
assume the sense without the inverter, every row that reads voltages or currents still passes. The
comparator trim then runs to an end code and leaves the untrimmed offset plus the half range of
15.5 x 0.6 = 9.3 LSB. If the C2 search ends low, the carries are off by 7 x 4 % = 0.28 LSB, under
the 0.5 LSB limit of dnl_carries. The offset also outweighs the whole C2 stimulus (7 steps of about
0.13 j LSB) for any j below 10, so the two search orders can end at opposite ends and their mean
lands mid-range. Only the high end, at least 7 x 2 % - 4 % = 10 % above nominal, gives 0.70 LSB
and fails dnl_carries.

So the power bench runs the RTL's own calibration with a known comparator offset added, converts
known inputs across the range, and fails on any code that is wrong beyond the specified errors. The
Icarus bench holds the sense of the inverter.
