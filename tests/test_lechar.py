# ------------------------------------------------------------------------------
# test_lechar.py        logical-effort fit and table reader
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import lechar  # noqa: E402
from lechar import CharError  # noqa: E402

TAU = 15e-12
FANOUT = lechar.FANOUTS


def line(g, p, tau=TAU, skew=0.0):
    return [tau * (g * h + p) * (1.0 + skew) for h in FANOUT]


def measured(gates):
    """{gate: (g_rise, p_rise, g_fall, p_fall)} as synthetic delays."""
    out = {}
    for gate, (gr, pr, gf, pf) in gates.items():
        out[gate] = ({"rise": line(gr, pr), "fall": line(gf, pf)}, 1.3)
    return out


# ==== Fit ======================================================================
def test_known_line_is_recovered():
    slope, intercept, r2 = lechar.fit_line(FANOUT, line(1.4, 2.6))
    assert slope == pytest.approx(1.4 * TAU, rel=1e-9)
    assert intercept == pytest.approx(2.6 * TAU, rel=1e-9)
    assert r2 == pytest.approx(1.0)


def test_table_recovers_g_p_and_tau():
    data = measured({
        "inv":   (1.05, 0.69, 0.95, 0.71),
        "nand2": (1.20, 1.15, 1.03, 0.73),
        "nand3_lo": (1.6, 2.0, 0.99, 0.49),
    })
    tau, rows = lechar.fit_table(data)
    assert tau == pytest.approx(TAU, rel=1e-6)
    by_key = {(r["gate"], r["edge"]): r for r in rows}
    assert by_key[("inv", "avg")]["g"] == pytest.approx(1.0)
    assert by_key[("inv", "avg")]["p"] == pytest.approx(0.70)
    assert by_key[("nand2", "avg")]["g"] == pytest.approx(1.115)
    assert by_key[("nand2", "avg")]["p"] == pytest.approx(0.94)
    assert by_key[("nand2", "rise")]["g"] == pytest.approx(1.20)
    assert by_key[("nand2", "fall")]["p"] == pytest.approx(0.73)
    # a skewed gate reports its favoured (falling) edge only
    assert ("nand3_lo", "rise") not in by_key
    assert by_key[("nand3_lo", "fall")]["g"] == pytest.approx(0.99)
    assert by_key[("nand3_lo", "fall")]["p"] == pytest.approx(0.49)


def test_tau_off_by_two_is_seen():
    """A gate measured with twice the tau must not pass as the same gate."""
    data = measured({"inv": (1.0, 0.7, 1.0, 0.7)})
    data["nand2"] = ({"rise": line(1.2, 1.0, tau=2 * TAU), "fall": line(1.2, 1.0, tau=2 * TAU)}, 1.3)
    _, rows = lechar.fit_table(data)
    nand2 = next(r for r in rows if r["gate"] == "nand2" and r["edge"] == "avg")
    assert nand2["g"] == pytest.approx(2.4)
    assert abs(nand2["g"] - 1.2) > 0.5


def test_g_and_p_are_not_swapped():
    data = measured({"inv": (1.0, 0.7, 1.0, 0.7), "nand3": (1.3, 2.9, 1.3, 2.9)})
    _, rows = lechar.fit_table(data)
    nand3 = next(r for r in rows if r["gate"] == "nand3" and r["edge"] == "avg")
    assert nand3["g"] == pytest.approx(1.3)
    assert nand3["p"] == pytest.approx(2.9)


def test_rise_and_fall_keep_their_edges():
    data = measured({"inv": (1.1, 0.6, 0.9, 0.8)})
    _, rows = lechar.fit_table(data)
    by_edge = {r["edge"]: r for r in rows}
    assert by_edge["rise"]["g"] == pytest.approx(1.1)
    assert by_edge["fall"]["g"] == pytest.approx(0.9)
    assert by_edge["rise"]["p"] == pytest.approx(0.6)


@pytest.mark.parametrize("delays", [
    [1e-11, 2e-11],                                   # too few fanouts
    [1e-11, float("nan"), 3e-11, 4e-11, 5e-11, 6e-11],
    [1e-11, -2e-11, 3e-11, 4e-11, 5e-11, 6e-11],
    [6e-11, 5e-11, 4e-11, 3e-11, 2e-11, 1e-11],       # falls with fanout
    [1e-11, 9e-11, 2e-11, 8e-11, 3e-11, 7e-11],       # not a line
])
def test_bad_delays_raise(delays):
    with pytest.raises(CharError):
        lechar.fit_line(FANOUT[:len(delays)], delays)


def test_missing_inverter_raises():
    with pytest.raises(CharError):
        lechar.fit_table(measured({"nand2": (1.2, 1.0, 1.2, 1.0)}))


# ==== ngspice output ===========================================================
def test_measures_are_parsed():
    text = "dfall_h1            =  2.513076e-11 targ=  1.1e-09 trig=  1.0e-09\nqrise_h1 = 1.5e-15\n"
    values = lechar.parse_measures(text, ["dfall_h1", "qrise_h1"])
    assert values["dfall_h1"] == pytest.approx(2.513076e-11)


@pytest.mark.parametrize("text", [
    "dfall_h1 = 2.5e-11\n",                                  # qrise_h1 missing
    "dfall_h1 = failed\nqrise_h1 = 1e-15\n",
    "dfall_h1 = 2.5e-11\nqrise_h1 = abc\n",
    "Error: unknown subckt dut\ndfall_h1 = 2.5e-11\nqrise_h1 = 1e-15\n",
    "",
])
def test_garbled_output_raises(text):
    with pytest.raises(CharError):
        lechar.parse_measures(text, ["dfall_h1", "qrise_h1"])


# ==== Table file ===============================================================
def test_table_round_trip(tmp_path):
    data = measured({"inv": (1.0, 0.7, 1.0, 0.7), "nand2": (1.2, 1.0, 1.1, 0.9)})
    tau, rows = lechar.fit_table(data)
    path = tmp_path / "le.csv"
    lechar.write_table(path, "tt", tau, rows)
    assert path.read_text().startswith("# generated by scripts/lechar.py")
    table = lechar.read_table(path)
    assert table[("nand2", "avg")]["g"] == pytest.approx(1.15, abs=1e-3)
    assert table[("inv", "avg")]["tau_ps"] == pytest.approx(15.0, abs=1e-3)


@pytest.mark.parametrize("body", [
    "",
    "gate,edge\ninv,avg\n",
    lechar.HEADER + "\ninv,avg,inv,0.84,1.68,1.0,0.7,15.0,1.27\n",          # short row
    lechar.HEADER + "\ninv,avg,inv,0.84,1.68,one,0.7,15.0,1.27,0.999\n",
    lechar.HEADER + "\ninv,avg,inv,0.84,1.68,1.0,nan,15.0,1.27,0.999\n",
    lechar.HEADER + "\nnand2,avg,nand2,1.68,1.68,1.1,0.9,15.0,1.3,0.999\n",  # no inverter
])
def test_garbled_table_raises(tmp_path, body):
    path = tmp_path / "le.csv"
    path.write_text("# test table\n" + body)
    with pytest.raises(CharError):
        lechar.read_table(path)


def test_missing_table_raises(tmp_path):
    with pytest.raises(OSError):
        lechar.read_table(tmp_path / "absent.csv")


def test_committed_tables_read():
    root = Path(__file__).resolve().parent.parent / "tables"
    for corner in ("tt", "ss_cold"):
        table = lechar.read_table(root / f"le_{corner}.csv")
        assert 5.0 < table[("inv", "avg")]["tau_ps"] < 60.0
        assert math.isclose(table[("inv", "avg")]["g"], 1.0, rel_tol=1e-3)


# ==== Chains run one deck each ==================================================
def chain_values(scale=1.0):
    """Synthetic measures of every chain: delays on a line, charge in proportion to fanout."""
    values = {}
    for h in FANOUT:
        values[f"dfall_h{h}"] = TAU * (1.2 * h + 1.5) * scale
        values[f"drise_h{h}"] = TAU * (0.8 * h + 2.0) * scale
        values[f"qfall_h{h}"] = -1e-15 * h
        values[f"qrise_h{h}"] = 2e-15 * h
    return values


def test_chains_reduce_to_delays_and_capacitance():
    delays, cin = lechar.reduce_chains("inv", "tt", chain_values(), vdd=1.8)
    assert delays["fall"][0] == pytest.approx(TAU * 2.7)
    assert delays["rise"][-1] == pytest.approx(TAU * (0.8 * 6 + 2.0))
    assert cin == pytest.approx(1.5e-15 / 1.8 / (0.84 + 1.68) * 1e15)


def test_a_missing_chain_raises():
    values = chain_values()
    del values["qrise_h6"]
    with pytest.raises(CharError, match="qrise_h6"):
        lechar.reduce_chains("inv", "tt", values, vdd=1.8)


def test_chain_deck_holds_only_its_fanouts():
    text = lechar.deck("nand3_lo", "tt", includes=["header.spice"], fanouts=(4,))
    assert "* fanout 4" in text and "* fanout 3" not in text
    assert ".meas tran dfall_h4" in text and "dfall_h5" not in text
