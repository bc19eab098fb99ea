ROM column levels, currents and bitline node admittances, for the hand calculations
xdut wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 sae
+ q0 q1 q2 q3 q4 q5 q6 q7 ibias vdd 0 romcol
.include ../../benches/column_drive.inc
.include ../../benches/column_idle.inc

* ac test currents into bit 1's bitline and reference, off during the operating points
ibitline 0 xdut.bl1 dc 0 ac 0
ireference 0 xdut.ref1 dc 0 ac 0

.control
set num_threads=1

* word 0 (0x00) stores 0 in every bit, word 1 (0xFF) stores 1
foreach word 0 1
  alter vwl$word dc = supply
  op
  foreach bit 0 1 2 3 4 5 6 7
    let bitline = v(xdut.bl{$bit})
    let reference = v(xdut.ref{$bit})
    let cell_ua = @m.xdut.xcell{$word}_{$bit}.msky130_fd_pr__nfet_01v8[id] * 1e6
    let reference_cell_ua = @m.xdut.xrefcell{$word}_{$bit}.msky130_fd_pr__nfet_01v8[id] * 1e6
    let bias_ua = @m.xdut.xpreamp{$bit}.xbias.xmin.msky130_fd_pr__nfet_01v8[id] * 1e6
    let tail_ua = @m.xdut.xpreamp{$bit}.xbias.xmout.msky130_fd_pr__nfet_01v8[id] * 1e6
    echo "word_{$word}_bitline = $&bitline"
    echo "word_{$word}_reference = $&reference"
    echo "word_{$word}_cell_ua = $&cell_ua"
    echo "word_{$word}_reference_cell_ua = $&reference_cell_ua"
    echo "bias_ua = $&bias_ua"
    echo "tail_ua = $&tail_ua"
  end
  alter vwl$word dc = 0
end

* the admittance matrix of bit 1's bitline and reference, from one column of the impedance
* matrix for each test current, with word 1 (0xFF) and word 2 (0x55) selected: the states
* before and after bit 1 reads a 0 after a 1
foreach word 1 2
  alter vwl$word dc = supply
  alter ibitline ac = 1
  alter ireference ac = 0
  ac lin 1 100meg 100meg
  let z11 = v(xdut.bl1)
  let z21 = v(xdut.ref1)
  set first = $curplot
  alter ibitline ac = 0
  alter ireference ac = 1
  ac lin 1 100meg 100meg
  let z12 = v(xdut.bl1)
  let z22 = v(xdut.ref1)
  let det = {$first}.z11 * z22 - z12 * {$first}.z21
  let y11 = z22 / det
  let y12 = -z12 / det
  let y21 = -{$first}.z21 / det
  let y22 = {$first}.z11 / det
  let omega = 2 * pi * 100e6
  let coupling_ff = -imag(y12) / omega * 1e15
  let bitline_ff = imag(y11 + y12) / omega * 1e15
  let reference_ff = imag(y22 + y21) / omega * 1e15
  let bitline_ohm = 1 / real(y11 + y12)
  let reference_ohm = 1 / real(y22 + y21)
  echo "word_{$word}_coupling_ff = $&coupling_ff"
  echo "word_{$word}_bitline_ff = $&bitline_ff"
  echo "word_{$word}_reference_ff = $&reference_ff"
  echo "word_{$word}_bitline_ohm = $&bitline_ohm"
  echo "word_{$word}_reference_ohm = $&reference_ohm"
  alter vwl$word dc = 0
end
.endc
.end
