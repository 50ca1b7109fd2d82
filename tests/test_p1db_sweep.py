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
    assert result.above_dbm == -20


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
    points[-1] = (-20, None, "measure: conv.txt missing")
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

def test_gain_line_is_read():
    assert sweep.parse_output(0, "power_mw = 6.2\ngain_db = 20.4312\n", "") == (pytest.approx(20.4312), None)
    assert sweep.parse_output(0, "gain_db = -3.5\n", "") == (pytest.approx(-3.5), None)


@pytest.mark.parametrize("stdout, words", [("power_mw = 6.2\n", "no gain_db line"),
                                           ("gain_db = 2O.4\n", "not a number"),
                                           ("gain_db = \n", "not a number"),
                                           ("gain_db = nan\n", "not finite"),
                                           ("gain_db = 20.1\ngain_db = 20.2\n", "2 gain_db lines")])
def test_missing_or_garbled_gain_is_a_failure(stdout, words):
    gain, reason = sweep.parse_output(0, stdout, "")
    assert gain is None and words in reason


def test_failed_run_takes_the_measurement_message():
    stderr = "measure: build/sim/tt-extracted/conv-prf_dbm=-20/conv.txt: expected 11 columns\n"
    gain, reason = sweep.parse_output(1, "gain_db = 20.0\n", stderr, "Error: something earlier\n")
    assert gain is None and reason.startswith("measure: ") and "expected 11 columns" in reason


def test_failed_run_takes_the_last_error_line_of_its_log():
    log = "Note: first\nError: unknown subckt a\ndoAnalyses: TRAN:  Timestep too small\nError: tran failed\nbye\n"
    gain, reason = sweep.parse_output(1, "", "sim: ngspice failed in build/sim/tt-extracted\n", log)
    assert gain is None and reason == "Error: tran failed"


def test_failed_run_without_a_log_takes_its_last_message():
    assert sweep.parse_output(2, "", "sim: no core.spice, run make pex first\n") == \
        (None, "sim: no core.spice, run make pex first")
    assert "signal 9" in sweep.parse_output(-9, "", "")[1]


def write_record(build, corner, level, **fields):
    folder = sweep.run_folder(corner, level, build)
    folder.mkdir(parents=True)
    record = {"returncode": 0, "stdout": f"gain_db = {compressing_gain(level):.6g}\n", "stderr": "",
              "commit": "abc1234", "clean": True} | fields
    (folder / sweep.RECORD).write_text(json.dumps(record))
    (folder / "run.sp").write_text(f"conv at {corner}\n.param prf_dbm={level:g}\n.end\n")
    return folder


def test_run_without_a_record_or_with_a_garbled_one_fails(tmp_path):
    build = tmp_path / "build"
    gain, reason = sweep.read_run("tt", -30, build)
    assert gain is None and "not run" in reason
    folder = sweep.run_folder("ss_hot", -30, build)
    folder.mkdir(parents=True)
    (folder / sweep.RECORD).write_text("{\"returncode\": 0, \"stdout\": ")
    gain, reason = sweep.read_run("ss_hot", -30, build)
    assert gain is None and "unreadable" in reason


def test_record_is_read_with_its_deck(tmp_path):
    build = tmp_path / "build"
    folder = write_record(build, "ff_cold", -25)
    assert sweep.read_run("ff_cold", -25, build) == (pytest.approx(compressing_gain(-25)), None)
    (folder / "run.sp").write_text("conv at ff_cold\n.param prf_dbm=-55\n.end\n")
    gain, reason = sweep.read_run("ff_cold", -25, build)
    assert gain is None and "no run.sp at prf_dbm=-25" in reason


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

@pytest.mark.parametrize("environment", [{"P1DB_LEVELS": "-45 -3O"}, {"P1DB_LEVELS": "-40 -30"},
                                         {"P1DB_LEVELS": "-45 -30 -30"}, {"P1DB_CORNERS": "tt typ"},
                                         {"JOBS": "0"}, {"JOBS": "two"}])
def test_bad_settings_are_refused(environment):
    with pytest.raises(ValueError):
        sweep.settings(environment)


def test_default_sweep_is_72_runs_at_six_jobs():
    corners, levels, jobs = sweep.settings({})
    assert len(corners) * len(levels) == 72 and jobs == 6
    assert levels[:3] == [-45, -40, -35] and levels[-1] == -20 and np.all(np.diff(levels[2:]) == 1)


def test_report_from_recorded_runs(tmp_path):
    build = tmp_path / "build"
    for level in sweep.LEVELS:
        write_record(build, "tt", level)
        if level == -26:
            write_record(build, "ss_hot", level, returncode=1, stdout="", stderr="measure: conv.txt, columns\n")
        else:
            write_record(build, "ss_hot", level)
    model = sweep.model_path("tt", build)
    model.parent.mkdir(parents=True)
    model.write_text(json.dumps({"figures": {"ip1db_dbm": -27.0}, "curve": [[-45, 20.0], [-20, 14.0]]}))

    assert sweep.report(["tt", "ss_hot"], sweep.LEVELS, tmp_path / "doc", build) == 0
    rows = (tmp_path / "doc" / "p1db_sweep.csv").read_text().splitlines()
    assert rows[0].startswith("# made by make p1db-sweep") and "abc1234 with a clean tree" in rows[0]
    assert rows[1] == "corner,available_dbm,gain_db,status"
    assert len(rows) == 2 + 36
    assert 'ss_hot,-26,,"failed: measure: conv.txt, columns"' in rows

    text = (tmp_path / "doc" / "p1db_sweep.md").read_text()
    exact = sweep.find_p1db(curve_of(compressing_gain)).p1db_dbm
    small = f"{compressing_gain(-45):.2f} dB"
    assert f"| tt | {small} | {exact:.2f} dBm | -27.00 dBm |" in text
    assert f"| ss_hot | {small} | unknown, the run at -26 dBm" in text and "| no model.json |" in text
    assert "| ss_hot | -26 dBm | measure: conv.txt, columns |" in text
    assert (tmp_path / "doc" / "p1db_sweep.png").stat().st_size < 80e3
