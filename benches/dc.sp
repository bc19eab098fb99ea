ROM column operating point with a word selected: tail currents and saturation margins
xdut wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 sae
+ q0 q1 q2 q3 q4 q5 q6 q7 ibias vdd 0 romcol
.include column_drive.inc
.include column_probe.inc
.include column_idle.inc
.include code_words.inc

* each word of dc_words in turn, so that every bitline is seen at a 0 and at a 1
.control
set num_threads=1
foreach word $dc_words
  alter vwl$word dc = supply
  op
  foreach bit 0 1 2 3 4 5 6 7
    let tail_ua = -i(v.xprobe{$bit}.vtail) * 1e6
    let tail_margin = (v(xprobe{$bit}.source) - @m.xprobe{$bit}.xtail.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
    let margin_a = (v(xdut.outn{$bit}) - v(xprobe{$bit}.source) - @m.xprobe{$bit}.xa.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
    let margin_b = (v(xdut.outp{$bit}) - v(xprobe{$bit}.source) - @m.xprobe{$bit}.xb.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
    let bitline = v(xdut.bl{$bit})
    let reference = v(xdut.ref{$bit})
    echo "tail_ua = $&tail_ua"
    echo "tail_margin_mv = $&tail_margin"
    echo "pair_margin_mv = $&margin_a"
    echo "pair_margin_mv = $&margin_b"
    echo "word $word bit $bit: bitline $&bitline V, reference $&reference V, tail $&tail_ua uA"
  end
  alter vwl$word dc = 0
end
.endc
.end
