"""gm/ID tables (gibsize.lut): a small table built here against a direct ngspice operating point.

The small table: corner tt at 27 degC, L = 0.5 and 1 um, V_DS = 0.1, 0.5, 0.9, 1.8 V,
V_SB = 0 and 0.2 V, V_GS in the full table's 25 mV steps; built by build_tables (two
runs, nfet and pfet, and the pnp's V_EB table, in parallel). One more run takes each device's operating point
at a V_GS between the grid's points; the look-up at that point's gm/ID must give its
V_GS, I_D/W and gm within 1 %. A fourth run, with an L below the kit's smallest bin,
must fail and leave no table. Four ngspice runs in all, each under a second.
"""

import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from gibsize import lut
from gibsize.cli import main
from gibsize.corners import find_corner, read_corners, write_header
from gibsize.ngspice import RunFailed, run_deck

SMALL = {
    "l_um": (0.5, 1.0),
    "vds": (0.1, 0.5, 0.9, 1.8),
    "vsb": (0.0, 0.2),
    "vgs_max": 1.8,
    "vgs_step": 0.025,
}

LIMITS = """\
kind = "analog"
kit = "{kit}"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
"""

# One bias per device: (device, L um, |V_GS| V, |V_DS| V, |V_SB| V), V_GS off the 25 mV grid.
BIAS = {
    "nfet_01v8": (0.5, 0.6130, 0.9, 0.0),
    "pfet_01v8": (1.0, 0.8630, 0.9, 0.2),
}

OP_DECK = """\
* one operating point per device, W = 1 um, for the look-up test
.include corner.spice
.temp 27
V_GN gn 0 {n_vgs}
V_DN dn 0 {n_vds}
V_BN bn 0 {n_vbs}
XMN dn gn 0 bn sky130_fd_pr__nfet_01v8 W=1 L={n_l}
V_GP gp 0 {p_vgs}
V_DP dp 0 {p_vds}
V_BP bp 0 {p_vbs}
XMP dp gp 0 bp sky130_fd_pr__pfet_01v8 W=1 L={p_l}
* the pnp at 100 nA of emitter current, base and collector at 0 V
I_E 0 e 100n
XQ 0 0 e sky130_fd_pr__pnp_05v5_W3p40L3p40
.control
set num_threads=1
op
let n_id_ua = abs(@m.xmn.msky130_fd_pr__nfet_01v8[id])*1e6
let n_gm_us = @m.xmn.msky130_fd_pr__nfet_01v8[gm]*1e6
let p_id_ua = abs(@m.xmp.msky130_fd_pr__pfet_01v8[id])*1e6
let p_gm_us = @m.xmp.msky130_fd_pr__pfet_01v8[gm]*1e6
echo "n_id_ua = $&n_id_ua"
echo "n_gm_us = $&n_gm_us"
echo "p_id_ua = $&p_id_ua"
echo "p_gm_us = $&p_gm_us"
op
let pnp_veb_mv = v(e)*1e3
echo "pnp_veb_mv = $&pnp_veb_mv"
.endc
.end
"""


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice not found on PATH: these tests need it"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set: these tests need the kit"
    root = tmp_path_factory.mktemp("lut")
    limits = limits_file(root)
    progress = root / "progress.txt"
    with open(progress, "w") as handle:
        records = lut.build_tables(limits, root / "lut", root / "runs", jobs=2, grid=SMALL, progress=handle,
                                   devices=("nfet_01v8", "pfet_01v8", "pnp_05v5"))
    assert [(r["device"], r["corner"], r["temp"]) for r in records] == [
        ("nfet_01v8", "tt", 27.0),
        ("pfet_01v8", "tt", 27.0),
        ("pnp_05v5", "tt", 27.0),
    ]
    assert progress.read_text().splitlines()[-1] == "lut: 3/3 runs"
    out = {device: lut.open_table(device, "tt", 27, root / "lut") for device in ("nfet_01v8", "pfet_01v8")}
    out["pnp_05v5"] = lut.open_pnp("tt", 27, root / "lut")
    return out


@pytest.fixture(scope="module")
def direct(tmp_path_factory):
    """The direct operating points, one ngspice run: {device: (I_D uA, gm uS)}."""
    run = tmp_path_factory.mktemp("op")
    write_header(find_corner(read_corners(limits_file(run)), "tt"), run / "corner.spice")
    (n_l, n_vgs, n_vds, n_vsb), (p_l, p_vgs, p_vds, p_vsb) = BIAS["nfet_01v8"], BIAS["pfet_01v8"]
    deck = run / "op.sp"
    deck.write_text(OP_DECK.format(n_l=n_l, n_vgs=n_vgs, n_vds=n_vds, n_vbs=-n_vsb,
                                   p_l=p_l, p_vgs=-p_vgs, p_vds=-p_vds, p_vbs=p_vsb))
    f = run_deck(deck, run, ["n_id_ua", "n_gm_us", "p_id_ua", "p_gm_us", "pnp_veb_mv"])
    return {"nfet_01v8": (f["n_id_ua"], f["n_gm_us"]), "pfet_01v8": (f["p_id_ua"], f["p_gm_us"]),
            "pnp_05v5": f["pnp_veb_mv"]}


def limits_file(folder, kit="sky130"):
    path = Path(folder) / "small.limits.toml"
    path.write_text(LIMITS.format(kit=kit))
    return path


@pytest.mark.ngspice
def test_table_holds_the_grid(tables):
    table = tables["nfet_01v8"]
    shape = (2, 2, 4, 73)
    for name in lut.QUANTITIES:
        assert table[name].shape == shape, name
    assert str(table["device"]) == "nfet_01v8" and float(table["temp"]) == 27.0
    assert np.all(table["id_w"] > 0) and np.all(table["cgg_w"] > 0)


@pytest.mark.ngspice
@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_lookup_matches_direct_operating_point(tables, direct, device):
    l_um, vgs, vds, vsb = BIAS[device]
    id_ua, gm_us = direct[device]
    gm_id = gm_us / id_ua
    table = tables[device]
    assert lut.vgs_for(table, gm_id, l_um, vds, vsb) == pytest.approx(vgs, rel=0.01)
    assert lut.lookup(table, "id_w", gm_id, l_um, vds, vsb) * 1e6 == pytest.approx(id_ua, rel=0.01)
    assert lut.lookup(table, "gm_w", gm_id, l_um, vds, vsb) * 1e6 == pytest.approx(gm_us, rel=0.01)


@pytest.mark.ngspice
def test_pnp_veb_matches_direct_operating_point(tables, direct):
    """V_EB at 100 nA (between the table's 1 mV points) within 1 mV of the direct op."""
    assert lut.veb_at(tables["pnp_05v5"], 100e-9) * 1e3 == pytest.approx(direct["pnp_05v5"], abs=1.0)


def test_pnp_table_missing_or_garbled_fails(tmp_path):
    path = lut.table_path(tmp_path, "pnp_05v5", "tt", 27)
    with pytest.raises(lut.LutError, match=rf"{path}: no such table"):
        lut.load_pnp(path)
    np.savez(path, veb=np.array([0.5, 0.6]), ie=np.array([2e-9, 1e-9]))
    with pytest.raises(lut.LutError, match="ie does not rise"):
        lut.load_pnp(path)
    np.savez(path, veb=np.array([0.5, np.nan]), ie=np.array([1e-9, 2e-9]))
    with pytest.raises(lut.LutError, match="veb missing or not a finite"):
        lut.load_pnp(path)


@pytest.mark.ngspice
def test_lookup_outside_the_table_fails(tables):
    table = tables["nfet_01v8"]
    with pytest.raises(lut.LutError, match=r"l_um = 4 outside the table"):
        lut.lookup(table, "gm_w", 10, 4.0, 0.9, 0.0)
    with pytest.raises(lut.LutError, match=r"gm/ID = 80 /V outside the table"):
        lut.vgs_for(table, 80, 1.0, 0.9, 0.0)


def test_missing_table_fails_naming_it(tmp_path):
    path = lut.table_path(tmp_path, "nfet_01v8", "ss", -40)
    with pytest.raises(lut.LutError, match=rf"{path}: no such table"):
        lut.load_table(path)


def garble(table, how):
    data = {k: v for k, v in table.items() if k != "path" and not k.startswith("_")}
    if how == "wrong key":
        data["gm"] = data.pop("gm_w")
    elif how == "wrong shape":
        data["gds_w"] = data["gds_w"][:, :, :, :-1]
    elif how == "nan":
        data["cgg_w"] = data["cgg_w"].copy()
        data["cgg_w"][0, 0, 0, 5] = np.nan
    return data


@pytest.mark.parametrize("how,says", [
    ("wrong key", "missing key.* gm_w"),
    ("wrong shape", "gds_w has shape"),
    ("nan", "cgg_w holds NaN"),
    ("not npz", "not a readable table"),
])
def test_garbled_table_fails_naming_it(tables, tmp_path, how, says):
    path = tmp_path / "nfet_01v8_tt_27.npz"
    if how == "not npz":
        path.write_bytes(b"PK\x03\x04 truncated")
    else:
        np.savez(path, **garble(tables["nfet_01v8"], how))
    with pytest.raises(lut.LutError, match=rf"{path}: .*{says}"):
        lut.load_table(path)


def test_cli_refuses_other_kit_by_name(tmp_path, capsys):
    limits = limits_file(tmp_path, kit="nokit")
    assert main(["lut", "--limits", str(limits), "--out", str(tmp_path / "lut"), "--jobs", "1"]) == 1
    assert 'kit = "nokit": gibsize maps the corners of the kit "sky130" only' in capsys.readouterr().err
    assert not (tmp_path / "lut").exists()


@pytest.mark.ngspice
def test_failed_sweep_writes_no_table(tables, tmp_path):
    """L = 0.1 um is below the kit's smallest bin: ngspice stops with an error, and no table is
    left, not even an older one."""
    corner = find_corner(read_corners(limits_file(tmp_path)), "tt")
    grid = dict(SMALL, l_um=(0.1, 1.0), vds=(0.9,), vsb=(0.0,))
    stale = lut.table_path(tmp_path / "lut", "nfet_01v8", "tt", 27)
    stale.parent.mkdir()
    stale.write_bytes(b"a table from an earlier build")
    with pytest.raises(RunFailed, match="sweep.sp"):
        lut.run_sweep("nfet_01v8", corner, 27, tmp_path / "lut", tmp_path / "runs", grid=grid)
    assert not stale.exists()


def test_low_vt_pfet_sweeps_from_its_shortest_length():
    """pfet_01v8_lvt is drawn from L = 0.35 um: its sweep drops the shorter lengths and starts there;
    every other device sweeps the grid as given, a grid shorter than its bins included."""
    grid = dict(SMALL, l_um=(0.15, 0.3, 0.5, 1.0))
    assert lut.device_grid("pfet_01v8_lvt", grid)["l_um"] == (0.35, 0.5, 1.0)
    assert lut.device_grid("pfet_01v8_lvt_w0.5", grid)["l_um"] == (0.35, 0.5, 1.0)
    assert lut.device_grid("pfet_01v8_lvt", SMALL) is SMALL  # 0.5 um first: nothing to drop
    for device in ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_w0.5"):
        assert lut.device_grid(device, grid) is grid


@pytest.mark.ngspice
def test_low_vt_pfet_table_conducts_more_than_the_standard_one(tables, tmp_path):
    """The low-Vt pfet's table, swept from 0.35 um, carries more current than the standard pfet's at
    the same bias in weak and moderate inversion (V_SG = 0.5 and 0.7 V, L = 0.5 um, V_SD = 0.1 V): a
    table swept with the wrong device or sign would not."""
    corner = find_corner(read_corners(limits_file(tmp_path)), "tt")
    grid = dict(SMALL, l_um=(0.15, 0.5, 1.0))
    lut.run_sweep("pfet_01v8_lvt", corner, 27, tmp_path / "lut", tmp_path / "runs", grid=grid)
    lvt = lut.open_table("pfet_01v8_lvt", "tt", 27, tmp_path / "lut")
    assert list(lvt["l_um"]) == [0.35, 0.5, 1.0]
    for vsg in (0.5, 0.7):
        i_lvt = lut.at_vgs(lvt, "id_w", vsg, 0.5, 0.1, 0.0)
        i_std = lut.at_vgs(tables["pfet_01v8"], "id_w", vsg, 0.5, 0.1, 0.0)
        assert i_lvt > 3 * i_std > 0
