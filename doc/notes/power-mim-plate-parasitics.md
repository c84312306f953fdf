# Power stage: plate parasitics of the MIM unit

cap_cmim models no plate parasitics, so the power stage's netlist carries estimates: 0.5% of C from each flying capacitor's Metal5 bottom plate to the substrate and 0.1% from each top plate. We drew one unit and extracted it with Magic to check them.

## Unit

layout/warvolt_mim_unit.tcl draws one 30 x 30 um cap_cmim from the kit's generator (C = 1350 fF at 1.5 fF/um2). The unit also carries its share of the column straps that join it to its neighbours in a flying capacitor: a 1.64 um TopMetal1 strap over the top plate and a 1 um Metal5 tab between bottom plates, both over the full 31.8 um tile pitch. Nothing is drawn under the Metal5 plate, as in the arrays. Magic's DRC reports no error, and neither does the kit's KLayout deck (ihp-sg13g2.drc with its MIM and BEOL rules, run by hand on one thread, 5.2 s of CPU).

`make mim_unit` extracts the unit alone and in a 3 x 3 tile at the array pitch (31.8 um both ways), and prints each plate's capacitance to the substrate. The middle column of the tile is the nearest to a unit inside a flying capacitor, whose 148 units sit mostly away from the array's edge.

## Results

Magic 8.3.629, `make mim_unit`, 0.2 s of CPU, extracted layout:

| Case | Bottom plate (fF) | Bottom, % of C | Top plate (fF) | Top, % of C |
|---|---|---|---|---|
| Unit alone | 10.42 | 0.77 | 4.37 | 0.32 |
| 3 x 3 tile, mean per unit | 8.25 | 0.61 | 1.74 | 0.13 |
| 3 x 3 tile, middle column, per unit | 7.71 | 0.57 | 1.09 | 0.08 |
| Estimate in the power stage's netlist | 6.75 | 0.5 | 1.35 | 0.1 |

- The bottom plate is mostly area capacitance (973 um2 of Metal5 at 7.1 aF/um2 gives 6.9 fF), so it stays near 0.6% of C inside an array. The estimate of 0.5% is about a fifth low. A flying capacitor of 148 units would carry 1.14 to 1.22 pF on its bottom plate against the 1.0 pF now simulated.
- The top plate lies inside the bottom plate, so only its edges and the TopMetal1 strap between units see the substrate. Neighbouring units screen most of that, and inside the tile it falls to 0.08 to 0.13% of C, close to the estimate. Magic gives the lone unit's top plate nearly its full edge fringe although the Metal5 plate reaches 0.8 um beyond it, so the 0.32% of the lone unit is an upper bound.

Both plates of a flying capacitor swing by the same voltage each phase, so the plate loss follows the sum of the two. Inside an array that sum is about 0.65 to 0.74% of C against the 0.6% assumed, 8 to 23% more plate loss than the converter runs now include. The estimate of the bottom plate should be raised to 0.6% of C.

## What went wrong first

The first extraction gave the bottom plate 4.68 fF, under half of the figure above. Magic extracted the unit hierarchically and, where the unit's Metal5 tab overlaps the generated plate, took 7.7 fF off the plate's substrate capacitance again, far more than the tab's own 2.0 fF. The generated cell alone gives 10.38 fF and the flattened unit 10.42 fF, so the script now flattens every cell before extraction.
