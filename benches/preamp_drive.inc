* the preamplifier as the column drives it: 20 uA into IBIAS from the supply,
* inputs at VDD - 0.15 V split by one differential source, 50 fF on each output
* expects the instance xdut; each deck adds its own control block

vsupply vdd 0 {vdd}
ibias vdd ibias 20u
vcommon common 0 {vdd-0.15}
vdiff diff 0 0 ac 1
einp inp common diff 0 0.5
einn inn common diff 0 -0.5
cloadp outp 0 50f
cloadn outn 0 50f
