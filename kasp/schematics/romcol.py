import hdl21 as h

from kasp import tech
from kasp.blocks.romcol import BIAS_SINK, BIAS_SOURCE, BITS, LOAD, PORTS, WORDS
from kasp.romcode import CODE
from kasp.schematics.driver import wl_driver
from kasp.schematics.latch import sense_latch
from kasp.schematics.mirror import mirror
from kasp.schematics.preamp import preamp
from kasp.schematics.resistors import res_array
from kasp.schematics.rom_array import rom_array
from kasp.sizing.design import ANSWER


def romcol(code=CODE, sizing=ANSWER, kit=tech.KIT):
    tech.kit_root(kit)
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

    # cell arrays, read from the code as the layout is
    for bit in range(BITS):
        rows = {f"R{word}": net(f"row{word}") for word in range(WORDS)}
        module.add(rom_array(bit, code, kit=kit)(**rows, BL=net(f"bl{bit}"), REF=net(f"ref{bit}"), VSS=module.VSS),
                   name=f"array{bit}")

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
