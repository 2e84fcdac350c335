# ----------------------------------------------------------------------------
# strobe.py: slave-delay bias search
# ----------------------------------------------------------------------------
"""Finds the vbias that sets the slave delay to a quarter strobe period."""

from samphire import spice

PERIOD = 1 / 4.8e9
TARGET = PERIOD / 4
TOLERANCE = 0.15
STEPS = 8
CELLS = ["delay_bias", "delay_cell", "inv", "inv4", "interp_mux"]

DECK = """slave delay at vbias {vbias:.5f}
{includes}
vsup   vdd 0 {{vdd}}
vbias  vbias 0 {vbias:.5f}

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
meas tran rise_t trig v(in)  val=half rise=3 targ v(out)  val=half rise=3
meas tran fall_t trig v(in)  val=half fall=3 targ v(out)  val=half fall=3
meas tran rise_c trig v(inb) val=half rise=3 targ v(outb) val=half rise=3
meas tran fall_c trig v(inb) val=half fall=3 targ v(outb) val=half fall=3
.endc
.end
"""


def slave_delay(ctx, vbias, name="slave_bias"):
    """Mean of the four edge delays of the slave delay at one vbias, in s."""
    tstop = 5 * PERIOD
    deck = DECK.format(vbias=vbias, includes=ctx.includes(["slave_delay"]),
                       period=PERIOD, tstop=tstop)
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


def slave_bias(ctx, low=0.25, high=None, steps=STEPS):
    """The vbias giving a quarter strobe period at the context's corner.

    Bisects between low and high (VDD by default) in a fixed number of
    transients. The delay falls as vbias rises. Raises if the target lies
    outside the range or the best point misses it by more than 15%.
    """
    high = ctx.params["vdd"] if high is None else high
    delay_low = slave_delay(ctx, low, "low")
    delay_high = slave_delay(ctx, high, "high")
    if not delay_high < TARGET < delay_low:
        raise spice.SimulationError(
            "slave delay %.1f to %.1f ps over vbias %.3f to %.3f V misses %.1f ps"
            % (delay_high * 1e12, delay_low * 1e12, high, low, TARGET * 1e12))
    best = (abs(delay_low - TARGET), low, delay_low)
    for step in range(steps):
        middle = (low + high) / 2
        delay = slave_delay(ctx, middle, "step%d" % step)
        best = min(best, (abs(delay - TARGET), middle, delay))
        if delay > TARGET:
            low = middle
        else:
            high = middle
    error, vbias, delay = best
    if error > TOLERANCE * TARGET:
        raise spice.SimulationError("slave delay %.1f ps at best, target %.1f ps"
                                    % (delay * 1e12, TARGET * 1e12))
    return vbias, delay
