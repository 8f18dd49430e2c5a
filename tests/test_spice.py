import pytest

from niscale import spice

LOG = """
Circuit: test
tout                =  1.459912e-10
slew = 2.5e-11 targ= 3e-10 trig= 2.75e-10
Note: Simulation executed from .control section
"""


def test_values_are_parsed():
    values = spice.check_log(LOG, ["tout", "slew"], "deck.log")
    assert values == {"tout": pytest.approx(1.459912e-10), "slew": pytest.approx(2.5e-11)}


def test_missing_measure_raises_with_the_tail():
    with pytest.raises(spice.SpiceError, match="missing measure.*tfall") as error:
        spice.check_log(LOG, ["tout", "tfall"], "deck.log")
    assert "Simulation executed" in str(error.value)


def test_failed_measure_raises():
    log = LOG + "meas tran tfall when v(y)=0.6 fall=1 failed!\n"
    with pytest.raises(spice.SpiceError, match="failed"):
        spice.check_log(log, ["tout"], "deck.log")


def test_error_line_raises():
    log = LOG + "Error: unknown subckt: x1 y a vdd vss sg13g2_inv_9\n"
    with pytest.raises(spice.SpiceError, match="unknown subckt"):
        spice.check_log(log, ["tout"], "deck.log")


def test_deck_without_title_is_refused():
    with pytest.raises(spice.SpiceError, match="title"):
        spice.run("\nV1 a 0 1\n.end\n")


def test_unknown_template():
    with pytest.raises(spice.SpiceError, match="no deck template"):
        spice.template("nokit.sp")


def test_template_field_missing():
    with pytest.raises(spice.SpiceError, match="needs the field"):
        spice.fill("pulse.sp", title="t")


@pytest.mark.spice
def test_ngspice_failure_raises_with_log():
    deck = "* broken deck\nX1 a b nokit_cell\n.control\nop\nprint v(a)\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run(deck, expect=["v(a)"], cache=False)


@pytest.mark.spice
def test_run_and_cache():
    deck = "* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.control\nop\nlet vb = v(b)\nprint vb\n.endc\n.end\n"
    first = spice.run(deck, expect=["vb"])
    second = spice.run(deck, expect=["vb"])
    assert first["vb"] == pytest.approx(0.75)
    assert second.cached and second["vb"] == first["vb"]
