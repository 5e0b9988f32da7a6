# ----------------------------------------------------------------------------
# test_sweep.py -- sweep tables from run folders of known figures
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from keiva import sweep


def run_folder(root, bench, case, lines, post=None):
    folder = root / "spec" / bench / case
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    if post is not None:
        (folder / "post.log").write_text("\n".join(post) + "\n")
    return folder


def test_run_figures_reads_deck_and_post_lines(tmp_path):
    folder = run_folder(tmp_path, "function", "tt", ["Doing analysis", "ipd_1ms_na = 83.4", "x = nan"],
                        post=["copy_err_pct = 0.34", "# note"])
    figures = sweep.run_figures(folder)
    assert figures == {"ipd_1ms_na": 83.4, "copy_err_pct": 0.34}


def test_run_figures_needs_a_run_log(tmp_path):
    with pytest.raises(sweep.SweepError):
        sweep.run_figures(tmp_path)


@pytest.mark.parametrize("values", [[0.3, 1.9, 0.7], [1.9, 0.7, 0.3]])
def test_worst_in_either_order(values):
    assert sweep.worst(values, "max") == 1.9
    assert sweep.worst(values, "min") == 0.3


def test_worst_refuses_empty_or_unknown():
    with pytest.raises(sweep.SweepError):
        sweep.worst([], "max")
    with pytest.raises(sweep.SweepError):
        sweep.worst([1.0], "range")


def test_crossing_table_marks_misses_and_missing_values(tmp_path):
    run_folder(tmp_path, "function", "ss_hot_lv", ["copy_err_pct = 2.5", "inject_plus_ua = 50", "inject_minus_ua = -50"])
    run_folder(tmp_path, "function", "tt_hot_lv", ["copy_err_pct = 0.5", "inject_plus_ua = 50", "inject_minus_ua = -50"])
    run_folder(tmp_path, "stability", "ss_hot_lv", ["pm_min_deg = 50", "t0_db = 35"])
    run_folder(tmp_path, "stability", "tt_hot_lv", ["pm_min_deg = 44", "t0_db = 35"])
    run_folder(tmp_path, "startup", "ss_hot_lv", ["t_bias_us = 0.2"])
    run_folder(tmp_path, "startup", "tt_hot_lv", ["t_bias_us = 0.2"])
    title, lines = sweep.table("crossings", tmp_path)
    rows = {line[0]: line[2:] for line in lines}
    assert rows["copy error, % of 50 uA"] == ["2.5 (miss)", "0.5"]
    assert rows["least phase margin, deg"] == ["50", "44 (miss)"]
    assert rows["centre after ramp, uA"] == ["no value", "no value"]


def test_table_fails_when_a_bench_did_not_run(tmp_path):
    run_folder(tmp_path, "function", "tt", ["copy_err_pct = 0.5"])
    with pytest.raises(sweep.SweepError):
        sweep.table("crossings", tmp_path)


def test_mismatch_table_needs_every_sample(tmp_path):
    for index in range(3):
        run_folder(tmp_path, "function", f"tt_sample_{index}", ["copy_err_pct = 0.5", "inject_plus_ua = 50"])
        run_folder(tmp_path, "gain", f"tt_sample_{index}", ["gain_err_pct = 0.1", "offset_ua = 0.1"])
    with pytest.raises(sweep.SweepError):
        sweep.table("mismatch", tmp_path)


def test_mismatch_table_gives_mean_and_worst(tmp_path):
    values = [0.2 + 0.05 * index for index in range(30)]
    for index, value in enumerate(values):
        run_folder(tmp_path, "function", f"tt_sample_{index}",
                   [f"copy_err_pct = {value}", f"inject_plus_ua = {40.5 + 0.5 * index}"])
        run_folder(tmp_path, "gain", f"tt_sample_{index}", [f"gain_err_pct = {1.5 - 0.1 * index}", "offset_ua = 0.1"])
    title, lines = sweep.table("mismatch", tmp_path)
    rows = {line[0]: line for line in lines}
    copy = rows["copy error, % of 50 uA"]
    assert copy[1] == "30"
    assert float(copy[2]) == pytest.approx(sum(values) / 30, rel=1e-3)
    assert float(copy[3]) == pytest.approx(np.std(values, ddof=1), rel=1e-2)
    assert copy[4] == "1.65"
    assert copy[5] == "0"
    assert rows["gain error, %"][4:6] == ["1.5 / -1.4", "0"]
    assert rows["injector +, uA"][4:6] == ["55 / 40.5", "0"]


@pytest.mark.parametrize("offsets, shown, misses", [
    ([0.2] * 27 + [1.5, -1.2, 0.9], "1.5 (miss) / -1.2 (miss)", "2"),
    ([-0.2] * 28 + [-1.5, 0.3], "0.3 / -1.5 (miss)", "1"),
    ([0.3] * 29 + [1.01], "1.01 (miss) / 0.3", "1"),
])
def test_mismatch_table_marks_misses(tmp_path, offsets, shown, misses):
    for index, offset in enumerate(offsets):
        run_folder(tmp_path, "function", f"tt_sample_{index}",
                   [f"copy_err_pct = {0.5 + 2 * (index == 3)}", f"inject_plus_ua = {50 + 15 * (index == 5)}"])
        run_folder(tmp_path, "gain", f"tt_sample_{index}", ["gain_err_pct = 0.1", f"offset_ua = {offset}"])
    title, lines = sweep.table("mismatch", tmp_path)
    rows = {line[0]: line for line in lines}
    assert rows["offset at zero input, uA"][4:6] == [shown, misses]
    assert rows["copy error, % of 50 uA"][4:6] == ["2.5 (miss)", "1"]
    assert rows["injector +, uA"][4:6] == ["65 (miss) / 50", "1"]


def test_failed_run_gives_no_figures(tmp_path):
    folder = run_folder(tmp_path, "centre", "tt", [
        "doAnalyses: TRAN:  Timestep too small; time = 3.03e-06", "centre_before_ua = 0"])
    with pytest.raises(sweep.SweepError):
        sweep.run_figures(folder)


def test_failed_run_reads_as_no_value(tmp_path):
    run_folder(tmp_path, "centre", "ff_hot", ["centre_before_ua = 6", "centre_after_ua = 3.6"])
    run_folder(tmp_path, "centre", "tt", ["Error: measure before failed", "centre_before_ua = 0"])
    title, lines = sweep.table("centre", tmp_path)
    rows = {line[0]: line[2:] for line in lines}
    assert rows["I(MP1) before, uA"] == ["6", "no value"]


def test_rows_with_their_own_crossing_stay_out_of_the_table(tmp_path):
    for case in ("tt_hot_lv", "tt_hot_lv_temp_85_vdd_1.08"):
        run_folder(tmp_path, "function", case, ["copy_err_pct = 0.5"])
    for case, margin in (("tt_hot_lv", 50), ("tt_hot_lv_csen_100p", 30), ("tt_hot_lv_csen_1n", 17)):
        run_folder(tmp_path, "stability", case, [f"pm_min_deg = {margin}"])
    run_folder(tmp_path, "startup", "tt_hot_lv", ["t_bias_us = 0.2"])
    title, lines = sweep.table("crossings", tmp_path)
    assert lines[0] == ["Figure", "Bar", "tt_hot_lv"]
    assert {line[0]: line[2:] for line in lines}["least phase margin, deg"] == ["50"]


def ramp_lines(iq, centre, copy):
    return [f"iq_ua = {iq}", f"centre_ua = {centre}", f"copy_err_pct = {copy}",
            "release_short_mv = 3", "ready_us = 0.5", "releases = 4"]


def test_ramp_table_has_a_line_a_case_in_corner_then_ramp_order(tmp_path):
    run_folder(tmp_path, "ramp", "tt_tramp_1u", ramp_lines(195, 4.7, 0.3))
    run_folder(tmp_path, "ramp", "tt_tramp_1m", ramp_lines(199, 12.5, 0.3))
    run_folder(tmp_path, "ramp", "ss_cold_tramp_1u", ramp_lines(176, 4.1, 2.4))
    run_folder(tmp_path, "ramp", "ff_hot_tramp_1m", ["Timestep too small", "iq_ua = 1"])
    title, lines = sweep.table("ramps", tmp_path)
    assert lines[0][:4] == ["Case", "I(VDD), uA", "I(MP1), uA (2.5 to 10)", "copy, % (<= 2)"]
    assert [line[0] for line in lines[1:]] == ["tt_tramp_1u", "tt_tramp_1m", "ss_cold_tramp_1u",
                                               "ff_hot_tramp_1m"]
    assert lines[1][1:4] == ["195", "4.7", "0.3"]
    assert lines[2][2] == "12.5 (miss)"
    assert lines[3][3] == "2.4 (miss)"
    assert lines[4][1:] == ["no value"] * 6
