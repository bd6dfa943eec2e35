"""The drawn DPDT's halves are mirror images (review R4-4), as its extracted netlist shows.

Reads build/extracted/fd_dpdt_sw.pex.spice, which `make layout` draws and extracts before the
tests run (`make test`); the test fails if the file is missing. Each net's figure is its wiring
capacitance as layout/net_caps.py counts it (every capacitor at the net). The four series gates
g0-g3 must agree within 5% of the smallest, and so must the four ports a0, a1, b0, b1.
"""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
from net_caps import net_caps  # noqa: E402

NETLIST = os.path.join(ROOT, "build", "extracted", "fd_dpdt_sw.pex.spice")
GROUPS = {"series gates": ("g0", "g1", "g2", "g3"), "ports": ("a0", "a1", "b0", "b1")}


@pytest.fixture(scope="module")
def caps():
    assert os.path.isfile(NETLIST), f"{NETLIST} is missing: `make layout` draws and extracts it"
    return net_caps(NETLIST)


@pytest.mark.parametrize("group", sorted(GROUPS))
def test_group_within_5_percent(caps, group):
    nets = GROUPS[group]
    values = {net: caps.get(net, 0.0) for net in nets}
    assert min(values.values()) > 0, f"{group}: a net has no capacitance: {values}"
    spread = max(values.values()) / min(values.values()) - 1
    assert spread <= 0.05, f"{group}: {spread:.1%} apart (limit 5%): " + \
        ", ".join(f"{n} {v:.2f} fF" for n, v in values.items())
