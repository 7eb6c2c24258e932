# The divider chain (bench/chain.tcl, `make chain`)

`ulx_ecl_div2` -> `ulx_ecl_lshift_1` -> `ulx_ecl_div2` -> `ulx_ecl_lshift_1` -> `ulx_ecl_div2`, the last divider loaded by `ulx_ecl_lshift_1`: every cell its Magic extraction,
one supply and one VBIAS master, a sine clock on the first divider's CK/CKN at its clock level; each stage's
clock is the previous stage's output through the interface cell, no ideal source between. A rate works when
every divider output crosses once per its half period and reaches the stated swing (250 mV) over 3
periods of the last output, after one to settle. Bisection to 2 GHz; the highest input clock that works.

| corner | T (C) | first stage toggles to (GHz) | the chain divides to (GHz) |
|---|---|---|---|
| hbt_typ | 27 | 69.766 | 69.766 |
| hbt_wcs | 125 | 52.188 | 52.188 |
