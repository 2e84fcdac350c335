# ----------------------------------------------------------------------------
# test_strobe_sizes.py: starved stages of the slave delay and slew buffers
# ----------------------------------------------------------------------------

import re

import pytest

from samphire import netlist, spice

STARVING_FINS = 16


def devices(cell):
    """Each device of a built leaf cell by name: (drain, gate, source, model, fins)."""
    path = spice.CELLS / (cell + ".spice")
    if not path.exists():
        raise FileNotFoundError("leaf cell %s not built (run make)" % cell)
    blocks = netlist.parse(path.read_text())
    if cell not in blocks:
        raise ValueError("no subcircuit %s in %s" % (cell, path.name))
    return device_table(blocks[cell][1])


def device_table(lines):
    table = {}
    for line in lines:
        if not line[:1].upper() in "MN":
            continue
        fields = line.split()
        match = re.search(r"nfin=\{?\s*(\d+)", line)
        if match is None:
            raise ValueError("device without a fin count: %s" % line)
        table[fields[0]] = (fields[1], fields[2], fields[3], fields[5], int(match.group(1)))
    return table


def starving(table, gate):
    """Fins of the one device whose gate is the given bias net."""
    found = [fins for _, device_gate, _, _, fins in table.values() if device_gate == gate]
    if len(found) != 1:
        raise ValueError("%d devices on gate %s" % (len(found), gate))
    return found[0]


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("cell", ["delay_cell", "interp_buf"])
def test_starving_devices_are_wide(cell):
    table = devices(cell)
    assert starving(table, "vbn") >= STARVING_FINS
    assert starving(table, "vbp") >= STARVING_FINS


@pytest.mark.parametrize("cell", ["delay_cell", "delay_bias", "interp_buf"])
def test_no_one_fin_device(cell):
    assert min(fins for *_, fins in devices(cell).values()) > 1


def test_mirrors_give_equal_rise_and_fall_current():
    bias, cell, buffer = devices("delay_bias"), devices("delay_cell"), devices("interp_buf")
    nmos = starving(bias, "vbias")
    diode = [fins for drain, gate, _, _, fins in bias.values() if drain == gate == "vbp"]
    assert len(diode) == 1
    for table in (cell, buffer):
        assert starving(table, "vbp") * nmos == pytest.approx(starving(table, "vbn") * diode[0])


def test_slave_delay_uses_no_two_fin_inverter():
    text = (spice.LEVELS / "slave_delay.sp").read_text()
    calls = [line.split()[-1] for line in netlist.logical_lines(text)
             if line[:1].lower() == "x"]
    assert calls.count("delay_cell") == 4
    assert "inv" not in calls


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------
def test_device_without_fins_raises():
    with pytest.raises(ValueError):
        device_table(["N1 out in vss vss nmos_lvt l=20n"])


def test_missing_bias_device_raises():
    table = device_table(["N1 out in vss vss nmos_lvt l=20n nfin={4 }"])
    with pytest.raises(ValueError):
        starving(table, "vbn")


def test_missing_cell_raises():
    with pytest.raises(FileNotFoundError):
        devices("no_such_cell")
