# ------------------------------------------------------------------------------
# test_sizes.py        netlist widths against the decoder sizing
# ------------------------------------------------------------------------------
import re
import sys
from collections import defaultdict
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import size_decoder  # noqa: E402
from lechar import read_table  # noqa: E402

GRID = 0.005
TABLE = ROOT / "tables" / "le_tt.csv"
CELLS = ("clkgen", "predec2to4", "rowdrv8", "latch", "senstim")
INPUTS = {"inv": "a", "nand2": "ab", "nand3": "abc", "nor2": "ab"}

# X<stage>[_<group>]_<n|p><input>
SIZED = re.compile(r"^x(?P<stage>[a-z]+\d*)(?:_(?P<group>[a-z0-9]+))?_(?P<pol>[np])(?P<input>[a-z])$")


# ==== Netlist reading ==========================================================
def devices(text):
    """Sized devices as {(subckt, stage, group, pol, input): (w, nf)}."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = {}
    subckt = None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            subckt = words[1].lower()
            continue
        if head == ".ends":
            subckt = None
            continue
        match = SIZED.match(head)
        if not match:
            continue
        params = dict(word.lower().split("=", 1) for word in words if "=" in word)
        if "w" not in params:
            raise ValueError(f"{head} has no width")
        key = (subckt, match["stage"], match["group"], match["pol"], match["input"])
        if key in found:
            raise ValueError(f"{head} appears twice in {subckt}")
        found[key] = (float(params["w"]), int(params.get("nf", 1)))
    return found


def expected():
    """Sized stages from the script: {stage: (cell, kind, wn, nf_n, wp, nf_p)}."""
    result = size_decoder.size(read_table(TABLE))
    stages = {}
    for row in size_decoder.table_rows(result):
        kind = size_decoder.lookup(read_table(TABLE), row["gate"], row["edge"])["kind"]
        stages[row["stage"]] = (row["cell"], kind, row["wn_um"], row["nf_n"], row["wp_um"], row["nf_p"])
    return stages


def side_branches():
    """Devices on the CLK pin that the pin budget counts: {(stage, pol, input): w}."""
    return {
        ("ckb", "n", "a"): size_decoder.CKB_WN,
        ("ckb", "p", "a"): size_decoder.CKB_WP,
    }


def mismatches(cell, text, stages):
    """Every disagreement between one cell's netlist and the script."""
    found = devices(text)
    problems = []
    for stage, (stage_cell, kind, wn, nf_n, wp, nf_p) in stages.items():
        if stage_cell != cell:
            continue
        groups = {(k[0], k[2]) for k in found if k[1] == stage}
        if not groups:
            problems.append(f"{cell}: no devices of stage {stage}")
            continue
        for subckt, group in sorted(groups, key=str):
            for pol, width, fingers in (("n", wn, nf_n), ("p", wp, nf_p)):
                for pin in INPUTS[kind]:
                    key = (subckt, stage, group, pol, pin)
                    if key not in found:
                        problems.append(f"{cell}: {stage} {group or ''} {pol}{pin} missing")
                        continue
                    w, nf = found[key]
                    if abs(w - width) > GRID:
                        problems.append(f"{cell}: {stage} {group or ''} {pol}{pin} w={w} against {width:.3f}")
                    if nf != fingers:
                        problems.append(f"{cell}: {stage} {group or ''} {pol}{pin} nf={nf} against {fingers}")
    if cell == "clkgen":
        for (stage, pol, pin), width in side_branches().items():
            keys = [k for k in found if k[1] == stage and k[3] == pol and k[4] == pin]
            if len(keys) != 1:
                problems.append(f"clkgen: {stage} {pol}{pin} not found once")
            elif abs(found[keys[0]][0] - width) > GRID:
                problems.append(f"clkgen: {stage} {pol}{pin} w={found[keys[0]][0]} against {width}")
    return problems


# ==== Tests ====================================================================
@pytest.fixture(scope="module")
def stages():
    return expected()


@pytest.mark.parametrize("cell", CELLS)
def test_netlist_matches_sizing(cell, stages):
    text = (ROOT / "cells" / f"{cell}.spice").read_text()
    assert mismatches(cell, text, stages) == []


def test_every_stage_is_checked(stages):
    assert {cell for cell, *_ in stages.values()} == set(CELLS)
    assert {"cnand", "cinv", "pnand", "pinv", "rnand", "rinv", "lbuf1", "prenor", "preinv"} <= set(stages)


def test_latch_has_both_outputs(stages):
    found = devices((ROOT / "cells" / "latch.spice").read_text())
    assert {k[2] for k in found if k[1] == "lbuf1"} == {"q", "qb"}


def bump(text, device, key, change):
    """Change one parameter of one device line; the result must differ."""
    pattern = re.compile(rf"^({device} .*? {key}=)([0-9.]+)", re.M)
    planted = pattern.sub(lambda m: m[1] + f"{change(float(m[2])):g}", text, count=1)
    assert planted != text
    return planted


def test_planted_width_is_caught(stages):
    text = (ROOT / "cells" / "rowdrv8.spice").read_text()
    planted = bump(text, "Xrinv_pa", "w", lambda w: w + 0.025)
    problems = mismatches("rowdrv8", planted, stages)
    assert len(problems) == 1 and "rinv" in problems[0]


def test_planted_finger_and_missing_input_are_caught(stages):
    text = (ROOT / "cells" / "predec2to4.spice").read_text()
    fingers = bump(text, "Xpnand_na", "nf", lambda nf: nf - 1)
    assert any("nf=" in p and "pnand" in p for p in mismatches("predec2to4", fingers, stages))
    missing = "\n".join(line for line in text.splitlines() if not line.startswith("Xpnand_nc"))
    assert any("missing" in p for p in mismatches("predec2to4", missing, stages))


def test_planted_pin_budget_device_is_caught(stages):
    text = (ROOT / "cells" / "clkgen.spice").read_text()
    planted = bump(text, "Xckb_na", "w", lambda w: 2 * w)
    assert any("ckb" in p for p in mismatches("clkgen", planted, stages))


def test_planted_precharge_branch_is_caught(stages):
    text = (ROOT / "cells" / "senstim.spice").read_text()
    planted = bump(text, "Xprenor_na", "w", lambda w: w / 2)
    problems = mismatches("senstim", planted, stages)
    assert len(problems) == 1 and "prenor" in problems[0]


def test_committed_csv_is_current(tmp_path):
    out = tmp_path / "sizes.csv"
    result = size_decoder.size(read_table(TABLE))
    size_decoder.write_csv(out, result, "tables/le_tt.csv")
    assert out.read_text() == (ROOT / "tables" / "decoder_sizes.csv").read_text()


def test_garbled_device_raises():
    with pytest.raises(ValueError):
        devices(".subckt x A\nXrinv_pa WL Y VDDP VDDP sky130_fd_pr__pfet_01v8 l=0.15\n.ends\n")


# ==== Sizing arithmetic ========================================================
def test_best_stage_effort_known_answers():
    assert size_decoder.best_stage_effort(0.0) == pytest.approx(2.71828, rel=1e-4)
    assert size_decoder.best_stage_effort(1.0) == pytest.approx(3.5911, rel=1e-3)


def test_equal_effort_and_path_figures():
    table = read_table(TABLE)
    result = size_decoder.size(table)
    timed = result["timed"]
    for stage in timed:
        assert stage.g * stage.cout / stage.cin == pytest.approx(result["f"], rel=1e-6)
    G, B, H, F = size_decoder.path_figures(timed, result["load"])
    assert F == pytest.approx(result["f"] ** len(timed), rel=1e-6)
    assert H == pytest.approx(result["load"] / result["cin_clk"], rel=1e-9)
    # EN into 12 NAND3 and a line into 16 NAND3 dominate the branching
    assert 12 * 16 < B < 2 * 12 * 16 * 2


def test_missing_table_row_raises(tmp_path):
    text = TABLE.read_text().splitlines()
    path = tmp_path / "le.csv"
    path.write_text("\n".join(line for line in text if not line.startswith("nand3_lo")) + "\n")
    with pytest.raises(size_decoder.SizingError):
        size_decoder.size(read_table(path))
