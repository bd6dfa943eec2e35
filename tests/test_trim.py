"""Tests of the amplitude trim's calibration rule and tables (rf/trim.py)."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rf import trim  # noqa: E402
from test_ttd import line  # noqa: E402


def test_rule_brings_each_state_toward_the_lossiest():
    # losses 2.0, 2.6, 3.2, 6.0 dB: codes 8, 7, 6 (clipped to 7), 0 steps of 0.5 dB
    states = {0: line(10, 6.0), 1: line(10, 3.2), 2: line(10, 2.6), 3: line(10, 2.0)}
    assert trim.trim_table(states) == {0: 0, 1: 6, 2: 7, 3: 7}


def test_rule_rounds_to_the_nearest_step():
    states = {0: line(10, 1.0), 1: line(10, 1.74), 2: line(10, 1.76)}   # 0.76 and 0.74 dB below 1.76
    assert trim.trim_table(states) == {0: 2, 1: 0, 2: 0}


def test_table_round_trip(tmp_path):
    table = {k: k % 8 for k in range(32)}
    path = tmp_path / "t.txt"
    path.write_text(trim.table_text(table, "a header"))
    assert trim.read_table(path) == table


@pytest.mark.parametrize("text", [
    "".join(f"{k} 0\n" for k in range(31)),                 # a code missing
    "".join(f"{k} 0\n" for k in range(32)) + "3 1\n",       # a code repeated
    "".join(f"{k} {8 if k == 5 else 0}\n" for k in range(32)),  # a trim out of range
    "".join(f"{k} 0\n" for k in range(32)).replace("7 0", "7"),  # a line cut short
])
def test_bad_table_fails(tmp_path, text):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        trim.read_table(path)
