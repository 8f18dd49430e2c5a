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


CORNERS = [f"typ_{supply}_{temp}" for supply in ("1p20V", "0p60V", "0p40V", "0p20V") for temp in ("m40C", "25C", "125C")]

# Stage 2 against the library's edge, past 5 % (scratch run of this test's figures, listed)
MISSES = {("typ_1p20V_m40C", "fall"): 0.055, ("typ_0p60V_m40C", "fall"): 0.053, ("typ_0p60V_25C", "fall"): 0.062,
          ("typ_0p60V_125C", "rise"): 0.052, ("typ_0p60V_125C", "fall"): 0.060, ("typ_0p40V_m40C", "rise"): 0.090,
          ("typ_0p40V_25C", "rise"): 0.093, ("typ_0p40V_125C", "rise"): 0.077, ("typ_0p20V_m40C", "rise"): 0.055,
          ("typ_0p20V_125C", "fall"): -0.059}


def cases():
    for name in CORNERS:
        for sense in ("rise", "fall"):
            miss = MISSES.get((name, sense))
            marks = [pytest.mark.xfail(strict=True, reason=f"niscale:miss:driver_edge_stage {miss:+.1%} at {name}, "
                                                           f"output {sense}")] if miss is not None else []
            yield pytest.param(name, sense, marks=marks)


def stage_error(name, sense):
    """Stage 2's delay, driven by stage 1's output, over the cell's own delay on the library's edge of the same
    20 % to 80 % time, less one. Stage 1 takes three times the corner's smallest index transition."""
    from niscale import edge, flow
    corner = kit.corner(name)
    delay, slew = two_stages(corner, 3 * flow.corner_index(name).slews[0])[sense]
    (point,) = measure.pulse_points(netlist.read_cell("sg13g2_inv_1"), corner, [(slew, LOAD)], netlist="kit",
                                    steps=measure.GATE_STEPS, waveform=edge.DRIVER)
    return delay / getattr(point, sense).delay - 1.0


@pytest.mark.spice
@pytest.mark.slow
@pytest.mark.parametrize("name, sense", list(cases()))
def test_a_stage_driven_by_a_stage_keeps_the_delay_of_the_library_edge(name, sense):
    assert abs(stage_error(name, sense)) <= 0.05


@pytest.mark.spice
@pytest.mark.parametrize("name, sense", [("typ_0p40V_25C", "rise"), ("typ_0p20V_125C", "fall")])
def test_the_listed_stage_figures_hold(name, sense):
    """Two of the offsets in the expected failures above and in the list row, to 0.2 %."""
    assert stage_error(name, sense) == pytest.approx(MISSES[(name, sense)], abs=0.002)


@pytest.mark.spice
def test_the_ramp_keeps_its_listed_offset_at_typ_1p20V_25C():
    """The straight ramp, as the tables of the twelve-corner step had it: 8.0 % (rise) and 11.5 % (fall) slower."""
    from niscale import edge
    corner = kit.corner("typ_1p20V_25C")
    for sense, listed in (("rise", 0.080), ("fall", 0.115)):
        delay, slew = two_stages(corner, 55.8e-12)[sense]
        (point,) = measure.pulse_points(netlist.read_cell("sg13g2_inv_1"), corner, [(slew, LOAD)], netlist="kit",
                                        steps=measure.GATE_STEPS, waveform=edge.RAMP)
        assert delay / getattr(point, sense).delay - 1.0 == pytest.approx(listed, abs=0.002)
