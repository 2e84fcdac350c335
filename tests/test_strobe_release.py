# ----------------------------------------------------------------------------
# test_strobe_release.py: worst receiver seed and its mismatched cell
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("strobe_bench", ROOT / "benches" / "strobe.py")
strobe = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(strobe)

from samphire import spice  # noqa: E402

CELLS = """.subckt inv a y vdd vss
N1 y a vdd vdd pmos_lvt l=20n nfin={2 }
N2 y a vss vss nmos_lvt l=20n nfin={2 }
.ends
.subckt dqs_rx dqs_t dqs_c rd_gate out outb vdd vss
N1 s1 dqs_t src vdd pmos_rvt l=20n nfin={480 }
R1 s1 vss {1100*rscale} m=1
N2 s2 dqs_c src vdd pmos_rvt l=20n nfin={480 }
.ends
"""


# ----------------------------------------------------------------------------
# Worst seed
# ----------------------------------------------------------------------------
def test_worst_seed_is_the_trip_nearest_the_static_preamble():
    trips = {5101: 0.004, 5102: -0.031, 5103: 0.027, 5104: -0.012}
    assert strobe.worst_seed(trips) == 5102
    assert strobe.worst_seed(dict(reversed(list(trips.items())))) == 5102


def test_worst_seed_is_not_the_largest_magnitude():
    # the static preamble is negative, so a large positive trip is harmless
    assert strobe.worst_seed({5101: 0.045, 5102: -0.020}) == 5102
    assert strobe.worst_seed({5102: -0.020, 5101: 0.045}) == 5102


@pytest.mark.parametrize("trips", [{}, {5101: float("nan")}, {5101: 0.01, 5102: float("inf")}])
def test_worst_seed_refuses_missing_or_garbled_trips(trips):
    with pytest.raises(ValueError):
        strobe.worst_seed(trips)


# ----------------------------------------------------------------------------
# Mismatched receiver
# ----------------------------------------------------------------------------
def test_receiver_shifts_go_to_its_devices_alone():
    text = strobe.with_receiver_shifts(CELLS, {"n1": 2e-3, "n2": -1.5e-3})
    lines = text.splitlines()
    receiver = lines[lines.index(".subckt dqs_rx dqs_t dqs_c rd_gate out outb vdd vss"):]
    assert receiver[1].endswith(" delvtrand=0.002")
    assert receiver[3].endswith(" delvtrand=-0.0015")
    assert "delvtrand" not in receiver[2]
    assert not any("delvtrand" in line for line in lines[:4])


def test_receiver_shifts_refuse_an_unknown_device():
    with pytest.raises(spice.SimulationError):
        strobe.with_receiver_shifts(CELLS, {"n1": 1e-3, "n9": 1e-3})
    with pytest.raises(spice.SimulationError):
        strobe.with_receiver_shifts(CELLS.replace("dqs_rx", "dqs_rx_old"), {"n1": 1e-3})

