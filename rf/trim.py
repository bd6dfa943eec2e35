"""The amplitude trim's calibration rule and its tables (the datasheet states the rule).

Each delay state k is measured at trim 0; its mean loss over the band,
    L_k = mean over the sweep points of 4.95-18.05 GHz of -20 log10 |S21_k|   (dB),
sets its trim code
    T_k = min(7, max(0, round((max_j L_j - L_k) / 0.5 dB)))
(round: the nearest integer, an exact half to the even one, as Python's round() does and the
datasheet states) so that every state is brought toward the lossiest one in the attenuator's
0.5 dB steps. The rule needs only each state's measured loss: a user applies it to a channel's
own measurement.
A table is one line "code trim" for each of the 32 delay codes.
"""

from __future__ import annotations

from pathlib import Path
from typing import Mapping

import numpy as np
import skrf

from rf import ttd

STEP_DB = 0.5
N_TRIM = 8


def mean_loss_db(net: skrf.Network) -> float:
    """Mean of -20 log10 |S21| over the band's sweep points (dB)."""
    mask = ttd.band_mask(net.f)
    return float(np.mean(-20 * np.log10(np.abs(net.s[mask, 1, 0]))))


def trim_table(states: Mapping[int, skrf.Network]) -> dict[int, int]:
    """The calibration rule: each state's trim code from its mean loss at trim 0."""
    loss = {k: mean_loss_db(n) for k, n in states.items()}
    top = max(loss.values())
    return {k: int(min(N_TRIM - 1, max(0, round((top - v) / STEP_DB)))) for k, v in loss.items()}


def read_table(path: str | Path) -> dict[int, int]:
    """A table file: '#' comments, then 'code trim' for each of the 32 codes."""
    table = {}
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            words = line.split()
            if len(words) != 2:
                raise ValueError(f"{path}: line '{line}' is not 'code trim'")
            code, trim = int(words[0]), int(words[1])
            if not (0 <= code < ttd.N_CODES and 0 <= trim < N_TRIM) or code in table:
                raise ValueError(f"{path}: line '{line}' is out of range or repeated")
            table[code] = trim
    if sorted(table) != list(range(ttd.N_CODES)):
        raise ValueError(f"{path}: a trim table needs one line for each of the 32 codes")
    return table


def table_text(table: Mapping[int, int], header: str = "") -> str:
    lines = [f"# {h}" for h in header.splitlines()] if header else []
    return "\n".join(lines + [f"{k} {t}" for k, t in sorted(table.items())]) + "\n"
