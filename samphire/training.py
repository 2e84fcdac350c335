# ----------------------------------------------------------------------------
# training.py: dq_byte_ctrl in Icarus against the byte model
# ----------------------------------------------------------------------------
"""Training of dq_byte_ctrl around the link model.

The cocotb side plays the PHY and the bench DRAM. When the logic opens
rd_gate it asks the byte model for every bit's decisions at the logic's
codes, and dq_bench_phy drives them as rx_word on a 1.2 GHz rd_clk. A
missing strobe gives no rd_clk edge at all.
"""

import importlib
import json
import os
import sys
from dataclasses import asdict, is_dataclass
from pathlib import Path

import cocotb
import numpy
from cocotb.triggers import First, ReadOnly, RisingEdge, Timer

from samphire.measure.prbs import read_burst
from samphire.model.params import VREF_STEP, BlockParams

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
SOURCES = ["dq_sync.sv", "dq_reset_sync.sv", "dq_async_fifo.sv", "dq_word_pack.sv",
           "dq_lane_check.sv", "dq_read.sv", "dq_prbs_tx.sv", "dq_train.sv",
           "dq_strobe_lines.sv", "dq_trim_lines.sv", "dq_byte_ctrl.sv", "bench/dq_bench_phy.sv",
           "bench/dq_bench_top.sv"]
TOP = "dq_bench_top"
MODEL = "samphire.model.byte"
SINGLE_THREAD = {"OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1", "MKL_NUM_THREADS": "1"}

# ----------------------------------------------------------------------------
# Clocks and bench timing (ps)
# ----------------------------------------------------------------------------
CLK_PS        = 1666
TRAIN_LIMIT   = 400_000
PREAMBLE_UI   = 16
POSTAMBLE_UI  = 16
BURST_WORDS   = 20
BLOCK         = 32
CACHE_BLOCKS  = 4096

# ----------------------------------------------------------------------------
# Register map
# ----------------------------------------------------------------------------
CTRL         = 0x00
STATUS       = 0x01
FLAGS        = 0x02
PASS         = 0x03
VREF_START   = 0x04
VREF_WAIT    = 0x05
READ_TIMEOUT = 0x06
DRIVE        = 0x07
STEP_LIMIT   = 0x08
CHECKS       = 0x0d
STROBE       = 0x0e
VREF         = 0x0f
TAP          = 0x10
ERRORS       = 0x18
ROTATION     = 0x20
CYCLES       = 0x28
CENTRE       = 0x34
TAP_START    = 0x35

CTRL_TRAIN   = 0x1
CTRL_READ    = 0x2
CTRL_PATTERN = 0x4
CTRL_WRITE   = 0x8

STEPS = ["strobe", "vref", "weight", "recentre", "rotation"]

# word-rotation pattern, bit 0 of each word first on the wire
ROTATION_WORDS = [0x530f, 0x87ac, 0x9671, 0x5c3a, 0x2d4b, 0xd936, 0x38e5, 0x46d2]


class TrainingError(RuntimeError):
    """A training run that could not be made or read back."""


def rotation_pattern():
    return numpy.array([(word >> i) & 1 for word in ROTATION_WORDS for i in range(16)],
                       numpy.int8)


def vref_start(params):
    """Vref code at mid-swing of the pad: the high level is VDDQ/2."""
    return int(round(params.vddq / 4 / VREF_STEP))


def pack_words(decisions):
    """(8, n) decisions -> rx_word values, lane k in bits 8k+7..8k, oldest bit 0."""
    decisions = numpy.asarray(decisions, numpy.uint8)
    if decisions.ndim != 2 or decisions.shape[0] != 8:
        raise TrainingError("decisions must be an (8, n) array, got %s" % (decisions.shape,))
    words = decisions.shape[1] // 8
    lanes = decisions[:, :8 * words].reshape(8, words, 8)
    octets = numpy.packbits(lanes, axis=2, bitorder="little")[:, :, 0]
    return [int.from_bytes(bytes(octets[:, w]), "little") for w in range(words)]


def step_cycles(ends, total):
    """clk cycles of each step from the clk counts at the ends of steps 1 to
    4 and in all; a step that never started took none."""
    bounds = [0]
    for end in ends:
        if not end:
            break
        bounds.append(end)
    bounds.append(total)
    spans = [bounds[k + 1] - bounds[k] for k in range(len(bounds) - 1)]
    return spans + [0] * (len(STEPS) - len(spans))


# ----------------------------------------------------------------------------
# PHY and bench DRAM
# ----------------------------------------------------------------------------
class BenchDram:
    """Answers every read of one byte with the model's decisions.

    dq_bench_phy replays the words on rd_clk after the read latency, so
    Python wakes once a read and not once a word.
    """

    def __init__(self, dut, model, postamble_ui=POSTAMBLE_UI, strobe=True):
        self.dut = dut
        self.model = model
        self.postamble_ui = postamble_ui
        self.strobe = strobe
        self.reads = 0
        self.bursts = {}
        self.blocks = {}
        self.burst = read_burst()
        self.rotation = rotation_pattern()
        self.task = None

    def codes(self):
        dut = self.dut
        taps = int(dut.tap_code.value)
        return (int(dut.strobe_code.value), int(dut.vref_code.value),
                tuple((taps >> (5 * lane)) & 0x1f for lane in range(8)),
                int(dut.rd_pattern.value))

    def decisions(self, codes):
        """Burst of one read. A model that takes several strobe codes a
        call is asked for a block of BLOCK codes at once."""
        if codes in self.bursts:
            return self.bursts[codes]
        strobe, vref, taps, patterned = codes
        pattern = self.rotation if patterned else self.burst
        several = getattr(self.model, "decisions", None)
        first = strobe - strobe % BLOCK
        key = (first, vref, taps, patterned)
        if several is None:
            stream = self.model.stream(strobe, vref, list(taps), pattern,
                                       preamble_ui=PREAMBLE_UI, postamble_ui=self.postamble_ui)
        else:
            if key not in self.blocks:
                if len(self.blocks) > CACHE_BLOCKS:
                    self.blocks.clear()
                    self.bursts.clear()
                self.blocks[key] = numpy.asarray(several(
                    list(range(first, first + BLOCK)), vref, list(taps), pattern,
                    preamble_ui=PREAMBLE_UI, postamble_ui=self.postamble_ui))
            stream = self.blocks[key][:, strobe - first, :]
        words = pack_words(stream)
        if len(words) > BURST_WORDS:
            raise TrainingError("burst of %d words, the bench holds %d"
                                % (len(words), BURST_WORDS))
        self.bursts[codes] = (sum(word << (64 * k) for k, word in enumerate(words)),
                              len(words))
        return self.bursts[codes]

    def start(self):
        self.task = cocotb.start_soon(self.serve())

    def stop(self):
        if self.task is not None:
            self.task.cancel()
            self.task = None

    async def serve(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.rd_gate)
            await ReadOnly()
            self.reads += 1
            burst, count = self.decisions(self.codes()) if self.strobe else (0, 0)
            await Timer(1, "ps")
            dut.burst.value = burst
            dut.burst_words.value = count


# ----------------------------------------------------------------------------
# Register port and sequences
# ----------------------------------------------------------------------------
async def write_register(dut, address, value):
    await RisingEdge(dut.clk)
    dut.reg_addr.value = address
    dut.reg_wdata.value = value
    dut.reg_wr.value = 1
    await RisingEdge(dut.clk)
    dut.reg_wr.value = 0


async def read_register(dut, address):
    await RisingEdge(dut.clk)
    dut.reg_addr.value = address
    dut.reg_wr.value = 0
    await RisingEdge(dut.clk)
    await RisingEdge(dut.clk)
    await ReadOnly()
    return int(dut.reg_rdata.value)


async def start_clocks(dut, write_clock=False):
    dut.burst.value = 0
    dut.burst_words.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.reg_wr.value = 0
    dut.rst_n.value = 0
    dut.clk_run.value = 1
    dut.wr_clk_run.value = int(write_clock)
    await Timer(1, "ps")


async def reset(dut):
    await RisingEdge(dut.clk)
    dut.rst_n.value = 0
    for _ in range(4):
        await RisingEdge(dut.clk)
    dut.rst_n.value = 1
    for _ in range(4):
        await RisingEdge(dut.clk)


async def read_results(dut):
    status = await read_register(dut, STATUS)
    taps, rotations = [], []
    for lane in range(8):
        taps.append(await read_register(dut, TAP + lane) & 0x1f)
        rotations.append(await read_register(dut, ROTATION + lane) & 0x1f)
    stamps = []
    for k in range(5):
        low = await read_register(dut, CYCLES + 2 * k)
        high = await read_register(dut, CYCLES + 2 * k + 1)
        stamps.append(low | (high << 16))
    flags = await read_register(dut, FLAGS)
    centre = await read_register(dut, CENTRE)
    tap_start = await read_register(dut, TAP_START)
    return {
        "strobe_code": await read_register(dut, STROBE),
        "vref_code": await read_register(dut, VREF),
        "tap_codes": taps,
        "flags": [(flags >> lane) & 1 for lane in range(8)],
        "rotation": rotations,
        "done": bool(status & 0x2),
        "cal_fail": bool(status & 0x4),
        "overflow": bool(status & 0x8),
        "step_timeout": [(status >> (8 + k)) & 1 for k in range(5)],
        "clk_cycles": dict(zip(STEPS, step_cycles(stamps[:4], stamps[4]))),
        "clk_total": stamps[4],
        "checks": await read_register(dut, CHECKS),
        "centre1": centre & 0xff,
        "vref1": (centre >> 8) & 0x7f,
        "tap_start": [8 * ((tap_start >> (2 * lane)) & 3) for lane in range(8)],
    }


async def train_byte(dut, model, start_code, postamble_ui=POSTAMBLE_UI, strobe=True,
                     limit_clk=TRAIN_LIMIT):
    """Reset, train one byte against model and read every result back."""
    dram = BenchDram(dut, model, postamble_ui=postamble_ui, strobe=strobe)
    dram.start()
    await reset(dut)
    words_before = int(dut.words_sent.value)
    violations_before = int(dut.violations.value)
    await write_register(dut, VREF_START, start_code)
    await write_register(dut, CTRL, CTRL_TRAIN)
    await RisingEdge(dut.clk)
    await First(RisingEdge(dut.done), Timer(limit_clk * CLK_PS, "ps"))
    hung = not int(dut.done.value)
    result = await read_results(dut)
    result.update(hung=hung, reads=dram.reads,
                  words=int(dut.words_sent.value) - words_before,
                  violations=int(dut.violations.value) - violations_before)
    return result, dram


# ----------------------------------------------------------------------------
# cocotb entry for train()
# ----------------------------------------------------------------------------
@cocotb.test()
async def train_job(dut):
    job = json.loads(Path(os.environ["SAMPHIRE_JOB"]).read_text())
    module = importlib.import_module(job["model"])
    await start_clocks(dut)
    results = {}
    for channel, entry in job["channels"].items():
        params = BlockParams(**entry["params"])
        trained = []
        for index, bits in enumerate(entry["bytes"]):
            specs = [module.BitSpec(**bit) for bit in bits]
            seed = entry["neighbour_seeds"][index]
            model = module.ByteModel(params, specs, seed)
            outcome, dram = await train_byte(dut, model, vref_start(params))
            dram.stop()
            outcome["neighbour_seed"] = seed
            trained.append(outcome)
        results[channel] = trained
    Path(job["result"]).write_text(json.dumps(results, indent=1) + "\n")


# ----------------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------------
def simulator(build_dir):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=[RTL / name for name in SOURCES], hdl_toplevel=TOP,
                 build_dir=build_dir, timescale=("1ps", "1ps"), build_args=["-g2012"],
                 log_file=Path(build_dir) / "build.log")
    return runner


def run_cocotb(workdir, module, testcase, env, python_path=()):
    """Build the RTL and run one cocotb test; raise unless it passed."""
    from cocotb_tools.runner import get_results

    workdir = Path(workdir)
    build_dir = workdir / "sim_build"
    runner = simulator(build_dir)

    # the runner hands this process's sys.path to the simulator's Python
    saved = list(sys.path)
    sys.path[:0] = [str(ROOT)] + [str(path) for path in python_path]
    try:
        results = runner.test(test_module=module, hdl_toplevel=TOP, testcase=testcase,
                              build_dir=build_dir, test_dir=workdir,
                              results_xml=str(workdir / "results.xml"),
                              extra_env=dict(SINGLE_THREAD, **env), log_file=workdir / "sim.log")
    finally:
        sys.path[:] = saved
    total, failed = get_results(results)
    if total == 0 or failed:
        raise TrainingError("cocotb run failed (%d of %d tests), see %s"
                            % (failed, total, workdir / "sim.log"))


def plain(value):
    if is_dataclass(value):
        return asdict(value)
    if isinstance(value, dict):
        return value
    raise TrainingError("bit spec must be a dataclass or a dict, got %r" % (value,))


def neighbour_seed(index):
    """Seed of the neighbours' bursts of byte index in a training run."""
    return index + 1


def train(params_by_channel, bytes_by_channel, workdir, model=MODEL, python_path=()):
    """Train every byte given and return the trained codes per channel.

    Returns {channel: [byte results]} where each byte carries strobe_code,
    vref_code, tap_codes[8], flags[8], clk_cycles per step, clk_total and
    checks, with the bench's own counts (reads, words, violations) and the
    neighbour seed that the byte's model was built with.
    """
    if set(params_by_channel) != set(bytes_by_channel):
        raise TrainingError("channels differ: %s against %s"
                            % (sorted(params_by_channel), sorted(bytes_by_channel)))
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    channels = {}
    for name, params in params_by_channel.items():
        if not isinstance(params, BlockParams):
            raise TrainingError("channel %s: params must be BlockParams" % name)
        byte_list = bytes_by_channel[name]
        if not byte_list or any(len(bits) != 8 for bits in byte_list):
            raise TrainingError("channel %s: every byte needs 8 bit specs" % name)
        channels[name] = {
            "params": asdict(params),
            "bytes": [[plain(bit) for bit in bits] for bits in byte_list],
            "neighbour_seeds": [neighbour_seed(index) for index in range(len(byte_list))],
        }
    job = workdir / "job.json"
    result = workdir / "result.json"
    if result.exists():
        result.unlink()
    job.write_text(json.dumps({"model": model, "channels": channels,
                               "result": str(result)}) + "\n")
    run_cocotb(workdir, "samphire.training", "train_job", {"SAMPHIRE_JOB": str(job)},
               python_path)
    return read_result(result, params_by_channel)


def read_result(path, params_by_channel):
    path = Path(path)
    if not path.exists():
        raise TrainingError("training wrote no result: %s" % path)
    try:
        results = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise TrainingError("garbled training result %s: %s" % (path, error)) from None
    for name in params_by_channel:
        if name not in results:
            raise TrainingError("training result lacks channel %s" % name)
        for byte in results[name]:
            if byte["hung"]:
                raise TrainingError("channel %s: training did not finish" % name)
            if "neighbour_seed" not in byte:
                raise TrainingError("channel %s: a byte's result lacks its neighbour seed" % name)
    return results
