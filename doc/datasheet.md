# BORET datasheet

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
| dcc | 14 | 63 | 0.6 | 0.005 | 2.3 | 0 | 0.0 | 3 |
| dcdet | 10 | 2042 | 24.6 | 0.340 | 170.0 | 261 | 2.1 | 197 |
| div2 | 11 | 24 | 0.3 | 0.000 | 0.0 | 0 | 0.0 | 0 |
| divm | 79 | 151 | 1.8 | 0.000 | 0.0 | 0 | 0.0 | 2 |
| lockwin | 32 | 60 | 0.9 | 0.000 | 0.1 | 35 | 0.3 | 1 |
| lpf | 6 | 36 | 0.3 | 4.720 | 2360.0 | 13 | 0.1 | 2360 |
| obuf | 4 | 76 | 0.5 | 0.000 | 0.0 | 0 | 0.0 | 0 |
| pfd | 28 | 75 | 0.8 | 0.001 | 0.5 | 0 | 0.0 | 1 |
| ring | 40 | 14214 | 129.1 | 3.010 | 1505.0 | 2977 | 23.8 | 1658 |
| **whole** | 341 | 18527 | 175.0 | 8.878 | 4438.9 | 22622 | 181.0 | 4795 |

<!-- end of area -->
