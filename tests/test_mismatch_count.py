import math
import shutil
import statistics
import time
from pathlib import Path

import pytest

from gibsize.corners import find_corner, read_corners, write_header
from gibsize.ngspice import run_deck
from gibsize.render import RenderError, add_counts, add_junctions

REPO = Path(__file__).resolve().parents[1]
LIMITS = REPO / "signoff" / "vco.limits.toml"

NFET = "sky130_fd_pr__nfet_01v8"
PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
# AGAUSS draws at parse time, before any .control line runs, and run_deck writes the kit's own
# .spiceinit, so the seed goes in as .option seed (a `set rndseed` in the control block does not fix it).
SEED = 5
SAMPLES = 100  # copies of each case, one mismatch draw each
V_GS = 0.55
V_DS = 1.8
V_EB = 0.65

# units a copy, and one template line a unit count: nfet (d, g, s, b), pnp (c, b, e)
DEVICES = {
    "nfet": {"units": 4, "line": f"X{{name}} {{node}} g 0 0 {NFET} W=1 L=5.61 m={{units}}"},
    "pnp": {"units": 24, "line": f"X{{name}} 0 0 {{node}} {PNP} m={{units}}"},
}
CASES = ("mult", "separate", "m_only")

# The ratio of two sigmas from n samples each has a relative sampling error of
# about sqrt(2)/sqrt(2*(n - 1)), so 3 of those is the band the matched pairs must meet.
BAND = 3 / math.sqrt(SAMPLES - 1)


def figure(device, case, sample):
    return f"i_{device}_{case}_{sample:03d}_a"


def instances(device, case, sample):
    """SPICE lines of one copy: m=N as the renderer writes it, N separate units, or m=N alone."""
    units = DEVICES[device]["units"]
    template = DEVICES[device]["line"]
    node = f"n_{device}_{case}_{sample:03d}"
    where = f"{device} {case} {sample}"
    if case == "separate":
        lines = [template.format(name=f"_{device}_{case}_{sample:03d}_{unit}", node=node, units=1)
                 for unit in range(units)]
    else:
        lines = [template.format(name=f"_{device}_{case}_{sample:03d}", node=node, units=units)]
    text = "\n".join(lines)
    if device == "nfet":
        text = add_junctions(text, where)
    if case != "m_only":
        text = add_counts(text, where)
    return text


def deck_text(device, header):
    supply = V_DS if device == "nfet" else V_EB
    lines = [f"* mismatch of one m=N {device} against N units, {SAMPLES} copies a case, one op",
             f".include {header}",
             f".option seed={SEED}",
             ".temp 27"]
    if device == "nfet":
        lines.append(f"V_G g 0 {V_GS}")
    control = []
    for case in CASES:
        for sample in range(SAMPLES):
            node = f"n_{device}_{case}_{sample:03d}"
            lines.append(f"V_{node} {node} 0 {supply}")
            lines.append(instances(device, case, sample))
            control.append(f'echo "{figure(device, case, sample)} = $&v_{node}#branch"')
    lines += [".control", "set num_threads=1", "op", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def spread(values):
    return statistics.stdev(values) / statistics.fmean(values)


@pytest.fixture(scope="module")
def header(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice not found on PATH: this test needs it"

    # TT WITH MISMATCH ON
    corner = find_corner(read_corners(LIMITS), "tt")
    path = write_header(corner, tmp_path_factory.mktemp("corner") / "corner.spice", reading="kit")
    text = path.read_text()
    assert text.count(".param MC_MM_SWITCH=0") == 1, f"{path}: no single MC_MM_SWITCH line to switch on"
    path.write_text(text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1"))
    return path.resolve()


@pytest.fixture(scope="module", params=DEVICES)
def measured(request, header, tmp_path_factory):
    device = request.param
    run_dir = tmp_path_factory.mktemp(f"mismatch_{device}")
    deck = run_dir / f"mismatch_{device}.sp"
    deck.write_text(deck_text(device, header))
    names = [figure(device, case, sample) for case in CASES for sample in range(SAMPLES)]
    start = time.monotonic()
    figures = run_deck(deck, run_dir, figures=names)
    elapsed = time.monotonic() - start

    # SOURCE CURRENTS IN UA
    results = {}
    for case in CASES:
        values = [-1e6 * figures[figure(device, case, sample)] for sample in range(SAMPLES)]
        results[case] = {"mean_ua": statistics.fmean(values), "spread": spread(values)}
        print(f"{device} {case}: n = {SAMPLES}, seed = {SEED}, mean = {results[case]['mean_ua']:.6g} uA, "
              f"sigma/mean = {100 * results[case]['spread']:.3f} %")
    print(f"{device}: ngspice run {elapsed:.2f} s")
    return device, results


# MISMATCH OF M=N WITH MULT

@pytest.mark.ngspice
def test_mult_gives_the_mismatch_of_separate_units(measured):
    device, results = measured
    units = DEVICES[device]["units"]
    separate = results["separate"]
    for case in ("mult", "m_only"):
        assert math.isclose(results[case]["mean_ua"], separate["mean_ua"], rel_tol=0.01)

    matched = results["mult"]["spread"] / separate["spread"]
    alone = results["m_only"]["spread"] / separate["spread"]
    print(f"{device}, {units} units: mult/separate = {matched:.3f}, m alone/separate = {alone:.3f} "
          f"(sqrt({units}) = {math.sqrt(units):.3f}, band +-{BAND:.3f})")
    assert abs(matched - 1) <= BAND
    assert abs(alone - 1) > BAND
    assert abs(alone / math.sqrt(units) - 1) <= BAND


# ADD_COUNTS

def test_add_counts_refuses_a_template_mult():
    line = f"XM_1 d g 0 0 {NFET} W=1 L=5.61 m=2 mult=2"
    with pytest.raises(RenderError, match="mult"):
        add_counts(line, "template")


def test_add_counts_leaves_one_unit_alone():
    text = f"XM_1 d g 0 0 {NFET} W=1 L=5.61 m=1\nXQ_1 0 0 e {PNP}"
    assert add_counts(text, "template") == text
