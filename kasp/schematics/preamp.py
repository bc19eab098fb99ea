import hdl21 as h

from kasp import tech
from kasp.blocks.preamp import ring_size
from kasp.schematics.guard import guard
from kasp.schematics.mirror import mirror
from kasp.schematics.pair import cc_pair
from kasp.schematics.resistors import res_array
from kasp.sizing.design import ANSWER, LOAD_DUMMIES, PAIR_DUMMIES, PAIR_ROWS, TAIL_DUMMIES, TAIL_LENGTH, sized

PORTS = ["INP", "INN", "OUTP", "OUTN", "IBIAS", "VDD", "VSS"]


def preamp(sizing=ANSWER, kit=tech.KIT):
    tech.kit_root(kit)
    sizes = sized(sizing)
    module = h.Module(name="preamp")
    for port in PORTS:
        module.add(h.Inout(name=port))
    module.add(h.Signal(name="tail"))

    pair = cc_pair(sizes.finger_width, sizes.length, sizes.fingers, PAIR_DUMMIES, PAIR_ROWS, kit)
    loads = res_array(sizes.load_width, sizes.load_length, sizes.load_units, LOAD_DUMMIES, kit)
    bias = mirror("nfet_01v8", sizes.tail_finger_width, TAIL_LENGTH, sizes.tail_fingers, sizes.ratio, outputs=1,
                  dummies=TAIL_DUMMIES, rows=sizes.tail_rows, kit=kit)

    # OUTP is the drain of the INN device, so that OUTP - OUTN follows INP - INN
    module.add(pair(DA=module.OUTN, DB=module.OUTP, GA=module.INP, GB=module.INN, S=module.tail,
                    VSS=module.VSS), name="pair")
    module.add(loads(A1=module.VDD, A2=module.OUTN, B1=module.VDD, B2=module.OUTP, VSS=module.VSS),
               name="loads")
    module.add(bias(IN=module.IBIAS, OUT=module.tail, VSS=module.VSS), name="bias")
    module.add(guard(*ring_size(sizing), kind="p", kit=kit)(VSS=module.VSS), name="ring")
    return module
