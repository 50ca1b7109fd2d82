import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "scripts"))
import tones  # noqa: E402


def test_suffixes():
    assert tones.parse("2.44G") == pytest.approx(2.44e9)
    assert tones.parse("2430meg") == pytest.approx(2.43e9)
    assert tones.parse("10MHz") == pytest.approx(10e6)


def test_accepts_the_nominal_tones(capsys):
    assert tones.main(["2.44G", "2.43G"]) == 0
    assert capsys.readouterr().out.strip() == "frf=2440000000 flo=2430000000"


@pytest.mark.parametrize("rf, lo", [("2.43G", "2.44G"), ("2.44G", "2.44G"), ("2.445G", "2.43G"),
                                    ("2.44G", "2.435G"), ("2.44X", "2.43G"), ("fast", "2.43G")])
def test_refuses_bad_tones(rf, lo, capsys):
    assert tones.main([rf, lo]) == 1
    assert len(capsys.readouterr().err.strip().splitlines()) == 1
