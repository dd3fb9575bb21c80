# BORET datasheet

BORET is a single-event-hardened transmit clock: an integer-N charge-pump PLL that multiplies a
250 MHz reference by N = 2M (M = 8 to 16) to 4.0 to 8.0 GHz on the ASAP7 models at 0.7 V, with a
three-stage ring tuned in 128 bands, a duty-cycle corrector and a buffer for a 20 fF serializer
load. A charge compensator on the loop filter pulls a strike's charge off C2 before it spreads
through R1. The design is pre-layout. Every figure below names the run that made it and whether it
comes from the schematic (transistor blocks with ideal R and C and estimated wire loads) or from
the loop model run on block parameters measured at the same corner.

## Strike timing

The specification's strike comes at a reference edge. `make strike-timing` runs the strike at tt
at eight times over one reference cycle, each armed and held off with both polarities against one
strike-free twin branched from the lock run (schematic, outside CI). Each run lasts 12 cycles after
the reference edge of cycle 40, which holds the held-off peak (2 cycles after the strike) and the
armed return (3 to 5 cycles). The strike at the reference edge is the worst.

Run: `make strike-timing` on commit 084f2b8, whose output path is the one before the corrector and
buffer were resized (the loop's blocks are otherwise the same), schematic, tt. Offset 0 gave the
strike figures of the CI run at tt on that design exactly. The ratio and the return are the worse
polarity's. From 2500 ps on, the return counts from the edge of cycle 41, the reference edge nearest
the strike.

| strike after the reference edge (ps) | ratio | return (cycles) | armed peak +/- (ps) | held-off peak +/- (ps) |
|---|---|---|---|---|
| 0 | 0.0918 | 4 | 7.24 / 6.64 | 78.92 / 78.29 |
| 500 | 0.0858 | 4 | 6.78 / 6.00 | 79.07 / 78.36 |
| 1000 | 0.0867 | 4 | 6.79 / 5.78 | 78.26 / 77.57 |
| 1500 | 0.0872 | 4 | 6.78 / 5.72 | 77.73 / 76.95 |
| 2000 | 0.0875 | 4 | 6.75 / 5.55 | 77.11 / 76.24 |
| 2500 | 0.0872 | 3 | 6.63 / 5.47 | 75.99 / 75.28 |
| 3000 | 0.0872 | 3 | 6.57 / 5.34 | 75.29 / 74.33 |
| 3500 | 0.0916 | 4 | 7.00 / 5.73 | 76.44 / 75.66 |

arm and inwin were high at every strike, and no armed run had a reference edge with inwin low.

## Wire loads

<!-- margins: written by doc/margins.py, do not edit by hand -->
<!-- end of margins -->

## Area

<!-- area: written by doc/area.py, do not edit by hand -->

Estimated from the schematics (doc/area.py): a device takes (fins + 2) fin pitches of 27 nm by (gates + 1) gate pitches of 54 nm, with gates = L / 20 nm, and devices and resistors take 2 times their own area for routing, taps and spacing. The kit draws no passives, so capacitors are taken as metal fringe capacitors at 2 fF/um^2 over the devices' layers (counted beside them here, not over them) and resistors as 40 nm lines of 800 ohm per square at an 80 nm pitch. Wire-load capacitors are left out. Values at tt (rscale and cscale 1).

| block | devices | fins | devices (um^2) | capacitance (pF) | capacitors (um^2) | resistance (kohm) | resistors (um^2) | area (um^2) |
|---|---|---|---|---|---|---|---|---|
| bias | 29 | 112 | 1.3 | 0.100 | 50.0 | 576 | 4.6 | 56 |
| comp | 67 | 1266 | 10.7 | 0.002 | 1.0 | 18761 | 150.1 | 162 |
| cp | 21 | 408 | 4.2 | 0.700 | 350.0 | 0 | 0.0 | 354 |
| dcc | 14 | 165 | 1.4 | 0.006 | 2.9 | 0 | 0.0 | 4 |
| dcdet | 10 | 2042 | 24.6 | 0.340 | 170.0 | 261 | 2.1 | 197 |
| div2 | 11 | 24 | 0.3 | 0.000 | 0.0 | 0 | 0.0 | 0 |
| divm | 79 | 151 | 1.8 | 0.000 | 0.0 | 0 | 0.0 | 2 |
| lockwin | 32 | 60 | 0.9 | 0.000 | 0.1 | 35 | 0.3 | 1 |
| lpf | 6 | 36 | 0.3 | 4.720 | 2360.0 | 13 | 0.1 | 2360 |
| obuf | 4 | 71 | 0.5 | 0.000 | 0.0 | 0 | 0.0 | 0 |
| pfd | 28 | 75 | 0.8 | 0.001 | 0.5 | 0 | 0.0 | 1 |
| ring | 40 | 14214 | 129.1 | 3.010 | 1505.0 | 2977 | 23.8 | 1658 |
| **whole** | 341 | 18624 | 175.8 | 8.879 | 4439.5 | 22622 | 181.0 | 4796 |

<!-- end of area -->
