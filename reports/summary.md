# Ulvex cell summary (post-layout, Magic parasitic extraction)

| cell | area (um^2) | swing 27 C typ (mV) | swing 125 C wcs (mV) | toggle 27 C typ (GHz) | toggle 125 C wcs (GHz) | data rate 27 C typ (Gb/s) | data rate 125 C wcs (Gb/s) | power 27 C typ (mW) | worst Vce (V) |
|---|---|---|---|---|---|---|---|---|---|
| ulx_cml_demux2 | 4910.9 | 296 | 282 | - | - | 95.9 | 73.4 | 35.29 | 1.372 |
| ulx_cml_div2 | 1953.1 | 353 | 341 | 100.5 | 73.8 | - | - | 15.46 | 1.321 |
| ulx_cml_latch | 967.2 | 303 | 294 | - | - | - | - | 7.12 | 1.371 |
| ulx_ecl_demux2 | 6907.7 | 310 | 295 | - | - | 126.6 | 99.1 | 74.53 | 1.333 |
| ulx_ecl_div2 | 2764.3 | 387 | 384 | 113.9 | 84.2 | - | - | 32.02 | 1.363 |
| ulx_ecl_latch | 1416.5 | 291 | 283 | - | - | - | - | 15.12 | 1.360 |

Per-cell tables: `reports/<cell>.md`. All runs: `build/summary.csv`.
