# ----------------------------------------------------------------------------
# test_ideal.py: the ideal-element check on planted decks
# ----------------------------------------------------------------------------

import pytest

from samphire import ideal

# test data: a two-cell IP and a clean bench around it
CELLS = """.subckt inv a y vdd vss
N1 y a vdd vdd pmos_lvt l=20n nfin=2
N2 y a vss vss nmos_lvt l=20n nfin=2
.ends
.subckt rx dq vref clk ibias q vdd vss
N1 mid dq tail vss nmos_lvt l=20n nfin=4
N2 midb vref tail vss nmos_lvt l=20n nfin=4
N3 tail ibias vss vss nmos_lvt l=20n nfin=4
N4 ibias ibias vss vss nmos_lvt l=20n nfin=4
R1 mid vdd 2k
R2 midb vdd 2k
C1 mid vss 1f
X1 clk clkb vdd vss inv
N5 q clkb mid vss nmos_lvt l=20n nfin=2
.ends
"""
DESIGN = {"inv", "rx"}

CLEAN = "planted cases: clean bench\n" + CELLS + """.param vdd=0.7 rscale=1
.subckt bench_driver a y vdd vss
N1 y a vdd vdd pmos_lvt l=20n nfin=4
N2 y a vss vss nmos_lvt l=20n nfin=4
.ends
vsup vdd 0 {vdd}
vdq dq_src 0 pulse(0 0.5 100p 30p 30p 70p 200p)
rdq dq_src dq {40*rscale}
cdq dq 0 250f
vvref vref_src 0 0.25
rvref vref_src vref 500
cvref vref 0 2p
vclk clk_src 0 pulse(0 {vdd} 50p 20p 20p 80p 200p)
rclk clk_src clk_in 100
xdrv clk_in clk vdd 0 bench_driver
iibias ibias 0 100u
ribias ibias 0 1meg
xrx dq vref clk ibias q vdd 0 rx
xload q qb vdd 0 inv
.control
tran 1p 1n
.endc
.end
"""

WRAPPER = """.subckt vref_buffer in out
E1 out 0 in 0 1
.ends
xbuf vref_src vref vref_buffer"""


def planted_in(deck, old, new):
    assert old in deck
    return deck.replace(old, new, 1)


def planted(old, new):
    return planted_in(CLEAN, old, new)


def faults(deck, **options):
    return ideal.deck_faults(deck, DESIGN, **options)


def test_clean_deck_passes():
    assert faults(CLEAN) == []


# ----------------------------------------------------------------------------
# Planted ideal elements
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("old, new, finding", [
    ("rvref vref_src vref 500", WRAPPER, "xbuf: E1 vref 0 vref_src 0 1"),
    ("rdq dq_src dq {40*rscale}", "rdq dq_src dq r=v(dq_src)*100", "rdq dq_src dq r=v(dq_src)*100"),
    ("cdq dq 0 250f", "cdq dq 0 c='i(vdq)*1p'", "cdq dq 0 c='i(vdq)*1p'"),
    ("rdq dq_src dq {40*rscale}", "edq dq 0 dq_src 0 1", "edq dq 0 dq_src 0 1"),
    ("rvref vref_src vref 500", "bvref vref 0 v=v(vref_src)", "bvref vref 0 v=v(vref_src)"),
    ("xdrv clk_in clk vdd 0 bench_driver", "xdrv clk_in clk vdd 0 bench_driver\niclk clk 0 1m",
     "iclk clk 0 1m"),
    ("rdq dq_src dq {40*rscale}", "rdq dq_src dq 1m", "rdq dq_src dq 1m"),
])
def test_planted_element_gives_its_finding(old, new, finding):
    assert faults(planted(old, new)) == [finding]


def test_behavioural_resistor_inside_the_ip_is_found():
    deck = planted("R1 mid vdd 2k", "R1 mid vdd r=v(mid)*100")
    assert faults(deck) == ["rx: R1 mid vdd r=v(mid)*100"]


def test_amplifier_two_wrappers_down_is_found():
    outer = WRAPPER.replace("xbuf vref_src vref vref_buffer",
                            ".subckt outer in out\nxinner in out vref_buffer\n.ends\n"
                            "xbuf vref_src vref outer")
    deck = planted("rvref vref_src vref 500", outer)
    assert faults(deck) == ["xbuf.xinner: E1 vref 0 vref_src 0 1"]


def test_wrapper_parameter_sets_the_source_resistance():
    wrapper = (".subckt source in out rout=40\nR1 in out {rout}\n.ends\n"
               "xsrc dq_src dq source rout=0.001")
    assert faults(planted("rdq dq_src dq {40*rscale}", wrapper)) == ["xsrc: R1 dq_src dq {rout}"]
    clean = wrapper.replace(" rout=0.001", "")
    assert faults(planted("rdq dq_src dq {40*rscale}", clean)) == []


@pytest.mark.parametrize("value", ["{40+time*1e12}", "{40*(1+temper/100)}", "'40 + v(dq)'"])
def test_time_and_temperature_in_a_value_are_behavioural(value):
    deck = planted("rdq dq_src dq {40*rscale}", "rdq dq_src dq " + value)
    assert faults(deck) == ["rdq dq_src dq " + value]


def test_behavioural_function_in_a_value_is_found():
    deck = planted("rvref vref_src vref 500",
                   ".func level(x) {x*v(vref_src)}\nrvref vref_src vref {level(2)*1k}")
    assert faults(deck) == ["rvref vref_src vref {level(2)*1k}"]


def test_names_that_only_contain_time_are_plain():
    deck = planted(".param vdd=0.7 rscale=1", ".param vdd=0.7 rscale=1 runtime=40")
    assert faults(planted_in(deck, "rdq dq_src dq {40*rscale}", "rdq dq_src dq {runtime}")) == []


def test_ammeter_is_a_wire_and_what_lies_behind_it_is_checked():
    metered = "rclk clk_src clk_m 100\nvmeter clk_m clk_in 0"
    deck = planted("rclk clk_src clk_in 100", metered)
    assert faults(deck) == []
    behind = planted("xdrv clk_in clk vdd 0 bench_driver",
                     "vmeter clk clk_pin 0\neclk clk_pin 0 clk_in 0 1")
    deck = behind.replace("xrx dq vref clk ibias", "xrx dq vref clk_pin ibias")
    assert faults(deck) == ["eclk clk_pin 0 clk_in 0 1"]


def test_a_supply_carries_static_sources_only():
    deck = planted("vsup vdd 0 {vdd}", "vsup vdd 0 pwl(0 0 1n {vdd})")
    assert faults(deck) == ["vsup vdd 0 pwl(0 0 1n {vdd})"]


def test_input_tied_to_a_rail_is_no_signal():
    deck = planted("xload q qb vdd 0 inv", "xload q qb vdd 0 inv\nxtie vdd tied vdd 0 inv")
    assert faults(deck) == []


def test_bias_sink_on_a_signal_port_is_found():
    deck = planted("cvref vref 0 2p", "cvref vref 0 2p\nivref vref 0 1u")
    assert faults(deck) == ["ivref vref 0 1u"]


# ----------------------------------------------------------------------------
# Instruments and trusted models
# ----------------------------------------------------------------------------
FORCED = planted("rdq dq_src dq {40*rscale}\ncdq dq 0 250f", "vforce dq 0 dc 0.25 ac 1")


def test_named_static_instrument_may_force_a_port():
    assert faults(FORCED) == ["vforce dq 0 dc 0.25 ac 1"]
    assert faults(FORCED, instruments=["Vforce"]) == []


def test_instrument_with_a_time_function_is_found():
    deck = FORCED.replace("vforce dq 0 dc 0.25 ac 1", "vforce dq 0 pulse(0 0.5 0 1p 1p 1n 2n)")
    assert faults(deck, instruments=["vforce"]) == ["vforce dq 0 pulse(0 0.5 0 1p 1p 1n 2n)"]


def test_missing_instrument_fails():
    with pytest.raises(ValueError):
        faults(CLEAN, instruments=["vforce"])


LINE = """.subckt line p1 p2
V1 p1 s1 0
R1 s1 0 40
G1 0 s1 p2 0 -0.01
V2 p2 s2 0
R2 s2 0 40
G2 0 s2 p1 0 -0.01
.ends
"""


def test_trusted_model_is_taken_as_passive():
    deck = planted("rdq dq_src dq {40*rscale}", LINE + "rdram dq_src dram 40\nxline dram dq line")
    assert faults(deck)
    assert faults(deck, models=[LINE]) == []


def test_changed_trusted_model_is_found():
    deck = planted("rdq dq_src dq {40*rscale}", LINE.replace("-0.01", "-1", 1)
                   + "rdram dq_src dram 40\nxline dram dq line")
    assert faults(deck, models=[LINE])[0] == "line differs from its trusted model"


# ----------------------------------------------------------------------------
# Decks the check cannot read
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("old, new", [
    ("xload q qb vdd 0 inv", "xload q qb vdd 0 nothere"),
    ("xrx dq vref clk ibias q vdd 0 rx", "xrx dq vref clk ibias q vdd 0"),
    ("rdq dq_src dq {40*rscale}", "rdq dq_src dq {40*unknown}"),
    ("rdq dq_src dq {40*rscale}", "rdq dq_src dq"),
    ("xdrv clk_in clk vdd 0 bench_driver", "xdrv clk_in clk vdd bench_driver"),
])
def test_unreadable_deck_fails(old, new):
    with pytest.raises(ValueError):
        faults(planted(old, new))


def test_deck_without_the_ip_fails():
    with pytest.raises(ValueError):
        faults(planted("xrx dq vref clk ibias q vdd 0 rx\nxload q qb vdd 0 inv", ""))


def test_wrapper_that_calls_itself_fails():
    loop = ".subckt loop a b\nxagain a b loop\n.ends\nxloop dq_src dq loop"
    with pytest.raises(ValueError):
        faults(planted("rdq dq_src dq {40*rscale}", loop))


# ----------------------------------------------------------------------------
# Inside the IP
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("element", ["E1 q 0 mid 0 10", "B1 q 0 v=v(mid)", "S1 q 0 mid 0 sw",
                                     "V1 mid 0 0.3", "G1 q 0 mid 0 1m", "T1 q 0 mid 0 z0=50 td=10p"])
def test_ideal_element_inside_is_found(element):
    deck = planted("N5 q clkb mid vss nmos_lvt l=20n nfin=2", element)
    assert faults(deck) == ["rx: " + element]


def test_ideal_element_in_a_child_is_found():
    deck = planted("N2 y a vss vss nmos_lvt l=20n nfin=2", "E2 y a vss vss 1")
    assert faults(deck) == ["inv: E2 y a vss vss 1"]


def test_undefined_child_fails():
    with pytest.raises(ValueError):
        faults(planted("X1 clk clkb vdd vss inv", "X1 clk clkb vdd vss nothere"))


# ----------------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("token, value", [("10", 10.0), ("1k", 1e3), ("2.5meg", 2.5e6),
                                          ("1m", 1e-3), ("1e-3", 1e-3), ("40ohm", 40.0),
                                          ("{40*rscale}", 32.0), ("'250f*rscale'", 200e-15),
                                          ("{(1+rscale)/-2}", -0.9)])
def test_values(token, value):
    assert ideal.value_of(token, {"rscale": 0.8}) == pytest.approx(value)


@pytest.mark.parametrize("token", ["{100*rscale}", "{sqrt(4)}", "pulse(0", "{1/0}", "1k2k"])
def test_unreadable_value_fails(token):
    with pytest.raises(ValueError):
        ideal.value_of(token)


@pytest.mark.parametrize("tokens, value", [(["0.7"], 0.7), (["dc", "{vdd}"], 0.7),
                                           (["dc", "0.25", "ac", "1"], 0.25), ([], 0.0),
                                           (["pulse(0", "0.7", "0", "1p)"], None),
                                           (["0.1", "sin(0"], None)])
def test_static_values(tokens, value):
    assert ideal.static_value(tokens, {"vdd": 0.7}) == value
