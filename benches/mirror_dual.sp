mirror ratio, nfet mirror 1:4 with two outputs
.param iref=20u ratio=4
.csparam iref={iref} ratio={ratio}
xdut in out1 out2 0 mirror_nfet_w500_l500_f2_n4_o2_d2
vsupply vdd 0 {vdd}
iref vdd in {iref}
vout1 out1 0 {vdd/2}
vout2 out2 0 {vdd/2}
.control
set num_threads=1
op
let vgs = v(in)
print vgs
foreach out 1 2
  let out_ua = -i(vout$out) * 1e6
  let ratio_error_pct = abs(-i(vout$out) / (ratio * iref) - 1) * 100
  print out_ua ratio_error_pct
end
.endc
.end
