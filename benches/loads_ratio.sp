load ratio, rom column bitline load and its half-value reference
xload a1 a2 b1 b2 0 res_array_w2850_l2300_u2_d1_ratio2

.param drop=0.15
.csparam drop={drop}
vtop_a a1 0 {vdd}
vtop_b b1 0 {vdd}
vbottom_a a2 0 {vdd-drop}
vbottom_b b2 0 {vdd-drop}

.control
set num_threads=1
op
let ra_ohm = drop / i(vbottom_a)
let rb_ohm = drop / i(vbottom_b)
let ratio = ra_ohm / rb_ohm
let ratio_error_pct = abs(ratio - 2) / 2 * 100
print ra_ohm rb_ohm ratio ratio_error_pct
.endc
.end
