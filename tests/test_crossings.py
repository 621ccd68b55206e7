# ---------------------------------------------------------------------------
# test_crossings.py   reading and judging of the crossing runs
# ---------------------------------------------------------------------------

import pathlib

import pytest

from benches import crossings

ROWS = {
    "core_fmin":    {"name": "core_fmin", "max": 6.5},
    "core_fmax":    {"name": "core_fmax", "min": 8.0},
    "period_var":   {"name": "period_var", "max": 1.0, "unit": "%"},
    "pulse_energy": {"name": "pulse_energy", "min": 1.0, "unit": "pJ"},
    "bias_startup": {"name": "bias_startup", "max": 2.0, "unit": "us"},
    "standby":      {"name": "standby", "max": 1.0, "unit": "uW", "stretch": True},
}

SLICE_LOG = """\
# word 601 gives 7.5012 GHz on the segment
word = 601
# full slice 0: 8 sub-pulses, expected 8
full_high_min_s0_pct = 34.1
full_high_max_s0_pct = 44.0
# full slice 1: 8 sub-pulses, expected 8
full_high_min_s1_pct = 35.5
full_high_max_s1_pct = 41.2
# full slice 2: 7 sub-pulses, expected 8
full_rfout_cycles = 8
full_pulse_energy_pj = 0.19
period_var_pct = 2.4
# shaped slice 0: 8 sub-pulses, expected 8
# shaped slice 1: 4 sub-pulses, expected 4
# shaped slice 2: 4 sub-pulses, expected 4
shaped_rfout_cycles = 4
cpu_min = 9.5
"""


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def test_figures_read_the_printed_values_only():
    text = "irun                =  9.89e-06 from=  2.9e-05 to=  3e-05\nibias_ua = 4.94746\nNo. of Data Rows : 3151\n"
    assert crossings.figures(text) == {"ibias_ua": pytest.approx(4.94746)}
    assert crossings.figures(SLICE_LOG)["word"] == 601


def test_garbled_or_doubled_figures_fail():
    with pytest.raises(ValueError):
        crossings.figures("zero_start_us = 1.2.3\n")
    with pytest.raises(ValueError):
        crossings.figures("zero_start_us = nan\n")
    with pytest.raises(ValueError):
        crossings.figures("word = 601\nword = 602\n")


def test_sub_pulses_pair_counts_with_expected_counts():
    words = crossings.sub_pulses(SLICE_LOG)
    assert words["full"] == ([8, 8, 7], [8, 8, 8])
    assert words["shaped"] == ([8, 4, 4], [8, 4, 4])


def test_sub_pulses_with_a_missing_or_repeated_slice_fail():
    with pytest.raises(ValueError):
        crossings.sub_pulses(SLICE_LOG.replace("# full slice 1: 8 sub-pulses, expected 8\n", ""))
    with pytest.raises(ValueError):
        crossings.sub_pulses(SLICE_LOG + "# full slice 2: 8 sub-pulses, expected 8\n")


def test_summary_fault_tells_figures_from_a_fault():
    ok = "bias typical_bcs: irun=1.14e-05, ibias_ua=5.7006\nNot a sign-off.\n"
    broken = "slice fast_hot_1v1: the command of bench slice exited with 1: slice: no edges; see build/x/command.log\n"
    assert crossings.summary_fault(ok, "bias", "typical_bcs") == ""
    assert crossings.summary_fault(broken, "slice", "fast_hot_1v1") == "the command of bench slice exited with 1: slice: no edges"
    assert crossings.summary_fault(ok, "bias", "typical_wcs") != ""
    assert crossings.summary_fault("", "span", "typical_bcs") != ""


def test_limits_come_from_the_rows_of_the_specification():
    rows = crossings.limits()
    assert rows["core_fmin"]["max"] == 6.5
    assert rows["core_fmax"]["min"] == 8.0
    assert rows["bias_startup"]["max"] == 2.0


# ---------------------------------------------------------------------------
# Judging
# ---------------------------------------------------------------------------

def test_miss_honours_both_limits_and_their_sign():
    assert crossings.miss(ROWS["core_fmin"], 6.4) is None
    assert "6.6" in crossings.miss(ROWS["core_fmin"], 6.6)
    assert crossings.miss(ROWS["core_fmax"], 8.1) is None
    assert crossings.miss(ROWS["core_fmax"], 7.9) is not None
    assert crossings.miss(ROWS["core_fmax"], -8.1) is not None
    assert crossings.miss(ROWS["core_fmin"], None) is not None
    with pytest.raises(ValueError):
        crossings.miss(ROWS["core_fmin"], float("nan"))


def test_span_names_the_row_that_misses():
    assert crossings.judge_span({"fmin_ghz": 6.2, "fmax_ghz": 9.3}, ROWS) == []
    assert [found.split()[0] for found in crossings.judge_span({"fmin_ghz": 6.7, "fmax_ghz": 9.3}, ROWS)] == ["core_fmin"]
    assert [found.split()[0] for found in crossings.judge_span({"fmin_ghz": 3.1, "fmax_ghz": 4.0}, ROWS)] == ["core_fmax"]
    assert len(crossings.judge_span({"fmax_ghz": 9.3}, ROWS)) == 1


def test_slice_judges_function_spread_and_energy():
    values = crossings.figures(SLICE_LOG)
    misses = crossings.judge_slice(values, crossings.sub_pulses(SLICE_LOG), ROWS)
    assert [found.split(",")[0].split()[0] for found in misses] == ["function", "period_var", "pulse_energy"]
    assert "full word" in misses[0]

    served = SLICE_LOG.replace("# full slice 2: 7", "# full slice 2: 8")
    served = served.replace("period_var_pct = 2.4", "period_var_pct = 0.6").replace("energy_pj = 0.19", "energy_pj = 1.2")
    assert crossings.judge_slice(crossings.figures(served), crossings.sub_pulses(served), ROWS) == []

    short = served.replace("# shaped slice 1: 4 sub-pulses", "# shaped slice 1: 2 sub-pulses")
    assert crossings.judge_slice(crossings.figures(short), crossings.sub_pulses(short), ROWS) == ["shaped word: sub-pulses 8, 2, 4 against 8, 4, 4"]
    quiet = served.replace("full_rfout_cycles = 8", "full_rfout_cycles = 5")
    assert crossings.judge_slice(crossings.figures(quiet), crossings.sub_pulses(quiet), ROWS)[0].startswith("function")


def test_slice_without_counts_or_cycles_fails():
    values = crossings.figures(SLICE_LOG)
    with pytest.raises(ValueError):
        crossings.judge_slice(values, {"full": ([8, 8, 8], [8, 8, 8])}, ROWS)
    del values["full_rfout_cycles"]
    with pytest.raises(ValueError):
        crossings.judge_slice(values, crossings.sub_pulses(SLICE_LOG), ROWS)


def test_standby_share_is_current_times_supply():
    assert crossings.standby_uw(500.0, 1.2) == pytest.approx(0.6)
    assert crossings.standby_uw(500.0, 1.1) == pytest.approx(0.55)
    with pytest.raises(ValueError):
        crossings.standby_uw(None, 1.2)
    with pytest.raises(ValueError):
        crossings.standby_uw(500.0, -1.2)


def test_bias_judges_start_up_and_standby():
    assert crossings.judge_bias({"zero_start_us": 1.9, "off_leak_na": 0.23}, 1.2, ROWS) == []
    misses = crossings.judge_bias({"zero_start_us": 2.1, "off_leak_na": 900.0}, 1.2, ROWS)
    assert [found.split()[0] for found in misses] == ["bias_startup", "standby"]
    assert len(crossings.judge_bias({"off_leak_na": 0.23}, 1.2, ROWS)) == 1


def test_high_time_takes_the_extremes_in_either_order():
    forward = {"full_high_min_s0_pct": 34.0, "full_high_max_s0_pct": 44.0,
               "full_high_min_s1_pct": 38.0, "full_high_max_s1_pct": 49.0}
    backward = {"full_high_min_s0_pct": 38.0, "full_high_max_s0_pct": 49.0,
                "full_high_min_s1_pct": 34.0, "full_high_max_s1_pct": 44.0}
    assert crossings.high_time(forward) == crossings.high_time(backward) == "34 to 49"
    assert crossings.high_time({}) == "none"


# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------

def test_record_keeps_a_failed_run_and_names_its_origin():
    corners = [{"name": "typical_bcs", "process": "tt", "vdd": 1.2, "temp": 27, "res": "bcs"}]
    span = crossings.Run("typical_bcs", "span", 1.2, code=0, values={"fmin_ghz": 6.2, "fmax_ghz": 9.3}, complete=True)
    slice_run = crossings.Run("typical_bcs", "slice", 1.2, code=1, fault="the command of bench slice exited with 1: slice: no edges")
    bias = crossings.Run("typical_bcs", "bias", 1.2, code=0, values={"zero_start_us": 2.4, "off_leak_na": 0.2},
                         misses=["bias_startup 2.4 us against 2 us at most"], complete=True)
    text = crossings.record([slice_run, span, bias], corners, ROWS, "abc1234 with local changes", "2026-01-01", 600.0,
                            ["circuits/core.spice"], {"bias_startup"})
    assert "make crossings" in text and "abc1234 with local changes" in text and "benches/crossings.py" in text
    assert "did not complete: the command of bench slice exited with 1" in text
    assert "misses bias_startup 2.4 us" in text
    assert "works and meets core_fmin, core_fmax" in text
    assert "``circuits/core.spice``" in text
    assert "The row bias_startup also stands in the list of open items" in text


def test_changed_inputs_are_found_by_content(tmp_path):
    (tmp_path / "circuits").mkdir()
    core = tmp_path / "circuits" / "core.spice"
    core.write_text("XCR1 res vss cap_cmim w=22u l=22u\n")
    before = crossings.inputs([tmp_path / "circuits"])
    assert crossings.changed(before, crossings.inputs([tmp_path / "circuits"])) == []
    core.write_text("XCR1 res vss cap_cmim w=19.62u l=19.62u\n")
    (tmp_path / "circuits" / "bias.spice").write_text("* bias\n")
    assert [pathlib.Path(path).name for path in crossings.changed(before, crossings.inputs([tmp_path / "circuits"]))] == ["bias.spice", "core.spice"]


def test_pending_rows_read_spec_keys_and_bare_stretch_rows(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# rows\npulser:spec:period_var   2.9 % at typical\ncore:spec:core_fmin  no layout\n\n"
                       "standby   1.02 uW at fast_hot\nmodel:x   garbled key\n")
    assert crossings.pending_rows(pending) == {"period_var", "core_fmin", "standby"}
    with pytest.raises(OSError):
        crossings.pending_rows(tmp_path / "missing")


def test_row_of_names_the_row_of_a_miss():
    assert crossings.row_of("period_var 1.4 % against 1 % at most") == "period_var"
    assert crossings.row_of("function, full word: sub-pulses 7, 8, 8") == "function"
    assert crossings.row_of("standby (stretch) 1.2 uW against 1 uW at most") == "standby"
