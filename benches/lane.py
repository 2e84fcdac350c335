#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lane.py: read and write bursts through the transistor lane
# ----------------------------------------------------------------------------
"""Runs the lane at one corner and prints its figures. Under `signoff run`
the corner, header and leaf cells come from signoff's environment."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from samphire import lane, spice    # noqa: E402

FIGURES = ["read_errors", "read_bits", "write_errors", "write_bits",
           "eye_width_ui", "latency_ns", "energy_pj_bit"]


def run(corner, tap_off=False, name="lane"):
    ctx = spice.Context("lane", corner, cells=lane.LEAF_CELLS)
    plan = lane.plan(ctx, tap_off=tap_off)
    for note in plan.notes:
        print("* " + note, flush=True)
    wave = lane.simulate(ctx, plan, name, plan.t_end)
    return ctx, plan, wave


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--plot", help="also run with the tap held off and "
                        "write the summer-output eyes to this PNG")
    args = parser.parse_args(argv)

    ctx, plan, wave = run(args.corner)
    figures = lane.measure(ctx, plan, wave)
    for key in FIGURES + sorted(set(figures) - set(FIGURES)):
        print("%s = %.6g" % (key, figures[key]))

    if args.plot:
        from samphire import plots
        _, plan_off, wave_off = run(args.corner, tap_off=True, name="lane_tap_off")
        plots.summer_eyes(args.plot, ctx, [(plan_off, wave_off, "tap off"),
                                           (plan, wave, "tap code %d" % plan.tap_code)])


if __name__ == "__main__":
    main()
