ROM cell arrays of the eight bits with their loads, word 0 selected, operating point
vsupply vdd 0 {vdd}
vrow row0 0 {vdd}
xarray0 row0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl0 ref0 0 rom_array_b0
xarray1 row0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl1 ref1 0 rom_array_b1
xarray2 row0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl2 ref2 0 rom_array_b2
xarray3 row0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl3 ref3 0 rom_array_b3
xarray4 row0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl4 ref4 0 rom_array_b4
xarray5 row0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl5 ref5 0 rom_array_b5
xarray6 row0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl6 ref6 0 rom_array_b6
xarray7 row0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl7 ref7 0 rom_array_b7
xload0 vdd bl0 vdd ref0 0 res_array_w2850_l2300_u2_d1_ratio2
xload1 vdd bl1 vdd ref1 0 res_array_w2850_l2300_u2_d1_ratio2
xload2 vdd bl2 vdd ref2 0 res_array_w2850_l2300_u2_d1_ratio2
xload3 vdd bl3 vdd ref3 0 res_array_w2850_l2300_u2_d1_ratio2
xload4 vdd bl4 vdd ref4 0 res_array_w2850_l2300_u2_d1_ratio2
xload5 vdd bl5 vdd ref5 0 res_array_w2850_l2300_u2_d1_ratio2
xload6 vdd bl6 vdd ref6 0 res_array_w2850_l2300_u2_d1_ratio2
xload7 vdd bl7 vdd ref7 0 res_array_w2850_l2300_u2_d1_ratio2

.control
set num_threads=1
op
let supply_ua = -i(vsupply) * 1e6
let bitline = v(bl0)
let reference = v(ref0)
echo "supply_ua = $&supply_ua"
echo "bitline = $&bitline"
echo "reference = $&reference"
.endc
.end
