* the two resistors of an array, each across the preamplifier's load drop
* expects the instance xload on a1 a2 b1 b2

.param drop=0.37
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
let mismatch_pct = abs(ra_ohm - rb_ohm) / ((ra_ohm + rb_ohm) / 2) * 100
print ra_ohm rb_ohm mismatch_pct
.endc
