load match, preamplifier load pair
xload a1 a2 b1 b2 0 res_array_w1410_l6800_u2_d1
.include loads_match.inc
.end
