# Ulvex cell summary (post-layout, Magic parasitic extraction)

| cell | area (um^2) | swing 27 C typ (mV) | swing 125 C wcs (mV) | toggle 27 C typ (GHz) | toggle 125 C wcs (GHz) | power 27 C typ (mW) | worst Vce (V) |
|---|---|---|---|---|---|---|---|
| ulx_cml_div2 | 1953.1 | 350 | 338 | 100.5 | 73.8 | 14.12 | 1.371 |
| ulx_cml_latch | 967.2 | 301 | 292 | - | - | 6.48 | 1.371 |

Per-cell tables: `reports/<cell>.md`. All runs: `build/summary.csv`.
