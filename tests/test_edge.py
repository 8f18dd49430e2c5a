import numpy as np
import pytest

from niscale import edge, kit, liberty, measure, spice
from niscale.edge import EdgeError
from niscale.tables import Table

MEASURED = edge.normalised("measured", (0.0, 0.5, 0.8, 1.1, 1.6, 2.3, 3.4), (0.0, 0.1, 0.2, 0.5, 0.8, 0.95, 1.0))


# THE EDGE TABLE

@pytest.mark.parametrize("waveform", [edge.RAMP, edge.DRIVER, MEASURED])
def test_edge_rises_and_crosses_20_and_80_percent_one_unit_apart(waveform):
    assert np.all(np.diff(waveform.times) > 0) and np.all(np.diff(waveform.levels) > 0)
    assert (waveform.times[0], waveform.levels[0], waveform.levels[-1]) == (0.0, 0.0, 1.0)
    assert waveform.time(0.8) - waveform.time(0.2) == pytest.approx(1.0, abs=1e-9)


def test_ramp_is_a_straight_ramp_of_the_slew_over_0_6():
    assert edge.RAMP.duration == pytest.approx(1 / measure.SLEW_SPAN)
    assert edge.RAMP.middle == pytest.approx(0.5 / measure.SLEW_SPAN)


@pytest.mark.parametrize("times, levels, message", [
    ((0.0, 1.2, 0.9, 2.0), (0.0, 0.3, 0.6, 1.0), "rise strictly"),
    ((0.0, 1.0, 2.0, 3.0), (0.0, 0.7, 0.6, 1.0), "rise strictly"),
    ((0.0, 1.0), (0.0, 1.0), "not 1"),
    ((0.1, 1.767), (0.0, 1.0), "start at time 0"),
    ((0.0, 1.6667), (0.0, 0.99), "end at level 1"),
    ((0.0, float("nan")), (0.0, 1.0), "NaN"),
    ((0.0, 1.0, 2.0), (0.0, 1.0), "equal count"),
    (("zero", 1.0), (0.0, 1.0), "numbers"),
])
def test_garbled_or_non_monotonic_edge_fails(times, levels, message):
    with pytest.raises(EdgeError, match=message):
        edge.Edge("bad", times, levels)


def test_wave_holds_every_corner_and_the_slew():
    points = MEASURED.wave(1e-9, 50e-12, 0.0, 1.2)
    times = np.array([time for time, _ in points])
    levels = np.array([level for _, level in points])
    assert np.all(np.diff(times) > 0)
    for unit, level in zip(MEASURED.times, MEASURED.levels):
        assert np.any(np.isclose(times, 1e-9 + unit * 50e-12, rtol=0, atol=1e-20)
                      & np.isclose(levels, 1.2 * level))
    assert np.interp(0.96, levels, times) - np.interp(0.24, levels, times) == pytest.approx(50e-12, rel=1e-9)
    falling = MEASURED.wave(0.0, 50e-12, 1.2, 0.0)
    assert falling[0][1] == 1.2 and falling[-1][1] == 0.0


def test_wave_of_the_ramp_keeps_forty_steps():
    points = edge.RAMP.wave(0.0, 60e-12, 0.0, 1.0, 40)
    assert len(points) == 41
    assert np.diff([time for time, _ in points]) == pytest.approx([2.5e-12] * 40)


@pytest.mark.parametrize("slew, steps", [(0.0, 40), (-1e-12, 40), (float("inf"), 40), (1e-12, 0), (1e-12, True)])
def test_wave_refuses_a_bad_slew_or_step_count(slew, steps):
    with pytest.raises(EdgeError):
        MEASURED.wave(0.0, slew, 0.0, 1.0, steps)


def test_normalised_takes_a_measured_edge_to_units_of_its_own_20_to_80_time():
    found = edge.normalised("scaled", (2e-9, 2.5e-9, 3e-9, 4e-9), (0.0, 0.2, 0.8, 1.0))
    assert found.times == pytest.approx((0.0, 1.0, 2.0, 4.0))


# A SECOND SIMULATION OF THE PWL SOURCE

@pytest.mark.spice
@pytest.mark.parametrize("name, slew", [("typ_1p20V_25C", 40e-12), ("typ_0p20V_25C", 5e-6)])
def test_pwl_source_20_to_80_time_is_the_slew(name, slew):
    corner = kit.corner(name)
    vdd = corner.vdd
    start = 2 * slew
    wave = ([(0.0, 0.0)] + edge.DRIVER.wave(start, slew, 0.0, vdd)
            + edge.DRIVER.wave(start + 20 * slew, slew, vdd, 0.0) + [(start + 40 * slew, 0.0)])
    deck = "\n".join([
        f"* pwl edge at {name}", f"vin in 0 pwl({measure.pwl(wave)})", "rload in 0 1k",
        ".control", "set num_threads=1", f"tran {slew / 200:.4e} {start + 40 * slew:.6e} 0 {slew / 200:.4e}",
        f"meas tran r1 when v(in)={0.2 * vdd} rise=1", f"meas tran r2 when v(in)={0.8 * vdd} rise=1",
        f"meas tran f1 when v(in)={0.8 * vdd} fall=1", f"meas tran f2 when v(in)={0.2 * vdd} fall=1",
        "let rise = r2 - r1", "let fall = f2 - f1", "print rise fall", ".endc", ".end"])
    values = spice.run(deck, expect=["rise", "fall"], cache=False).values
    assert values["rise"] == pytest.approx(slew, rel=1e-3)
    assert values["fall"] == pytest.approx(slew, rel=1e-3)


# IN THE LIBRARY

def write_library(tmp_path, waveform=edge.DRIVER):
    slews = np.array([20e-12, 80e-12, 300e-12])
    loads = np.array([1e-15, 10e-15, 100e-15])
    values = 1e-11 + 0.3 * slews[:, None] + 2e3 * loads[None, :]
    arc = liberty.Arc("A", "negative_unate", *(Table(slews, loads, values * (1 + 0.1 * k)) for k in range(4)))
    inverter = liberty.CellModel("sg13g2_inv_1", liberty.cell_area("sg13g2_inv_1"), "A", 3e-15, "Y", "!A", 1e-13,
                                 300e-12, [arc])
    header = liberty.read_header(kit.kit_liberty("typ_1p20V_25C"))
    return liberty.write_library(tmp_path / "edge.lib", "edge", header, kit.corner("typ_1p20V_25C"), [inverter],
                                 ["edge test"], waveform)


@pytest.mark.parametrize("waveform", [edge.DRIVER, MEASURED])
def test_library_holds_the_edge_and_reads_it_back(tmp_path, waveform):
    found = liberty.read_edge(write_library(tmp_path, waveform))
    assert found.levels == pytest.approx(waveform.levels)
    assert found.times == pytest.approx(waveform.times, abs=2e-6)


def test_a_library_without_its_edge_fails(tmp_path):
    from niscale.checks import paths
    path = write_library(tmp_path)
    text = path.read_text()
    start = text.index("  normalized_driver_waveform")
    end = text.index("  }\n", start) + 4
    path.write_text(text[:start] + text[end:])
    with pytest.raises(liberty.LibertyError, match="0 normalized_driver_waveform"):
        liberty.read_edge(path)
    with pytest.raises(paths.PathsError, match="normalized_driver_waveform"):
        paths.read_library(path)


def test_a_library_whose_edge_differs_by_transition_fails(tmp_path):
    path = write_library(tmp_path, MEASURED)
    text = path.read_text()
    start = text.index("  normalized_driver_waveform")
    row = text.index('      "', start)
    comma = text.index(",", row)
    path.write_text(text[:comma] + "1" + text[comma:])
    with pytest.raises(liberty.LibertyError, match="not the same at every input transition"):
        liberty.read_edge(path)


@pytest.mark.parametrize("configuration", ["sg13g2.toml", "sample.toml"])
def test_signoff_takes_the_library_edge(configuration):
    import tomllib
    with open(kit.ROOT / "signoff" / configuration, "rb") as handle:
        points = tomllib.load(handle)["models"]["waveform"]
    times, levels = zip(*points)
    assert levels == pytest.approx(edge.DRIVER.levels, abs=1e-12)
    assert times == pytest.approx(edge.DRIVER.times, abs=1e-6)


@pytest.mark.parametrize("configuration", ["sg13g2.toml", "sample.toml"])
def test_signoff_is_told_the_pin_capacitance_definition(configuration):
    import tomllib
    with open(kit.ROOT / "signoff" / configuration, "rb") as handle:
        differs = tomllib.load(handle)["models"]["differs"]
    assert differs == {"capacitance": measure.CAPACITANCE_RULE}
