# Power stage: output decoupling CDEC

CDEC (subcircuit warvolt_cdec in spice/warvolt_power.spice) sits on VOUT to VSS inside the power stage. It must give at least 4.5 nF at VOUT = 0.32 V at every process corner from -40 C to 105 C, because the worst ripple can come cold with VIN at 1.32 V. Every figure below is from the schematic and the kit's models.

## Structure

CDEC is 16 tiles (warvolt_cdec_tile) in a 4 x 4 array. Each tile is 186 um x 186 um and holds:

- one thin-oxide NMOS with its gate on VOUT and source, drain and body on VSS, W = 7040 um in 160 fingers of 44 um (four rows of 40), L = 4 um,
- 6 x 6 cap_cmim units of 30 um x 30 um stacked above it, top plate (PLUS) on VOUT and the Metal5 bottom plate (MINUS) on VSS.

The NMOS gate covers 0.451 mm2 and the MIM 0.518 mm2, in 0.554 mm2 of array.

At +0.32 V the NMOS is inverted, but only weakly when slow and cold, where its threshold approaches 0.3 V. A p+ gate over an n-well at VSS would be depleted at this bias and was not considered further. MIM alone gives 1.35 to 1.65 fF/um2 and would need about 3 mm2.

## Choice of L and finger width

The small-signal capacitance per gate area at 0.30 V, ss, -40 C (the lowest of every corner and bias in range) rises with both L and finger width:

| Finger | L = 1 um | L = 2 um | L = 4 um | L = 8 um |
|---|---|---|---|---|
| 10 um | 5.43 | 6.53 | 7.40 | 8.05 fF/um2 |
| 44 um | | | 8.75 fF/um2 | |

The width dependence is the narrow-width threshold shift of the model. At tt and 27 C the same 10 um device gives 9.4 fF/um2 at L = 4 um, and at ff and 105 C 10.5 fF/um2.

The kit's standard model is quasi-static, so an AC run cannot show how fast the inversion charge follows VOUT through a long, weakly inverted channel. The kit's RF variant (rfmode = 1) has a non-quasi-static channel, and we used it for that alone at ss, -40 C and 0.30 V. A single 44 um x 4 um finger loses 0.5% of its capacitance at 32 MHz and 5% at 100 MHz, and a 10 um x 8 um finger already loses 9% at 32 MHz. Packets take several nanoseconds, so L = 4 um is the longest that keeps the charge in step. The RF variant cannot be used on a whole tile, because its fixed gate resistance (rgo, 40 ohm per instance) then sets a 10 ns time constant that the drawn device would not have.

The gate poly of a 44 um finger is 11 squares, about 80 ohm at 7 ohm/sq, which against 1.5 pF of finger gives a time constant of about 40 ps.

## C-V results

benches/cdec_cv.sp instantiates warvolt_cdec alone and takes C = Im(Y)/(2 pi f) at 10 MHz for DC biases of 0.30 to 0.35 V in 10 mV steps. It runs first at the corner's own temperature, then at -40 C and 105 C through `option temp` in the control block, which the PSP and MIM models take up at the next analysis (checked against separate runs with .temp). It prints cdec_nf at 0.32 V and the corner's temperature, and cdec_min_nf over all biases and the three temperatures.

| Corner | cdec_nf | cdec_min_nf |
|---|---|---|
| tt | 5.33 | 5.14 |
| ss_cold | 4.97 | 4.73 |
| ff_hot | 5.56 | 5.45 |
| ss, -40 C, bcs capacitors | 4.81 | 4.58 |
| ss, 105 C, wcs | 5.18 | 4.73 |
| ff, -40 C, wcs | 5.73 | 5.61 |
| sf, -40 C, typical capacitors | 5.11 | 4.91 |
| fs, -40 C, typical capacitors | 5.48 | 5.34 |

The lowest value is 4.58 nF, at 0.30 V with slow transistors at -40 C and the bcs MIM.

## Gate leakage

The gate tunnelling current of CDEC at 0.32 V is 3.2 uA at ff_hot, 0.35 uA at tt and 0.04 uA at ss_cold (benches/power_leakage.sp). At ff_hot this is 1 uW taken from VOUT, 5% of the 20 uW load.

## Bench notes

signoff includes a cell's schematic only for the cells that a deck instantiates by a listed name, and warvolt_cdec is not a listed cell. The deck therefore includes spice/warvolt_power.spice itself, and signoff inlines it. The deck uses neither {vdd} nor {vddd}, so a row on cdec_cv needs a reason that says the capacitor has no supply, or signoff refuses the row.
