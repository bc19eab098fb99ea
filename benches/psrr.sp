preamplifier supply rejection of the differential output at 1 MHz
xdut inp inn outp outn ibias vdd 0 preamp
.include preamp_drive.inc

.control
set num_threads=1
ac lin 1 1meg 1meg
let wanted = mag(v(outp) - v(outn))

alter vdiff acmag = 0
alter vsupply acmag = 1
ac lin 1 1meg 1meg
let supply_diff = mag(v(outp) - v(outn))
let supply_gain_p = mag(v(outp))
let supply_gain_n = mag(v(outn))

* a balanced schematic leaves only rounding in the differential supply gain, so
* 1e-10 of the wanted gain is added to it and the figure stops short of 200 dB
let psrr_db = 20 * log10(ac1.wanted / (supply_diff + ac1.wanted * 1e-10))
let wanted_gain = ac1.wanted
print wanted_gain supply_diff supply_gain_p supply_gain_n psrr_db
.endc
.end
