import sky130_hdl21 as sky

from kasp import tech

FETS = {"nfet_01v8": sky.primitives.NMOS_1p8V_STD, "pfet_01v8": sky.primitives.PMOS_1p8V_STD}


def fet(device, width, length, junction, count=1):
    """Count fingers of a kit transistor in parallel, each with the junctions of
    the drawn stripe. One instance of m=count stands for them; mult=count gives
    it the mismatch of their whole area, as count separate fingers would have."""
    params = sky.Sky130MosParams(w=width, l=length, nf=1, ad=junction["ad"], As=junction["as"],
                                 pd=junction["pd"], ps=junction["ps"], mult=count, m=count)
    return FETS[device](params)


def nfet(width, length, junction):
    return fet("nfet_01v8", width, length, junction)


def precision_resistor(width, length):
    """One res_high_po unit of a kit width (um) and a body length (um)."""
    code = tech.res_code(round(width * 1000))
    return getattr(sky.primitives, f"PP_PREC_{code}")(sky.Sky130PrecResParams(l=length))


def mim(size):
    """One square cap_mim_m3_1 unit of a side in um, top plate first."""
    return sky.primitives.MIM_M3(sky.Sky130MimParams(w=size, l=size))
