* the column as a decoder and controller drive it: 20 uA into IBIAS, a gate load on each Q
* expects the instance xdut; each deck drives WL and SAE itself

vsupply vdd 0 {vdd}
ibias vdd ibias 20u
.csparam supply={vdd}
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f
cq4 q4 0 10f
cq5 q5 0 10f
cq6 q6 0 10f
cq7 q7 0 10f
