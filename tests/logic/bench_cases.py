# ----------------------------------------------------------------------------
# bench_cases.py: cocotb side of the logic bench
# ----------------------------------------------------------------------------
"""Runs every byte of every case listed in the job file named by
SAMPHIRE_JOB: training against the byte model, then a read at the trained
rotation, and the write path where a case asks for it."""

import importlib
import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import ReadOnly, RisingEdge, Timer

from samphire import training
from samphire.model.params import BlockParams

READ_CLK = 200
WRITE_WORDS = 64


async def read_back(dut):
    """One PRBS read at the trained rotation; the words each lane delivered."""
    words = [[] for _ in range(8)]
    await training.write_register(dut, training.CTRL, training.CTRL_READ)
    for _ in range(READ_CLK):
        await RisingEdge(dut.clk)
        await ReadOnly()
        valid = int(dut.rd_valid.value)
        if valid:
            data = int(dut.rd_data.value)
            for lane in range(8):
                if (valid >> lane) & 1:
                    words[lane].append((data >> (16 * lane)) & 0xffff)
        if not int(dut.busy.value) and all(len(w) == 8 for w in words):
            break
    passed = await training.read_register(dut, training.PASS) & 0xff
    errors = [await training.read_register(dut, training.ERRORS + lane) & 0xff
              for lane in range(8)]
    return {"words": words, "pass": [(passed >> lane) & 1 for lane in range(8)],
            "errors": errors}


async def write_path(dut):
    """tx_word for WRITE_WORDS wr_clk cycles once the PRBS is running."""
    await Timer(1, "ps")
    dut.wr_clk_run.value = 1
    await training.reset(dut)
    await training.write_register(dut, training.CTRL, training.CTRL_WRITE)
    lanes = [[] for _ in range(8)]
    for _ in range(4 * WRITE_WORDS):
        await RisingEdge(dut.wr_clk)
        await ReadOnly()
        value = int(dut.tx_word.value)
        for lane in range(8):
            lanes[lane].append((value >> (8 * lane)) & 0xff)
    await Timer(1, "ps")
    await training.write_register(dut, training.CTRL, 0)
    dut.wr_clk_run.value = 0
    return lanes


@cocotb.test()
async def bench_job(dut):
    job = json.loads(Path(os.environ["SAMPHIRE_JOB"]).read_text())
    module = importlib.import_module(job["model"])
    await training.start_clocks(dut)
    results = {}
    for entry in job["cases"]:
        outcome = {"bytes": []}
        for byte in entry["bytes"]:
            params = BlockParams.load(byte["params"])
            specs = [module.BitSpec(**bit) for bit in byte["bits"]]
            model = module.ByteModel(params, specs, byte["neighbour_seed"])
            trained, dram = await training.train_byte(
                dut, model, byte["vref_start"], postamble_ui=entry["postamble_ui"],
                strobe=entry["strobe"], limit_clk=entry["limit_clk"])
            if entry["read_back"] and not trained["hung"]:
                trained["read_back"] = await read_back(dut)
            dram.stop()
            outcome["bytes"].append(trained)
        if entry["write_test"]:
            outcome["write"] = await write_path(dut)
        results[entry["name"]] = outcome
        Path(job["result"]).write_text(json.dumps(results) + "\n")
