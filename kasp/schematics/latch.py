import functools

import hdl21 as h

from kasp import tech
from kasp.blocks.romcol import BUFFER_N, BUFFER_P, LATCH_N, LATCH_P, NAND_N, NAND_P, PAIR, RESET, TAIL
from kasp.schematics.mos import mos


@functools.cache
def device(size, kind="nfet_01v8", kit=tech.KIT):
    """One mos module for each size, so that a netlist writes each subcircuit once."""
    return mos(*size, kind, kit)


def ports(name, names):
    module = h.Module(name=name)
    for port in names:
        module.add(h.Inout(name=port))
    return module


def signals(module, *names):
    for name in names:
        module.add(h.Signal(name=name))


def nfet(module, name, size, d, g, s, kit=tech.KIT):
    module.add(device(size, "nfet_01v8", kit)(D=d, G=g, S=s, VSS=module.VSS), name=f"m{name}")


def pfet(module, name, size, d, g, s, kit=tech.KIT):
    module.add(device(size, "pfet_01v8", kit)(D=d, G=g, S=s, VDD=module.VDD), name=f"m{name}")


def inverter(module, name, n_size, p_size, input, output, kit=tech.KIT):
    nfet(module, f"{name}_n", n_size, output, input, module.VSS, kit)
    pfet(module, f"{name}_p", p_size, output, input, module.VDD, kit)


def nand(module, name, n_size, p_size, a, b, output, kit=tech.KIT):
    stack = f"{name}_stack"
    signals(module, stack)
    nfet(module, f"{name}_nb", n_size, output, b, getattr(module, stack), kit)
    nfet(module, f"{name}_na", n_size, getattr(module, stack), a, module.VSS, kit)
    pfet(module, f"{name}_pa", p_size, output, a, module.VDD, kit)
    pfet(module, f"{name}_pb", p_size, output, b, module.VDD, kit)


@functools.cache
def strongarm(tail=TAIL, pair=PAIR, latch_n=LATCH_N, latch_p=LATCH_P, reset=RESET, kit=tech.KIT):
    tech.kit_root(kit)
    module = ports("strongarm", ["INP", "INN", "CLK", "OUTP", "OUTN", "VDD", "VSS"])
    signals(module, "tail", "xp", "xn")
    m = module

    # INP pulls xn, the source of OUTN's pull-down, so INP > INN drops OUTN
    nfet(m, "tail", tail, m.tail, m.CLK, m.VSS, kit)
    nfet(m, "inp", pair, m.xn, m.INP, m.tail, kit)
    nfet(m, "inn", pair, m.xp, m.INN, m.tail, kit)

    # cross-coupled inverters
    nfet(m, "latch_nn", latch_n, m.OUTN, m.OUTP, m.xn, kit)
    nfet(m, "latch_np", latch_n, m.OUTP, m.OUTN, m.xp, kit)
    pfet(m, "latch_pn", latch_p, m.OUTN, m.OUTP, m.VDD, kit)
    pfet(m, "latch_pp", latch_p, m.OUTP, m.OUTN, m.VDD, kit)

    # precharge while CLK is low
    for node in ("OUTP", "OUTN", "xp", "xn"):
        pfet(m, f"reset_{node.lower()}", reset, getattr(m, node), m.CLK, m.VDD, kit)
    return module


@functools.cache
def sr_latch(nand_n=NAND_N, nand_p=NAND_P, kit=tech.KIT):
    tech.kit_root(kit)
    module = ports("sr_latch", ["SB", "RB", "Q", "QB", "VDD", "VSS"])
    nand(module, "set", nand_n, nand_p, module.SB, module.QB, module.Q, kit)
    nand(module, "reset", nand_n, nand_p, module.RB, module.Q, module.QB, kit)
    return module


@functools.cache
def sense_latch(tail=TAIL, pair=PAIR, latch_n=LATCH_N, latch_p=LATCH_P, reset=RESET, nand_n=NAND_N,
                nand_p=NAND_P, buffer_n=BUFFER_N, buffer_p=BUFFER_P, kit=tech.KIT):
    tech.kit_root(kit)
    module = ports("sense_latch", ["INP", "INN", "SAE", "Q", "VDD", "VSS"])
    signals(module, "outp", "outn", "held", "held_b", "buffer")
    m = module
    m.add(strongarm(tail, pair, latch_n, latch_p, reset, kit)(
        INP=m.INP, INN=m.INN, CLK=m.SAE, OUTP=m.outp, OUTN=m.outn, VDD=m.VDD, VSS=m.VSS), name="compare")
    m.add(sr_latch(nand_n, nand_p, kit)(SB=m.outn, RB=m.outp, Q=m.held, QB=m.held_b, VDD=m.VDD, VSS=m.VSS),
          name="hold")

    # output inverter pair, so that the latch sees a small gate and Q the load
    inverter(m, "buffer", buffer_n[0], buffer_p[0], m.held, m.buffer, kit)
    inverter(m, "drive", buffer_n[1], buffer_p[1], m.buffer, m.Q, kit)
    return module
