# ----------------------------------------------------------------------------
# plots_model.py: bathtub and weight-training plots of the link model
# ----------------------------------------------------------------------------

import numpy

from samphire.model.link import ModelError
from samphire.model.params import TAP_CODES, UI
from samphire.model.stats import TARGET

SIZE = (6.0, 4.0)
DPI = 100
SIDES = ("Vref - 25 mV", "Vref", "Vref + 25 mV")


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot as module
    return module


def save(figure, path):
    from samphire.plots import small
    figure.tight_layout()
    figure.savefig(path)
    pyplot().close(figure)
    small(path)


def bathtub(path, result, title):
    """log10 error rate against sampling phase, both slices, from
    stats.bathtub, with the 1e-12 level and the opening marked."""
    for key in ("phases", "rates", "windows", "margin_1e12_ui", "basis"):
        if key not in result:
            raise ModelError("bathtub result has no %r" % key)
    phases = numpy.asarray(result["phases"]) / UI
    rates = numpy.asarray(result["rates"])
    if rates.ndim != 2 or rates.shape[1] != phases.size:
        raise ModelError("bathtub rates of shape %s for %d phases" % (rates.shape, phases.size))

    plot = pyplot()
    figure, axis = plot.subplots(figsize=SIZE, dpi=DPI)
    for rate, name, window in zip(rates, ("slice A", "slice B"), result["windows"]):
        axis.semilogy(phases, numpy.maximum(rate, 1e-30), label=name, linewidth=1.2)
        if window is not None:
            for edge in window:
                axis.axvline(edge / UI, color="grey", linewidth=0.6, linestyle=":")
    axis.axhline(TARGET, color="black", linestyle="--", linewidth=0.8)
    axis.set_ylim(1e-30, 1.0)
    axis.set_xlim(phases[0], phases[-1])
    axis.set_xlabel("sampling phase from the trained instant (UI)")
    axis.set_ylabel("error rate, estimated")
    axis.set_title("%s: opening %.3f UI at 1e-12" % (title, result["margin_1e12_ui"]),
                   fontsize=10)
    axis.text(0.5, 0.02, result["basis"], transform=axis.transAxes, fontsize=6,
              horizontalalignment="center")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8, loc="upper center")
    save(figure, path)


def training(path, traces, title):
    """The three eye widths against tap code on each channel, with the
    trained and brute-force codes marked.

    traces maps a channel name to {"widths": (32, 3) passing strobe codes,
    "trained": code, "brute": code}.
    """
    if not traces:
        raise ModelError("no channel to plot")
    plot = pyplot()
    figure, axes = plot.subplots(1, len(traces), figsize=SIZE, dpi=DPI, sharey=True)
    axes = numpy.atleast_1d(axes)
    codes = numpy.arange(TAP_CODES)
    for axis, (name, trace) in zip(axes, traces.items()):
        widths = numpy.asarray(trace["widths"])
        if widths.shape != (TAP_CODES, 3):
            raise ModelError("%s widths have shape %s, expected (32, 3)" % (name, widths.shape))
        for side, label in enumerate(SIDES):
            axis.plot(codes, widths[:, side], label=label, linewidth=1.0)
        axis.axvline(trace["trained"], color="black", linewidth=1.0, label="trained")
        axis.axvline(trace["brute"], color="red", linestyle="--", linewidth=1.0,
                     label="brute force")
        axis.set_title(name, fontsize=10)
        axis.set_xlabel("tap code")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("eye width (passing strobe codes)")
    axes[-1].legend(fontsize=7, loc="lower right")
    figure.suptitle(title, fontsize=10)
    save(figure, path)
