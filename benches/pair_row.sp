pair drain match, one-row pair at the preamplifier current density
.param itail=26.67u
xdrive_a da1 db1 g g s1 0 cc_pair_w1000_l500_f8_d2_r1
xdrive_b da2 db2 g g s2 0 cc_pair_w1000_l500_f8_d2_r1
.include pair_drain.inc
.end
