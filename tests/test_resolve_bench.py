# ----------------------------------------------------------------------------
# test_resolve_bench.py: the resolve bench's clk_b lead by corner
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("resolve_bench", ROOT / "benches" / "resolve.py")
resolve = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(resolve)


@pytest.mark.parametrize("corner, base", [
    ("tt", "tt"), ("ff_cold", "ff_cold"), ("ss_hot+w2", "ss_hot"),
    ("ss_cold_high", "ss_cold"), ("ss_rc_low", "ss_hot"), ("ff_hot_low", "ff_cold")])
def test_lead_is_the_corners_own_or_its_nearest_locked_corners(corner, base):
    assert resolve.duty_cycle_error(corner) == resolve.DUTY_CYCLE_ERROR[base]


def test_locked_leads_differ_so_a_wrong_pick_shows():
    values = list(resolve.DUTY_CYCLE_ERROR.values())
    assert resolve.duty_cycle_error("ss_cold_high") != resolve.duty_cycle_error("ss_rc_low")
    assert len(set(values)) == len(values)


def test_unknown_corner_fails():
    with pytest.raises(ValueError):
        resolve.duty_cycle_error("nokit_hot")
