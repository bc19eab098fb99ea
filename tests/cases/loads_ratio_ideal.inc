* stand-in for the ratio array, ideal resistors of {ra_test} and {rb_test}
.subckt res_array_w2850_l2300_u2_d1_ratio2 a1 a2 b1 b2 vss
ra a1 a2 {ra_test}
rb b1 b2 {rb_test}
.ends
