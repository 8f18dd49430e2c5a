import pytest

from niscale import device, edge, fit, kit, measure, netlist
from niscale.checks import playback


def sample(kind, **changes):
    values = dict(kind=kind, process="tt", temp=25.0, l=0.13e-6, finger_width=0.74e-6, i0=1.5, n=1.5,
                  vth0=0.45, eta=0.05, alpha=1.5, ksat=500.0, klin=1200.0, lam=0.1, cg=1.5e-9,
                  cm_off=0.5e-9, cm_lin=0.9e-9, cj=0.35e-9)
    values.update(changes)
    return device.DeviceParams(**values)


def test_coupling_weighs_linear_and_off_by_threshold():
    params = sample("n")
    vth = 0.45 - 0.05 * 1.2
    assert playback.coupling(params, 1.2) == pytest.approx((0.9e-9 * (1.2 - vth) + 0.5e-9 * vth) / 1.2)


def test_coupling_off_when_threshold_above_supply():
    assert playback.coupling(sample("n", vth0=0.5), 0.3) == pytest.approx(0.5e-9)


def test_deck_puts_nmos_on_pull_down(inv1, typical):
    nmos, pmos = sample("n", vth0=0.111), sample("p", finger_width=1.12e-6, vth0=0.222)
    params = {("n", 7.4e-07, 1.3e-07): nmos, ("p", 1.12e-06, 1.3e-07): pmos}
    text = playback.deck(inv1, typical, [(20e-12, 1e-15)], params)
    pull_down = next(line for line in text.splitlines() if line.startswith("XN "))
    pull_up = next(line for line in text.splitlines() if line.startswith("XP "))
    assert "0.111" in pull_down and "0.222" in pull_up


@pytest.mark.parametrize("pmos_strength", [0.3, 3.0])
def test_deck_steps_each_edge_by_its_own_device_and_output(inv1, typical, pmos_strength):
    nmos = sample("n")
    pmos = sample("p", finger_width=1.12e-6, ksat=500.0 * pmos_strength, klin=1200.0 * pmos_strength)
    params = {("n", 7.4e-07, 1.3e-07): nmos, ("p", 1.12e-06, 1.3e-07): pmos}
    text = playback.deck(inv1, typical, [(20e-12, 1e-15)], params)
    width_n, width_p = 0.74e-6, 1.12e-6
    output = (nmos.cj * width_n + pmos.cj * width_p + playback.coupling(nmos, 1.2) * width_n
              + playback.coupling(pmos, 1.2) * width_p)
    # the rising input's run first: the NMOS pulls the output down, then the PMOS pulls it up
    currents = [float(device.current(nmos, width_n, 1.2, 1.2)), float(device.current(pmos, width_p, 1.2, 1.2))]
    trans = [line for line in text.splitlines() if line.startswith("tran ")]
    assert [float(line.split()[4]) for line in trans] == pytest.approx(
        [(output + 1e-15) * 1.2 / current / playback.PLAYBACK_STEPS for current in currents], rel=1e-3)
    rising = next(line for line in text.splitlines() if line.startswith("alter @vin[pwl]"))
    wave = edge.DRIVER.wave(0.0, 20e-12, 0.0, 1.2, playback.PLAYBACK_STEPS)
    assert len(rising.split(" = [ ")[1].split()) == 2 * (len(wave) + 1) + 1


def test_missing_geometry_raises(inv1, typical):
    with pytest.raises(playback.PlaybackError, match="no fitted parameters"):
        playback.deck(inv1, typical, [(20e-12, 1e-15)], {})


def test_buffer_refused(typical):
    with pytest.raises(playback.PlaybackError, match="one inverter stage"):
        playback.stage_params(netlist.read_cell("sg13g2_buf_1"), {})


def test_no_points_raises(inv1, typical):
    with pytest.raises(playback.PlaybackError, match="no points"):
        playback.playback_points(inv1, typical, [], {})


@pytest.mark.spice
def test_step_into_large_load_matches_charge_over_current(inv1, typical):
    params = {geometry: fit.fitted(*geometry, "tt", 25.0, 1.2) for geometry in netlist.geometries([inv1])}
    (nmos, width_n), (pmos, width_p) = playback.stage_params(inv1, params)
    load, vdd = 200e-15, typical.vdd
    point = playback.playback_points(inv1, typical, [(1e-12, load)], params)[0]

    # a step charges the coupling by a full swing on top of the output's half swing
    cm = playback.coupling(nmos, vdd) * width_n + playback.coupling(pmos, vdd) * width_p
    output = load + nmos.cj * width_n + pmos.cj * width_p + cm
    charge = output * vdd / 2 + cm * vdd
    fall = charge / float(device.current(nmos, width_n, vdd, 0.75 * vdd))
    rise = charge / float(device.current(pmos, width_p, vdd, 0.75 * vdd))
    assert point.fall.delay == pytest.approx(fall, rel=0.03)
    assert point.rise.delay == pytest.approx(rise, rel=0.03)


@pytest.mark.spice
@pytest.mark.parametrize("kind", ["n", "p"])
def test_deck_current_equals_device_current(kind):
    from niscale import spice
    params = sample(kind)
    text = (spice.DECKS / "playback.sp").read_text()
    functions = text[text.index("* Equations (2) to (4)"):text.index("VDD vdd 0")]
    functions = functions.replace("${ut}", f"{params.ut:.8g}").replace("${smoothing}", f"{device.SMOOTHING:g}")
    biases = [(0.2, 0.05), (0.45, 0.02), (0.5, 0.6), (0.8, 0.1), (1.2, 1.2)]
    arguments = playback._arguments(params, params.finger_width)
    lines = ["* current function check", functions.replace("${knee}", f"{device.KNEE:g}")]
    for index, (vgs, vds) in enumerate(biases):
        lines += [f"VG{index} g{index} 0 {vgs}", f"VD{index} d{index} 0 {vds}",
                  f"X{index} d{index} 0 g{index} 0 joined {arguments}"]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"let current_{index} = -i(vd{index})" for index in range(len(biases))]
    lines += [f"print current_{index}" for index in range(len(biases))] + ["quit", ".endc", ".end"]
    values = spice.run("\n".join(lines), expect=[f"current_{index}" for index in range(len(biases))]).values
    for index, (vgs, vds) in enumerate(biases):
        expected = float(device.current(params, params.finger_width, vgs, vds))
        assert values[f"current_{index}"] == pytest.approx(expected, rel=1e-5)


@pytest.mark.spice
@pytest.mark.parametrize("corner_name, point", [("typ_1p20V_m40C", (0.3e-9, 20e-15)),
                                                ("typ_0p20V_25C", (3e-6, 5e-15))])
def test_playback_steps_against_four_times_as_many(inv1, corner_name, point, monkeypatch):
    corner = kit.corner(corner_name)
    params = fit.cell_params(inv1, corner)
    coarse = playback.playback_points(inv1, corner, [point], params)[0]
    fine_control = playback.control
    monkeypatch.setattr(playback, "control", lambda c, p, d, edges, waveform: fine_control(
        c, p, d, edges, 4 * playback.PLAYBACK_STEPS, waveform))
    fine = playback.playback_points(inv1, corner, [point], params)[0]
    for edge in ("rise", "fall"):
        for figure in ("tout50", "transition"):
            ratio = getattr(getattr(coarse, edge), figure) / getattr(getattr(fine, edge), figure)
            assert ratio == pytest.approx(1.0, abs=1e-3), (edge, figure)


@pytest.mark.spice
def test_levels_against_a_dc_sweep_of_the_deck(inv1, typical):
    from niscale import model, spice
    params = fit.cell_params(inv1, typical)
    (nmos, width_n), (pmos, width_p) = playback.stage_params(inv1, params)
    levels = playback.transfer_levels(model.Inverter(nmos, pmos, width_n, width_p), 1.2)
    text = playback.deck(inv1, typical, [(20e-12, 1e-15)], params)
    control = ["set num_threads=1", "dc vin 0 1.2 0.6m", "meas dc upper when v(out)=0.96 fall=1",
               "meas dc lower when v(out)=0.24 fall=1"]
    text = text[:text.index(".control")] + "\n".join([".control"] + control + [".endc", ".end"])
    second = spice.run(text, expect=["upper", "lower"]).values
    assert levels["fall"] == pytest.approx((second["upper"] / 1.2, second["lower"] / 1.2), rel=2e-3)
    assert levels["rise"] == pytest.approx((1 - second["lower"] / 1.2, 1 - second["upper"] / 1.2), rel=2e-3)
