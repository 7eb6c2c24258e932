magic
tech ihp-sg13g2
magscale 1 2
timestamp 1797385663
<< checkpaint >>
rect -2203 1830 2203 2494
rect -2211 -2282 2211 1830
<< pwell >>
rect -211 -196 -95 -170
tri -95 -196 -69 -170 sw
tri 69 -196 95 -170 se
rect 95 -196 211 -170
rect -211 -282 211 -196
<< pbase >>
rect -203 172 203 494
tri -203 88 -119 172 ne
rect -119 -146 119 172
tri 119 88 203 172 nw
tri -119 -170 -95 -146 ne
rect -95 -170 95 -146
tri 95 -170 119 -146 nw
tri -95 -196 -69 -170 ne
rect -69 -196 69 -170
tri 69 -196 95 -170 nw
<< ndiff >>
rect -185 -210 185 -196
rect -185 -242 -165 -210
rect 165 -242 185 -210
rect -185 -256 185 -242
<< pbasec >>
rect -152 212 152 244
<< nemitter >>
tri -89 124 -47 166 se
rect -47 124 47 166
tri 47 124 89 166 sw
rect -185 90 185 124
rect -185 -90 -7 90
rect 7 -90 185 90
rect -185 -196 185 -90
<< gemitterc >>
rect -7 -90 7 90
<< ndiffc >>
rect -165 -242 165 -210
<< metal1 >>
rect -195 204 195 252
rect -70 145 70 157
rect -70 -141 -61 145
rect 61 -141 70 145
rect -70 -154 70 -141
rect -185 -210 185 -202
rect -185 -242 -165 -210
rect 165 -242 185 -210
rect -185 -250 185 -242
<< via1 >>
rect -61 -141 61 145
<< metal2 >>
rect -185 145 185 157
rect -185 -141 -61 145
rect 61 -141 185 145
rect -185 -154 185 -141
<< labels >>
rlabel comment s 0 -460 0 -460 0 npn13G2
<< end >>
