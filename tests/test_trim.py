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


def _trim_post():
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import trim_post
    return trim_post


def _write_pass_logs(folder, reads):
    for n, read in enumerate(reads):
        text = "No. of Data Rows : 132\npass %d: codes_run = 32\n" % n
        if read is not None:
            text += "pass %d: body_dev_mv = %s code = %d trim = %d\n" % (n, *read)
        (folder / f"trim_pass{n}.log").write_text(text)


def test_body_read_takes_the_largest_state_of_the_three_passes(tmp_path):
    """R6-2: the largest |body voltage| over the 96 states, with its pass, code and trim."""
    _write_pass_logs(tmp_path, [("7.0482E-05", 27, 0), ("7.9e+03", 21, 2), ("7.0482E-05", 31, 0)])
    assert _trim_post().body_read(tmp_path) == (7900.0, 1, 21, 2)


def test_body_read_fails_when_a_pass_did_not_read_its_bodies(tmp_path):
    _write_pass_logs(tmp_path, [("7.0482E-05", 27, 0), None, ("7.0482E-05", 31, 0)])
    with pytest.raises(ValueError, match="trim_pass1.log"):
        _trim_post().body_read(tmp_path)


def test_body_read_fails_on_a_state_that_was_never_read(tmp_path):
    # bmax starts at -1 and the code at -1: a pass whose loop read no body keeps them
    _write_pass_logs(tmp_path, [("7.0482E-05", 27, 0), ("-1", -1, -1), ("7.0482E-05", 31, 0)])
    with pytest.raises(ValueError, match="out of range"):
        _trim_post().body_read(tmp_path)
