"""Floor plans of the oscillator's cells, read by gibsize.layout (python -m gibsize.layout --design vco)."""

from gibsize.layout.cells import (dummies, flipped, gate_up, matched, mim_units, mos_units, pair_units, pnp_units,
                                  res_matched, res_units, row)


def plan_vco_ota(sub):
    """The down switches in a p+ ring; the up mirror ABBA between dummies, then the up switches, in an
    n+ ring, all turned a quarter so that the long mirror stands upright and up stays below the row."""
    mirror = dummies(pair_units(sub, "M_LD1", "M_LD2", turn=90))
    return [
        row("nfet", mos_units(sub, "M_DNON") + mos_units(sub, "M_DNOFF")),
        row("pfet", mirror + flipped(mos_units(sub, "M_UPON", turn=90) + mos_units(sub, "M_UPOFF", turn=90))),
    ]


def plan_vco_cmp(sub):
    """From the bottom: R_HYS1 and R_HYS2 turned in rows of their own, both with x up; the lvt pair
    between the halves of the tail with a bleed sink at each end, the long units turned a quarter
    with every drain up; the pfets (diode loads, output sources, inverters, the lvt transmission
    gates) in an n+ ring; the nfets whose gates they drive (regeneration hold, output mirror, delay,
    inverters, threshold switches), the long sinks turned a quarter with their drains up, and the units
    with a drain on o2, q or qb turned with their drains down, toward the pfets.  M_I2P is turned with
    its gate up, so that every terminal of o2 lies between the pfets and the nfets."""
    ctail = flipped(mos_units(sub, "M_CTAIL", turn=90))
    half = len(ctail) // 2
    input_stage = (flipped(units(sub, "M_BLP", turn=90)) + ctail[:half] + units(sub, "M_INP")
                   + flipped(units(sub, "M_INN")) + ctail[half:] + flipped(units(sub, "M_BLN", turn=90)))
    return [
        row("hys1", res_units(sub, "R_HYS1", 19, turn=270)),
        row("hys2", res_units(sub, "R_HYS2", turn=90)),
        row("input", input_stage),
        row("pcore", units(sub, "M_LDP", "M_OUTA", "M_LDN", "M_OUTB") + gate_up(units(sub, "M_I2P", turn=90))
            + units(sub, "M_DLP", "M_I3P", "M_SWLP", "M_SWHP")),
        row("ncore", flipped(units(sub, "M_FBS", "M_DLS", turn=90)) + units(sub, "M_DLN", "M_FB2", "M_MRA")
            + flipped(units(sub, "M_I2NF", turn=90)) + units(sub, "M_MRB", "M_FB", turn=90) + units(sub, "M_I2NT")
            + units(sub, "M_I2N", "M_I3N", turn=90) + units(sub, "M_SWHN", "M_SWLN")),
    ]


def units(sub, *roles, turn=0):
    return [unit for role in roles for unit in mos_units(sub, role, turn)]


def plan_vco_bias(sub):
    """Q_1 at the centre of a 5 x 5 pnp array, C_C beside it turned so that its plates leave north,
    toward the rows that they feed; R_1A and R_1B side by side between
    dummies; R_0, R_T and R_PCB between dummies, then the ladder (5 : 5 : 4 : 7 segments of one
    length) between dummies; the nfets with the core amplifier's lvt pair ABBA between dummies; the
    pfet sources M_PL M_PA M_PL M_PL M_PB M_PL between dummies, so that M_PA, M_PB and the four
    units of M_PL share a centroid, then M_PN between dummies and M_PCB, all turned a quarter with
    their drains up toward the cascodes; the cascodes and start-up; the core amplifier's loads between
    dummies."""
    ladder = res_matched(sub, {"R_L1": 5, "R_L2": 5, "R_L3": 4, "R_L4": 7})
    ladder_copy = units(sub, "M_PL", turn=90)
    sources = ([ladder_copy[0]] + units(sub, "M_PA", turn=90) + ladder_copy[1:3] + units(sub, "M_PB", turn=90)
               + [ladder_copy[3]])
    copies = dummies(matched(sources)) + dummies(units(sub, "M_PN", turn=90)) + units(sub, "M_PCB", turn=90)
    return [
        row("pnp", pnp_units(sub, "Q_1", "Q_2", 5) + mim_units(sub, "C_C", turn=180)),
        row("rcore", dummies(matched(res_units(sub, "R_1A") + res_units(sub, "R_1B")))),
        row("rbias", dummies(res_units(sub, "R_0", 12) + res_units(sub, "R_T", 12.5) + res_units(sub, "R_PCB", 12))
            + dummies(ladder)),
        row("nfet", units(sub, "M_ND", "M_NCB") + dummies(pair_units(sub, "M_OA", "M_OB"))
            + units(sub, "M_SUD", "M_SUI", "M_SUI2")),
        row("psrc", flipped(copies)),
        row("pcas", units(sub, "M_PAC", "M_PBC", "M_PLC", "M_PNC", "M_SUP")),
        row("pload", dummies(matched(units(sub, "M_OL1", "M_OL2")))),
    ]


def plan_vco_vi(sub):
    """R_VI turned, its vx end up, beside the error amplifier's mirror; M_SINK, M_TAIL and M_REF
    common-centroid between dummies; the error amplifier's tail, then its pair ABBA between dummies;
    C_C on top.  The copies and the pair are turned a quarter, every drain down."""
    return [
        row("res", res_units(sub, "R_VI", 24, turn=270) + matched(units(sub, "M_EAL1", "M_EAL2"))),
        row("nfet", dummies(pair_units(sub, "M_SINK", "M_TAIL", "M_REF", turn=90))),
        row("pfet", units(sub, "M_EATAIL") + dummies(pair_units(sub, "M_EAP", "M_EAN", turn=90))),
        row("cap", mim_units(sub, "C_C")),
    ]


PLANS = {"vco_ota": plan_vco_ota, "vco_cmp": plan_vco_cmp, "vco_bias": plan_vco_bias, "vco_vi": plan_vco_vi}
