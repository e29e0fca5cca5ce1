# ------------------------------------------------------------------------------
# test_merge_fingers.py        tests of the finger merge of an extraction
# ------------------------------------------------------------------------------

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import merge_fingers  # noqa: E402

CASES = ROOT / "tests" / "cases"
SCHEMATIC = (CASES / "merge_schematic.spice").read_text()


def merged(case):
    return merge_fingers.convert((CASES / case).read_text(), SCHEMATIC)


def devices(netlist):
    found = []
    for line in netlist.splitlines():
        if line.startswith("X"):
            words = line.split()
            params = dict(word.split("=") for word in words[6:])
            found.append((words[1:6], {k: float(v) for k, v in params.items()}))
    return found


# ==== Known answer ============================================================
def test_mirrored_fingers_keep_their_terminals():
    nets, params = devices(merged("merge_mirrored.spice"))[0]
    assert nets == ["VSS", "A", "Y", "VSS", "sky130_fd_pr__nfet_01v8"]
    assert params["w"] == pytest.approx(1.0)
    assert (params["nf"], params["m"]) == (1, 2)
    assert params["l"] == pytest.approx(0.15)

    # one finger each way, so the lower net name is the drain; the other
    # finger's source area lands on it; areas are given for one copy
    assert params["ad"] == pytest.approx((0.37 + 0.23) / 2)
    assert params["pd"] == pytest.approx((3.7 + 2.3) / 2)
    assert params["as"] == pytest.approx((0.41 + 0.11) / 2)
    assert params["ps"] == pytest.approx((4.1 + 1.1) / 2)


def test_narrower_finger_stays_apart():
    nets, params = devices(merged("merge_mirrored.spice"))[1]
    assert nets == ["Y", "A", "VSS", "VSS", "sky130_fd_pr__nfet_01v8"]
    assert (params["w"], params["nf"], params["m"]) == (0.5, 1, 1)
    assert (params["ad"], params["as"], params["pd"], params["ps"]) == (0.13, 0.29, 1.3, 2.9)


def test_lone_device_is_unchanged():
    nets, params = devices(merged("merge_mirrored.spice"))[2]
    assert nets == ["VDDP", "A", "Y", "VDDP", "sky130_fd_pr__pfet_01v8"]
    assert (params["ad"], params["as"], params["pd"], params["ps"]) == (0.2, 0.1, 2, 1)
    assert (params["w"], params["nf"], params["m"]) == (2, 1, 1)


def test_port_order_and_capacitors():
    lines = merged("merge_mirrored.spice").splitlines()
    assert ".subckt inv A Y VDDP VSS" in lines
    assert [line for line in lines if line.startswith("C")] == [
        "Cw0 A VSS 2.5e-16", "Cw1 A Y 0", "Cw2 Y VSS 1.5e-15"]
    assert lines[-1] == ".ends inv"


def test_most_fingers_set_the_drain_in_any_order():
    text = (CASES / "merge_mirrored.spice").read_text()
    lines = text.splitlines()
    first, middle = lines.index(next(l for l in lines if l.startswith("X0 "))), \
        lines.index(next(l for l in lines if l.startswith("X1 ")))
    lines[first], lines[middle] = lines[middle], lines[first]
    swapped = merge_fingers.convert("\n".join(lines), SCHEMATIC)
    assert devices(swapped) == devices(merged("merge_mirrored.spice"))


def test_comment_states_the_rule():
    header = "\n".join(line for line in merged("merge_mirrored.spice").splitlines()
                       if line.startswith("*"))
    assert "scripts/merge_fingers.py" in header
    assert "area and perimeter are added to the merged terminal" in header
    assert "4 fingers as 3 devices, 3 capacitors" in header


# ==== Devices that are not parallel ===========================================
def test_different_gate_length_bulk_nets_or_model_stay_apart():
    found = devices(merged("merge_apart.spice"))
    assert len(found) == 6
    assert all(params["nf"] == 1 and params["m"] == 1 and params["w"] == 1 for _, params in found)
    assert sorted(nets[1] for nets, _ in found) == ["A", "A", "A", "A", "A", "B"]
    assert sorted(params["l"] for _, params in found) == [0.15] * 5 + [0.3]
    assert sorted(nets[3] for nets, _ in found) == ["M"] + ["VSS"] * 5
    assert sorted(nets[4] for nets, _ in found)[-1] == "sky130_fd_pr__nfet_01v8_lvt"


# ==== Inputs that must fail ===================================================
@pytest.mark.parametrize("case, message", [
    ("merge_garbled.spice", "drain, gate, source, bulk and model"),
    ("merge_missing_area.spice", "X1 has no as"),
])
def test_bad_device_line_fails(case, message):
    with pytest.raises(merge_fingers.MergeError, match=message):
        merged(case)


@pytest.mark.parametrize("text, message", [
    ("", "no complete .subckt"),
    (".subckt inv\nX0 Y A VSS VSS n ad=1 pd=1 as=1 ps=1 w=1 l=0.15\n", "no complete .subckt"),
    (".subckt inv\nR0 Y VSS 10\n.ends\n", "cannot read"),
    (".subckt inv\nX0 Y A VSS VSS n ad=1 pd=1 as=1 ps=1 w=1 l=0.15 m=2\n.ends\n", "unknown parameter"),
    (".subckt inv\nX0 Y A VSS VSS n ad=1 pd=1 as=1 ps=1 w=1u? l=0.15\n.ends\n", "not a number"),
    (".subckt inv\nC0 Y VSS\n.ends\n", "two nets and a value"),
    (".subckt inv\n.ends\n", "holds no devices"),
    (".subckt inv\nX0 Y A VSS VSS n ad=1 pd=1 as=1 ps=1 w=1 l=0.15\n.ends\nX1\n", "after .ends"),
])
def test_garbled_text_fails(text, message):
    with pytest.raises(merge_fingers.MergeError, match=message):
        merge_fingers.convert(text, SCHEMATIC)


def test_unlabelled_port_fails():
    text = (CASES / "merge_mirrored.spice").read_text().replace("VDDP", "a_10_20#")
    with pytest.raises(merge_fingers.MergeError, match="labelled VDDP"):
        merge_fingers.convert(text, SCHEMATIC)


def test_cell_missing_from_schematic_fails():
    with pytest.raises(merge_fingers.MergeError, match="no .subckt inv"):
        merge_fingers.convert((CASES / "merge_mirrored.spice").read_text(), ".subckt other A\n.ends\n")


def test_missing_file_fails(tmp_path):
    output = tmp_path / "inv.spice"
    status = merge_fingers.main([str(tmp_path / "absent.spice"), str(CASES / "merge_schematic.spice"),
                                 str(output)])
    assert status == 1
    assert not output.exists()


def test_majority_of_fingers_sets_the_drain():
    text = """.subckt inv A Y VDDP VSS
X0 VSS A Y VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=1 l=0.15
X1 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=3 as=0.4 ps=4 w=1 l=0.15
X2 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=5 as=0.6 ps=6 w=1 l=0.15
X3 VDDP A Y VDDP sky130_fd_pr__pfet_01v8 ad=0.2 pd=2 as=0.1 ps=1 w=2 l=0.15
.ends
"""
    nets, params = devices(merge_fingers.convert(text, SCHEMATIC))[0]
    assert nets == ["Y", "A", "VSS", "VSS", "sky130_fd_pr__nfet_01v8"]
    assert params["m"] == 3
    assert params["ad"] == pytest.approx((0.3 + 0.5 + 0.2) / 3)
    assert params["as"] == pytest.approx((0.4 + 0.6 + 0.1) / 3)


# ==== Substrate ================================================================
def test_floating_substrate_is_grounded():
    lines = merged("merge_floating_substrate.spice").splitlines()
    caps = [line for line in lines if line.startswith("C")]
    assert caps == ["Cw0 A 0 1e-16", "Cw1 Y 0 2e-16", "Cw2 Y A 5e-17"]
    assert any("SUB" in line and "tied to ground" in line for line in lines)


def test_tapped_cell_keeps_its_nets():
    lines = merged("merge_mirrored.spice").splitlines()
    assert not any("tied to ground" in line for line in lines)


# ==== Mismatch ================================================================
def test_merged_copies_carry_the_kit_multiplier():
    for _, params in devices(merged("merge_mirrored.spice")):
        assert params.get("mult", 1) == params["m"]
