# ----------------------------------------------------------------------------
# test_rtl_decoder.py: Icarus runner of the line-decoder testbenches
# ----------------------------------------------------------------------------

import shutil
import subprocess

import pytest

import rtl_decoder

PORTS = ["line0", "line1", "line2"]


def small_bench(folder, body):
    path = folder / "small_tb.sv"
    path.write_text("`timescale 1ps/1ps\nmodule small_tb;\n  initial begin\n%s\n"
                    "    $finish;\n  end\nendmodule\n" % body)
    return path


def test_bit_0_is_printed_last():
    assert rtl_decoder.line_levels("001", PORTS) == {"line0": 1, "line1": 0, "line2": 0}
    assert rtl_decoder.line_levels("110", PORTS) == {"line0": 0, "line1": 1, "line2": 1}


@pytest.mark.parametrize("text", ["", "01", "0101", "0x1", "01z", "1-0"])
def test_a_garbled_vector_raises(text):
    with pytest.raises(ValueError):
        rtl_decoder.line_levels(text, PORTS)


def test_printed_lines_are_keyed_by_step_and_code(tmp_path):
    bench = small_bench(tmp_path, '    $display("reset 000");\n'
                                  '    $display("before -2 000");\n'
                                  '    $display("after -2 100");\n'
                                  '    $display("other 111");')
    assert rtl_decoder.decoder_lines(tmp_path, bench, [], PORTS) == {
        ("reset",): {"line0": 0, "line1": 0, "line2": 0},
        ("before", -2): {"line0": 0, "line1": 0, "line2": 0},
        ("after", -2): {"line0": 0, "line1": 0, "line2": 1}}


@pytest.mark.parametrize("shown", ["after 3 0x1", "after 3 01", "before three 001"])
def test_a_garbled_printed_line_raises(tmp_path, shown):
    bench = small_bench(tmp_path, '    $display("%s");' % shown)
    with pytest.raises(ValueError):
        rtl_decoder.decoder_lines(tmp_path, bench, [], PORTS)


def test_a_testbench_that_does_not_build_raises(tmp_path):
    bench = small_bench(tmp_path, "    missing_signal = 1;")
    with pytest.raises(subprocess.CalledProcessError):
        rtl_decoder.simulate(tmp_path, bench, [])


@pytest.mark.parametrize("present", [[], ["iverilog"]])
def test_a_missing_tool_raises(tmp_path, monkeypatch, present):
    bench = small_bench(tmp_path, '    $display("reset 000");')
    tools = tmp_path / "tools"
    tools.mkdir()
    for name in present:
        (tools / name).symlink_to(shutil.which(name))
    monkeypatch.setenv("PATH", str(tools))
    with pytest.raises(FileNotFoundError):
        rtl_decoder.simulate(tmp_path, bench, [])
