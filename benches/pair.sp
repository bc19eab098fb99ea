pair drain match, preamplifier input pair
.param itail=200u
xdrive_a da1 db1 g g s1 0 cc_pair_w1875_l500_f32_d2_r2
xdrive_b da2 db2 g g s2 0 cc_pair_w1875_l500_f32_d2_r2
.include pair_drain.inc
.end
