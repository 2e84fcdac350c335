# ----------------------------------------------------------------------------
# test_write_bench.py: write bench sampling, compare and code choice
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("write_bench", ROOT / "benches" / "write.py")
write = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(write)

UI = 1 / 9.6e9
HIGH = 0.25
START = 300e-12
IDLE = 4


def waveform(bits, ui=UI, start=START, edge=15e-12, high=HIGH, step=0.5e-12):
    """Idle zeros, then bits, then zeros, with linear edges centred on the boundaries."""
    levels = numpy.concatenate([numpy.zeros(IDLE), bits, numpy.zeros(IDLE)]) * high
    t = numpy.arange(0, start + (len(levels) + 1) * ui, step)
    v = numpy.zeros_like(t)
    for k, level in enumerate(levels):
        v[t >= start + k * ui] = level
    kernel = numpy.ones(int(round(edge / step)))
    return t, numpy.convolve(v, kernel / kernel.size, mode="same")


BITS = numpy.array([1, 1, 0, 1, 0, 0, 0, 1, 1, 0, 1, 1, 1, 0, 0, 1])


# ----------------------------------------------------------------------------
# Sampling
# ----------------------------------------------------------------------------
def test_reads_known_bits_at_the_centre():
    t, v = waveform(BITS)
    result = write.sample_burst(t, v, HIGH / 2, UI, START, BITS.size)
    assert list(result["bits"]) == list(BITS)
    first_bit = START + IDLE * UI
    assert abs(result["anchor"] - first_bit) < 2e-12
    assert abs(result["instants"][0] - (first_bit + UI / 2)) < 3e-12
    assert numpy.all(result["levels"][BITS == 1] > 0.9 * HIGH)


def test_wrong_ui_reads_wrong_bits():
    t, v = waveform(BITS)
    result = write.sample_burst(t, v, HIGH / 2, 2 * UI, START, BITS.size // 2)
    assert list(result["bits"]) != list(BITS[::2])


def test_anchor_ignores_edges_before_start():
    t, v = waveform(BITS)
    late = START + (IDLE + 1.5) * UI
    result = write.sample_burst(t, v, HIGH / 2, UI, late, 4)
    assert abs(result["anchor"] - (START + (IDLE + 3) * UI)) < 2e-12


def test_inverted_waveform_reads_errors():
    t, v = waveform(BITS)
    result = write.sample_burst(t, HIGH - v, HIGH / 2, UI, START, BITS.size)
    assert write.count_errors(BITS, result["bits"]) > 0


def test_rising_and_falling_crossings_differ():
    t, v = waveform(numpy.array([1, 0]))
    up = write.crossings(t, v, HIGH / 2, rising=True)
    down = write.crossings(t, v, HIGH / 2, rising=False)
    assert up.size == 1 and down.size == 1
    assert abs((down[0] - up[0]) - UI) < 2e-12


def test_sampling_fails_without_a_rising_edge():
    t, v = waveform(numpy.zeros(8))
    with pytest.raises(ValueError):
        write.sample_burst(t, v, HIGH / 2, UI, START, 8)


def test_sampling_fails_on_a_short_waveform():
    t, v = waveform(BITS)
    with pytest.raises(ValueError):
        write.sample_burst(t, v, HIGH / 2, UI, START, 4 * BITS.size)


def test_sampling_fails_on_missing_input():
    t, v = waveform(BITS)
    with pytest.raises(ValueError):
        write.sample_burst(t, None, HIGH / 2, UI, START, BITS.size)
    with pytest.raises(ValueError):
        write.sample_burst(t, v[:-3], HIGH / 2, UI, START, BITS.size)


# ----------------------------------------------------------------------------
# Compare and code choice
# ----------------------------------------------------------------------------
def test_count_errors():
    sent = numpy.array([1, 0, 1, 1, 0])
    received = numpy.array([1, 1, 1, 0, 0])
    assert write.count_errors(sent, received) == 2
    assert write.count_errors(received, sent) == 2
    assert write.count_errors(sent, sent) == 0


def test_count_errors_rejects_garbled_input():
    with pytest.raises(ValueError):
        write.count_errors([1, 0, 1], [1, 0])
    with pytest.raises(ValueError):
        write.count_errors([1, 0, 2], [1, 0, 1])
    with pytest.raises(ValueError):
        write.count_errors([], [])


def test_nearest_code_in_both_orders():
    assert write.nearest_code({15: 42.7, 16: 40.1, 17: 37.7}) == 16
    assert write.nearest_code({17: 37.7, 16: 40.1, 15: 42.7}) == 16
    assert write.nearest_code({20: 44.0, 22: 39.0}) == 22
    assert write.nearest_code({22: 39.0, 20: 44.0}) == 22


def test_nearest_code_rejects_bad_tables():
    with pytest.raises(ValueError):
        write.nearest_code({})
    with pytest.raises(ValueError):
        write.nearest_code({16: float("nan")})
    with pytest.raises(ValueError):
        write.nearest_code({16: -40.0})


# ----------------------------------------------------------------------------
# Launch timing
# ----------------------------------------------------------------------------
VDD = 0.7
VDDQ = 0.5


def launch_data(wr_clk_phase, latency, step=1e-12):
    """wr_clk rising every word from wr_clk_phase after the first wck edge,
    and the AP pad rising latency after the edge that takes the first
    burst word."""
    _, first_edge, stop = write.schedule(1, 3)
    t = numpy.arange(0, stop, step)
    phase = (t - first_edge - wr_clk_phase) % write.WORD_PERIOD
    wr_clk = numpy.where(phase < write.WORD_PERIOD / 2, VDD, 0.0)
    wr_clk[t < first_edge] = 0.0
    edges = first_edge + wr_clk_phase + numpy.arange(12) * write.WORD_PERIOD
    launch = edges[edges > first_edge + (write.IDLE_BEFORE - 0.5) * write.WORD_PERIOD][0]
    dq = numpy.where(t > launch + latency, VDDQ / 2, 0.0)
    return {"time": t, "v(wr_clk)": wr_clk, "v(dq)": dq}, launch - first_edge


@pytest.mark.parametrize("phase", [0.1e-9, 0.7e-9])
def test_first_launch_of_a_known_burst(phase):
    data, offset = launch_data(phase, 2.2e-9)
    burst, _ = write.burst_words(1, 3)
    timing = write.first_launch(data, burst, VDD, VDDQ)
    assert timing["launch_offset"] == pytest.approx(offset, abs=1.5e-12)
    assert timing["tx_latency"] == pytest.approx(2.2e-9, abs=1.5e-12)


def test_first_launch_without_a_bit_at_the_pad_fails():
    data, _ = launch_data(0.1e-9, 2.2e-9)
    data["v(dq)"] = 0 * data["v(dq)"]
    burst, _ = write.burst_words(1, 3)
    with pytest.raises(Exception):
        write.first_launch(data, burst, VDD, VDDQ)
    with pytest.raises(ValueError):
        write.first_launch(launch_data(0.1e-9, 2.2e-9)[0], 1 - burst, VDD, VDDQ)


def test_first_launch_of_a_run_stopped_at_the_pad():
    data, offset = launch_data(0.4e-9, 2.2e-9)
    last = numpy.argmax((data["time"] > 1e-9) & (data["v(dq)"] > VDDQ / 4))
    stopped = {key: value[:last + 1] for key, value in data.items()}
    burst, _ = write.burst_words(1, 3)
    timing = write.first_launch(stopped, burst, VDD, VDDQ)
    assert timing == pytest.approx(write.first_launch(data, burst, VDD, VDDQ), abs=1e-18)
    assert timing["tx_latency"] == pytest.approx(2.2e-9, abs=1.5e-12)
    with pytest.raises(Exception):
        write.first_launch({key: value[:last] for key, value in data.items()}, burst, VDD, VDDQ)


def test_launch_control_waits_for_the_pad_low_then_high():
    lines = write.launch_control(0.125, 1.5e-9, 5.7e-9, 5e-12)
    low = lines.index("stop when v(dq) < 0.125 when time > 1.500000e-09")
    tran = [k for k, line in enumerate(lines) if line.startswith("tran ")][0]
    assert low < tran < lines.index("delete all") < lines.index("stop when v(dq) > 0.125")
    assert lines.index("stop when v(dq) > 0.125") < lines.index("resume")
    for after in (0.0, 6e-9):
        with pytest.raises(ValueError):
            write.launch_control(0.125, after, 5.7e-9, 5e-12)


def test_clock_and_reset_release_between_wck_edges():
    lines = write.clock_and_reset("wck", "tx_rst", start=1e-9)
    assert lines[0].startswith("Vwck wck_src 0 PULSE(0 {vdd} 1e-09 ")
    release = 1e-9 + (write.RESET_EDGES + 0.5) * write.WCK_PERIOD
    assert "%.6g {vdd} %.6g 0)" % (release, release + write.EDGE) in lines[2]
    assert lines[1] == "Rwck wck_src wck %g" % write.SOURCE_RES
