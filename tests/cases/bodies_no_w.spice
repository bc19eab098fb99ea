* a generic res_high_po with a length and no width
.SUBCKT loads A1 A2 VSS
xr0 A1 A2 VSS sky130_fd_pr__res_high_po l=6.8
.ENDS
