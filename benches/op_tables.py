"""Operating-point tables of doc/vco.md from benches/op.sp on the schematic cells."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

from gibsize import corners as corners_mod
from gibsize.ngspice import run_many

ROOT = Path(__file__).resolve().parent.parent
OP_DECK = ROOT / "benches" / "op.sp"
LIMITS = ROOT / "signoff" / "vco.limits.toml"
CELLS = ("vco_bias", "vco_vi", "vco_ota", "vco_cmp", "vco")
POINTS = (("ss", -40, 1.62), ("tt", 27, 1.8), ("ff", 85, 1.98))
VCTRL = (("vc0p5", "0.5 V"), ("vc1p3", "1.3 V"))


def ratio(a, b, scale=1.0, offset=0.0):
    return lambda f: scale * f[a] / f[b] + offset


# (label, figure or function of the figures, decimals)
TABLES = {
    "VCO_VI": [
        ("I_VI (µA)", "vi_i_vi_ua", 4),
        ("vx − vos (mV)", "vi_vx_offset_mv", 2),
        ("vgn (V)", "vi_vgn_v", 3),
        ("vgn, q low − q high (mV)", "vi_vgn_step_mv", 2),
        ("vgn, kick at the edges, peak to peak (mV)", "vi_vgn_kick_mv", 1),
        ("error amplifier tail (µA)", "vi_idd_ua", 4),
        ("gm of M_EAP (µS)", "vi_eap_gm_us", 3),
        ("gm of M_SINK (µS)", "vi_sink_gm_us", 3),
        ("M_SINK V_DS = vx (V)", "vi_vx_v", 3),
        ("M_SINK V_DSsat (V)", "vi_sink_vdsat_v", 3),
        ("M_EATAIL V_SD (V)", "vi_eatail_vsd_v", 3),
        ("M_EATAIL V_DSsat (V)", "vi_eatail_vdsat_v", 3),
        ("M_EAP V_SD (V)", "vi_eap_vsd_v", 3),
        ("M_EAN V_SD (V)", "vi_ean_vsd_v", 3),
        ("M_EAL1 V_DS (V)", "vi_eal1_vds_v", 3),
    ],
    "VCO_OTA": [
        ("I_ref, M_REF (µA)", "ota_i_ref_ua", 4),
        ("I_up, q high (µA)", "ota_i_up_qhigh_ua", 4),
        ("I_up, q low (µA)", "ota_i_up_qlow_ua", 4),
        ("I_dn, q high (µA)", "ota_i_dn_qhigh_ua", 4),
        ("I_dn, q low (µA)", "ota_i_dn_qlow_ua", 4),
        ("I_up/I_VI − 1, q high (%)", ratio("ota_i_up_qhigh_ua", "vi_i_vi_ua", 100, -100), 2),
        ("I_dn/I_VI − 1, q low (%)", ratio("ota_i_dn_qlow_ua", "vi_i_vi_ua", 100, -100), 2),
        ("I_dn/(I_up + I_dn) (%)", "ota_duty_pct", 2),
        ("charge-pump supply (µA)", "ota_idd_ua", 4),
        ("same, over I_VI", ratio("ota_idd_ua", "vi_i_vi_ua"), 3),
        ("gm/I_D of M_TAIL (1/V)", "ota_tail_gm_id_per_v", 1),
        ("gm/I_D of M_LD2 (1/V)", "ota_ld2_gm_id_per_v", 1),
        ("iref, q high (V)", "ota_iref_qhigh_v", 4),
        ("iref, q low (V)", "ota_iref_qlow_v", 4),
        ("up, q high (V)", "ota_up_qhigh_v", 4),
        ("up, q low (V)", "ota_up_qlow_v", 4),
        ("dn, q high (V)", "ota_dn_qhigh_v", 3),
        ("dn, q low (V)", "ota_dn_qlow_v", 3),
        ("M_TAIL V_DSsat (V)", "ota_tail_vdsat_v", 3),
        ("M_REF V_DSsat (V)", "ota_ref_vdsat_v", 3),
        ("M_LD1 V_SD (V)", "ota_ld1_vsd_v", 3),
        ("M_LD2 V_SD, q high (V)", "ota_ld2_vsd_qhigh_v", 3),
        ("M_LD2 V_DSsat (V)", "ota_ld2_vdsat_v", 3),
        ("M_UPON V_SD, q high (V)", "ota_upon_vsd_qhigh_v", 3),
        ("M_UPOFF V_SD, q low (V)", "ota_upoff_vsd_qlow_v", 3),
        ("M_DNOFF V_DS, q high (V)", "ota_dnoff_vds_qhigh_v", 3),
        ("M_DNON V_DS, q low (mV)", "ota_dnon_vds_qlow_mv", 1),
    ],
    "VCO_CMP": [
        ("tail, mid-ramp (µA)", "cmp_i_tail_ua", 3),
        ("tail, at the lower threshold (µA)", "cmp_i_tail_at_xlow_ua", 3),
        ("one bleed (µA)", "cmp_i_bleed_ua", 3),
        ("hold sink M_FBS, q high (µA)", "cmp_i_hold_qhigh_ua", 3),
        ("hold sink M_FBS, greatest in the period (µA)", "cmp_i_hold_max_ua", 3),
        ("M_LDP, q high (µA)", "cmp_i_ldp_qhigh_ua", 3),
        ("M_LDP, q low (µA)", "cmp_i_ldp_qlow_ua", 3),
        ("M_OUTA, q high (µA)", "cmp_i_outa_qhigh_ua", 3),
        ("M_OUTB, q high (µA)", "cmp_i_outb_qhigh_ua", 3),
        ("M_OUTA, q low (µA)", "cmp_i_outa_qlow_ua", 3),
        ("M_OUTB, q low (µA)", "cmp_i_outb_qlow_ua", 3),
        ("diodes and output stage, average (µA)", "cmp_idd_ua", 3),
        ("inverter M_I2P/M_I2N, average (µA)", "cmp_i2_idd_ua", 3),
        ("x, q high (V)", "cmp_x_qhigh_v", 4),
        ("x, q low (V)", "cmp_x_qlow_v", 4),
        ("dp, q high (V)", "cmp_dp_qhigh_v", 3),
        ("dn, q high (V)", "cmp_dn_qhigh_v", 3),
        ("na, q high (V)", "cmp_na_qhigh_v", 3),
        ("na, q low (V)", "cmp_na_qlow_v", 3),
        ("o2, q high (V)", "cmp_o2_qhigh_v", 3),
        ("o2, q low (V)", "cmp_o2_qlow_v", 3),
        ("M_CTAIL V_DS, mid-ramp q high (V)", "cmp_ctail_qhigh_v", 3),
        ("M_CTAIL V_DS, mid-ramp q low (V)", "cmp_ctail_qlow_v", 3),
        ("M_CTAIL V_DS, at the upper threshold (V)", "cmp_ctail_at_xhigh_v", 3),
        ("M_CTAIL V_DS, at the lower threshold (V)", "cmp_ctail_at_xlow_v", 3),
        ("M_CTAIL V_DSsat, mid-ramp (V)", "cmp_tail_vdsat_v", 3),
        ("M_CTAIL V_DSsat, at the lower threshold (V)", "cmp_tail_vdsat_at_xlow_v", 3),
        ("M_INP V_DS, q high (V)", "cmp_inp_vds_qhigh_v", 3),
        ("M_INN V_DS, q low (V)", "cmp_inn_vds_qlow_v", 3),
    ],
    "TOP": [
        ("f (kHz)", "f_khz", 1),
        ("duty of q (%)", "duty_pct", 2),
        ("supply current (µA)", "idd_ua", 2),
        ("vos (V)", "bias_vos_v", 4),
        ("vlo, q low (V)", "bias_vlo_v", 4),
        ("vmid, q low (V)", "bias_vmid_v", 4),
        ("vhi, q high (V)", "bias_vhi_v", 4),
        ("vbn (V)", "bias_vbn_v", 3),
        ("V_SG on vbp (V)", "bias_vsg_vbp_v", 3),
    ],
}


class OpTableError(RuntimeError):
    pass


def point_name(process, temp, vdd):
    return f"{process}_{'m' if temp < 0 else ''}{abs(temp)}C_{vdd:g}V".replace(".", "p")


def deck_text(corner, temp, vdd, cells_dir, vctrl, header=None):
    """One deck for one VCTRL: the kit's model warnings of a second tran in the same run can split an
    echoed line of the first in the log."""
    lines = [f"* op tables: benches/op.sp at corner {corner['name']}, {temp:g} degC, {vdd:g} V"]
    lines += header(corner) if header else corners_mod.header_lines(corner)
    lines += [f".temp {temp:g}", f".param vdd={vdd:g}"]
    lines += [Path(cells_dir, f"{cell}.spice").read_text() for cell in CELLS]
    bench = OP_DECK.read_text()
    if bench.count("foreach vc 0.5 1.3\n") != 1:
        raise OpTableError(f"{OP_DECK}: no line 'foreach vc 0.5 1.3'")
    return "\n".join(lines) + "\n" + bench.replace("foreach vc 0.5 1.3\n", f"foreach vc {vctrl}\n")


def figure_names(tags=tuple(tag for tag, _ in VCTRL)):
    names = set()
    for rows in TABLES.values():
        for _, what, _ in rows:
            names.update([what] if isinstance(what, str) else [])
    names.update({"vi_i_vi_ua", "ota_idd_ua"})
    return sorted(f"{tag}_{n}" for tag in tags for n in names)


def run_points(cells_dir, runs, workers=3, header=None):
    """{point: figures} of every point in POINTS, one ngspice run a point and VCTRL."""
    corners = corners_mod.read_corners(LIMITS)
    jobs, keys = [], []
    for process, temp, vdd in POINTS:
        corner = corners_mod.find_corner(corners, process)
        for tag, label in VCTRL:
            run_dir = Path(runs) / point_name(process, temp, vdd) / tag
            run_dir.mkdir(parents=True, exist_ok=True)
            deck = run_dir / "op_run.sp"
            deck.write_text(deck_text(corner, temp, vdd, cells_dir, label.split()[0], header))
            jobs.append((deck, run_dir / "run", figure_names((tag,))))
            keys.append((process, temp, vdd))
    by_point = {point: {} for point in POINTS}
    for key, result in zip(keys, run_many(jobs, workers)):
        if isinstance(result, str):
            raise OpTableError(result)
        by_point[key].update(result)
    return by_point


def table(name, figures_by_point):
    """Markdown table NAME from {(process, temp, vdd): {figure: value}}; a missing figure raises."""
    head = ["| |"]
    for (process, temp, vdd) in figures_by_point:
        for tag, vc in VCTRL:
            head.append(f" {process} {temp:g} °C {vdd:g} V, {vc} |")
    lines = ["".join(head), "|---" * (1 + 2 * len(figures_by_point)) + "|"]
    for label, what, digits in TABLES[name]:
        cells = [f"| {label} |"]
        for point, figures in figures_by_point.items():
            for tag, _ in VCTRL:
                own = {k[len(tag) + 1:]: v for k, v in figures.items() if k.startswith(tag + "_")}
                try:
                    value = own[what] if isinstance(what, str) else what(own)
                except KeyError as err:
                    raise OpTableError(f"op table {name}: {label}: no figure {err} at {point} {tag}") \
                        from None
                cells.append(f" {value:.{digits}f} |")
        lines.append("".join(cells))
    return "\n".join(lines)


def replace_tables(text, tables, source):
    """Text with the table after each '<!-- op table NAME -->' line replaced; every NAME must be there."""
    out = text
    for name, body in tables.items():
        pattern = re.compile(rf"(<!-- op table {name} -->\n)(?:[^|\n][^\n]*\n\n)?(?:\|[^\n]*\n)+")
        if len(pattern.findall(out)) != 1:
            raise OpTableError(f"op table {name}: the marker with a table after it is not in the file once")
        out = pattern.sub(lambda m: m.group(1) + source + "\n\n" + body + "\n", out)
    return out


def source_line(cells_dir):
    def commit(*path):
        out = subprocess.run(["git", "-C", str(ROOT), "log", "-1", "--format=%h", "--", *path],
                             capture_output=True, text=True).stdout.strip()
        return out or "uncommitted"

    return (f"Generated by `python benches/op_tables.py --write doc/vco.md` from the cells of commit "
            f"{commit(str(cells_dir))} with gibsize of commit {commit()} (ngspice 45, schematic).")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cells", default=str(ROOT / "cells"))
    parser.add_argument("--runs", default=str(ROOT / "build" / "op"))
    parser.add_argument("--write", metavar="DOC")
    args = parser.parse_args(argv)
    by_point = run_points(args.cells, args.runs)
    tables = {name: table(name, by_point) for name in TABLES}
    if args.write:
        path = Path(args.write)
        path.write_text(replace_tables(path.read_text(), tables, source_line(args.cells)))
    for name, body in tables.items():
        print(f"{name}\n{body}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
