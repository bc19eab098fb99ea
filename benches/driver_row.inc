* one row of the column from a wordline driver's OUT: the met3 strap and row 0 of each cell array
* near is the driver's OUT, far is the row at array 7, and every other row and every bitline is
* held by the deck; one pi section a slice, whose values are estimate.row_strap(46.19, 6.07, 0.33)
.param strap_ohm=6.579 strap_ff=3.4528

.subckt column_row near far hold
rstrap0 near row0 {strap_ohm}
rstrap1 row0 row1 {strap_ohm}
rstrap2 row1 row2 {strap_ohm}
rstrap3 row2 row3 {strap_ohm}
rstrap4 row3 row4 {strap_ohm}
rstrap5 row4 row5 {strap_ohm}
rstrap6 row5 row6 {strap_ohm}
rstrap7 row6 far {strap_ohm}
cstrap0 near 0 {strap_ff * 0.5e-15}
cstrap1 row0 0 {strap_ff * 1e-15}
cstrap2 row1 0 {strap_ff * 1e-15}
cstrap3 row2 0 {strap_ff * 1e-15}
cstrap4 row3 0 {strap_ff * 1e-15}
cstrap5 row4 0 {strap_ff * 1e-15}
cstrap6 row5 0 {strap_ff * 1e-15}
cstrap7 row6 0 {strap_ff * 1e-15}
cstrap8 far 0 {strap_ff * 0.5e-15}
xarray0 row0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 hold hold 0 rom_array_b0
xarray1 row1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 hold hold 0 rom_array_b1
xarray2 row2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 hold hold 0 rom_array_b2
xarray3 row3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 hold hold 0 rom_array_b3
xarray4 row4 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 hold hold 0 rom_array_b4
xarray5 row5 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 hold hold 0 rom_array_b5
xarray6 row6 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 hold hold 0 rom_array_b6
xarray7 far 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 hold hold 0 rom_array_b7
.ends
