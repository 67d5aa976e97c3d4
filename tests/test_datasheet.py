import hashlib
import subprocess

import numpy as np
import pytest

from omelock import datasheet
from omelock.datasheet import DatasheetError, Row

CASES = datasheet.ROOT / "tests" / "cases"
CORNERS = ["tt", "ss", "ff"]


def row(name, low=None, high=None, corners=CORNERS, stretch=False):
    return Row("omelock", name, f"bench.{name}", "", "", low, high, stretch, list(corners))


TDC_STEP = row("tdc_step", high=12)
DCO_HIGH = row("dco_high", low=7.68)
IQ_SPACING = row("iq_spacing", low=87, high=93, corners=["tt"])
DCO_VGS_HOT = row("dco_vgs_hot", high=1.65, corners=["ff"])


def table_line(name, pending=()):
    rows = [TDC_STEP, DCO_HIGH, IQ_SPACING, DCO_VGS_HOT]
    values = {"omelock": [item[:3] for item in datasheet.read_values(CASES / "datasheet_values.csv")]}
    sources = {("omelock", item.name): "schematic" for item in rows}
    table = datasheet.results_table(rows, values, CORNERS, sources, set(pending))
    return next(line for line in table.splitlines() if line.startswith(f"| `{name}`")).split(" | ")


# MARGINS
def test_margin_sign_follows_the_limit_side():
    assert datasheet.margin(TDC_STEP, 13.5) == pytest.approx(-1.5)
    assert datasheet.margin(TDC_STEP, 7.0) == pytest.approx(5.0)
    assert datasheet.margin(DCO_HIGH, 7.6) == pytest.approx(-0.08)
    assert datasheet.margin(DCO_HIGH, 8.0) == pytest.approx(0.32)
    assert datasheet.margin(IQ_SPACING, 81.0) == pytest.approx(-6.0)
    assert datasheet.margin(IQ_SPACING, 98.0) == pytest.approx(-5.0)
    assert datasheet.margin(IQ_SPACING, 91.0) == pytest.approx(2.0)


def test_max_row_above_its_limit_lands_with_a_negative_margin():
    cells = table_line("tdc_step", pending=["omelock:spec:tdc_step"])
    assert cells[3:6] == ["7.111", "13.5", "5.565"]
    assert cells[6] == "-1.5 at ss"
    assert cells[-1] == "missed (pending) |"


def test_min_row_below_its_limit_lands_with_a_negative_margin():
    cells = table_line("dco_high")
    assert cells[3:6] == ["8.357", "7.6", "8.336"]
    assert cells[6] == "-0.08 at ss"
    assert cells[-1] == "missed |"


def test_met_rows_keep_a_positive_margin_and_their_qualifier():
    cells = table_line("iq_spacing")
    assert cells[0] == "| `iq_spacing` (3sigma of 30 samples)"
    assert cells[3] == "88.5 to 91"
    assert cells[6] == "+1.5 at tt"
    hot = table_line("dco_vgs_hot")
    assert hot[0] == "| `dco_vgs_hot` (temp=125)"
    assert hot[3:6] == ["", "", "1.621"]
    assert hot[-1] == "met |"


def test_a_remark_follows_its_value():
    rows = [TDC_STEP]
    values = {"omelock": [("tdc_step", "tt", 7.1), ("tdc_step", "ss", 13.5)]}
    table = datasheet.results_table(rows, values, CORNERS, {("omelock", "tdc_step"): "model"}, set(),
                                    {("tdc_step", "ss"): "no lock, length of the run"})
    cells = table.splitlines()[-1].split(" | ")
    assert cells[3:6] == ["7.1", "13.5 (no lock, length of the run)", "not measured"]


def test_worst_over_corners_in_both_orders():
    values = [("tt", 7.111), ("ss", 9.143), ("ff", 5.565)]
    for order in (values, values[::-1]):
        assert datasheet.worst(TDC_STEP, order)[0] == "ss"
    values = [("tt", 8.357), ("ff", 8.336)]
    for order in (values, values[::-1]):
        assert datasheet.worst(DCO_HIGH, order)[0] == "ff"
    values = [("tt", 86.0), ("tt", 95.0)]
    for order in (values, values[::-1]):
        assert datasheet.worst(IQ_SPACING, order)[1] == 95.0


def test_stretch_and_unmeasured_rows_say_so():
    stretch = row("ref_spur", high=-45, stretch=True, corners=["ss"])
    assert datasheet.status(stretch, [("ss", -44.0)], set()) == "stretch, missed, gates nothing"
    assert datasheet.status(TDC_STEP, [], {"omelock:spec:tdc_step"}) == "not measured (pending)"
    assert datasheet.status(TDC_STEP, [("tt", 7.1), ("ff", 5.6)], set()) == "met, not measured at ss"
    values = {"omelock": [("tdc_step", "tt", 7.1), ("tdc_step", "ff", 5.6)]}
    table = datasheet.results_table([TDC_STEP], values, CORNERS, {("omelock", "tdc_step"): "schematic"}, set())
    assert table.splitlines()[-1].split(" | ")[3:6] == ["7.1", "not measured", "5.6"]


# RUN FILES
def test_missing_values_fail(tmp_path):
    with pytest.raises(DatasheetError, match="no values.csv"):
        datasheet.read_values(tmp_path / "values.csv")


def test_garbled_values_fail():
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.read_values(CASES / "datasheet_values_garbled.csv")


def test_generator_without_a_run_fails(tmp_path, capsys):
    assert datasheet.main([str(tmp_path), "--doc", str(tmp_path / "doc")]) == 1
    assert "no values.csv" in capsys.readouterr().err
    assert not (tmp_path / "doc" / "datasheet.md").exists()


def test_generator_without_a_report_fails(tmp_path):
    for name in datasheet.CONFIGS:
        (tmp_path / name / "spec").mkdir(parents=True)
        (tmp_path / name / "spec" / "values.csv").write_bytes((CASES / "datasheet_values.csv").read_bytes())
    with pytest.raises(DatasheetError, match="no sign-off report"):
        datasheet.generate(tmp_path, tmp_path / "doc")


def test_bench_log_figures_and_unparsed_lines(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("jitter_ps = 0.49\nmodel: an estimate\n")
    assert datasheet.read_figures(log) == {"jitter_ps": 0.49}
    with pytest.raises(DatasheetError, match="no figure cold_start_us"):
        datasheet.need(datasheet.read_figures(log), ["cold_start_us"], log)
    log.write_text("jitter_ps = nan\n")
    with pytest.raises(DatasheetError, match="unparsed line"):
        datasheet.read_figures(log)
    log.write_text("jitter_ps = 0.49\nTraceback (most recent call last):\n")
    with pytest.raises(DatasheetError, match="unparsed line"):
        datasheet.read_figures(log)
    with pytest.raises(DatasheetError, match="no such bench log"):
        datasheet.read_figures(tmp_path / "missing.log")


def test_dco_codes_give_each_bank_curve(tmp_path):
    curves = datasheet.bank_curves(datasheet.read_codes(CASES / "datasheet_codes.txt"))
    assert curves["PVT"] == [(0, 7.08), (16, 7.64), (31, 8.32)]
    assert curves["ACQ"] == [(0, 7.61), (16, 7.64), (31, 7.69)]
    assert curves["TRK"] == [(0, 7.641), (8, 7.64), (16, 7.648)]
    with pytest.raises(DatasheetError, match="no DCO code table"):
        datasheet.read_codes(tmp_path / "dco_codes.txt")


def test_missing_mismatch_sample_log_fails(tmp_path):
    for index in (1, 2):
        (tmp_path / f"tt_sample_{index}").mkdir()
    (tmp_path / "tt_sample_1" / "post.log").write_text("iq_spacing_deg = 88.5\n")
    with pytest.raises(DatasheetError, match="no such bench log"):
        datasheet.iq_samples(tmp_path, "tt")
    (tmp_path / "tt_sample_2" / "post.log").write_text("iq_spacing_deg = 91.25\n")
    assert datasheet.iq_samples(tmp_path, "tt") == ([88.5, 91.25], [])
    with pytest.raises(DatasheetError, match="no mismatch samples"):
        datasheet.iq_samples(tmp_path, "ss")


def test_sample_that_printed_its_reason_is_counted_apart(tmp_path):
    for index, text in enumerate(["iq_spacing_deg = 88.5\n", "quadrature: too few edges on lane0_i\n",
                                  "iq_spacing_deg = 91.25\n"], start=1):
        (tmp_path / f"ss_sample_{index}").mkdir()
        (tmp_path / f"ss_sample_{index}" / "post.log").write_text(text)
    assert datasheet.iq_samples(tmp_path, "ss") == ([88.5, 91.25], ["ss_sample_2"])


@pytest.mark.parametrize("text, message", [("", "no figure iq_spacing_deg"),
                                           ("other: note\n", "no figure iq_spacing_deg"),
                                           ("iq spacing was 88\n", "unparsed line")])
def test_sample_with_neither_figure_nor_reason_fails(tmp_path, text, message):
    (tmp_path / "tt_sample_1").mkdir()
    (tmp_path / "tt_sample_1" / "post.log").write_text(text)
    with pytest.raises(DatasheetError, match=message):
        datasheet.iq_samples(tmp_path, "tt")


def test_corner_where_no_sample_printed_a_figure_fails(tmp_path):
    (tmp_path / "ff_sample_1").mkdir()
    (tmp_path / "ff_sample_1" / "post.log").write_text("quadrature: no edge\n")
    with pytest.raises(DatasheetError, match="no mismatch sample at ff printed a figure"):
        datasheet.iq_samples(tmp_path, "ff")


def write_settling(path, delays, vdd=1.2):
    """FREF every 8 ns from 2 ns, FDIV delayed by delays[k] at edge k, and TRK stepping by one a cycle."""
    time = np.arange(0.0, 8e-9 * len(delays) + 2e-9, 2e-12)
    fref = np.zeros_like(time)
    fdiv = np.zeros_like(time)
    trk = np.zeros_like(time)
    for index, delay in enumerate(delays):
        edge = 2e-9 + 8e-9 * index
        fref[(time >= edge) & (time < edge + 4e-9)] = vdd
        fdiv[(time >= edge + delay) & (time < edge + delay + 4e-9)] = vdd
        trk[time >= edge] = 8 + index
    lines = ["time v(fref) v(fdiv) v(trk_count)"]
    lines += [f"{t:.6e} {a:.4f} {b:.4f} {c:.1f}" for t, a, b, c in zip(time, fref, fdiv, trk)]
    path.write_text("\n".join(lines) + "\n")


def test_settling_trace_gives_late_fdiv_a_positive_error(tmp_path):
    write_settling(tmp_path / "settle.txt", [20e-12, -10e-12, 4e-12])
    time, errors, trk = datasheet.settling_trace(tmp_path / "settle.txt", 1.2)
    assert time * 1e9 == pytest.approx([2, 10, 18], abs=0.01)
    assert errors * 1e12 == pytest.approx([20, -10, 4], abs=0.5)
    assert trk == pytest.approx([8, 9, 10])
    with pytest.raises(DatasheetError, match="no such waveform file"):
        datasheet.settling_trace(tmp_path / "missing.txt", 1.2)


def test_jitter_that_the_model_did_not_print_fails():
    printed = {"jitter_tdc_ps": 0.4337, "jitter_dco_ps": 0.0965}
    datasheet.check_jitter({"tdc": 0.4337e-12, "dco": 0.0965e-12}, printed, "case")
    with pytest.raises(DatasheetError, match="tdc integrates to 0.8674 ps"):
        datasheet.check_jitter({"tdc": 0.8674e-12, "dco": 0.0965e-12}, printed, "case")


# COMMIT
def test_run_inputs_must_match_the_commit():
    head = subprocess.run(["git", "-C", str(datasheet.ROOT), "rev-parse", "HEAD"], capture_output=True,
                          text=True, check=True).stdout.strip()
    text = subprocess.run(["git", "-C", str(datasheet.ROOT), "show", "HEAD:Makefile"], capture_output=True,
                          check=True).stdout
    inputs = {"Makefile": hashlib.sha256(text).hexdigest(), "build/untracked.spice": "0" * 64}
    assert datasheet.run_commit(datasheet.ROOT, inputs)[1] == head
    inputs["Makefile"] = "0" * 64
    with pytest.raises(DatasheetError, match="differs from commit"):
        datasheet.run_commit(datasheet.ROOT, inputs)


# ROWS READ FROM THE BENCH LOGS
REALIGN = Row("omelock", "realign_first_edge", "div30.first_edge_ps", "", "ps", None, 133.3, False, CORNERS)
COLD_START = Row("omelock", "cold_start", "model.cold_start_us", "", "us", None, 5.0, False, CORNERS)


def write_log(spec, bench, corner, text):
    folder = spec / bench / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_row_left_out_of_values_is_read_from_each_corner_log(tmp_path):
    write_log(tmp_path, "div30", "tt", "first_edge_ps = 90.1\ncount_ok = 1\n")
    write_log(tmp_path, "div30", "ff", "first_edge_ps = 705.9\ncount_ok = 1\n")
    write_log(tmp_path, "div30", "ss", "realign: no FDIV edge within a FREF period of the realignment at 8.8e-09\n")
    readings = {corner: datasheet.logged_figure(tmp_path, REALIGN, corner) for corner in CORNERS}
    assert readings["tt"].value == pytest.approx(90.1)
    assert readings["ff"].value == pytest.approx(705.9)
    assert readings["ss"].value is None and readings["ss"].reason == "fails: no FDIV edge after realignment"
    table = datasheet.results_table([REALIGN], {}, CORNERS, {("omelock", REALIGN.name): "schematic"},
                                    {"omelock:spec:realign_first_edge"}, logged={("omelock", REALIGN.name): readings})
    cells = table.splitlines()[-1].split(" | ")
    assert cells[3:6] == ["90.1", "fails: no FDIV edge after realignment", "missed (705.9 ps)"]
    assert cells[6] == "-572.6 at ff"
    assert cells[-1] == "missed, fails at ss (pending) |"


def test_met_logged_corners_and_a_failed_one_are_not_called_missed(tmp_path):
    write_log(tmp_path, "model", "tt", "cold_start_us = 3.5\nmodel: G comes from the sequencer\n")
    write_log(tmp_path, "model", "ss", "jitter_ps = 0.84\nmodel: no cold start, relock or drift case: no residual: "
                                       "the div30 run at this corner gave no realigned FDIV edge to measure (x)\n")
    readings = {corner: datasheet.logged_figure(tmp_path, COLD_START, corner) for corner in CORNERS}
    assert readings["ss"].reason == "fails: no realigned FDIV edge in the model bench's div30 run"
    assert readings["ff"].reason == "not run"
    cells, found, failures = datasheet.logged_cells(COLD_START, readings, "us")
    assert cells == {"tt": "3.5", "ss": "fails: no realigned FDIV edge in the model bench's div30 run",
                     "ff": "not run"}
    assert failures == ["ss"] and found == [("tt", 3.5)]
    assert datasheet.status(COLD_START, found, set(), failures) == "met, fails at ss, not measured at ff"


def test_logged_figure_without_a_known_reason_or_with_garbage(tmp_path):
    write_log(tmp_path, "model", "tt", "jitter_ps = 0.5\n")
    assert datasheet.logged_figure(tmp_path, COLD_START, "tt").reason == "fails: no figure printed"
    write_log(tmp_path, "model", "ss", "cold_start_us = 3.5\nTraceback (most recent call last):\n")
    reading = datasheet.logged_figure(tmp_path, COLD_START, "ss")
    assert reading.value is None and "not figures" in reading.reason


def test_logged_statistic_is_mean_and_three_sigma_of_the_samples():
    row = Row("omelock", "iq_spacing", "div2.iq_spacing_deg", "", "deg", 87, 93, False, CORNERS, "3sigma")
    low, high, count, failed = datasheet.logged_statistic(row, ([88.0, 90.0, 92.0], ["ss_sample_28"]))
    assert (low, high) == (pytest.approx(84.0), pytest.approx(96.0))
    assert (count, failed) == (3, 1)
    cells, found, _ = datasheet.logged_cells(row, {"tt": (low, high, count, failed),
                                                   "ff": (89.0, 91.0, 30, 0)}, "deg")
    assert cells["tt"] == "missed (84 to 96 deg, 3 samples, 1 without a figure)"
    assert cells["ff"] == "89 to 91 (30 samples)"
    assert datasheet.worst(row, found)[0] in ("tt",)
    with pytest.raises(DatasheetError):
        datasheet.logged_statistic(row, ([90.0], []))
    with pytest.raises(DatasheetError):
        datasheet.logged_statistic(Row("omelock", "x", "b.x", "", "", 0, 1, False, CORNERS, "sigma"), ([1.0, 2.0], []))


def test_a_listed_user_fault_is_said_beneath_the_corners():
    assert "lane buffers give no clock" in datasheet.fault_text({"crossings_c2c_ss_cold", "other"})
    assert datasheet.fault_text({"omelock:spec:iq_spacing"}) == ""
