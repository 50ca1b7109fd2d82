import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402

CASE = ROOT / "tests" / "cases" / "merge_fingers" / "lna.spice"
MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
FINGER = "sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.13u"


# The output is read with a parser of its own, so that a wrong unit in
# merge_fingers.number cannot cancel between its input and its output.
def value(text):
    scale = {"p": 1e-12, "u": 1e-6}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def devices(lines):
    found = {}
    for line in lines:
        words = line.split()
        if len(words) > 5 and words[5] in MOS:
            found[words[0]] = (words[1:5], words[5], dict(word.split("=") for word in words[6:]))
    return found


def subcircuit(*body):
    return [".subckt cell d g s vss", *body, ".ends cell"]


def run(source, target):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"), str(source), str(target)],
                          capture_output=True, text=True)


# fingers of one device

def test_three_fingers_written_both_ways_merge_into_one():
    merged = devices(merge_fingers.merge(subcircuit(
        f"X1 d g s vss {FINGER}",
        "X2 s g d vss sg13_lv_nmos ad=3p pd=8u as=1p ps=4u w=5u l=0.13u",
        f"X3 d g s vss {FINGER}")))
    assert list(merged) == ["X1"]
    nets, model, parameters = merged["X1"]
    assert nets == ["d", "g", "s", "vss"] and model == "sg13_lv_nmos"
    assert parameters["ng"] == "3" and parameters["pre_layout"] == "0"
    assert value(parameters["w"]) == pytest.approx(15e-6, rel=1e-6)
    assert value(parameters["ad"]) == pytest.approx(3e-12, rel=1e-6)
    assert value(parameters["as"]) == pytest.approx(7e-12, rel=1e-6)
    assert value(parameters["pd"]) == pytest.approx(12e-6, rel=1e-6)
    assert value(parameters["ps"]) == pytest.approx(20e-6, rel=1e-6)


@pytest.mark.parametrize("other", [
    f"X2 d g2 s vss {FINGER}",
    f"X2 d g s vss {FINGER.replace('l=0.13u', 'l=0.26u')}",
    f"X2 d g s vss {FINGER.replace('sg13_lv_nmos', 'sg13_hv_nmos')}",
    f"X2 d g s sub {FINGER}",
    f"X2 d g s2 vss {FINGER}",
], ids=["gate", "length", "model", "bulk", "source"])
def test_fingers_that_differ_stay_apart(other):
    merged = devices(merge_fingers.merge(subcircuit(f"X1 d g s vss {FINGER}", other)))
    assert sorted(merged) == ["X1", "X2"]
    for _, _, parameters in merged.values():
        assert parameters["ng"] == "1"
        assert value(parameters["w"]) == pytest.approx(5e-6, rel=1e-6)


# other lines

def test_passive_lines_survive_unchanged():
    passives = ["Cw0 a b 1e-15", "X3 a b vss rppd l=0.5u w=2u b=0",
                "X4 a vss cap_cmim l=51.5u w=51.5u", "Rfloat0 net_94_30 0 1e15"]
    merged = merge_fingers.merge(subcircuit(f"X1 d g s vss {FINGER}", *passives, f"X2 s g d vss {FINGER}"))
    for line in passives:
        assert merged.count(line) == 1


def test_subcircuit_lines_and_port_order_survive():
    merged = merge_fingers.merge(subcircuit(f"X1 d g s vss {FINGER}", f"X2 d g s vss {FINGER}"))
    assert merged[0] == ".subckt cell d g s vss"
    assert merged[-1] == ".ends cell"
    assert len(merged) == 3


# bad netlists

@pytest.mark.parametrize("body", [
    subcircuit(f"X1 d g s vss {FINGER} rfmode"),
    subcircuit(f"X1 d g s vss {FINGER.replace('w=5u', 'w=five')}"),
    subcircuit(f"X1 d g s vss {FINGER} m=2"),
    subcircuit(f"X1 d g s vss {FINGER}", "+ rfmode=1"),
    subcircuit(f"X1 d g s vss {FINGER}")[:-1],
    subcircuit(f"X1 d g s vss {FINGER}", ".subckt inner a b", ".ends inner"),
], ids=["no_equals", "text_width", "multiplier", "continuation", "no_ends", "nested"])
def test_garbled_netlist_fails(tmp_path, body):
    with pytest.raises(ValueError):
        merge_fingers.merge(body)
    source, target = tmp_path / "garbled.spice", tmp_path / "merged.spice"
    source.write_text("\n".join(body) + "\n")
    result = run(source, target)
    assert result.returncode != 0 and result.stderr
    assert not target.exists()


def test_missing_input_fails(tmp_path):
    target = tmp_path / "merged.spice"
    result = run(tmp_path / "absent.spice", target)
    assert result.returncode == 1 and "absent.spice" in result.stderr
    assert not target.exists()


# a case in Magic's format

def test_magic_case_merges_rf_devices(tmp_path):
    target = tmp_path / "lna.spice"
    assert run(CASE, target).returncode == 0
    lines = target.read_text().splitlines()
    original = CASE.read_text().splitlines()
    assert lines[1] == original[1] and lines[-1] == original[-1]
    for line in original[2:-1]:
        if "sg13_lv_nmos" not in line:
            assert line in lines
    merged = devices(lines)
    assert sorted(merged) == ["X0", "X1"]
    expected = {"X0": (["xlna_mid", "xlna_gate", "ls", "vss"], "4", 40e-6, 7.8e-12, 10.9e-12, 41.56e-6, 62.18e-6),
                "X1": (["lna_out", "vdd_lna", "xlna_mid", "vss"], "2", 20e-6, 3.9e-12, 7.0e-12, 20.78e-6, 41.4e-6)}
    for name, (nets, fingers, *sums) in expected.items():
        found, _, parameters = merged[name]
        assert found == nets
        assert parameters["ng"] == fingers
        assert parameters["rfmode"] == "1" and parameters["pre_layout"] == "0"
        for part, total in zip(("w", "ad", "as", "pd", "ps"), sums):
            assert value(parameters[part]) == pytest.approx(total, rel=1e-6), part


@pytest.mark.parametrize("line", [
    "X1 d g s sg13_lv_nmos w=5u l=0.13u",
    f"X1 d g s vss {FINGER} w=6u",
], ids=["missing net", "twice"])
def test_a_mos_line_short_of_a_net_or_with_a_parameter_twice_fails(line):
    with pytest.raises(ValueError):
        merge_fingers.merge(subcircuit(line))
