# ----------------------------------------------------------------------------
# strobe.py: slave-delay bias search
# ----------------------------------------------------------------------------
"""Finds the vbias that sets the slave delay to a quarter strobe period."""

from samphire import spice
from samphire.measure.bits import check_number

PERIOD = 1 / 4.8e9
TARGET = PERIOD / 4
TOLERANCE = 0.15
STEPS = 6
EDGE = 2                        # edge of each phase measured, counted from the start
RUN_PERIODS = 3
CELLS = ["delay_bias", "delay_cell", "inv", "inv4", "interp_mux"]

DECK = """slave delay at vbias {vbias:.5f}
{includes}
vsup   vdd 0 {{vdd}}
* bias through the lane's source resistance
vbias  vbias_src 0 {vbias:.5f}
rbias  vbias_src vbias 1k

* strobe phases through a receiver-sized driver
vsrc   src 0 pulse(0 {{vdd}} 40p 25p 25p 79.2p {period:.5e})
vsrcb  srcb 0 pulse({{vdd}} 0 40p 25p 25p 79.2p {period:.5e})
rsrc   src drv 100
rsrcb  srcb drvb 100
xdrv   drv in vdd 0 inv4
xdrvb  drvb inb vdd 0 inv4

xsd    in inb vbias out outb vdd 0 slave_delay

* real load, two phase-select inputs each
xla    out  0 0   vdd lda vdd 0 interp_mux
xlb    outb 0 0   vdd ldb vdd 0 interp_mux
xlc    in   0 0   vdd ldc vdd 0 interp_mux
xld    inb  0 0   vdd ldd vdd 0 interp_mux
xle    out  0 0   vdd lde vdd 0 interp_mux
xlf    outb 0 0   vdd ldf vdd 0 interp_mux
xlg    in   0 0   vdd ldg vdd 0 interp_mux
xlh    inb  0 0   vdd ldh vdd 0 interp_mux

* starved stacks float at the operating point without a shunt
.option rshunt=1e9

.control
tran 0.5p {tstop:.4e}
let t_end = time[length(time)-1]
print t_end
let half = vdd/2
meas tran rise_t trig v(in)  val=half rise={edge} targ v(out)  val=half rise={edge}
meas tran fall_t trig v(in)  val=half fall={edge} targ v(out)  val=half fall={edge}
meas tran rise_c trig v(inb) val=half rise={edge} targ v(outb) val=half rise={edge}
meas tran fall_c trig v(inb) val=half fall={edge} targ v(outb) val=half fall={edge}
.endc
.end
"""


def slave_delay(ctx, vbias, name="slave_bias"):
    """Mean of the four edge delays of the slave delay at one vbias, in s.

    The second edges already match the third and fourth to 0.0001 ps at tt
    and ss_hot, so the run stops after three periods. A delay too long to
    finish within the run counts as no edge (infinite).
    """
    tstop = RUN_PERIODS * PERIOD
    deck = DECK.format(vbias=vbias, includes=ctx.includes(["slave_delay"]),
                       period=PERIOD, tstop=tstop, edge=EDGE)
    deck = deck.replace("let half = vdd/2", "let half = %g" % (ctx.params["vdd"] / 2))
    try:
        figures = spice.run(deck, ctx.workdir / "slave_bias", name, tstop=tstop)
    except spice.SimulationError as error:
        # a bias too low to pass an edge leaves the delay measures undone
        if "measure" in str(error) and "failed" in str(error):
            return float("inf")
        raise
    delays = [figures[key] for key in ("rise_t", "fall_t", "rise_c", "fall_c")]
    return sum(delays) / len(delays)


def root_search(evaluate, a, b, steps):
    """Points of a fixed-count Anderson-Bjorck search for the zero of a
    monotonic function between a and b, ends first.

    evaluate(x) returns the function's value at x, which must have opposite
    signs at the two ends. Each step places the next point on the chord of
    the bracket. An end kept for another step has its value scaled down by
    how far the new point closed in, so a curved function still closes the
    bracket from both sides. Returns every (x, value) evaluated, in order.
    """
    a, b = check_number(a, "a"), check_number(b, "b")
    if a == b:
        raise ValueError("search bracket %g to %g is empty" % (a, b))
    if int(steps) != steps or steps < 1:
        raise ValueError("search needs a whole number of steps, not %r" % (steps,))
    points = []

    def value(x):
        y = check_number(evaluate(x), "value at %g" % x)
        points.append((x, y))
        return y

    fa, fb = value(a), value(b)
    if fa * fb >= 0:
        raise ValueError("values %g at %g and %g at %g do not bracket a zero" % (fa, a, fb, b))
    for _ in range(int(steps)):
        c = (a * fb - b * fa) / (fb - fa)
        fc = value(c)
        if fc == 0:
            break
        if (fc > 0) != (fb > 0):
            a, fa = b, fb
        else:
            scale = 1 - fc / fb
            fa *= scale if scale > 0 else 0.5
        b, fb = c, fc
    return points


def slave_bias(ctx, low=0.25, high=None, steps=STEPS):
    """The vbias giving a quarter strobe period at the context's corner.

    The delay falls as vbias rises, so TARGET/delay - 1 rises from below zero
    at low to above zero at high (VDD by default), and a bias that passes no
    edge counts as -1. root_search closes on its zero in a fixed number of
    transients, the best of which is returned with its delay. Raises if the
    target lies outside the range or the best point misses it by more than 15%.
    """
    high = ctx.params["vdd"] if high is None else high
    delays = {}
    names = iter(["low", "high"] + ["step%d" % k for k in range(int(steps))])

    def error(vbias):
        delays[vbias] = slave_delay(ctx, vbias, next(names))
        return TARGET / delays[vbias] - 1

    try:
        root_search(error, low, high, steps)
    except ValueError:
        if len(delays) != 2:
            raise
        raise spice.SimulationError(
            "slave delay %.1f to %.1f ps over vbias %.3f to %.3f V misses %.1f ps"
            % (delays[high] * 1e12, delays[low] * 1e12, high, low, TARGET * 1e12)) from None
    vbias = min(delays, key=lambda v: abs(delays[v] - TARGET))
    delay = delays[vbias]
    if not abs(delay - TARGET) <= TOLERANCE * TARGET:
        raise spice.SimulationError("slave delay %.1f ps at best, target %.1f ps"
                                    % (delay * 1e12, TARGET * 1e12))
    return vbias, delay
