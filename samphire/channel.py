# ----------------------------------------------------------------------------
# channel.py: board and package-on-package channel models
# ----------------------------------------------------------------------------

import sys
import time
import warnings
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf
from skrf.vectorFitting import VectorFitting

from samphire import spice

LIGHT_SPEED       = 299792458.0
UI                = 104.17e-12
F_NYQUIST         = 4.8e9
F_MAX             = 100e9
F_STEP            = 10e6
Z_REF             = 40.0
SWING             = 0.25
RISE              = 20e-12
LAUNCH            = 50e-12

# Djordjevic-Sarkar band edges, between which the loss tangent is flat
F_DIELECTRIC_LOW  = 1e3
F_DIELECTRIC_HIGH = 1e12

# lines with less flight time than this are fitted whole, without a T line
WHOLE_FIT_DELAY   = 50e-12

LOSS_TARGET_DB    = {"board": 8.0, "pop": 3.0}
LOSS_TOLERANCE_DB = 0.3
ECHO_MIN          = 0.15
PULSE_TOLERANCE   = 0.03
SHIFT_TOLERANCE   = 2e-12


class ChannelError(RuntimeError):
    """A channel that is unknown, garbled or cannot be measured."""


# ----------------------------------------------------------------------------
# Sections
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Line:
    """Uniform RLGC line. z0, eps_r and tan_delta are taken at F_NYQUIST."""

    z0: float           # ohm
    eps_r: float
    tan_delta: float
    r_dc: float         # ohm/m
    k_skin: float       # ohm/(m sqrt(Hz))
    length: float       # m

    @property
    def inductance(self):
        return self.z0 * np.sqrt(self.eps_r) / LIGHT_SPEED

    @property
    def capacitance(self):
        return np.sqrt(self.eps_r) / (self.z0 * LIGHT_SPEED)

    def permittivity(self, f):
        span = np.log10(F_DIELECTRIC_HIGH / F_DIELECTRIC_LOW)
        shape = lambda x: np.log10((F_DIELECTRIC_HIGH + 1j * x) /
                                   (F_DIELECTRIC_LOW + 1j * x)) / span
        spread = self.eps_r * self.tan_delta / -np.imag(shape(F_NYQUIST))
        eps_inf = self.eps_r - spread * np.real(shape(F_NYQUIST))
        return eps_inf + spread * shape(f)

    def series(self, f):
        """R + jwL per metre. R goes from r_dc to k_skin sqrt(f)."""
        return (2j * np.pi * f * self.inductance +
                np.sqrt(self.r_dc ** 2 + 2j * self.k_skin ** 2 * f))

    def shunt(self, f):
        """G + jwC per metre, where G is about wC tan_delta."""
        return (2j * np.pi * f * self.capacitance *
                self.permittivity(f) / self.eps_r)

    @property
    def delay(self):
        """Flight time of the causal front, at eps_inf."""
        eps_inf = np.real(self.permittivity(1e30))
        return self.length * np.sqrt(eps_inf) / LIGHT_SPEED

    def abcd(self, f):
        z, y = self.series(f), self.shunt(f)
        theta = np.sqrt(z * y) * self.length
        zc = np.sqrt(z / y)
        return np.moveaxis(np.array([[np.cosh(theta), zc * np.sinh(theta)],
                                     [np.sinh(theta) / zc, np.cosh(theta)]]),
                           -1, 0)


@dataclass(frozen=True)
class Stub:
    """Lossless open stub in shunt, such as a via barrel below its layer."""

    z0: float           # ohm
    delay: float        # s, one way

    def abcd(self, f):
        one, zero = np.ones(len(f)), np.zeros(len(f))
        admittance = 1j * np.tan(2 * np.pi * f * self.delay) / self.z0
        return np.moveaxis(np.array([[one, zero], [admittance, one]]), -1, 0)


# ----------------------------------------------------------------------------
# Channels
# ----------------------------------------------------------------------------
BOARD_LINE   = Line(z0=40.0,  eps_r=3.8, tan_delta=0.020, r_dc=13.5,
                    k_skin=5.0e-3, length=0.1455)
VIA_STUB     = Stub(z0=45.0,  delay=8e-12)

PACKAGE_LINE = Line(z0=40.0,  eps_r=3.3, tan_delta=0.010, r_dc=57.0,
                    k_skin=9.5e-3, length=0.003)
INTERPOSER   = Line(z0=105.0, eps_r=3.3, tan_delta=0.010, r_dc=15.0,
                    k_skin=3.0e-3, length=0.0219)

CHANNELS = {
    "board": (VIA_STUB, BOARD_LINE, VIA_STUB),
    "pop":   (PACKAGE_LINE, INTERPOSER, PACKAGE_LINE),
}


def sections(name):
    if name not in CHANNELS:
        raise ChannelError("no channel named %r" % (name,))
    return CHANNELS[name]


def abcd(name, f):
    # DC is taken at 1 Hz, where the line impedance is still finite
    f = np.maximum(np.atleast_1d(np.asarray(f, float)), 1.0)
    total = np.broadcast_to(np.eye(2, dtype=complex), (len(f), 2, 2))
    for part in sections(name):
        total = total @ part.abcd(f)
    return total


def transfer(name, f):
    """S21 with Z_REF at both ends."""
    m = abcd(name, f)
    return 2 / (m[:, 0, 0] + m[:, 0, 1] / Z_REF + m[:, 1, 0] * Z_REF +
                m[:, 1, 1])


def network(name, f_max=F_MAX, f_step=F_STEP):
    f = np.arange(0, f_max + f_step / 2, f_step)
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"),
                        s=skrf.network.a2s(abcd(name, f), Z_REF),
                        z0=Z_REF, name=name)


def delay(name):
    """Flight time of the channel's causal front, in seconds."""
    return sum(part.delay for part in sections(name) if isinstance(part, Line))


def loss_db(name, f=F_NYQUIST):
    return -20 * np.log10(np.abs(transfer(name, [f])[0]))


# ----------------------------------------------------------------------------
# Pulse response
# ----------------------------------------------------------------------------
def pulse_spectrum(f, ui=UI, amplitude=SWING, rise=RISE):
    """Trapezoid of width ui at half height, starting to rise at t = 0."""
    return (amplitude * ui * np.sinc(f * ui) * np.sinc(f * rise) *
            np.exp(-1j * np.pi * f * (ui + rise)))


def pulse_from_transfer(f, s21, dt, ui=UI, amplitude=SWING, rise=RISE):
    points = 2 * (len(f) - 1)
    if len(f) < 2 or len(s21) != len(f) or \
            not np.allclose(f, np.fft.rfftfreq(points, dt)):
        raise ChannelError("transfer is not on the rfft grid of dt")
    if not np.all(np.isfinite(s21)):
        raise ChannelError("transfer holds non-finite values")
    spectrum = pulse_spectrum(f, ui, amplitude, rise) * s21
    return np.arange(points) * dt, np.fft.irfft(spectrum, points) / dt


def pulse_response(name, ui=UI, dt=1e-12, amplitude=SWING, rise=RISE,
                   span=32e-9):
    """Time from the launch and AP pad voltage for one pulse of width ui.

    The source and the load are both Z_REF. amplitude is the level that a
    matched load sees, half the open-circuit swing of the source, and rise
    is the 0-100 % edge. S21 is taken as zero above F_MAX.
    """
    points = int(2 ** np.ceil(np.log2(span / dt)))
    f = np.fft.rfftfreq(points, dt)
    s21 = np.zeros(len(f), complex)
    band = f <= F_MAX
    s21[band] = transfer(name, f[band])
    return pulse_from_transfer(f, s21, dt, ui, amplitude, rise)


def _checked_wave(t, v):
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 3:
        raise ChannelError("waveform is empty or its arrays differ in length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ChannelError("waveform holds non-finite values")
    if np.any(np.diff(t) <= 0):
        raise ChannelError("waveform time does not increase")
    return t, v


def main_cursor(t, v):
    """Time and value of the sample of largest magnitude."""
    t, v = _checked_wave(t, v)
    k = int(np.argmax(np.abs(v)))
    if v[k] == 0:
        raise ChannelError("pulse response is zero")
    return t[k], v[k]


def cursors_of(t, v, ui=UI, count=4):
    t, v = _checked_wave(t, v)
    peak, _ = main_cursor(t, v)
    times = peak + ui * np.arange(count + 1)
    if times[-1] > t[-1]:
        raise ChannelError("waveform ends before the last post-cursor")
    return np.interp(times, t, v)


def echo_of(t, v, ui=UI, first=2, last=4):
    """Largest magnitude from first to last UI after the peak, per main."""
    t, v = _checked_wave(t, v)
    peak, main = main_cursor(t, v)
    window = (t >= peak + first * ui) & (t <= peak + last * ui)
    if t[-1] < peak + last * ui or not np.any(window):
        raise ChannelError("waveform ends before the echo window")
    return np.max(np.abs(v[window])) / abs(main)


def cursors(name, count=4, ui=UI, amplitude=SWING, rise=RISE):
    """[h0, h1, ... h_count] in volts, sampled at the peak plus k UI."""
    t, v = pulse_response(name, ui=ui, amplitude=amplitude, rise=rise)
    return cursors_of(t, v, ui, count)


def toggle_harmonics(name, period, count, amplitude=SWING, rise=RISE, transfer_of=None):
    """Mean and odd harmonics (frequency, amplitude, phase in degrees) of the
    AP pad's steady state into a matched load when the DRAM toggles with
    period, as mean + sum of amplitude sin(2 pi f t + phase).

    t = 0 is the wave's minimum, so a run that starts from the static
    preamble (the pin low) joins the toggling without a step in its slope.
    transfer_of replaces S21 (for tests).
    """
    if not period > 0 or int(count) != count or count < 1:
        raise ChannelError("period %r or harmonic count %r is not usable" % (period, count))
    transfer_of = transfer_of or (lambda f: transfer(name, f))
    f = np.arange(0, 2 * count, 2) / period + 1 / period
    spectrum = pulse_spectrum(np.append(0.0, f), period / 2, amplitude, rise) * \
        np.asarray(transfer_of(np.append(0.0, f)))
    if not np.all(np.isfinite(spectrum)):
        raise ChannelError("transfer holds non-finite values")
    mean = float(np.real(spectrum[0])) / period
    terms = [(freq, 2 * abs(s) / period, np.angle(s)) for freq, s in zip(f, spectrum[1:])]

    # cos(2 pi f t + angle) = sin(2 pi f t + angle + 90 degrees), rotated to the minimum
    t = np.linspace(0, period, 4096, endpoint=False)
    wave = sum(a * np.cos(2 * np.pi * freq * t + angle) for freq, a, angle in terms)
    low = t[int(np.argmin(wave))]
    return mean, [(freq, a, float(np.degrees(angle + 2 * np.pi * freq * low) + 90.0) % 360.0)
                  for freq, a, angle in terms]


def pulse_error(t_ref, v_ref, t_sim, v_sim, ui=UI, after=8, search=5e-12,
                step=0.1e-12):
    """Least-squares shift of the simulated pulse, and its largest deviation.

    Both are taken from 1 UI before the reference peak to after UI past it,
    and the deviation is given as a fraction of the reference main cursor.
    """
    t_ref, v_ref = _checked_wave(t_ref, v_ref)
    t_sim, v_sim = _checked_wave(t_sim, v_sim)
    peak, main = main_cursor(t_ref, v_ref)
    window = (t_ref >= peak - ui) & (t_ref <= peak + after * ui)
    times = t_ref[window]
    if times[0] - search < t_sim[0] or times[-1] + search > t_sim[-1]:
        raise ChannelError("simulated pulse does not cover the window")

    shifts = np.arange(-search, search + step / 2, step)
    misfits = [np.interp(times + shift, t_sim, v_sim) - v_ref[window]
               for shift in shifts]
    best = int(np.argmin([np.sum(misfit ** 2) for misfit in misfits]))
    return shifts[best], np.max(np.abs(misfits[best])) / abs(main)


# ----------------------------------------------------------------------------
# Vector fit
# ----------------------------------------------------------------------------
def line_fit(line, f_step=50e6):
    """Vector fit of one line, with removed_delay and max_error set on it.

    A short line is fitted whole. A long one is fitted as S21 with its
    flight time taken out and S11 = S22 = 0, so its ports are exactly z0.
    """
    f = np.arange(0, F_MAX + f_step / 2, f_step)
    s = skrf.network.a2s(line.abcd(np.maximum(f, 1.0)), line.z0)
    removed = line.delay if line.delay > WHOLE_FIT_DELAY else 0.0
    if removed:
        s21 = s[:, 1, 0] * np.exp(2j * np.pi * f * removed)
        s = np.zeros_like(s)
        s[:, 0, 1] = s[:, 1, 0] = s21
    target = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"),
                          s=s, z0=line.z0)

    fit = VectorFitting(target)
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", RuntimeWarning)
        fit.auto_fit()
        if not fit.is_passive():
            fit.passivity_enforce()
    fit.removed_delay = removed
    fit.max_error = max(
        np.max(np.abs(fit.get_model_response(i, j, f) - s[:, i, j]))
        for i in range(2) for j in range(2))
    return fit


def fit_text(fit, model):
    """The fitted S-matrix as a subcircuit of controlled sources.

    The circuit follows skrf's own synthesis, but every state is scaled by
    its pole magnitude and held on 1/|p| farad with a resistor near 1 ohm.
    skrf writes 1 F states with resistors down to 1e-13 ohm, and ngspice
    solved that form of the package line with a gain of 7 instead of 1.
    """
    if np.any(fit.proportional_coeff):
        raise ChannelError("fit has proportional terms")
    ports = fit.network.nports
    z0 = np.real(fit.network.z0[0])
    lines = [".subckt %s %s" % (model, " ".join(
        "p%d" % (i + 1) for i in range(ports)))]

    # port networks and reflected waves
    for i in range(1, ports + 1):
        lines += ["V%d p%d s%d 0" % (i, i, i),
                  "R%d s%d 0 %.12g" % (i, i, z0[i - 1])]
        gain = 2 / np.sqrt(z0[i - 1])
        for j in range(1, ports + 1):
            index = (i - 1) * ports + (j - 1)
            d = fit.constant_coeff[index]
            if d != 0:
                lines += ["Gd%d_%d 0 s%d p%d 0 %.12g" % (
                              i, j, i, j, gain * d / (2 * np.sqrt(z0[j - 1]))),
                          "Fd%d_%d 0 s%d V%d %.12g" % (
                              i, j, i, j, gain * d * np.sqrt(z0[j - 1]) / 2)]
            for k, (pole, residue) in enumerate(zip(fit.poles,
                                                    fit.residues[index]), 1):
                if residue == 0:
                    continue
                scale = gain / abs(pole)
                if pole.imag == 0:
                    lines.append("Gr%d_%d_%d 0 s%d x%d_a%d 0 %.12g" % (
                        k, i, j, i, k, j, scale * residue.real))
                    continue
                for part, value in (("re", residue.real),
                                    ("im", residue.imag)):
                    lines.append("Gr%d_%s_%d_%d 0 s%d x%d_%s_a%d 0 %.12g" % (
                        k, part, i, j, i, k, part, j, scale * value))

    # states driven by the incident wave at each port
    for j in range(1, ports + 1):
        gain_v = 1 / (2 * np.sqrt(z0[j - 1]))
        gain_i = np.sqrt(z0[j - 1]) / 2
        for k, pole in enumerate(fit.poles, 1):
            size = abs(pole)
            if pole.imag == 0:
                node = "x%d_a%d" % (k, j)
                lines += [
                    "Cx%d_a%d %s 0 %.12g" % (k, j, node, 1 / size),
                    "Rx%d_a%d %s 0 %.12g" % (k, j, node, -size / pole.real),
                    "Gx%d_a%d 0 %s p%d 0 %.12g" % (k, j, node, j, gain_v),
                    "Fx%d_a%d 0 %s V%d %.12g" % (k, j, node, j, gain_i)]
                continue
            real, imag = "x%d_re_a%d" % (k, j), "x%d_im_a%d" % (k, j)
            lines += [
                "Cx%d_re_a%d %s 0 %.12g" % (k, j, real, 1 / size),
                "Rx%d_re_a%d %s 0 %.12g" % (k, j, real, -size / pole.real),
                "Gx%d_re_a%d 0 %s p%d 0 %.12g" % (k, j, real, j, 2 * gain_v),
                "Fx%d_re_a%d 0 %s V%d %.12g" % (k, j, real, j, 2 * gain_i),
                "Gx%d_re_im_a%d 0 %s %s 0 %.12g" % (k, j, real, imag,
                                                    pole.imag / size),
                "Cx%d_im_a%d %s 0 %.12g" % (k, j, imag, 1 / size),
                "Rx%d_im_a%d %s 0 %.12g" % (k, j, imag, -size / pole.real),
                "Gx%d_im_re_a%d 0 %s %s 0 %.12g" % (k, j, imag, real,
                                                    -pole.imag / size)]
    lines.append(".ends %s" % model)
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# SPICE subcircuits
# ----------------------------------------------------------------------------
def subcircuit_text(name, fits):
    parts = sections(name)
    last_line = max(k for k, part in enumerate(parts)
                    if isinstance(part, Line))
    models, blocks, body, node = {}, [], [], "dram"

    for index, part in enumerate(parts):
        if isinstance(part, Stub):
            body.append("Tstub%d %s 0 open%d 0 z0=%g td=%.6e rel=10" % (
                index, node, index, part.z0, part.delay))
            continue
        if part not in models:
            models[part] = "%s_line%d" % (name, len(models) + 1)
            blocks.append(fit_text(fits[part], models[part]))
        after = "ap" if index == last_line else "line%d" % index
        removed = fits[part].removed_delay
        inner = "fit%d" % index if removed else after
        body.append("X%d %s %s %s" % (index, node, inner, models[part]))
        if removed:
            body.append("T%d %s 0 %s 0 z0=%g td=%.6e rel=10" % (
                index, inner, after, part.z0, removed))
        node = after

    top = [".subckt %s_channel dram ap" % name] + body + [
        ".ends %s_channel" % name]
    return "\n".join(blocks + top) + "\n"


def write_channel(name, directory, fits):
    path = Path(directory) / (name + ".sp")
    rule = "* " + "-" * 76
    title = "* %s.sp: %s channel, fitted lines and T lines" % (name, name)
    path.write_text("\n".join([rule, title, rule, ""]) +
                    subcircuit_text(name, fits))
    check_subcircuit(path, name)
    return path


ELEMENT_FIELDS = {"v": 4, "r": 4, "c": 4, "g": 6, "f": 5}


def check_subcircuit(path, name):
    """Raises ChannelError unless path holds a whole NAME_channel model."""
    path = Path(path)
    if not path.is_file():
        raise ChannelError("%s: no channel model (run make channels)" % path)
    defined, calls, current = {}, [], None

    for number, raw in enumerate(path.read_text().splitlines(), 1):
        words = raw.split()
        if not words or words[0].startswith("*"):
            continue
        where = "%s:%d" % (path, number)
        keyword, kind = words[0].lower(), words[0][0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 3:
                raise ChannelError("%s: misplaced .subckt" % where)
            current = words[1].lower()
            defined[current] = [word.lower() for word in words[2:]]
        elif keyword == ".ends":
            if current is None:
                raise ChannelError("%s: .ends outside a subcircuit" % where)
            current = None
        elif current is None:
            raise ChannelError("%s: element outside a subcircuit" % where)
        elif kind in ELEMENT_FIELDS:
            if len(words) != ELEMENT_FIELDS[kind]:
                raise ChannelError("%s: garbled element" % where)
            _number(words[-1], where)
        elif kind == "t":
            values = dict(word.lower().split("=", 1) for word in words[5:]
                          if "=" in word)
            if len(words) != 5 + len(values) or \
                    not {"z0", "td"} <= set(values) <= {"z0", "td", "rel"}:
                raise ChannelError("%s: garbled T line" % where)
            for value in values.values():
                _number(value, where)
        elif kind == "x":
            calls.append((words[-1].lower(), len(words) - 2, where))
        else:
            raise ChannelError("%s: unexpected element %s" % (where, words[0]))

    if current is not None:
        raise ChannelError("%s: .subckt %s has no .ends" % (path, current))
    if defined.get(name + "_channel") != ["dram", "ap"]:
        raise ChannelError("%s: no .subckt %s_channel dram ap" % (path, name))
    for model, nodes, where in calls:
        if len(defined.get(model, ())) != nodes:
            raise ChannelError("%s: call to an unknown %s" % (where, model))


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ChannelError("%s: %r is not a number" % (where, text)) from None
    if not np.isfinite(value):
        raise ChannelError("%s: %r is not finite" % (where, text))
    return value


# ----------------------------------------------------------------------------
# ngspice testbench
# ----------------------------------------------------------------------------
def pulse_deck(name, path, ui=UI, amplitude=SWING, rise=RISE, tstop=3e-9,
               max_step=0.5e-12):
    corners = (LAUNCH, LAUNCH + rise, LAUNCH + ui, LAUNCH + ui + rise)
    high = 2 * amplitude
    return "\n".join([
        "* %s channel pulse" % name,
        ".include %s" % Path(path).resolve(),
        "vdrive drive 0 pwl(0 0 %.6e 0 %.6e %g %.6e %g %.6e 0) ac 1" % (
            corners[0], corners[1], high, corners[2], high, corners[3]),
        "rdrive drive dram %g" % Z_REF,
        "xchannel dram ap %s_channel" % name,
        "rload ap 0 %g" % Z_REF,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "tran 1p %.6e 0 %.6e" % (tstop, max_step),
        "let t_end = time[length(time)-1]",
        "print t_end",
        "wrdata %s_pulse.txt v(ap)" % name,
        "ac lin 1 %.6e %.6e" % (F_NYQUIST, F_NYQUIST),
        "let loss = -db(2 * v(ap))",
        "print loss",
        ".endc",
        ".end", ""])


def spice_pulse(name, path, workdir, tstop=3e-9, dt=1e-12, **pulse):
    """Runs the subcircuit at path between Z_REF source and load.

    Returns time from the launch and AP pad voltage on a grid of dt, and
    the figures (loss in dB at F_NYQUIST, seconds of ngspice run).
    """
    workdir = Path(workdir)
    check_subcircuit(path, name)
    deck = pulse_deck(name, path, tstop=tstop, **pulse)
    started = time.perf_counter()
    figures = spice.run(deck, workdir, name + "_pulse", tstop=tstop)
    figures["seconds"] = time.perf_counter() - started
    if "loss" not in figures:
        raise ChannelError("%s: ngspice printed no loss" % workdir)

    data = spice.read_wrdata(workdir / (name + "_pulse.txt"))
    if "time" not in data or "v(ap)" not in data:
        raise ChannelError("%s: pulse data has no v(ap)" % workdir)
    t = np.arange(0, tstop - LAUNCH, dt)
    return t, np.interp(t + LAUNCH, data["time"], data["v(ap)"]), figures


# ----------------------------------------------------------------------------
# Loss plot
# ----------------------------------------------------------------------------
def plot_loss(path, f_max=20e9):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    f = np.arange(0, f_max + F_STEP / 2, F_STEP)
    figure, axes = pyplot.subplots(figsize=(8, 5), dpi=100)
    for name, label in (("board", "board"), ("pop", "package-on-package")):
        loss = -20 * np.log10(np.abs(transfer(name, f)))
        axes.plot(f / 1e9, loss, label=label)
        marker = (F_NYQUIST / 1e9, loss_db(name))
        axes.plot(*marker, "o", color="black", ms=4)
        axes.annotate("%.2f dB" % marker[1], marker,
                      textcoords="offset points", xytext=(6, -12))
    axes.axvline(F_NYQUIST / 1e9, color="grey", ls="--", lw=1)
    axes.text(F_NYQUIST / 1e9 + 0.2, 24, "4.8 GHz", color="grey")
    axes.set_xlim(0, f_max / 1e9)
    axes.set_ylim(bottom=0)
    axes.invert_yaxis()
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("insertion loss (dB), 40 ohm ports")
    axes.grid(alpha=0.3)
    axes.legend(loc="center right")
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
def build(directory):
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    workdir = spice.ROOT / "build" / "run" / "channel"

    fits = {}
    for name in CHANNELS:
        for part in sections(name):
            if isinstance(part, Line) and part not in fits:
                fits[part] = line_fit(part)
                fit = fits[part]
                behind = ("T line of %.1f ps" % (fit.removed_delay * 1e12)
                          if fit.removed_delay else "fitted whole")
                print("%-6s line %5.1f mm: fit order %d, rms error %.2e, "
                      "max error %.2e, %s" % (
                          name, part.length * 1e3,
                          fit.get_model_order(fit.poles),
                          fit.get_rms_error(), fit.max_error, behind))

    for name in CHANNELS:
        path = write_channel(name, directory, fits)
        t_ref, v_ref = pulse_response(name)
        t_sim, v_sim, figures = spice_pulse(name, path, workdir)
        shift, error = pulse_error(t_ref, v_ref, t_sim, v_sim)
        h = cursors_of(t_ref, v_ref)
        print("%-6s loss %.2f dB (ngspice %.2f dB), delay %.1f ps, "
              "h0..h4 %s mV, echo %.1f %%, ngspice pulse within %.2f %% "
              "at %+.1f ps" % (
                  name, loss_db(name), figures["loss"], delay(name) * 1e12,
                  " ".join("%.1f" % (1e3 * x) for x in h),
                  100 * echo_of(t_ref, v_ref), 100 * error, shift * 1e12))

    plot_loss(directory / "channel_loss.png")


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m samphire.channel DIRECTORY")
    build(argv[1])


if __name__ == "__main__":
    main(sys.argv)
