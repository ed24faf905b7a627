"""Equation model of the oscillator `vco`: frequency, slope df/dVCTRL and supply current.

The designer's model (architecture, section 3): plain functions of the sizes (read from cells/*.spice),
the corner (R_sheet and C_area from the kit's parameter files, gibsize.corners.rc_values), the
temperature and VCTRL, using the gm/ID tables and the pnp's V_EB table of gibsize.lut
(build/lut, `make lut`).  The period equation is the one of the project's note *Period equation of the
relaxation oscillator* (doc/period-equation.md), steered regime:

    f0 = 1 / (C * W * (1/I_up + 1/I_dn))     I_up, I_dn: the charge pump's copies of the V-to-I current
    f  = 1 / (1/f0 + 2 * (t_dr + t_df))      comparator delays, four a period

Bias core (vco_bias): a Banba reference, I_B = V_EB1/R_1 + I_Q with I_Q = (V_EB(I_Q) - V_EB(I_Q/N))/R_0
through Q_1 (1x) and Q_2 (Nx); the ladder carries k_L * I_B (the pfet copy ratio, from the gm/ID table
at M_PA's V_SG).  Window: the hysteresis divider R_D = R_HYS1 + R_HYS2 bridges the ladder segment
between vmid and vsw (vhi with q high, vlo with q low), so

    x_hi = I_L * (R_L2 + R_L3 + R_L4) + I_L * (R_L1 || R_D) * R_HYS1 / R_D
    x_lo = I_L * (R_L3 + R_L4)        + I_L * (R_L2 || R_D) * R_HYS2 / R_D        W = x_hi - x_lo

V-to-I (vco_vi): I_VI = (VCTRL - V_os)/R_VI, V_os = I_L * R_L4, copied by the ratio of M_TAIL (down) and
of M_REF times the pfet mirror M_LD2/M_LD1 (up) to M_SINK (W*m/L).  A device of m fingers is looked up
at the width of one finger and its current scaled by m, because the kit's models are binned in W.
Comparator delay (vco_cmp): the input ramps at s = I/C past the threshold; the diode-loaded input stage
passes gm*s*t, and the output stage's copies (ratio k) charge o2 to the inverter's threshold, VDD/2, one
time constant r_o2*C_o2 late, or from its rail, t_d = sqrt(2*C_o2*(VDD/2)/(k*gm*s)), whichever is
shorter.  The regeneration hold acts only for a pulse after q rises and is over before the next
decision.  Supply current: the core's copies, the error amplifier's tail, the comparator's tail, bleeds
and output stage, the charge pump's copies (M_LD1 and M_LD2 all the time, the down copy from vdd while q
is high: 2.5 * I on average), and C*VDD*f of the switching nodes.  VCTRL's own current (I_VI) flows from
the VCTRL source, not from vdd.
"""

import math
from pathlib import Path

from gibsize import corners as kit
from gibsize import lut
from gibsize.netlist import read_subckt

K_OVER_Q = 8.617333e-5  # V/K
LUT_DIR = "build/lut"

# res_xhigh_po body (kit model card, models_resistors.spice): leff = L - 0.0592 um,
# weff = W - 0.056 um, less 0.0672 * (0.69 - W) of current crowding below W = 0.69 um;
# each head 188.2 ohm*um / (weff - crowding + 1.41 um)
R_DL, R_DW, R_CROWD, R_HEAD = 0.0592, 0.056, 0.0672, 188.2

# capacitance estimates not in the tables (per um of drawn W): drain junction and wiring of a
# small node, and the switching nodes' total (q, qb, qb2, fout less its 50 fF load, counted apart)
C_JUNCTION_F_PER_UM = 1.0e-15
C_SWITCHING_F = 20e-15
C_LOAD_F = 50e-15  # the counter's flip-flop and its wire (bench condition)


# --- sizes ------------------------------------------------------------------------------------------

CELLS = ("vco_bias", "vco_vi", "vco_ota", "vco_cmp", "vco")


def sizes_from_cells(cells="cells"):
    """{cell: {role: device}} of every cell, read from cells/CELL.spice (gibsize.netlist)."""
    return {cell: read_subckt(Path(cells) / f"{cell}.spice", cell, CELLS)["devices"] for cell in CELLS}


def _dev(sizes, cell, role):
    try:
        return sizes[cell][role]
    except KeyError:
        raise KeyError(f"the model needs device X{role} of cell {cell}") from None


def _wl(d):
    return d["w"] * d["m"] / d["l"]


# --- the corner's passives -----------------------------------------------------------------------------

def resistance(sizes, cell, role, corner):
    """A res_xhigh_po's resistance at the corner (ohm), body and both heads, no voltage coefficient.

    corner may carry reading = "silicon" and temp_c: the body then follows the card's slope,
    1 + tc1*(T - 25) + tc2*(T - 25)^2 with tc1 = -1.47e-3 - 5e-7*R_sheet, tc2 = 2.7e-6 (the kit's
    .model resbody, which ngspice drops: design review, finding R12); "kit" (the default) is flat, as
    every simulation sees it."""
    d = _dev(sizes, cell, role)
    rsh = kit.rc_values(corner)["r_sheet_ohm_sq"]
    crowd = R_CROWD * max(0.69 - d["w"], 0.0)
    weff = d["w"] - R_DW - crowd
    body = rsh * (d["l"] - R_DL) / weff
    if corner.get("reading", "kit") == "silicon":
        dt = corner["temp_c"] - 25.0
        body *= 1 + (-1.47e-3 - 5e-7 * rsh) * dt + 2.7e-6 * dt * dt
    heads = 2 * R_HEAD / (d["w"] - R_DW - crowd + 1.41)
    return (body + heads) / d["m"]


def mim(sizes, cell, role, corner):
    d = _dev(sizes, cell, role)
    rc = kit.rc_values(corner)
    return rc["c_area_f_um2"] * (d["w"] + rc["mim_dw_um"]) * (d["l"] + rc["mim_dw_um"]) * d["m"]


def timing_capacitance(sizes, corner):
    """C_T of the top cell (F)."""
    return mim(sizes, "vco", "C_T", corner)


# --- tables ----------------------------------------------------------------------------------------------

def _tables(corner, temp_c, lut_dir=LUT_DIR):
    """{"nfet": {W: table}, "pfet": .., "nfet_lvt": .., "pfet_lvt": .., "pnp": table} at the corner and
    temperature: the mosfets at every W of the tables' grid (the kit's models are binned in W too), from
    the tables of corner["lut_corner"] when the corner names one (a crossing of a locked corner)."""
    tables = corner.get("lut_corner", corner["name"])
    key = (tables, float(temp_c), str(lut_dir))
    if key not in _TABLES:
        _TABLES[key] = {
            kind: {w: lut.open_table(lut.device_at(base, w), tables, temp_c, lut_dir)
                   for w in lut.W_GRID}
            for kind, base in FAMILIES.items()
        }
        _TABLES[key]["pnp"] = lut.open_pnp(tables, temp_c, lut_dir)
    return _TABLES[key]


_TABLES = {}
# table families by the kit device a cell instantiates
FAMILIES = {"nfet": "nfet_01v8", "pfet": "pfet_01v8", "nfet_lvt": "nfet_01v8_lvt", "pfet_lvt": "pfet_01v8_lvt"}


def _family(tables, d):
    """The tables of a device's own kit device (a low-Vt pfet is looked up in the low-Vt tables)."""
    name = d.get("model", "").rpartition("__")[2]
    for kind, base in FAMILIES.items():
        if name == base:
            return tables[kind]
    raise KeyError(f"the model has no tables of {d.get('model')!r}")


def _w_pair(tables, w):
    """[(table, weight)] of the two grid widths around w, linear in log W (clamped to the grid)."""
    grid = sorted(tables)
    w = min(max(w, grid[0]), grid[-1])
    for lo, hi in zip(grid, grid[1:]):
        if lo <= w <= hi:
            t = math.log(w / lo) / math.log(hi / lo)
            return [(tables[lo], 1.0 - t), (tables[hi], t)]
    return [(tables[grid[0]], 1.0)]


def _at(tables, name, vgs, d, vds, vsb=0.0):
    """A per-um quantity at V_GS, V_DS, V_SB for a device of width d['w'] and length d['l'] (clamped to
    the tables' L), interpolated between the two grid widths around d['w'], in log y where positive."""
    values, weights = [], []
    for table, weight in _w_pair(tables, d["w"]):
        l_um = min(max(d["l"], float(table["l_um"][0])), float(table["l_um"][-1]))
        values.append(lut.at_vgs(table, name, vgs, l_um, vds, min(vsb, float(table["vsb"][-1]))))
        weights.append(weight)
    if all(v > 0 for v in values):
        return math.exp(sum(w * math.log(v) for v, w in zip(values, weights)))
    return sum(w * v for v, w in zip(values, weights))


def _id_at(tables, d, vgs, vds, vsb=0.0):
    """Drain current (A) of a device at V_GS (magnitude), V_DS and V_SB, from its tables; an L above
    the tables' longest (8 um) is scaled as 1/L from it."""
    l_top = float(next(iter(tables.values()))["l_um"][-1])
    return _at(tables, "id_w", vgs, d, vds, vsb) * d["w"] * d["m"] * (min(d["l"], l_top) / d["l"])


def _vgs_for_current(table, d, current, vds):
    """V_GS (magnitude) at which a device carries current at V_DS (bisection on the table)."""
    any_table = next(iter(table.values()))
    lo, hi = float(any_table["vgs"][1]), float(any_table["vgs"][-1])
    for _ in range(32):  # 1.8 V / 2**32: far below the tables' own accuracy
        mid = 0.5 * (lo + hi)
        if _id_at(table, d, mid, vds) < current:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


# --- the blocks ------------------------------------------------------------------------------------------

def _memo(name, sizes, cells, corner, temp_c, lut_dir, compute):
    """compute() once per (name, the named cells' devices, corner, temperature, table folder)."""
    key = (name, repr([sorted(sizes[c].items()) for c in cells]), corner["name"], corner.get("reading", "kit"),
           float(temp_c), str(lut_dir))
    if key not in _MEMO:
        _MEMO[key] = compute()
    return _MEMO[key]


_MEMO = {}


def bias_point(sizes, corner, temp_c, lut_dir=LUT_DIR):
    """The bias core's currents (A) and ladder voltages (V) at the corner and temperature."""
    return _memo("bias", sizes, ("vco_bias",), corner, temp_c, lut_dir,
                 lambda: _bias_point(sizes, corner, temp_c, lut_dir))


def _bias_point(sizes, corner, temp_c, lut_dir):
    t = _tables(corner, temp_c, lut_dir)
    u_t = K_OVER_Q * (temp_c + 273.15)
    n = _dev(sizes, "vco_bias", "Q_2")["m"] / _dev(sizes, "vco_bias", "Q_1")["m"]
    r_0 = resistance(sizes, "vco_bias", "R_0", corner)
    r_1 = resistance(sizes, "vco_bias", "R_1A", corner)
    i_q = u_t * math.log(n) / r_0
    for _ in range(50):  # fixed point: I_Q = (V_EB(I_Q) - V_EB(I_Q/N)) / R_0
        i_q = (lut.veb_at(t["pnp"], i_q) - lut.veb_at(t["pnp"], i_q / n)) / r_0
    v_eb1 = lut.veb_at(t["pnp"], i_q)
    i_b = v_eb1 / r_1 + i_q

    # pfet copies on vbp: V_SG of M_PA at I_B (V_SD ~ 0.23 V), the other sources' currents at that V_SG
    m_pa = _dev(sizes, "vco_bias", "M_PA")
    vsg = _vgs_for_current(_family(t, m_pa), m_pa, i_b, 0.23)

    i_l = _id_at(_family(t, d := _dev(sizes, "vco_bias", "M_PL")), d, vsg, 0.23)
    i_n = _id_at(_family(t, d := _dev(sizes, "vco_bias", "M_PN")), d, vsg, 0.23)
    # nfet copies on vbn: V_GS of the diode M_ND at I_N
    m_nd = _dev(sizes, "vco_bias", "M_ND")
    vgs_n = _vgs_for_current(_family(t, m_nd), m_nd, i_n, 0.6)

    i_cascode = _id_at(_family(t, d := _dev(sizes, "vco_bias", "M_NCB")), d, vgs_n, 0.3)
    # the core OTA's resistor tail: (V_EB1 - V_GS of the lvt pair, ~0.4 V at 50 nA) / R_T
    i_ota_core = max(v_eb1 - 0.4, 0.0) / resistance(sizes, "vco_bias", "R_T", corner)

    r_l = [resistance(sizes, "vco_bias", f"R_L{k}", corner) for k in (1, 2, 3, 4)]
    return {
        "u_t": u_t, "i_q": i_q, "v_eb1": v_eb1, "i_b": i_b, "i_l": i_l, "i_n": i_n, "vsg_p": vsg,
        "vgs_n": vgs_n, "i_cascode": i_cascode, "i_ota_core": i_ota_core, "r_l": r_l,
        "v_os": i_l * r_l[3],
        "i_core": 2 * i_b + i_l + i_n + i_cascode + i_ota_core,
    }


def pfet_copy(sizes, cell, role, bias, corner, temp_c, lut_dir=LUT_DIR, vsd=0.25):
    """Current (A) of a pfet source on vbp (its gate at the core's V_SG)."""
    d = _dev(sizes, cell, role)
    return _id_at(_family(_tables(corner, temp_c, lut_dir), d), d, bias["vsg_p"], vsd)


def nfet_sink(sizes, cell, role, bias, corner, temp_c, lut_dir=LUT_DIR, vds=0.2):
    """Current (A) of an nfet sink on vbn (its gate at the vbn diode's V_GS)."""
    d = _dev(sizes, cell, role)
    return _id_at(_family(_tables(corner, temp_c, lut_dir), d), d, bias["vgs_n"], vds)


def window(sizes, corner, bias, r_sw_hi=0.0, r_sw_lo=0.0):
    """The comparator's threshold window W (V): the divider bridging the ladder in each state.

    r_sw_hi, r_sw_lo: on-resistance of the transmission gate that puts vsw at vhi (q high) or vlo
    (q low), in series with R_HYS2.
    """
    r1, r2, r3, r4 = bias["r_l"]
    r_h1 = resistance(sizes, "vco_cmp", "R_HYS1", corner)
    r_h2 = resistance(sizes, "vco_cmp", "R_HYS2", corner)
    i_l = bias["i_l"]
    r_d = r_h1 + r_h2 + r_sw_hi
    x_hi = i_l * (r2 + r3 + r4) + i_l * (r1 * r_d / (r1 + r_d)) * r_h1 / r_d
    r_d = r_h1 + r_h2 + r_sw_lo
    x_lo = i_l * (r3 + r4) + i_l * (r2 * r_d / (r2 + r_d)) * (r_h2 + r_sw_lo) / r_d
    return x_hi - x_lo


def gate_resistance(sizes, corner, temp_c, bias, vdd, lut_dir=LUT_DIR):
    """(R_on of the gate passing vhi, of the gate passing vlo) in ohm: nfet and pfet in parallel, each
    at V_DS = 50 mV (the tables' smallest), gates at VDD and 0 V, sources at the ladder's taps, with
    the body effect (V_SB up to the tables' largest, 1 V)."""
    t = _tables(corner, temp_c, lut_dir)
    r_l = bias["r_l"]
    v_hi = bias["i_l"] * sum(r_l)
    v_lo = bias["i_l"] * (r_l[2] + r_l[3])
    out = []
    for n_role, p_role, v in (("M_SWHN", "M_SWHP", v_hi), ("M_SWLN", "M_SWLP", v_lo)):
        g = 0.0
        # nfet: gate at VDD, source at the tap, body at vss; pfet: gate at 0, source at the tap, body at VDD
        for role, vgs, vsb in ((n_role, vdd - v, v), (p_role, v, vdd - v)):
            vgs = min(max(vgs, 0.0), 1.8)
            d = _dev(sizes, "vco_cmp", role)
            g += _id_at(_family(t, d), d, vgs, 0.05, vsb) / 0.05
        out.append(1.0 / g)
    return tuple(out)


def comparator_delay(sizes, corner, temp_c, bias, slope_v_s, vdd, lut_dir=LUT_DIR):
    """One comparator decision's delay (s) for an input ramp of slope_v_s (V/s).

    The diode-loaded input stage follows the input with no memory, and its signal current gm*v,
    k times in the output stage's copies, drives o2 (C_o2, output resistance r_o2 of M_OUTB and M_MRB).
    When o2 has left its rail before the crossing it tracks the ramp one time constant late,
    t_d = r_o2*C_o2; on a fast ramp it is still coming off the rail and integrates up to VDD/2,
    t_d = sqrt(2*C_o2*(VDD/2)/(k*gm*s)).  The shorter of the two holds, and the second form is
    slew-limited once the pair is fully steered.  Any static offset moves both thresholds alike and
    drops out of the period.
    """
    i_tail, gm, k, c_o2, r_o2 = _memo(
        "cmp", sizes, ("vco_bias", "vco_cmp"), corner, temp_c, lut_dir,
        lambda: _comparator_stage(sizes, corner, temp_c, bias, vdd, lut_dir))
    swing = vdd / 2
    t_lin = math.sqrt(2 * c_o2 * swing / (k * gm * slope_v_s))
    t_sat = (i_tail / 2) / (gm * slope_v_s)
    if t_lin > t_sat:
        t_lin = t_sat + (c_o2 * swing - k * gm * slope_v_s * t_sat ** 2 / 2) / (k * i_tail / 2)
    return min(t_lin, r_o2 * c_o2)


def _comparator_stage(sizes, corner, temp_c, bias, vdd, lut_dir):
    """(tail current A, gm of one side S, output copy ratio, C of o2 F, resistance at o2 ohm)."""
    t = _tables(corner, temp_c, lut_dir)
    i_tail = nfet_sink(sizes, "vco_cmp", "M_CTAIL", bias, corner, temp_c, lut_dir)
    i_bleed = nfet_sink(sizes, "vco_cmp", "M_BLN", bias, corner, temp_c, lut_dir)
    pair = _dev(sizes, "vco_cmp", "M_INN")
    vgs = _vgs_for_current(_family(t, pair), pair, i_tail / 2, 0.5)
    gm_id = _at(_family(t, pair), "gm_w", vgs, pair, 0.5) / _at(_family(t, pair), "id_w", vgs, pair, 0.5)
    gm = gm_id * i_tail / 2
    k = _wl(_dev(sizes, "vco_cmp", "M_OUTB")) / _wl(_dev(sizes, "vco_cmp", "M_LDN"))
    i_out = k * (i_tail / 2 + i_bleed)
    c_o2, g_o2 = 0.0, 0.0
    for role in ("M_I2P", "M_I2N", "M_I2NT"):
        d = _dev(sizes, "vco_cmp", role)
        table = _family(t, d)
        c_o2 += _at(table, "cgg_w", vdd / 2, d, vdd / 2) * d["w"] * d["m"]
    for role in ("M_OUTB", "M_MRB"):
        d = _dev(sizes, "vco_cmp", role)
        table = _family(t, d)
        c_o2 += C_JUNCTION_F_PER_UM * d["w"] * d["m"]
        vgs_out = _vgs_for_current(table, d, i_out, vdd / 2)
        g_o2 += _at(table, "gds_w", vgs_out, d, vdd / 2) * d["w"] * d["m"]
    return i_tail, gm, k, c_o2, 1.0 / g_o2


def comparator_current(sizes, corner, temp_c, bias, lut_dir=LUT_DIR):
    """Supply current (A) of the comparator, averaged over a period.

    The tail and both bleeds always flow through the diodes.  Of the output stage's two branches the
    one whose copy is the smaller one sets the current of its branch, because o2 rests on a rail:
    with the tail on dp's side, k*(I_tail + I_b) in M_OUTA and k*I_b through o2; with the tail on dn's
    side, k*I_b in each.  Half a period each: k*(I_tail/2 + 2*I_b).  The regeneration hold draws
    only for a pulse after each rising edge of q and is left out."""
    i_tail = nfet_sink(sizes, "vco_cmp", "M_CTAIL", bias, corner, temp_c, lut_dir)
    i_bleed = nfet_sink(sizes, "vco_cmp", "M_BLN", bias, corner, temp_c, lut_dir)
    k = _wl(_dev(sizes, "vco_cmp", "M_OUTB")) / _wl(_dev(sizes, "vco_cmp", "M_LDN"))
    return i_tail + 2 * i_bleed + k * (i_tail / 2 + 2 * i_bleed)


def vcap_parasitic(sizes, corner, temp_c, bias, lut_dir=LUT_DIR):
    """Capacitance (F) on vcap besides C_T: the comparator's input gate, the charge pump's switches."""
    return _memo("vcap", sizes, ("vco_bias", "vco_cmp", "vco_ota"), corner, temp_c, lut_dir,
                 lambda: _vcap_parasitic(sizes, corner, temp_c, bias, lut_dir))


def _vcap_parasitic(sizes, corner, temp_c, bias, lut_dir):
    t = _tables(corner, temp_c, lut_dir)
    d = _dev(sizes, "vco_cmp", "M_INN")
    i_side = nfet_sink(sizes, "vco_cmp", "M_CTAIL", bias, corner, temp_c, lut_dir) / 2
    vgs = _vgs_for_current(_family(t, d), d, i_side, 0.5)
    c_gate = _at(_family(t, d), "cgg_w", vgs, d, 0.5) * d["w"] * d["m"]
    c_drains = sum(C_JUNCTION_F_PER_UM * _dev(sizes, "vco_ota", r)["w"] * _dev(sizes, "vco_ota", r)["m"]
                   for r in ("M_UPON", "M_DNON"))
    return c_gate + c_drains


def pump_currents(sizes, corner, temp_c, bias, i_vi, vdd, lut_dir=LUT_DIR):
    """(up, down) currents (A) of the charge pump for the V-to-I current i_vi.

    M_SINK runs at V_DS = V_os, its copies higher (M_TAIL's drain sits one V_GS of a switch below
    vdd, M_REF's one V_SG of the diode below vdd), so each copy is taken from the tables at the
    sink's V_GS and its own V_DS, not from the W/L ratio alone."""
    t = _tables(corner, temp_c, lut_dir)
    sink = _dev(sizes, "vco_vi", "M_SINK")
    vgs = _vgs_for_current(_family(t, sink), sink, i_vi, bias["v_os"])
    ratio = i_vi / _id_at(_family(t, sink), sink, vgs, bias["v_os"])
    i_dn = ratio * _id_at(_family(t, d := _dev(sizes, "vco_vi", "M_TAIL")), d, vgs, max(vdd - 0.75, 0.3))
    i_ref = ratio * _id_at(_family(t, d := _dev(sizes, "vco_vi", "M_REF")), d, vgs, max(vdd - 1.0, 0.3))
    mirror = _wl(_dev(sizes, "vco_ota", "M_LD2")) / _wl(_dev(sizes, "vco_ota", "M_LD1"))
    return i_ref * mirror, i_dn


def predict(sizes, corner, temp_c, vctrl, lut_dir=LUT_DIR, reading="kit"):
    """{f_hz, slope_hz_per_v, idd_a} at the corner (a [[corner]] dict), temperature and VCTRL, in
    the resistor reading "kit" (flat, as simulated) or "silicon" (the card's slope restored)."""
    out = predict_fast(sizes, corner, temp_c, vctrl, lut_dir, reading)
    dv = 1e-3
    up = predict_fast(sizes, corner, temp_c, vctrl + dv, lut_dir, reading)["f_hz"]
    down = predict_fast(sizes, corner, temp_c, vctrl - dv, lut_dir, reading)["f_hz"]
    out["slope_hz_per_v"] = (up - down) / (2 * dv)
    return out


def predict_fast(sizes, corner, temp_c, vctrl, lut_dir=LUT_DIR, reading="kit"):
    """predict without the slope (one evaluation): {f_hz, idd_a, and the inner figures}."""
    return _predict(sizes, dict(corner, reading=reading, temp_c=float(temp_c)), temp_c, vctrl, lut_dir)


def _predict(sizes, corner, temp_c, vctrl, lut_dir):
    vdd = float(corner["vdd"])
    bias = bias_point(sizes, corner, temp_c, lut_dir)
    c_t = timing_capacitance(sizes, corner)
    c = c_t + vcap_parasitic(sizes, corner, temp_c, bias, lut_dir)
    r_sw_hi, r_sw_lo = gate_resistance(sizes, corner, temp_c, bias, vdd, lut_dir)
    w = window(sizes, corner, bias, r_sw_hi, r_sw_lo)
    r_vi = resistance(sizes, "vco_vi", "R_VI", corner)
    i_vi = max(vctrl - bias["v_os"], 0.0) / r_vi
    i_ea = pfet_copy(sizes, "vco_vi", "M_EATAIL", bias, corner, temp_c, lut_dir)
    i_cmp = comparator_current(sizes, corner, temp_c, bias, lut_dir)
    if i_vi <= 0:
        return {"f_hz": 0.0, "idd_a": bias["i_core"] + i_ea + i_cmp, "i_t_a": 0.0, "window_v": w,
                "v_os": bias["v_os"]}
    i_up, i_dn = pump_currents(sizes, corner, temp_c, bias, i_vi, vdd, lut_dir)
    i_t = 0.5 * (i_up + i_dn)
    f0 = 1.0 / (c * w * (1.0 / i_up + 1.0 / i_dn))
    t_d = comparator_delay(sizes, corner, temp_c, bias, i_t / c, vdd, lut_dir)
    f = 1.0 / (1.0 / f0 + 4 * t_d)

    i_pump = 2 * i_up + 0.5 * i_dn  # M_LD1 (1:1 mirror) and M_LD2, the down copy while q is high
    dynamic = (C_SWITCHING_F + C_LOAD_F) * vdd * f
    idd = bias["i_core"] + i_ea + i_cmp + i_pump + dynamic
    return {"f_hz": f, "idd_a": idd, "i_t_a": i_t, "window_v": w, "v_os": bias["v_os"],
            "t_d_s": t_d, "f0_hz": f0}


if __name__ == "__main__":  # a table of the model at the three corners, 27 degC
    import sys

    corners = {c["name"]: c for c in kit.read_corners("signoff/vco.limits.toml")}
    sizes = sizes_from_cells("cells")
    for name in ("tt", "ss", "ff"):
        for v in (0.5, 0.9, 1.3):
            p = predict(sizes, corners[name], 27, v)
            print(f"{name} vctrl={v:.1f} f_khz={p['f_hz'] / 1e3:.2f} f0_khz={p['f0_hz'] / 1e3:.2f} "
                  f"t_d_ns={p['t_d_s'] * 1e9:.1f} window_v={p['window_v']:.4f} v_os={p['v_os']:.4f} "
                  f"idd_ua={p['idd_a'] * 1e6:.3f} slope_khz_v={p['slope_hz_per_v'] / 1e3:.1f}")
    sys.exit(0)
