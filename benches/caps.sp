cap match, MIM array of two rows
xcap_a ca1 cb1 0 cap_array_s5000_u4_r2
xcap_b ca2 cb2 0 cap_array_s5000_u4_r2
.include caps_match.inc
.end
