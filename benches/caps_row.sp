cap match, MIM array of one row
xcap_a ca1 cb1 0 cap_array_s3000_u2_r1
xcap_b ca2 cb2 0 cap_array_s3000_u2_r1
.include caps_match.inc
.end
