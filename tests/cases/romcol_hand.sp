ROM column levels, currents and bitline node admittances, for the hand calculations
xdut wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 sae
+ q0 q1 q2 q3 q4 q5 q6 q7 ibias vdd 0 romcol
.include ../../benches/column_drive.inc
.include ../../benches/column_idle.inc

* ac test currents into bit 1's bitline and reference, off during the operating points
ibitline 0 xdut.bl1 dc 0 ac 0
ireference 0 xdut.ref1 dc 0 ac 0

* a source on no wordline, so that selecting word none selects no word
vwlnone wlnone 0 0

* ac test currents into row 2 and its driver's inner node, and into bit 1's preamplifier output
irow 0 xdut.row2 dc 0 ac 0
imid 0 xdut.xdriver2.mid dc 0 ac 0
ioutput 0 xdut.outp1 dc 0 ac 0

* copies of the devices that switch as a wordline rises, the driver's first nfet and second
* pfet, with the gate fully on and the drain set by a source
xnfirst nfirst vdd 0 0 mos_nfet_w1000_l150_f2
vnfirst nfirst 0 0
xpsecond psecond 0 vdd vdd mos_pfet_w4000_l150_f4
vpsecond psecond 0 0

.control
set num_threads=1

* word 0 (0x00) stores 0 in every bit, word 1 (0xFF) stores 1
foreach word 0 1
  alter vwl$word dc = supply
  op
  foreach bit 0 1 2 3 4 5 6 7
    let bitline = v(xdut.bl{$bit})
    let reference = v(xdut.ref{$bit})
    let cell_ua = @m.xdut.xarray{$bit}.xcell{$word}.msky130_fd_pr__nfet_01v8[id] * 1e6
    let reference_cell_ua = @m.xdut.xarray{$bit}.xrefcell{$word}.msky130_fd_pr__nfet_01v8[id] * 1e6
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
* matrix for each test current, with word 1 (0xFF) and word 2 (0x55) selected, the states
* before and after bit 1 reads a 0 after a 1, and with no word selected, where both nodes sit
* at VDD and the pair is balanced as it is when they cross
foreach word 1 2 none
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

* the driver's devices at a drain-source voltage of VDD and of VDD / 2, as they start and
* end the half swing that a delay counts
foreach share 1 0.5
  let drain = supply * $share
  alter vnfirst dc = $&drain
  let drain = supply * (1 - $share)
  alter vpsecond dc = $&drain
  op
  let nfirst_ua = -i(vnfirst) * 1e6
  let psecond_ua = i(vpsecond) * 1e6
  echo "nfirst_ua = $&nfirst_ua"
  echo "psecond_ua = $&psecond_ua"
end
alter vnfirst dc = 0
alter vpsecond dc = 0

* row 2's and its driver's inner node's capacitance, with the row low and high
foreach level 0 1
  let wordline = supply * $level
  alter vwl2 dc = $&wordline
  alter irow ac = 1
  ac lin 1 100meg 100meg
  let row_ff = imag(1 / v(xdut.row2)) / (2 * pi * 100e6) * 1e15
  echo "row_ff = $&row_ff"
  alter irow ac = 0
  alter imid ac = 1
  ac lin 1 100meg 100meg
  let mid_ff = imag(1 / v(xdut.xdriver2.mid)) / (2 * pi * 100e6) * 1e15
  alter imid ac = 0
  echo "mid_ff = $&mid_ff"
end
alter vwl2 dc = 0

* bit 1's input pair and output node with word 1 selected, the state before a read of word 2
alter vwl1 dc = supply
op
let pair_gm_us = (@m.xdut.xpreamp1.xpair.xma.msky130_fd_pr__nfet_01v8[gm]
+ + @m.xdut.xpreamp1.xpair.xmb.msky130_fd_pr__nfet_01v8[gm]) * 1e6
let pair_cgs_ff = (@m.xdut.xpreamp1.xpair.xma.msky130_fd_pr__nfet_01v8[cgs]
+ + @m.xdut.xpreamp1.xpair.xmb.msky130_fd_pr__nfet_01v8[cgs]) * 1e15
echo "pair_gm_us = $&pair_gm_us"
echo "pair_cgs_ff = $&pair_cgs_ff"
alter ioutput ac = 1
ac lin 1 100meg 100meg
let output_ff = imag(1 / v(xdut.outp1)) / (2 * pi * 100e6) * 1e15
let output_ohm = 1 / real(1 / v(xdut.outp1))
echo "output_ff = $&output_ff"
echo "output_ohm = $&output_ohm"
.endc
.end
