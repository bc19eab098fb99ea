* two load pairs in a block, one given by width code and one by w
.SUBCKT pair A1 A2 B1 B2 VSS
xra A1 A2 VSS sky130_fd_pr__res_high_po_1p41
+ l='6.8' mult='1' m='1'
xrb B1 B2 VSS sky130_fd_pr__res_high_po w=0.69 l=4
.ENDS
.SUBCKT block IN OUT VSS
xleft IN OUT IN OUT VSS pair
xright IN OUT IN OUT VSS pair
.ENDS
