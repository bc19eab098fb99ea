junction capacitance of separate and merged fingers at 0.9 V
.include merge_fingers.spice
.include merged.spice

* each side driven in turn, the other terminals grounded
xdrain drain 0 0 0 0 fingers
xdrain_merged drain_merged 0 0 0 0 fingers_merged
xsource 0 0 0 source 0 fingers
xsource_merged 0 0 0 source_merged 0 fingers_merged
vdrain drain 0 0.9 ac 1
vdrain_merged drain_merged 0 0.9 ac 1
vsource source 0 0.9 ac 1
vsource_merged source_merged 0 0.9 ac 1

.control
set num_threads=1
ac lin 1 1meg 1meg
let drain_ff = abs(imag(i(vdrain))) / (2 * pi * 1e6) * 1e15
let drain_merged_ff = abs(imag(i(vdrain_merged))) / (2 * pi * 1e6) * 1e15
let source_ff = abs(imag(i(vsource))) / (2 * pi * 1e6) * 1e15
let source_merged_ff = abs(imag(i(vsource_merged))) / (2 * pi * 1e6) * 1e15
print drain_ff drain_merged_ff source_ff source_merged_ff
.endc
.end
