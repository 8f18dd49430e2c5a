import pytest

from niscale import kit, measure, netlist, spice

LOAD = 6e-15


def two_stages(corner, slew):
    """Stage 2 of two sg13g2_inv_1 in the kit netlist, driven by stage 1's output: per output edge of stage 2,
    its delay from stage 1's 50 % to its own, and the 20 % to 80 % time of stage 1's output."""
    vdd, ramp = corner.vdd, slew / measure.SLEW_SPAN
    stop = 400 * ramp
    deck = "\n".join([
        f"* two stages {corner.name}", spice.models(corner.section), f".include {kit.cell_spice()}",
        f".temp {corner.temp:g}", ".options reltol=1e-4", f"vsupply vdd 0 {vdd}", "vground vss 0 0",
        f"vin a 0 pwl(0 0 {ramp:.6e} 0 {2 * ramp:.6e} {vdd} {stop:.6e} {vdd} {stop + ramp:.6e} 0 {2 * stop:.6e} 0)",
        "x1 n1 a vdd vss sg13g2_inv_1", f"c1 n1 0 {LOAD:.6e}", "x2 n2 n1 vdd vss sg13g2_inv_1", f"c2 n2 0 {LOAD:.6e}",
        ".control", "set num_threads=1", f"tran {ramp / 200:.4e} {2 * stop:.6e} 0 {ramp / 40:.4e}",
        f"meas tran n1f when v(n1)={vdd / 2} fall=1", f"meas tran n2r when v(n2)={vdd / 2} rise=1",
        f"meas tran n1a when v(n1)={0.8 * vdd} fall=1", f"meas tran n1b when v(n1)={0.2 * vdd} fall=1",
        f"meas tran n1r when v(n1)={vdd / 2} rise=1", f"meas tran n2f when v(n2)={vdd / 2} fall=1",
        f"meas tran n1c when v(n1)={0.2 * vdd} rise=1", f"meas tran n1d when v(n1)={0.8 * vdd} rise=1",
        ".endc", ".end"])
    v = spice.run(deck, expect=["n1f", "n2r", "n1a", "n1b", "n1r", "n2f", "n1c", "n1d"]).values
    return {"rise": (v["n2r"] - v["n1f"], v["n1b"] - v["n1a"]), "fall": (v["n2f"] - v["n1r"], v["n1d"] - v["n1c"])}


@pytest.mark.spice
@pytest.mark.xfail(strict=True, reason="niscale:miss:ramp_driver_waveform driven by another inv_1, inv_1 is 8.0 % (rise) "
                                       "and 11.5 % (fall) slower than with a ramp of the same 20 to 80 % time at typ_1p20V_25C")
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_a_stage_driven_by_a_stage_keeps_the_ramp_delay(edge):
    corner = kit.corner("typ_1p20V_25C")
    delay, slew = two_stages(corner, 55.8e-12)[edge]
    (point,) = measure.pulse_points(netlist.read_cell("sg13g2_inv_1"), corner, [(slew, LOAD)], netlist="kit",
                                    steps=measure.GATE_STEPS)
    assert delay == pytest.approx(getattr(point, edge).delay, rel=0.05)


@pytest.mark.spice
def test_the_two_stage_figures_are_those_listed():
    """The offsets in the expected failures above and in the list row, to 0.2 %."""
    corner = kit.corner("typ_1p20V_25C")
    for edge, listed in (("rise", 0.080), ("fall", 0.115)):
        delay, slew = two_stages(corner, 55.8e-12)[edge]
        (point,) = measure.pulse_points(netlist.read_cell("sg13g2_inv_1"), corner, [(slew, LOAD)], netlist="kit",
                                        steps=measure.GATE_STEPS)
        assert delay / getattr(point, edge).delay - 1.0 == pytest.approx(listed, abs=0.002)
