* like and unlike fingers of kit devices
.subckt fingers D G G2 S B
* the whole drain junction lumped on the first finger
X0 D G S B sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.0 as=0.15 ps=1.3 w=1 l=0.5
X1 D G S B sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0.15 ps=1.3 w=1 l=0.5
* drain and source swapped
X2 S G D B sky130_fd_pr__nfet_01v8 ad=0.15 pd=1.3 as=0.3 ps=2.6 w=1 l=0.5
* another gate
X3 D G2 S B sky130_fd_pr__nfet_01v8 ad=0.15 pd=1.3 as=0.15 ps=1.3 w=1 l=0.5
* another length
X4 D G S B sky130_fd_pr__nfet_01v8 ad=0.15 pd=1.3 as=0.15 ps=1.3 w=1
+ l=1
Cw0 D S 1e-15
X5 G2 B B sky130_fd_pr__res_high_po_1p41 l=5.305
.ends fingers

.subckt load D G S VDD
X0 D G S VDD sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.5
X1 S G D VDD sky130_fd_pr__pfet_01v8 ad=0 pd=0 as=0 ps=0 w=1 l=0.5
X2 D G S VDD sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.0 as=0.15 ps=1.3 w=1 l=0.5
.ends load
