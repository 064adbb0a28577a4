# Crossing runs

The specification's ranges allow combinations that no signoff corner holds. Each block's shortest bench is to run once at those crossings, outside CI, with the result recorded here. Only the level shifter's crossing has been run so far, so the item `crossings` stands in `signoff/pending`.

## Level shifter at ss, 0 C, VDDA 3.6 V, VDDL 1.08 V

The latch fights hardest here: the pull-down sees the least gate drive and the cross-coupled PMOS the most. The run is `make block BENCH=lvl_shift_cross CORNER=ss_0C`, on the schematic, on 2026-12-22.

| Figure | Result | Need |
|---|---|---|
| pull-down current over the fully-on latch PMOS, both with 1.8 V on the drain | 6.8 | at least 2 |
| delay of a rising input to out, 20 fF load | 1.3 ns | within the 10 us period |
| delay of a falling input to out, 20 fF load | 4.5 ns | within the 10 us period |
| static current from VDDA | 0.02 pA | no static current |

## Not run yet

The slow and cold and the fast and hot at low supply crossings of the OTA, bias, CDS and test-drive benches, and the passives against the transistors.
