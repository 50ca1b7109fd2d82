import json
import math
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import datasheet  # noqa: E402

CASES = Path(__file__).parent / "cases" / "datasheet"


# table.md and values.csv

def test_table_rows_and_worst():
    rows = datasheet.read_table(CASES / "run" / "spec" / "table.md")
    assert [row["Worst"] for row in rows] == ["17.068", "1.5828", ""]
    assert rows[0]["Where"] == "ss_cold"
    assert rows[1]["Status"] == "met on the schematic"
    assert rows[2]["Status"] == "not measured"


def test_table_missing_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no .*table.md"):
        datasheet.read_table(tmp_path / "table.md")


@pytest.mark.parametrize("garble", [
    lambda lines: ["| Row | Limit | Worst |"] + lines[1:],
    lambda lines: lines[:2] + ["| conversion gain | at least 14 | 17.068 | dB |"],
    lambda lines: lines[:2] + [lines[2].replace("17.068", "seventeen")],
    lambda lines: lines[:2],
    lambda lines: [lines[0], "| not a rule |"] + lines[2:],
])
def test_table_garbled_fails(tmp_path, garble):
    lines = (CASES / "run" / "spec" / "table.md").read_text().splitlines()
    path = tmp_path / "table.md"
    path.write_text("\n".join(garble(lines)) + "\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_table(path)


def test_values_rows():
    values = datasheet.read_values(CASES / "run" / "spec" / "values.csv")
    assert len(values) == 8
    assert values[1] == {"row": "gain", "where": "ss_cold", "value": 17.0681, "unit": "dB", "netlist": "schematic"}


@pytest.mark.parametrize("text", [
    "row,where,value,unit\ngain,tt,20.4,dB\n",
    "row,where,value,unit,netlist\ngain,tt,twenty,dB,schematic\n",
    "row,where,value,unit,netlist\ngain,tt,20.4,dB\n",
    "row,where,value,unit,netlist\ngain,tt,nan,dB,schematic\n",
])
def test_values_garbled_fails(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(path)


def test_values_missing_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no "):
        datasheet.read_values(tmp_path / "values.csv")


def test_figures_of_a_log(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("nf_frequency_ghz = 2.44\nlna_nf_db = 1.31746\nnot a figure\nheld_gain_db = -15.4\n")
    assert datasheet.read_figures(path) == {"nf_frequency_ghz": 2.44, "lna_nf_db": 1.31746, "held_gain_db": -15.4}
    with pytest.raises(datasheet.DatasheetError, match="lacks cascade_nf_friis_db"):
        datasheet.need(datasheet.read_figures(path), ["lna_nf_db", "cascade_nf_friis_db"], path)


@pytest.mark.parametrize("text", ["gain_db = abc\n", "gain_db = 20.1\ngain_db = 19.0\n"])
def test_figures_garbled_fails(tmp_path, text):
    path = tmp_path / "post.log"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_figures(path)


# rows and their source

def case_run(tmp_path, extracted, schematic):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "run", folder)
    (folder / "netlists").mkdir()
    for cell in extracted:
        (folder / "netlists" / f"{cell}.spice").write_text("")
    for cell in schematic:
        (folder / "netlists" / f"{cell}.schematic.spice").write_text("")
    return datasheet.read_run(folder)


CONFIGURATION = {"spec": [
    {"name": "gain", "figure": "conv.gain_db", "min": 14, "unit": "dB", "about": "conversion gain at every corner"},
    {"name": "nf", "figure": "noise.lna_nf_db", "max": 4.0, "unit": "dB", "about": "LNA noise figure"},
    {"name": "agreement", "figure": "model.gain_error_db", "max": 1.0, "unit": "dB", "about": "model gain agreement"},
    {"name": "settling", "figure": "settle.settle_us", "max": 2.0, "unit": "us", "about": "bias settling"},
]}


def test_sources_name_the_extracted_core(tmp_path):
    run = case_run(tmp_path, ["core"], ["bias", "ifbuf"])
    assert run.extracted == ["core"] and run.schematic == ["bias", "ifbuf"]
    rows = datasheet.results_rows(CONFIGURATION, [run])
    assert [row["source"] for row in rows] == [
        "extracted core, conv bench", "extracted core, noise bench", "model, model bench",
        "settle bench"]
    assert rows[3]["row"] is None
    assert rows[0]["row"]["Worst"] == "17.068"
    assert datasheet.limit_text(CONFIGURATION["spec"][0]) == "at least 14 dB"
    assert datasheet.limit_text(CONFIGURATION["spec"][1]) == "at most 4 dB"


def test_sources_of_a_schematic_run(tmp_path):
    run = case_run(tmp_path, [], ["core", "bias", "ifbuf"])
    rows = datasheet.results_rows(CONFIGURATION, [run])
    assert rows[0]["source"] == "schematic, conv bench"


def test_a_row_in_two_runs_fails(tmp_path):
    first = case_run(tmp_path / "first", ["core"], ["bias"])
    second = case_run(tmp_path / "second", ["core"], ["bias"])
    with pytest.raises(datasheet.DatasheetError, match="in both"):
        datasheet.results_rows(CONFIGURATION, [first, second])


def test_a_row_outside_the_configuration_fails(tmp_path):
    run = case_run(tmp_path, ["core"], ["bias"])
    configuration = {"spec": CONFIGURATION["spec"][1:]}
    with pytest.raises(datasheet.DatasheetError, match="no \\[\\[spec\\]\\]"):
        datasheet.results_rows(configuration, [run])


def test_run_without_results_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no sign-off results"):
        datasheet.read_run(tmp_path)


# if common mode and lo leakage

LEVEL_CONFIGURATION = {"corner": [{"name": "tt"}, {"name": "ss_cold"}], "spec": CONFIGURATION["spec"] + [
    {"name": "if_common_mode", "figure": "conv.if_common_mode_v", "stretch": True, "unit": "V",
     "about": "IF common mode with the LO running"},
    {"name": "lo_leakage", "figure": "conv.lo_leakage_dbm", "stretch": True, "unit": "dBm",
     "about": "LO power out of rf_in into the source"},
]}


def levels(runs, configuration=LEVEL_CONFIGURATION):
    return datasheet.bench_values(configuration, runs, "conv", datasheet.LEVEL_FIGURES)


def test_levels_at_every_corner(tmp_path):
    found = levels([case_run(tmp_path, ["core"], ["bias"])])
    assert found == {"tt": {"if_common_mode_v": 0.495, "lo_leakage_dbm": -117.0},
                     "ss_cold": {"if_common_mode_v": 0.452, "lo_leakage_dbm": -112.5}}


def test_levels_table_names_the_bench_and_the_run(tmp_path):
    run = case_run(tmp_path, ["core"], ["bias"])
    lines = datasheet.levels_lines(levels([run]), [run], 11e-9)
    assert "| tt | 0.495 | -117.0 |" in lines
    assert "| ss_cold | 0.452 | -112.5 |" in lines
    text = lines[2]
    assert "conv bench" in text and "spec/values.csv" in text and "11 nH Lg" in text
    assert "150 to 250 ns" in text


def test_values_without_the_levels_fail(tmp_path):
    run = case_run(tmp_path, ["core"], ["bias"])
    path = run.folder / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith(("if_common_mode", "lo_"))))
    with pytest.raises(datasheet.DatasheetError, match="lacks conv.if_common_mode_v at tt and ss_cold"):
        levels([datasheet.read_run(run.folder)])


def test_a_corner_without_a_level_fails(tmp_path):
    run = case_run(tmp_path, ["core"], ["bias"])
    path = run.folder / "spec" / "values.csv"
    path.write_text(path.read_text().replace("lo_leakage,ss_cold,-112.5,dBm,schematic\n", ""))
    with pytest.raises(datasheet.DatasheetError, match="lacks conv.lo_leakage_dbm at ss_cold"):
        levels([datasheet.read_run(run.folder)])


def test_a_level_that_no_row_judges_fails(tmp_path):
    run = case_run(tmp_path, ["core"], ["bias"])
    configuration = {**LEVEL_CONFIGURATION,
                     "spec": [spec for spec in LEVEL_CONFIGURATION["spec"] if spec["name"] != "lo_leakage"]}
    with pytest.raises(datasheet.DatasheetError, match="no \\[\\[spec\\]\\] row .*conv.lo_leakage_dbm"):
        levels([run], configuration)


def test_levels_that_disagree_between_runs_fail(tmp_path):
    first = case_run(tmp_path / "first", ["core"], ["bias"])
    second = case_run(tmp_path / "second", ["core"], ["bias"])
    path = second.folder / "spec" / "values.csv"
    path.write_text(path.read_text().replace("if_common_mode,tt,0.495", "if_common_mode,tt,0.501"))
    with pytest.raises(datasheet.DatasheetError, match="reads both"):
        levels([first, datasheet.read_run(second.folder)])


def test_lg_is_read_from_the_board(tmp_path):
    path = tmp_path / "board.sp"
    path.write_text("* board\n.param lg=11n lbond=0\n")
    assert datasheet.board_inductance(path) == pytest.approx(11e-9)
    path.write_text("* board\n.param lbond=0\n")
    with pytest.raises(datasheet.DatasheetError, match="no .param lg"):
        datasheet.board_inductance(path)


# model.json

def test_model_record():
    model = datasheet.read_model(CASES / "model" / "tt" / "model.json", "tt")
    assert model["figures"]["ip1db_dbm"] == -24.6
    assert model["blocks"]["mixer"]["gain_db"] == 7.0
    assert model["blocks"]["lna"]["pin_ratio"] == 1.71
    assert model["curve"].shape == (7, 2)


def test_model_missing_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="model bench has not"):
        datasheet.find_models([tmp_path])


def test_model_at_other_corners_is_optional(tmp_path):
    shutil.copytree(CASES / "model" / "tt", tmp_path / "tt")
    assert list(datasheet.find_models([tmp_path])) == ["tt"]
    assert list(datasheet.find_models([CASES / "model"])) == ["tt", "ss_cold"]


@pytest.mark.parametrize("change", [
    lambda record: record.pop("figures"),
    lambda record: record["figures"].pop("ip1db_dbm"),
    lambda record: record["figures"].update(gain_db="20.1"),
    lambda record: record["blocks"].pop("ifbuf"),
    lambda record: record["blocks"]["lna"].pop("nf_db"),
    lambda record: record["blocks"]["lna"].pop("pin_ratio"),
    lambda record: record.update(corner="ss_hot"),
    lambda record: record.update(curve=[[-45, 20.1]]),
    lambda record: record.update(curve=[[-40, 20.1], [-45, 20.1]]),
    lambda record: record.update(curve=[[-45, "a"], [-40, 20.1]]),
])
def test_model_garbled_fails(tmp_path, change):
    record = json.loads((CASES / "model" / "tt" / "model.json").read_text())
    change(record)
    path = tmp_path / "model.json"
    path.write_text(json.dumps(record))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_model(path, "tt")


def test_model_not_json_fails(tmp_path):
    path = tmp_path / "model.json"
    path.write_text("{\"corner\": \"tt\",")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_model(path, "tt")


# p1db sweep

def test_sweep_points_and_failures():
    curves, failures = datasheet.read_sweep(CASES / "p1db_sweep.csv")
    assert sorted(curves) == ["ss_cold", "tt"]
    assert curves["tt"].tolist() == [[-45, 20.43], [-35, 20.38], [-25, 19.6]]
    assert failures == [("tt", -20.0, "ngspice did not converge")]


def test_missing_sweep_is_said_in_the_text(tmp_path):
    path = tmp_path / "p1db_sweep.csv"
    assert datasheet.read_sweep(path) is None
    text = datasheet.sweep_sentences(None, path)
    assert "p1db_sweep.csv is not there" in text and "model alone" in text
    present = datasheet.sweep_sentences(datasheet.read_sweep(CASES / "p1db_sweep.csv"), CASES / "p1db_sweep.csv")
    assert "One of its runs failed" in present


def test_sweep_text_gives_the_transistors_p1db(tmp_path):
    path = tmp_path / "p1db_sweep.csv"
    path.write_text("corner,available_dbm,gain_db,status\n"
                    "tt,-45,20,ok\ntt,-30,19.5,ok\ntt,-20,18.5,ok\nss_cold,-45,17,ok\nss_cold,-20,16.5,ok\n")
    text = datasheet.sweep_sentences(datasheet.read_sweep(path), path)
    assert "-25.0 dBm at tt" in text
    assert "no level of the sweep at ss_cold" in text


@pytest.mark.parametrize("text", [
    "corner,available_dbm,gain\ntt,-45,20\n",
    "corner,available_dbm,gain_db,status\ntt,-45,twenty,ok\n",
    "corner,available_dbm,gain_db,status\ntt,-45,20,maybe\n",
    "corner,available_dbm,gain_db,status\ntt,-45,20\n",
])
def test_sweep_garbled_fails(tmp_path, text):
    path = tmp_path / "p1db_sweep.csv"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_sweep(path)


# cascade budget

def test_budget_known_case():
    rows = datasheet.cascade_budget({"lna": 10.0, "mixer": 5.0, "ifbuf": -2.0},
                                    10 * math.log10(2), 10 * math.log10(3))
    assert [row["share"] for row in rows] == pytest.approx([1.0, 1.0, 0.0])
    assert [row["total_gain_db"] for row in rows] == pytest.approx([10.0, 15.0, 13.0])
    assert [row["total_nf_db"] for row in rows] == pytest.approx([3.0103, 4.7712, 4.7712], abs=1e-4)


def test_budget_takes_the_followers_share():
    rows = datasheet.cascade_budget({"lna": 10.0, "mixer": 5.0, "ifbuf": -2.0},
                                    10 * math.log10(2), 10 * math.log10(3), 0.5)
    assert [row["share"] for row in rows] == pytest.approx([1.0, 1.0, 0.5])
    assert rows[-1]["total_nf_db"] == pytest.approx(10 * math.log10(3.5), abs=1e-4)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.cascade_budget({"lna": 10.0, "mixer": 5.0, "ifbuf": -2.0}, 2.0, 3.0, -0.1)


def test_filter_share_known_case():
    # 2 x 50 ohm behind a gain of 10 from the source: 100 / (50 x 100)
    assert datasheet.filter_share(1.0, 20.0, 0.0, 50.0) == pytest.approx(0.02)
    # the pin ratio and the mixer's gain count as the lna's does
    assert datasheet.filter_share(2.0, 14.0, 0.0, 50.0) == pytest.approx(0.02, rel=0.01)
    assert datasheet.filter_share(1.0, 14.0, 6.0, 50.0) == pytest.approx(0.02)
    assert datasheet.filter_share(1.0, 20.0, 0.0, 100.0) == pytest.approx(0.04)


def test_filter_share_refuses_garbled_inputs():
    for arguments in [(0.0, 20.0, 0.0), (1.0, math.nan, 0.0), (1.0, 20.0, math.inf), (-1.0, 20.0, 0.0)]:
        with pytest.raises(datasheet.DatasheetError):
            datasheet.filter_share(*arguments)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.filter_share(1.0, 20.0, 0.0, -50.0)


def test_budget_chain_quieter_than_lna_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.cascade_budget({"lna": 10.0, "mixer": 5.0, "ifbuf": -2.0}, 2.0, 1.5)


# area

def test_area_of_a_netlist():
    subcircuits, parameters = datasheet.read_netlist(CASES / "netlist.sp")
    found = datasheet.collect(subcircuits, parameters, "chip", "chip", {"core", "bias"}, {})
    assert found["blocks"] == {"core": ["chip.xcore"], "bias": ["chip.xbias_a", "chip.xbias_b"]}
    assert found["pads"] == ["chip.xpad"]
    assert found["inductors"] == [("chip.xcoil", pytest.approx(2e-9))]
    rows = datasheet.area_budget({"core": 300.0, "bias": 20.0}, found)
    assert [(row["block"], row["area_um2"]) for row in rows[:3]] == [("core", 300.0), ("bias", 40.0), ("pads", 6400.0)]
    rows = datasheet.area_budget({"core": 20.0, "bias": 300.0}, found)
    assert [row["area_um2"] for row in rows[:2]] == [20.0, 600.0]


def test_area_without_a_drawn_block_fails():
    subcircuits, parameters = datasheet.read_netlist(CASES / "netlist.sp")
    found = datasheet.collect(subcircuits, parameters, "chip", "chip", {"core", "bias"}, {})
    with pytest.raises(datasheet.DatasheetError, match="lvs reports"):
        datasheet.area_budget({"core": 300.0}, found)


def test_device_in_no_block_fails():
    subcircuits, parameters = datasheet.read_netlist(CASES / "netlist.sp")
    with pytest.raises(datasheet.DatasheetError, match="in no block"):
        datasheet.collect(subcircuits, parameters, "chip", "chip", {"core"}, {})


def test_spiral_known_case():
    # 2 turns of 10 um at 2 um in 200 um leave 156 um inside
    assert datasheet.spiral_inductance(200, 2, 10, 2) == pytest.approx(1.3988e-9, rel=1e-3)
    turns, outer, inner = datasheet.spiral_outline(3.9e-9)
    assert datasheet.spiral_inductance(outer, turns, 10, 2.1) == pytest.approx(3.9e-9, rel=1e-6)
    assert inner <= 2 / 3 * outer
    assert datasheet.spiral_outline(2.15e-9)[1] < outer


# ports

def test_ports_follow_the_subcircuit():
    root = Path(datasheet.ROOT)
    ports = datasheet.read_ports(root / "circuits" / "frontend.sp", root / "README.md")
    assert ports[0][0] == ["rf_in"] and ports[-1][0] == ["vss"]
    assert ("if_p" in ports[2][0]) and ports[2][1] == "out"


def test_ports_not_in_the_readme_fail(tmp_path):
    netlist = tmp_path / "frontend.sp"
    netlist.write_text(".subckt cotton_rx rf_in extra vss\n.ends cotton_rx\n")
    readme = tmp_path / "README.md"
    readme.write_text("## Ports\n\n| pin | direction | function |\n|---|---|---|\n| rf_in | in | rf |\n"
                      "| vss | supply | ground |\n\n## Blocks\n")
    with pytest.raises(datasheet.DatasheetError, match="not those of cotton_rx"):
        datasheet.read_ports(netlist, readme)


# code runs and the lvs area

def test_codes_missing_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="run make codes"):
        datasheet.read_codes(tmp_path)


def test_codes_without_a_figure_fails(tmp_path):
    for code in datasheet.CODES:
        (tmp_path / f"conv_{code}.log").write_text("gain_db = 20.4\npower_mw = 6.3\n")
        (tmp_path / f"noise_{code}.log").write_text("lna_nf_db = 1.3\ncascade_nf_friis_db = 1.6\n")
    assert datasheet.read_codes(tmp_path)["11"]["chain_nf_db"] == 1.6
    (tmp_path / "noise_01.log").write_text("lna_nf_db = 1.3\n")
    with pytest.raises(datasheet.DatasheetError, match="lacks cascade_nf_friis_db"):
        datasheet.read_codes(tmp_path)


def test_block_area(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"figures": {"bias.area_um2": 4210.5, "core.area_um2": 35694.2}}))
    assert datasheet.block_area(path, "core") == 35694.2
    assert datasheet.block_area(path, "bias") == 4210.5
    for text in ["{", json.dumps({"figures": {}}), json.dumps({"figures": {"core.area_um2": "big"}})]:
        path.write_text(text)
        with pytest.raises(datasheet.DatasheetError):
            datasheet.block_area(path, "core")
    with pytest.raises(datasheet.DatasheetError, match="run make lvs"):
        datasheet.block_area(tmp_path / "absent.json", "core")
