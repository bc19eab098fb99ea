preamplifier differential gain and bandwidth into 50 fF
xdut inp inn outp outn ibias vdd 0 preamp
.include preamp_drive.inc

.control
set num_threads=1
ac dec 100 100k 100g
let response = mag(v(outp) - v(outn))
let twice_p = 2 * mag(v(outp))
let twice_n = 2 * mag(v(outn))
let low = response[0]
let low_p = twice_p[0]
let low_n = twice_n[0]
let edge = low / sqrt(2)
meas ac corner when response=$&edge fall=1
let bw_mhz = corner / 1e6
let edge_p = low_p / sqrt(2)
let edge_n = low_n / sqrt(2)
meas ac corner_p when twice_p=$&edge_p fall=1
meas ac corner_n when twice_n=$&edge_n fall=1
let outp_bw_mhz = corner_p / 1e6
let outn_bw_mhz = corner_n / 1e6
let pole_split_pct = abs(corner_p - corner_n) / (corner_p + corner_n) * 200

* a balanced stage prints three equal gains; a faulted load parts them
echo "gain = $&low"
echo "gain = $&low_p"
echo "gain = $&low_n"
print bw_mhz outp_bw_mhz outn_bw_mhz pole_split_pct
.endc
.end
