import dataclasses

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


def test_buffer_without_its_second_stage_fit_raises(typical):
    params = {("n", 5.5e-07, 1.3e-07): sample("n", finger_width=0.55e-6),
              ("p", 8.4e-07, 1.3e-07): sample("p", finger_width=0.84e-6)}
    with pytest.raises(playback.PlaybackError, match=r"sg13g2_buf_1: no fitted parameters for \('n', 7.4e-07"):
        playback.deck(netlist.read_cell("sg13g2_buf_1"), typical, [(20e-12, 1e-15)], params)


def test_no_points_raises(inv1, typical):
    with pytest.raises(playback.PlaybackError, match="no points"):
        playback.playback_points(inv1, typical, [], {})


@pytest.mark.spice
def test_step_into_large_load_matches_charge_over_current(inv1, typical):
    params = {geometry: fit.fitted(*geometry, "tt", 25.0, 1.2) for geometry in netlist.geometries([inv1])}
    (stage,) = playback.stage_models(inv1, params)
    nmos, width_n, pmos, width_p = stage.nmos, stage.wn, stage.pmos, stage.wp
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
    (stage,) = playback.stage_models(inv1, params)
    nmos, width_n, pmos, width_p = stage.nmos, stage.wn, stage.pmos, stage.wp
    levels = playback.transfer_levels(model.Inverter(nmos, pmos, width_n, width_p), 1.2)
    text = playback.deck(inv1, typical, [(20e-12, 1e-15)], params)
    control = ["set num_threads=1", "dc vin 0 1.2 0.6m", "meas dc upper when v(out)=0.96 fall=1",
               "meas dc lower when v(out)=0.24 fall=1"]
    text = text[:text.index(".control")] + "\n".join([".control"] + control + [".endc", ".end"])
    second = spice.run(text, expect=["upper", "lower"]).values
    assert levels["fall"] == pytest.approx((second["upper"] / 1.2, second["lower"] / 1.2), rel=2e-3)
    assert levels["rise"] == pytest.approx((1 - second["lower"] / 1.2, 1 - second["upper"] / 1.2), rel=2e-3)


# BUFFERS

def buffer_params():
    """Unequal devices on each of buf_1's four geometries, so that a stage or a device taken for another shows."""
    return {("n", 5.5e-07, 1.3e-07): sample("n", finger_width=0.55e-6, cg=1.4e-9, cj=0.30e-9),
            ("p", 8.4e-07, 1.3e-07): sample("p", finger_width=0.84e-6, ksat=250.0, klin=600.0, cg=1.2e-9),
            ("n", 7.4e-07, 1.3e-07): sample("n", cg=1.6e-9, cm_off=0.4e-9, cm_lin=1.0e-9, cj=0.40e-9),
            ("p", 1.12e-06, 1.3e-07): sample("p", finger_width=1.12e-6, vth0=0.40, eta=0.03, cg=1.3e-9,
                                             cm_off=0.6e-9, cm_lin=0.7e-9)}


def element(text, name):
    return next(line.split() for line in text.splitlines() if line.split()[:1] == [name])


def coupling_by_hand(params, width, vdd):
    vth = min(max(params.vth0 - params.eta * vdd, 0.0), vdd)
    return width * (params.cm_lin * (vdd - vth) + params.cm_off * vth) / vdd


def test_buffer_deck_holds_both_stages(typical):
    cell = netlist.read_cell("sg13g2_buf_1")
    params = buffer_params()
    text = playback.deck(cell, typical, [(100e-12, 10e-15)], params)
    assert element(text, "XN1")[:5] == ["XN1", "net1", "0", "in", "0"]
    assert element(text, "XP1")[:5] == ["XP1", "vdd", "net1", "vdd", "in"]
    assert element(text, "XN2")[:5] == ["XN2", "out", "0", "net1", "0"]
    assert element(text, "XP2")[:5] == ["XP2", "vdd", "out", "vdd", "net1"]
    assert "w=7.4e-07" in element(text, "XN2") and "w=1.12e-06" in element(text, "XP2")

    # net1 holds the second stage's gates less their coupling, which sits between net1 and the output
    nmos, pmos = params[("n", 7.4e-07, 1.3e-07)], params[("p", 1.12e-06, 1.3e-07)]
    coupling = coupling_by_hand(nmos, 0.74e-6, 1.2) + coupling_by_hand(pmos, 1.12e-6, 1.2)
    gates = nmos.cg * 0.74e-6 + pmos.cg * 1.12e-6 - coupling
    assert element(text, "CG2")[1:3] == ["net1", "0"]
    assert float(element(text, "CG2")[3]) == pytest.approx(gates, rel=1e-5, abs=0.0)
    assert element(text, "CM2")[1:3] == ["net1", "out"]
    assert float(element(text, "CM2")[3]) == pytest.approx(coupling, rel=1e-5, abs=0.0)


def test_buffer_deck_waits_for_net1(typical, monkeypatch):
    cell = netlist.read_cell("sg13g2_buf_1")
    params = buffer_params()
    drives = []
    timing_control = measure.timing_control
    monkeypatch.setattr(measure, "timing_control", lambda points, vdd, drive, *rest: drives.append(drive) or
                        timing_control(points, vdd, drive, *rest))
    text = playback.deck(cell, typical, [(100e-12, 10e-15)], params)
    (drive,) = drives

    # net1's own junctions and the second stage's whole gates, behind the first stage's pull-down as the output rises
    first_n, first_p = params[("n", 5.5e-07, 1.3e-07)], params[("p", 8.4e-07, 1.3e-07)]
    second_n, second_p = params[("n", 7.4e-07, 1.3e-07)], params[("p", 1.12e-06, 1.3e-07)]
    net1 = first_n.cj * 0.55e-6 + first_p.cj * 0.84e-6 + second_n.cg * 0.74e-6 + second_p.cg * 1.12e-6
    pull_down = float(device.current(first_n, 0.55e-6, 1.2, 1.2))
    pull_up = float(device.current(first_p, 0.84e-6, 1.2, 1.2))
    assert drive.lag["rise"] == pytest.approx(net1 * 1.2 / pull_down, rel=1e-9, abs=0.0)
    assert drive.lag["fall"] == pytest.approx(net1 * 1.2 / pull_up, rel=1e-9, abs=0.0)

    # the rising input's run first, as the output rises
    unlagged = measure.timing_control([(100e-12, 10e-15)], 1.2, dataclasses.replace(drive, lag=None),
                                      ("rise", "fall"), playback.PLAYBACK_STEPS, edge.DRIVER)
    stops = [float(line.split()[2]) for line in text.splitlines() if line.startswith("tran ")]
    bare = [float(line.split()[2]) for line in unlagged.splitlines() if line.startswith("tran ")]
    assert stops == pytest.approx([stop + measure.WINDOW * drive.lag[sense]
                                   for stop, sense in zip(bare, ("rise", "fall"))], rel=1e-9, abs=0.0)
    assert all(lagged > plain for lagged, plain in zip(stops, bare))


@pytest.mark.spice
def test_buffer_playback_against_the_solver_at_one_point(typical):
    from niscale import calibrate, model, solver
    cell = netlist.read_cell("sg13g2_buf_1")
    params = fit.cell_params(cell, typical)
    slew, load = 100e-12, 10e-15
    (played,) = playback.playback_points(cell, typical, [(slew, load)], params, edge.DRIVER)
    solved = solver.timings(calibrate.inverter(cell, params), typical.vdd, slew * edge.DRIVER.duration, load,
                            waveform=edge.DRIVER)
    for sense in model.EDGES:
        reference = getattr(played, sense)
        assert float(solved[sense].tout50) == pytest.approx(reference.tout50, rel=0.005, abs=0.0), sense
        assert float(solved[sense].transition) == pytest.approx(reference.transition, rel=0.005, abs=0.0), sense

        # the edges' transitions lie far enough apart to show a swap
        other = float(solved[model.opposite(sense)].transition)
        assert other != pytest.approx(reference.transition, rel=0.005, abs=0.0), sense
