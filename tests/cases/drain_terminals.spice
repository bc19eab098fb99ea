* four fingers: drain on DA, source on DA, a dummy, and one on another net
X0 DA GA S VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.3 ps=3 w=1 l=0.5
X1 S GA DA VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=5 as=0.2 ps=2 w=1 l=0.5
X2 DA VSS DA VSS sky130_fd_pr__nfet_01v8 ad=0.4 pd=4 as=0.4 ps=4 w=1 l=0.5
X3 DB GB S VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.3 ps=3 w=1 l=0.5
Cw0 DA DB 1e-15
Cw1 DA S 2e-15
Cw2 DB S 4e-15
