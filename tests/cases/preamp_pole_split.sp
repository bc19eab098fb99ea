preamplifier split of the single-ended poles with extra capacitance on one output
xdut inp inn outp outn ibias vdd 0 preamp
.include ../../benches/preamp_drive.inc
.param extra_p=0 extra_n=0
cextrap outp 0 {extra_p}
cextran outn 0 {extra_n}

.control
set num_threads=1
alterparam extra_p=0
alterparam extra_n=0
reset
ac dec 100 100k 100g
let twice_p = 2 * mag(v(outp))
let twice_n = 2 * mag(v(outn))
let edge_p = twice_p[0] / sqrt(2)
let edge_n = twice_n[0] / sqrt(2)
meas ac corner_p when twice_p=$&edge_p fall=1
meas ac corner_n when twice_n=$&edge_n fall=1
let split_none = abs(corner_p - corner_n) / (corner_p + corner_n) * 200
echo "split_none = $&split_none"

alterparam extra_p=1.5f
alterparam extra_n=0
reset
ac dec 100 100k 100g
let twice_p = 2 * mag(v(outp))
let twice_n = 2 * mag(v(outn))
let edge_p = twice_p[0] / sqrt(2)
let edge_n = twice_n[0] / sqrt(2)
meas ac corner_p when twice_p=$&edge_p fall=1
meas ac corner_n when twice_n=$&edge_n fall=1
let split_p_under = abs(corner_p - corner_n) / (corner_p + corner_n) * 200
echo "split_p_under = $&split_p_under"

alterparam extra_p=2f
alterparam extra_n=0
reset
ac dec 100 100k 100g
let twice_p = 2 * mag(v(outp))
let twice_n = 2 * mag(v(outn))
let edge_p = twice_p[0] / sqrt(2)
let edge_n = twice_n[0] / sqrt(2)
meas ac corner_p when twice_p=$&edge_p fall=1
meas ac corner_n when twice_n=$&edge_n fall=1
let split_p_over = abs(corner_p - corner_n) / (corner_p + corner_n) * 200
echo "split_p_over = $&split_p_over"

alterparam extra_p=0
alterparam extra_n=2f
reset
ac dec 100 100k 100g
let twice_p = 2 * mag(v(outp))
let twice_n = 2 * mag(v(outn))
let edge_p = twice_p[0] / sqrt(2)
let edge_n = twice_n[0] / sqrt(2)
meas ac corner_p when twice_p=$&edge_p fall=1
meas ac corner_n when twice_n=$&edge_n fall=1
let split_n_over = abs(corner_p - corner_n) / (corner_p + corner_n) * 200
echo "split_n_over = $&split_n_over"
.endc
.end
