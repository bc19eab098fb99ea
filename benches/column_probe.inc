* copies of one preamplifier's tail and input devices, each held at the node voltages of its
* match in the column; the tail copy carries the tail's current and both report vdsat, and the
* source node of the input copies follows the tail, so that the deck reads it by one name before
* and after extraction
.subckt column_probe tail bias inp inn outp outn
vtail drain_t copy_t 0
etail copy_t 0 tail 0 1
ebias gate_t 0 bias 0 1
xtail drain_t gate_t 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=3 ad=0.14 as=0.14 pd=1.28 ps=1.28
+ nrd={0.29/1.0} nrs={0.29/1.0} m=44
ea drain_a 0 outn 0 1
eb drain_b 0 outp 0 1
ega gate_a 0 inp 0 1
egb gate_b 0 inn 0 1
es source 0 tail 0 1
xa drain_a gate_a source 0 sky130_fd_pr__nfet_01v8 w=1.875 l=0.5
xb drain_b gate_b source 0 sky130_fd_pr__nfet_01v8 w=1.875 l=0.5
.ends

xprobe0 xdut.xpreamp0.tail xdut.bias0 xdut.bl0 xdut.ref0 xdut.outp0 xdut.outn0 column_probe
xprobe1 xdut.xpreamp1.tail xdut.bias1 xdut.bl1 xdut.ref1 xdut.outp1 xdut.outn1 column_probe
xprobe2 xdut.xpreamp2.tail xdut.bias2 xdut.bl2 xdut.ref2 xdut.outp2 xdut.outn2 column_probe
xprobe3 xdut.xpreamp3.tail xdut.bias3 xdut.bl3 xdut.ref3 xdut.outp3 xdut.outn3 column_probe
xprobe4 xdut.xpreamp4.tail xdut.bias4 xdut.bl4 xdut.ref4 xdut.outp4 xdut.outn4 column_probe
xprobe5 xdut.xpreamp5.tail xdut.bias5 xdut.bl5 xdut.ref5 xdut.outp5 xdut.outn5 column_probe
xprobe6 xdut.xpreamp6.tail xdut.bias6 xdut.bl6 xdut.ref6 xdut.outp6 xdut.outn6 column_probe
xprobe7 xdut.xpreamp7.tail xdut.bias7 xdut.bl7 xdut.ref7 xdut.outp7 xdut.outn7 column_probe
