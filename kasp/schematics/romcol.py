import hdl21 as h

from kasp import tech
from kasp.blocks.romcol import BIAS_SINK, BIAS_SOURCE, BITS, CELL_LENGTH, CELL_WIDTH, LOAD, PORTS, WORDS
from kasp.primitives.mos import finger_junction
from kasp.romcode import CODE, read_code
from kasp.schematics.devices import nfet
from kasp.schematics.driver import wl_driver
from kasp.schematics.latch import sense_latch
from kasp.schematics.mirror import mirror
from kasp.schematics.preamp import preamp
from kasp.schematics.resistors import res_array
from kasp.sizing.design import ANSWER


def romcol(code=CODE, sizing=ANSWER, kit=tech.KIT):
    tech.kit_root(kit)
    words = read_code(code)
    module = h.Module(name="romcol")
    for port in PORTS:
        module.add(h.Inout(name=port))

    def net(name):
        return getattr(module, name, None) or module.add(h.Signal(name=name))

    # wordlines
    driver = wl_driver(kit=kit)
    for word in range(WORDS):
        module.add(driver(IN=getattr(module, f"WL{word}"), OUT=net(f"row{word}"), VDD=module.VDD,
                          VSS=module.VSS), name=f"driver{word}")

    # a contacted drain stores 0; an uncontacted one is a floating diffusion, as the layout extracts it
    cell = nfet(CELL_WIDTH, CELL_LENGTH, finger_junction(CELL_WIDTH, CELL_LENGTH))
    for word, value in enumerate(words):
        row = net(f"row{word}")
        for bit in range(BITS):
            drain = net(f"open{word}_{bit}") if (value >> bit) & 1 else net(f"bl{bit}")
            module.add(cell(d=drain, g=row, s=module.VSS, b=module.VSS), name=f"cell{word}_{bit}")
            module.add(cell(d=net(f"ref{bit}"), g=row, s=module.VSS, b=module.VSS), name=f"refcell{word}_{bit}")

    # bias
    sink = mirror(**BIAS_SINK, kit=kit)
    source = mirror(**BIAS_SOURCE, kit=kit)
    module.add(sink(IN=module.IBIAS, OUT=net("turn"), VSS=module.VSS), name="bias_sink")
    outputs = {f"OUT{bit + 1}": net(f"bias{bit}") for bit in range(BITS)}
    module.add(source(IN=module.turn, **outputs, VDD=module.VDD), name="bias_source")

    # sense path of each bit
    loads = res_array(**LOAD, kit=kit)
    sense = preamp(sizing, kit)
    latch = sense_latch(kit=kit)
    for bit in range(BITS):
        bitline, reference = net(f"bl{bit}"), net(f"ref{bit}")
        module.add(loads(A1=module.VDD, A2=bitline, B1=module.VDD, B2=reference, VSS=module.VSS),
                   name=f"loads{bit}")
        module.add(sense(INP=bitline, INN=reference, OUTP=net(f"outp{bit}"), OUTN=net(f"outn{bit}"),
                         IBIAS=net(f"bias{bit}"), VDD=module.VDD, VSS=module.VSS), name=f"preamp{bit}")
        module.add(latch(INP=net(f"outp{bit}"), INN=net(f"outn{bit}"), SAE=module.SAE,
                         Q=getattr(module, f"Q{bit}"), VDD=module.VDD, VSS=module.VSS), name=f"latch{bit}")
    return module
