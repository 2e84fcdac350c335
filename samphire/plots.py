# ----------------------------------------------------------------------------
# plots.py: eye plot of the lane's summer outputs
# ----------------------------------------------------------------------------

import numpy

from samphire import lane


def summer_eyes(path, ctx, runs):
    """Folds both summers' outputs on their slicers' clocks, one panel a run.

    runs holds (plan, wave, title). The dashed lines are the +-25 mV pad
    margin times the summer gain, and the vertical line the sampling edge.
    """
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    vdd = ctx.params["vdd"]
    figure, axes = pyplot.subplots(1, len(runs), figsize=(4.2 * len(runs), 3.4),
                                   sharey=True, dpi=100)
    axes = numpy.atleast_1d(axes)
    for axis, (plan, wave, title) in zip(axes, runs):
        width, slices = lane.eye_figure(plan, wave, vdd)
        t = wave["time"]
        span = numpy.linspace(-lane.UI, lane.UI, 201)
        for edges, values, vd in slices:
            for edge, bit in zip(edges, values):
                trace = numpy.interp(edge + span, t, vd)
                axis.plot(span * 1e12, trace * 1e3, color="tab:blue" if bit else "tab:red",
                          linewidth=0.4, alpha=0.35)
        margin = lane.EYE_MARGIN * plan.gain * 1e3
        for level in (margin, -margin):
            axis.axhline(level, color="black", linestyle="--", linewidth=0.8)
        axis.axvline(0, color="black", linewidth=0.8)
        axis.set_title("%s: eye %.2f UI" % (title, width), fontsize=10)
        axis.set_xlabel("time from sampling edge (ps)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("summer output, differential (mV)")
    figure.suptitle("Summer-output eye at %s, board channel, schematic" % ctx.corner,
                    fontsize=10)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)
    small(path)


def small(path, colors=64):
    """Rewrites a PNG with a palette of a few colours, to keep it small."""
    from PIL import Image
    with Image.open(path) as image:
        reduced = image.convert("RGB").quantize(colors=colors)
    reduced.save(path, optimize=True)
