load match, narrow array of four units a resistor
xload a1 a2 b1 b2 0 res_array_w690_l4000_u4_d2
.include loads_match.inc
.end
