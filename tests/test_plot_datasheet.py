# ------------------------------------------------------------------------------
# test_plot_datasheet.py   figure reading and drawing of the datasheet plots
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import plot_datasheet  # noqa: E402

ROWS = {"decode.t_clk_wl_ns": [{"name": "wl_delay", "figure": "decode.t_clk_wl_ns"}]}


def sign_off_folder(tmp_path):
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "wl_delay,tt,0.358,ns,schematic\n"
        "wl_delay,ss_cold,0.500,ns,schematic\n"
        "wl_delay,tt sample 3,9.9,ns,schematic\n")
    for corner, value in (("tt", 0.09), ("ss_cold", 0.11)):
        run = spec / "decode" / corner
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"noise line\nt_clk_en_ns = {value}\nt_clk_en_ns_x = 7\n")
    for corner, offset in (("tt", 0.0), ("ss_cold_tclk_ns_10", 3.0)):
        run = spec / "model" / corner
        run.mkdir(parents=True)
        (run / "command.log").write_text(
            f"log10_pfail_t5ns = {-2 - offset}\nlog10_pfail_t10ns = {-12 - offset}\nlog10_pfail_t3ns = {-0.5 - offset}\n")
    return tmp_path


# ==== Figures ==================================================================
def test_figure_from_its_row(tmp_path):
    values = plot_datasheet.figure(sign_off_folder(tmp_path), "decode.t_clk_wl_ns", ROWS)
    assert values == {"tt": 0.358, "ss_cold": 0.5}


def test_figure_without_a_row_from_the_run_logs(tmp_path):
    values = plot_datasheet.figure(sign_off_folder(tmp_path), "decode.t_clk_en_ns", ROWS)
    assert values == {"tt": 0.09, "ss_cold": 0.11}


def test_absent_figure_fails(tmp_path):
    with pytest.raises(plot_datasheet.MissingFigure):
        plot_datasheet.figure(sign_off_folder(tmp_path), "model.decode_err_pct", ROWS)


@pytest.mark.parametrize("place, corner", [
    ("ss_cold", "ss_cold"), ("ss_cold tclk_ns=10", "ss_cold"), ("ff_hot_tclk_ns_6.667", "ff_hot"),
    ("tt_sample_4", "tt"), ("nokit", None),
])
def test_corner_of(place, corner):
    assert plot_datasheet.corner_of(place) == corner


def test_pfail_curves_sorted_by_cycle(tmp_path):
    curves = plot_datasheet.pfail_curves(sign_off_folder(tmp_path))
    assert curves["tt"] == [(3, -0.5), (5, -2.0), (10, -12.0)]
    assert curves["ss_cold"][-1] == (10, -15.0)


def test_pfail_with_a_garbled_value_fails(tmp_path):
    folder = sign_off_folder(tmp_path)
    with (folder / "spec" / "model" / "tt" / "command.log").open("a") as handle:
        handle.write("log10_pfail_t7ns = -inf\n")
    with pytest.raises(plot_datasheet.MissingFigure):
        plot_datasheet.pfail_curves(folder)


def test_pfail_without_model_runs_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(plot_datasheet.MissingFigure):
        plot_datasheet.pfail_curves(tmp_path)


@pytest.mark.parametrize("body", [" 0 1\n 1e-12 1 2\n", " 0 1\n 1e-12 1\n", " 0 1 x\n"])
def test_garbled_waveform_fails(tmp_path, body):
    path = tmp_path / "wake_fine.txt"
    path.write_text(" time v(clk) v(sae)\n" + body)
    with pytest.raises(plot_datasheet.MissingFigure):
        plot_datasheet.read_waves(path)


def test_waveform_columns_by_name(tmp_path):
    path = tmp_path / "wake_fine.txt"
    path.write_text(" time v(clk) v(sae)\n 0 1.8 0\n 1e-12 0 1.8\n")
    waves = plot_datasheet.read_waves(path)
    assert list(waves["v(clk)"]) == [1.8, 0] and list(waves["v(sae)"]) == [0, 1.8]


# ==== Drawing ==================================================================
def test_wordline_plot_is_written(tmp_path):
    out = tmp_path / "wl_delay.png"
    plot_datasheet.plot_wl_delay(sign_off_folder(tmp_path), "test run", out, ROWS)
    assert out.read_bytes()[:4] == b"\x89PNG"
