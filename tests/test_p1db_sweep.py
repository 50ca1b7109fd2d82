import json
import random
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

sys.path.insert(0, str(Path(__file__).parents[1] / "scripts"))
import p1db_sweep as sweep  # noqa: E402


def compressing_gain(level, small_signal=20.0, knee=-21.0):
    return small_signal - 10 * np.log10(1 + 10 ** ((level - knee) / 10))


def compressing_amplitude(level):
    # the pin's amplitude behind a series match of 1.7 times the source emf, in mV
    emf = 2 * np.sqrt(100 * 10 ** (level / 10 - 3))
    return 1.7e3 * emf * 10 ** (compressing_gain(level) / 20)


def curve_of(function, levels=sweep.LEVELS):
    return [(level, function(level), None) for level in levels]


# the p1db finder

def test_smooth_curve_gives_its_1_db_point():
    exact = brentq(lambda level: compressing_gain(level) - (compressing_gain(-45) - 1), -40, -20)
    result = sweep.find_p1db(curve_of(compressing_gain))
    assert result.small_signal_db == pytest.approx(compressing_gain(-45))
    assert result.p1db_dbm == pytest.approx(exact, abs=0.05)
    assert result.unknown is None and result.above_dbm is None


def test_crossing_is_interpolated_between_its_two_levels():
    points = [(-45, 20.0, None), (-30, 19.5, None), (-29, 18.5, None), (-20, 10.0, None)]
    assert sweep.find_p1db(points).p1db_dbm == pytest.approx(-29.5)


def test_reference_is_the_gain_at_minus_45_not_the_peak():
    points = [(-45, 20.0, None), (-40, 20.6, None), (-35, 19.2, None), (-34, 18.8, None)]
    assert sweep.find_p1db(points).p1db_dbm == pytest.approx(-34.5)


def test_first_crossing_is_taken():
    points = [(-45, 20.0, None), (-40, 18.0, None), (-35, 20.0, None), (-30, 17.0, None)]
    assert sweep.find_p1db(points).p1db_dbm == pytest.approx(-42.5)


def test_curve_that_never_compresses_is_above_the_sweep():
    result = sweep.find_p1db(curve_of(lambda level: 20.0 - 0.02 * (level + 45)))
    assert result.p1db_dbm is None and result.unknown is None
    assert result.above_dbm == -15


@pytest.mark.parametrize("failed_level", [-27, -26])
def test_failed_level_at_the_crossing_is_unknown(failed_level):
    points = [(level, None if level == failed_level else gain, "timestep too small" if level == failed_level else None)
              for level, gain, _ in curve_of(compressing_gain)]
    exact = sweep.find_p1db(curve_of(compressing_gain)).p1db_dbm
    assert -27 < exact < -26
    result = sweep.find_p1db(points)
    assert result.p1db_dbm is None and result.above_dbm is None
    assert "timestep too small" in result.unknown and str(failed_level) in result.unknown


def test_failed_level_away_from_the_crossing_keeps_the_figure():
    points = [(level, None, "no gain_db line in the output") if level == -35 else (level, gain, None)
              for level, gain, _ in curve_of(compressing_gain)]
    assert sweep.find_p1db(points).p1db_dbm == pytest.approx(sweep.find_p1db(curve_of(compressing_gain)).p1db_dbm)


def test_failed_top_level_of_a_flat_curve_is_unknown():
    points = curve_of(lambda level: 20.0)
    points[-1] = (-15, None, "measure: conv.txt missing")
    result = sweep.find_p1db(points)
    assert result.above_dbm is None and "conv.txt missing" in result.unknown


def test_failed_small_signal_level_is_unknown():
    points = curve_of(compressing_gain)
    points[0] = (-45, None, "singular matrix")
    result = sweep.find_p1db(points)
    assert result.small_signal_db is None and "singular matrix" in result.unknown
    assert "no run at -45" in sweep.find_p1db(curve_of(compressing_gain)[1:]).unknown


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_shuffled_curve_gives_the_same_answer(seed):
    points = curve_of(compressing_gain)
    shuffled = points[:]
    random.Random(seed).shuffle(shuffled)
    assert shuffled != points
    assert sweep.find_p1db(shuffled) == sweep.find_p1db(points)
    assert sweep.find_p1db(list(reversed(points))) == sweep.find_p1db(points)


def test_level_given_twice_is_refused():
    with pytest.raises(ValueError):
        sweep.find_p1db([(-45, 20.0, None), (-30, 19.0, None), (-30, 18.0, None)])


# reading a run's output

def output(gain="20.4312", amplitude="412.5"):
    return f"power_mw = 6.2\ngain_db = {gain}\nif_amplitude_mv = {amplitude}\nif_common_mode_v = 0.32\n"


def test_gain_and_if_amplitude_lines_are_read():
    assert sweep.parse_output(0, output(), "") == \
        ({"gain_db": pytest.approx(20.4312), "if_amplitude_mv": pytest.approx(412.5)}, None)
    figures, _ = sweep.parse_output(0, output(gain="-3.5", amplitude="0.25"), "")
    assert figures == {"gain_db": pytest.approx(-3.5), "if_amplitude_mv": pytest.approx(0.25)}


@pytest.mark.parametrize("stdout, words", [("power_mw = 6.2\nif_amplitude_mv = 412.5\n", "no gain_db line"),
                                           ("gain_db = 20.4\n", "no if_amplitude_mv line"),
                                           ("gain_db = 20.4\nif_amplitude = 412.5\n", "no if_amplitude_mv line"),
                                           (output(gain="2O.4"), "gain_db is not a number"),
                                           (output(gain=""), "gain_db is not a number"),
                                           (output(gain="nan"), "gain_db is not finite"),
                                           (output(amplitude="4l2.5"), "if_amplitude_mv is not a number"),
                                           (output(amplitude="inf"), "if_amplitude_mv is not finite"),
                                           (output(amplitude="0"), "if_amplitude_mv is not positive"),
                                           (output(amplitude="-412.5"), "if_amplitude_mv is not positive"),
                                           ("gain_db = 20.1\ngain_db = 20.2\nif_amplitude_mv = 400\n",
                                            "2 gain_db lines"),
                                           (output() + "if_amplitude_mv = 400\n", "2 if_amplitude_mv lines")])
def test_missing_or_garbled_figure_is_a_failure(stdout, words):
    figures, reason = sweep.parse_output(0, stdout, "")
    assert figures is None and words in reason


def test_failed_run_takes_the_measurement_message():
    stderr = "measure: build/sim/tt-extracted/conv-prf_dbm=-20/conv.txt: expected 11 columns\n"
    figures, reason = sweep.parse_output(1, output(), stderr, "Error: something earlier\n")
    assert figures is None and reason.startswith("measure: ") and "expected 11 columns" in reason


def test_failed_run_takes_the_last_error_line_of_its_log():
    log = "Note: first\nError: unknown subckt a\ndoAnalyses: TRAN:  Timestep too small\nError: tran failed\nbye\n"
    figures, reason = sweep.parse_output(1, "", "sim: ngspice failed in build/sim/tt-extracted\n", log)
    assert figures is None and reason == "Error: tran failed"


def test_failed_run_without_a_log_takes_its_last_message():
    assert sweep.parse_output(2, "", "sim: no core.spice, run make extraction first\n") == \
        (None, "sim: no core.spice, run make extraction first")
    assert "signal 9" in sweep.parse_output(-9, "", "")[1]


def write_record(build, corner, level, **fields):
    folder = sweep.run_folder(corner, level, build)
    folder.mkdir(parents=True)
    stdout = f"gain_db = {compressing_gain(level):.6g}\nif_amplitude_mv = {compressing_amplitude(level):.6g}\n"
    record = {"returncode": 0, "stdout": stdout, "stderr": "", "commit": "abc1234", "clean": True} | fields
    (folder / sweep.RECORD).write_text(json.dumps(record))
    (folder / "run.sp").write_text(f"conv at {corner}\n.param prf_dbm={level:g}\n.end\n")
    return folder


def test_run_without_a_record_or_with_a_garbled_one_fails(tmp_path):
    build = tmp_path / "build"
    figures, reason = sweep.read_run("tt", -30, build)
    assert figures is None and "not run" in reason
    folder = sweep.run_folder("ss_hot", -30, build)
    folder.mkdir(parents=True)
    (folder / sweep.RECORD).write_text("{\"returncode\": 0, \"stdout\": ")
    figures, reason = sweep.read_run("ss_hot", -30, build)
    assert figures is None and "unreadable" in reason
    write_record(build, "ss_cold", -30, stdout="gain_db = 20.0\n")
    figures, reason = sweep.read_run("ss_cold", -30, build)
    assert figures is None and "no if_amplitude_mv line" in reason


def test_record_is_read_with_its_deck(tmp_path):
    build = tmp_path / "build"
    folder = write_record(build, "ff_cold", -25)
    assert sweep.read_run("ff_cold", -25, build) == ({"gain_db": pytest.approx(compressing_gain(-25), rel=1e-5),
                                                      "if_amplitude_mv": pytest.approx(compressing_amplitude(-25),
                                                                                       rel=1e-5)}, None)
    (folder / "run.sp").write_text("conv at ff_cold\n.param prf_dbm=-55\n.end\n")
    figures, reason = sweep.read_run("ff_cold", -25, build)
    assert figures is None and "no run.sp at prf_dbm=-25" in reason


# the rise of the if output

def stepped(falls, levels=sweep.LEVELS):
    """An if amplitude that rises 0.5 dB a level and falls by the dB given at a level."""
    points, decibels = [], 0.0
    for level in levels:
        decibels += -falls[level] if level in falls else 0.5
        points.append((level, 100 * 10 ** (decibels / 20), None))
    return points


def test_compressing_curve_rises_throughout():
    rise = sweep.find_rise(curve_of(compressing_amplitude))
    assert rise.rising is True and rise.first_fall is None and rise.largest_fall is None
    assert sweep.rise_text(rise) == "yes"


def test_equal_amplitude_at_the_next_level_is_still_rising():
    points = [(-45, 40.0, None), (-40, 70.0, None), (-35, 70.0, None), (-34, 70.0, None)]
    assert sweep.find_rise(points).rising is True


def test_fall_is_named_at_its_own_level():
    rise = sweep.find_rise(stepped({-20: 0.8}))
    assert rise.rising is False
    assert (rise.first_fall.below_dbm, rise.first_fall.level_dbm) == (-21, -20)
    assert rise.first_fall.fall_db == pytest.approx(0.8)
    assert rise.largest_fall == rise.first_fall and not rise.first_fall.across_failure
    text = sweep.rise_text(rise)
    assert text == "no, first falls at -20 dBm, largest fall 0.80 dB at -20 dBm"


def test_fall_of_a_collapsing_chain():
    # 2 dB of gain lost for each dB of input above -22 dBm
    points = [(level, level + 60 - (3 * (level + 22) if level > -22 else 0), None) for level in sweep.LEVELS]
    rise = sweep.find_rise([(level, 10 ** (decibels / 20), None) for level, decibels, _ in points])
    assert rise.first_fall.level_dbm == -21 and rise.first_fall.fall_db == pytest.approx(2.0)


@pytest.mark.parametrize("falls, largest", [({-30: 1.0, -20: 3.0}, -20), ({-30: 3.0, -20: 1.0}, -30)])
def test_largest_of_unequal_falls_is_picked_in_either_order(falls, largest):
    rise = sweep.find_rise(stepped(falls))
    assert rise.first_fall.level_dbm == -30 and rise.first_fall.fall_db == pytest.approx(falls[-30])
    assert rise.largest_fall.level_dbm == largest and rise.largest_fall.fall_db == pytest.approx(3.0)
    assert sweep.rise_text(rise).endswith(f"largest fall 3.00 dB at {largest} dBm")


def test_failed_run_without_a_fall_leaves_the_rise_unknown():
    points = curve_of(compressing_amplitude)
    points[-1] = (-15, None, "timestep too small")
    rise = sweep.find_rise(points)
    assert rise.rising is None and rise.failed == (-15, "timestep too small")
    assert sweep.rise_text(rise).startswith("unknown") and "-15 dBm failed" in sweep.rise_text(rise)


def test_fall_across_a_failed_run_is_named_between_its_neighbours():
    points = stepped({-20: 1.2})
    points = [(level, None, "no gain_db line in the output") if level == -20 else point
              for point in points for level in [point[0]]]
    rise = sweep.find_rise(points)
    assert rise.rising is False and rise.first_fall.across_failure
    assert (rise.first_fall.below_dbm, rise.first_fall.level_dbm) == (-21, -19)
    assert sweep.rise_text(rise).startswith("no, first falls between -21 and -19 dBm")


def test_failed_run_below_the_first_fall_is_said_to_hide_one():
    points = stepped({-20: 1.2})
    points = [(level, None, "singular matrix") if level == -30 else point for point in points for level in [point[0]]]
    rise = sweep.find_rise(points)
    assert rise.first_fall.level_dbm == -20
    assert sweep.rise_text(rise).endswith("the failed run at -30 dBm may hide an earlier fall")
    assert "hide" not in sweep.rise_text(sweep.find_rise(stepped({-20: 1.2})))


@pytest.mark.parametrize("seed", [1, 2])
def test_shuffled_if_curve_gives_the_same_rise(seed):
    points = stepped({-30: 1.0, -20: 3.0})
    shuffled = points[:]
    random.Random(seed).shuffle(shuffled)
    assert shuffled != points
    assert sweep.find_rise(shuffled) == sweep.find_rise(points)


def test_empty_or_doubled_if_curve_is_refused():
    with pytest.raises(ValueError):
        sweep.find_rise([])
    with pytest.raises(ValueError):
        sweep.find_rise([(-45, 40.0, None), (-30, 300.0, None), (-30, 310.0, None)])


# the model's json

def test_model_figure_and_curve_are_read(tmp_path):
    path = tmp_path / "model.json"
    path.write_text(json.dumps({"figures": {"ip1db_dbm": -26.4}, "curve": [[-20, 15.1], [-45, 20.2]]}))
    model = sweep.read_model(path)
    assert model.p1db_dbm == pytest.approx(-26.4) and model.p1db_problem is None
    assert model.curve == [(-45.0, 20.2), (-20.0, 15.1)]


def test_missing_model_file_is_said_so(tmp_path):
    model = sweep.read_model(tmp_path / "model.json")
    assert model.p1db_dbm is None and model.p1db_problem == "no model.json" and model.curve is None


@pytest.mark.parametrize("content, words", [({"figures": {"gain_db": 20.0}, "curve": [[-45, 20], [-20, 15]]},
                                             "no figures.ip1db_dbm"),
                                            ({"curve": [[-45, 20], [-20, 15]]}, "no figures.ip1db_dbm"),
                                            ({"figures": {"ip1db_dbm": "-26"}}, "not a number"),
                                            ({"figures": {"ip1db_dbm": None}}, "not a number")])
def test_missing_or_garbled_model_figure_is_a_problem(tmp_path, content, words):
    path = tmp_path / "model.json"
    path.write_text(json.dumps(content))
    model = sweep.read_model(path)
    assert model.p1db_dbm is None and words in model.p1db_problem


def test_garbled_model_file_and_curve(tmp_path):
    path = tmp_path / "model.json"
    path.write_text("{\"figures\": ")
    assert "unreadable" in sweep.read_model(path).p1db_problem
    path.write_text(json.dumps({"figures": {"ip1db_dbm": -26.0}, "curve": [[-45, "x"], [-20]]}))
    model = sweep.read_model(path)
    assert model.p1db_dbm == pytest.approx(-26.0) and model.curve is None and "curve" in model.curve_problem


# settings and the report

@pytest.mark.parametrize("corners, levels, environment", [(None, "-45 -3O", {}), (None, "-40 -30", {}),
                                                          (None, "-45 -30 -30", {}), (None, "-45 nan", {}),
                                                          ("tt typ", None, {}),
                                                          (None, None, {"JOBS": "0"}),
                                                          (None, None, {"JOBS": "two"})])
def test_bad_settings_are_refused(corners, levels, environment):
    with pytest.raises(ValueError):
        sweep.settings(corners, levels, environment)


def test_default_sweep_is_92_runs_to_minus_15_at_six_jobs():
    corners, levels, jobs = sweep.settings(None, None, {})
    assert corners == ["tt", "ss_hot", "ss_cold", "ff_cold"]
    assert len(corners) * len(levels) == 92 and jobs == 6
    assert levels[:3] == [-45, -40, -35] and levels[-1] == -15 and np.all(np.diff(levels[2:]) == 1)
    assert sweep.full_sweep(corners, levels)


def test_environment_cannot_shorten_the_sweep():
    environment = {"P1DB_CORNERS": "tt", "P1DB_LEVELS": "-45 -30", "JOBS": "2"}
    corners, levels, jobs = sweep.settings(None, None, environment)
    assert sweep.full_sweep(corners, levels) and jobs == 2


def test_trial_settings_are_not_the_full_sweep():
    corners, levels, _ = sweep.settings("tt", "-15,-45 -25", {})
    assert corners == ["tt"] and levels == [-45, -25, -15]
    assert not sweep.full_sweep(corners, levels)
    assert not sweep.full_sweep(sweep.CORNERS, levels)
    assert not sweep.full_sweep(["tt", "ss_hot", "ss_cold"], sweep.LEVELS)


def test_trial_report_is_refused_in_doc(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(sweep, "BUILD", tmp_path / "build")
    assert sweep.main(["report", "--corners", "tt"], {}) == 2
    assert sweep.main(["report", "--levels=-45 -30", str(sweep.DOC)], {}) == 2
    assert "only from the full sweep" in capsys.readouterr().err
    assert sweep.main(["report", "--corners", "tt", "--levels=-45", str(tmp_path / "trial")], {}) == 0
    assert "not run" in (tmp_path / "trial" / "p1db_sweep.md").read_text()


def test_unknown_step_is_refused():
    assert sweep.main([], {}) == 2
    assert sweep.main(["sweep"], {}) == 2


def test_report_from_recorded_runs(tmp_path, capsys):
    build = tmp_path / "build"
    for level in sweep.LEVELS:
        write_record(build, "tt", level)
        if level == -26:
            write_record(build, "ss_hot", level, returncode=1, stdout="", stderr="measure: conv.txt, columns\n")
        else:
            write_record(build, "ss_hot", level)
        if level == -18:
            write_record(build, "ss_cold", level, stdout="gain_db = 12.1\nif_amplitude_mv = 4l0\n")
        elif level > -24:
            # the ss_cold chain collapses 1.5 dB for each dB above -24 dBm
            decibels = compressing_gain(level) - 2.5 * (level + 24)
            amplitude = compressing_amplitude(level) * 10 ** ((decibels - compressing_gain(level)) / 20)
            write_record(build, "ss_cold", level, stdout=f"gain_db = {decibels:.6g}\nif_amplitude_mv = {amplitude:.6g}\n")
        else:
            write_record(build, "ss_cold", level)
    model = sweep.model_path("tt", build)
    model.parent.mkdir(parents=True)
    model.write_text(json.dumps({"figures": {"ip1db_dbm": -27.0}, "curve": [[-45, 20.0], [-20, 14.0]]}))

    corners = ["tt", "ss_hot", "ss_cold", "ff_cold"]
    assert sweep.report(corners, sweep.LEVELS, tmp_path / "doc", build) == 0
    rows = (tmp_path / "doc" / "p1db_sweep.csv").read_text().splitlines()
    assert rows[0].startswith("# made by make p1db-sweep") and "abc1234 with a clean tree" in rows[0]
    assert rows[1] == "corner,available_dbm,gain_db,status"
    assert len(rows) == 2 + 92
    assert 'ss_hot,-26,,"failed: measure: conv.txt, columns"' in rows
    assert "ss_cold,-18,,failed: if_amplitude_mv is not a number: '4l0'" in rows
    assert 'ff_cold,-15,,"failed: not run, no sweep.json in build/sim/ff_cold-extracted/conv-prf_dbm=-15"' in rows

    text = (tmp_path / "doc" / "p1db_sweep.md").read_text()
    exact = sweep.find_p1db(curve_of(compressing_gain)).p1db_dbm
    small = f"{compressing_gain(-45):.2f} dB"
    assert f"| tt | {small} | {exact:.2f} dBm | -27.00 dBm | {exact + 27:.2f} dB | yes |" in text
    assert f"| ss_hot | {small} | unknown, the run at -26 dBm" in text
    assert "| no model.json | unknown | unknown, no fall seen, but the run at -26 dBm failed |" in text
    assert "| ss_cold | " in text and "| no, first falls at -23 dBm, largest fall" in text
    assert "| ff_cold | unknown | unknown, the small-signal run at -45 dBm failed: not run" in text
    assert "| unknown | unknown, every run failed |" in text
    assert "| ss_hot | -26 dBm | measure: conv.txt, columns |" in text
    assert "| ss_cold | -18 dBm | if_amplitude_mv is not a number: '4l0' |" in text
    assert text.count("| ff_cold | ") == 1 + 23
    assert f"| -25 dBm | {compressing_amplitude(-25):.1f} | {compressing_amplitude(-25):.1f} |" in text
    assert "| -26 dBm | " in text and "| -26 dBm | failed |" not in text
    assert (tmp_path / "doc" / "p1db_sweep.png").stat().st_size < 120e3
    assert "25 of 92 runs failed" in capsys.readouterr().out
