ROM cell array of bit 0, capacitance of row 0 and of the reference bitline
* xrow holds word 0 selected with its drains and sources at ground, so the channels of the row's
* two cells are inverted; xref holds every row low and the reference reverse biased, as in a read
xrow row 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rom_array_b0
xref 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 refbl ref 0 rom_array_b0
vrow row 0 dc {vdd} ac 1
vrefbl refbl 0 dc {vdd - 0.1}
vref ref 0 dc {vdd - 0.1} ac 1

.control
set num_threads=1
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let row_ff = -imag(i(vrow)) / omega * 1e15
let reference_ff = -imag(i(vref)) / omega * 1e15
echo "row_ff = $&row_ff"
echo "reference_ff = $&reference_ff"
.endc
.end
