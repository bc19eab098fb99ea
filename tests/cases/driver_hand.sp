wordline driver after extraction: its node capacitances and switching currents, for the hand delay
xdut in out vdd 0 wl_driver
vsupply vdd 0 {vdd}
xrow out far hold column_row
.include ../../benches/driver_row.inc
vhold hold 0 {vdd - 0.1}
vin in 0 0

* ac test currents into OUT and the inner node, off during the operating points
iout 0 out dc 0 ac 0
imid 0 xdut.mid dc 0 ac 0

* copies of the four devices, a finger an instance as Magic writes them, with the gate fully on
* and the drain set by a source
xnfirst0 nfirst vdd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xnfirst1 nfirst vdd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
vnfirst nfirst 0 0
xpfirst0 pfirst 0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xpfirst1 pfirst 0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
vpfirst pfirst 0 0
xnsecond0 nsecond vdd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
xnsecond1 nsecond vdd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
xnsecond2 nsecond vdd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
xnsecond3 nsecond vdd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
vnsecond nsecond 0 0
xpsecond0 psecond 0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
xpsecond1 psecond 0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
xpsecond2 psecond 0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
xpsecond3 psecond 0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
vpsecond psecond 0 0

.control
set num_threads=1

* each device at a drain-source voltage of VDD and of VDD / 2, as it starts and ends the half
* swing that a delay counts
op
let level = v(vdd)
set supply = "$&level"
foreach share 1 0.5
  let drain = $supply * $share
  alter vnfirst dc = $&drain
  alter vnsecond dc = $&drain
  let drain = $supply * (1 - $share)
  alter vpfirst dc = $&drain
  alter vpsecond dc = $&drain
  op
  let nfirst_ua = -i(vnfirst) * 1e6
  let nsecond_ua = -i(vnsecond) * 1e6
  let pfirst_ua = i(vpfirst) * 1e6
  let psecond_ua = i(vpsecond) * 1e6
  echo "nfirst_ua = $&nfirst_ua"
  echo "nsecond_ua = $&nsecond_ua"
  echo "pfirst_ua = $&pfirst_ua"
  echo "psecond_ua = $&psecond_ua"
end

* OUT's and the inner node's capacitance with IN low and high
foreach level 0 1
  let input = $supply * $level
  alter vin dc = $&input
  alter iout ac = 1
  ac lin 1 100meg 100meg
  let row_ff = imag(1 / v(out)) / (2 * pi * 100e6) * 1e15
  echo "row_ff = $&row_ff"
  alter iout ac = 0
  alter imid ac = 1
  ac lin 1 100meg 100meg
  let mid_ff = imag(1 / v(xdut.mid)) / (2 * pi * 100e6) * 1e15
  alter imid ac = 0
  echo "mid_ff = $&mid_ff"
end
.endc
.end
