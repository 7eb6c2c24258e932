# Ulvex cell summary (post-layout, Magic parasitic extraction)

Rates at a stated load (bench/run_cell.tcl): **FO1** = fan-out of one, each output driving the input pins it drives in
the tree (the headline); **2 fF** on every output. Swing at fan-out of one.

| cell | area (um^2) | swing 27 C typ (mV) | swing 125 C wcs (mV) | rate FO1 27 C typ | rate FO1 125 C wcs | rate 2 fF 27 C typ | rate 2 fF 125 C wcs | power 27 C typ (mW) | worst Vce (V) |
|---|---|---|---|---|---|---|---|---|---|
| ulx_cml_demux2 | 4910.9 | 289 | 273 | 42.5 Gb/s | 34.1 Gb/s | 63.1 Gb/s | 47.9 Gb/s | 34.27 | 1.384 |
| ulx_cml_div2 | 1953.1 | 352 | 343 | 47.1 GHz | 35.2 GHz | 78.2 GHz | 58.5 GHz | 15.02 | 1.296 |
| ulx_cml_latch | 967.2 | 295 | 285 | - | - | - | - | 6.92 | 1.369 |
| ulx_ecl_demux2 | 6907.7 | 310 | 289 | 54.4 Gb/s | 40.6 Gb/s | 78.6 Gb/s | 63.5 Gb/s | 70.68 | 1.315 |
| ulx_ecl_div2 | 2764.3 | 382 | 379 | 50.1 GHz | 39.7 GHz | 74.3 GHz | 57.4 GHz | 30.34 | 1.364 |
| ulx_ecl_latch | 1416.5 | 289 | 279 | - | - | - | - | 14.38 | 1.361 |
| ulx_ecl_lshift_1 | 617.8 | 305 | 304 | 47.1 GHz | 35.2 GHz | 200.0 GHz | 148.1 GHz | 13.42 | 1.242 |
| ulx_ecl_lshift_2 | 848.6 | 302 | 299 | 18.9 GHz | 14.5 GHz | 164.0 GHz | 124.5 GHz | 26.32 | 1.240 |
| ulx_ecl_lshift_4 | 1310.4 | 304 | 300 | 17.4 GHz | 13.0 GHz | 102.5 GHz | 82.1 GHz | 50.56 | 1.236 |

Per-cell tables: `reports/<cell>.md`. All runs: `build/summary.csv`.
