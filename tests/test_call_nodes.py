# ----------------------------------------------------------------------------
# test_call_nodes.py: subcircuit calls past ngspice's 99th node
# ----------------------------------------------------------------------------

import subprocess

import pytest

from samphire import lane, spice


def call(count, name, at, extra=""):
    nodes = ["n%03d" % k for k in range(count)]
    nodes.insert(at, name)
    return "x1 %s big%s" % (" ".join(nodes), extra)


@pytest.mark.parametrize("at", [99, 100, 130])
def test_a_parameter_name_past_node_99_is_refused(at):
    with pytest.raises(spice.SimulationError, match="node %d is vddq" % (at + 1)):
        spice.check_calls("title\n" + call(140, "vddq", at) + "\n.end\n")


@pytest.mark.parametrize("at", [0, 50, 98])
def test_a_parameter_name_up_to_node_99_passes(at):
    spice.check_calls("title\n" + call(140, "vddq", at) + "\n.end\n")


def test_other_names_pass_anywhere():
    spice.check_calls("title\n" + call(140, "vddq_rail", 120) + "\n.end\n")


def test_the_deck_own_parameters_count_and_case_is_ignored():
    deck = "title\n.param level=1 other = 2\n" + call(140, "OTHER", 110) + "\n.end\n"
    with pytest.raises(spice.SimulationError, match="node 111 is OTHER"):
        spice.check_calls(deck)


def test_continuation_lines_and_instance_parameters():
    nodes = " ".join("n%03d" % k for k in range(98))
    spice.check_calls("title\nx1 %s\n+ rscale big legs=2\n" % nodes)
    with pytest.raises(spice.SimulationError, match="node 100 is rscale"):
        spice.check_calls("title\nx1 %s\n+ n098 rscale big legs=2\n" % nodes)
    spice.check_calls("title\n* x1 %s n098 rscale big\n" % nodes)


def test_included_files_are_read(tmp_path):
    (tmp_path / "level.sp").write_text(".subckt top a\n" + call(120, "wscale", 105) + "\n.ends\n")
    with pytest.raises(spice.SimulationError, match="wscale"):
        spice.check_calls(".include level.sp\n", tmp_path)
    with pytest.raises(spice.SimulationError, match="does not exist"):
        spice.check_calls(".include missing.sp\n", tmp_path)


def test_the_lane_call_passes_and_its_old_name_would_not():
    text = lane.ip_call()
    spice.check_calls(text)
    assert text.split().index(lane.VDDQ_RAIL) > spice.CALL_NODE_LIMIT
    with pytest.raises(spice.SimulationError):
        spice.check_calls(text.replace(lane.VDDQ_RAIL, "vddq"))


def run_op(tmp_path, node):
    nodes = " ".join("p%03d" % k for k in range(99))
    deck = "\n".join([
        "node %s" % node, ".param vddq=0.5",
        ".subckt big %s supply vss" % nodes, "r1 supply p000 1k", ".ends",
        "vq %s 0 {vddq}" % node, "xb %s %s 0 big" % (nodes, node), "r0 p000 0 1k",
        ".control", "op", "print i(vq)", ".endc", ".end", ""])
    (tmp_path / "deck.sp").write_text(deck)
    out = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                         text=True, check=True).stdout
    return float(out.split("i(vq) =")[1].split()[0])


def test_ngspice_still_cuts_the_node_the_check_refuses(tmp_path):
    assert run_op(tmp_path, "vddq_rail") == pytest.approx(-2.5e-4, rel=1e-3)
    assert run_op(tmp_path, "vddq") == 0.0
