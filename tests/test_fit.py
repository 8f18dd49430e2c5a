import dataclasses
import json

import numpy as np
import pytest

from niscale import device, fit, kit, spice

NMOS = ("n", 0.74e-6, 0.13e-6)
PMOS = ("p", 1.12e-6, 0.13e-6)


def sample(**changes):
    values = dict(kind="n", process="tt", temp=25.0, l=0.13e-6, finger_width=0.74e-6, i0=1.5, n=1.5,
                  vth0=0.45, eta=0.05, alpha=1.5, ksat=500.0, klin=1200.0, lam=0.1)
    values.update(changes)
    return device.DeviceParams(**values)


def figure(worst):
    return {"median": worst / 2, "worst": worst, "worst_at": [1.2, 0.05], "judged": 10, "excluded": 0}


# BOUND
def test_judge_passes_just_inside_bound():
    fit.judge("nmos", {"id_vgs": figure(fit.WORST_ERROR * 0.999), "id_vds": figure(0.01)})


@pytest.mark.parametrize("order", [("id_vgs", "id_vds"), ("id_vds", "id_vgs")])
def test_judge_raises_just_past_bound_in_either_sweep(order):
    failing, passing = order
    report = {failing: figure(fit.WORST_ERROR * 1.001), passing: figure(fit.WORST_ERROR * 0.5)}
    with pytest.raises(fit.FitError, match=f"nmos.*{failing} worst") as caught:
        fit.judge("nmos", report)
    assert passing not in str(caught.value)


def test_judge_raises_on_nan():
    with pytest.raises(fit.FitError):
        fit.judge("nmos", {"id_vgs": figure(float("nan"))})


# FIGURES
@pytest.mark.parametrize("errors", [(0.05, 0.08), (0.08, 0.05)])
def test_figures_pick_worst_in_judged_region(errors):
    params = sample()
    vgs = np.array([1.2, 1.0, 0.8, 0.2, 1.0])
    vds = np.array([0.6, 0.6, 0.6, 0.6, 1.5])
    exact = device.current(params, params.finger_width, vgs, vds)
    on = np.full(5, exact[0])
    measured = exact.copy()
    measured[1] = exact[1] / (1 + errors[0])
    measured[2] = exact[2] / (1 + errors[1])
    measured[3] = exact[3] / 1.5          # below 1e-3 of the on current
    measured[4] = exact[4] / 1.5          # above vmax
    assert measured[3] < fit.JUDGED_FRACTION * on[3]
    report = fit.figures(params, {"id_vds": (vgs, vds, measured, on)}, vmax=1.2)["id_vds"]
    assert report["worst"] == pytest.approx(0.08, rel=1e-9)
    assert report["worst_at"][0] == (1.0 if errors[0] > errors[1] else 0.8)
    assert report["judged"] == 3 and report["excluded"] == 2


def test_figures_refuse_empty_judged_region():
    params = sample()
    vgs, vds = np.array([0.0, 0.1]), np.array([0.05, 0.05])
    current = device.current(params, params.finger_width, vgs, vds)
    with pytest.raises(fit.FitError, match="no point in the judged region"):
        fit.figures(params, {"id_vgs": (vgs, vds, current, np.full(2, 1e-3))}, vmax=1.2)


# TABLES
def good_table(blocks=3, points=5):
    rows = []
    for block in range(blocks):
        for index in range(points):
            rows.append([0.1 * index, 0.1 * index, 0.05 * (block + 1), -1e-6 * index])
    return np.array(rows)


def test_table_splits_sweeps():
    parts = fit.table(spice.Result({}, {"id_vgs.txt": good_table()}), "id_vgs.txt", 4, 3, "nmos")
    assert [len(part) for part in parts] == [5, 5, 5]


def test_table_missing_raises():
    with pytest.raises(fit.FitError, match="id_vgs.txt is missing"):
        fit.table(spice.Result({}, {}), "id_vgs.txt", 4, 3, "nmos")


def test_table_wrong_columns_raises():
    with pytest.raises(fit.FitError, match="columns"):
        fit.table(spice.Result({}, {"id_vgs.txt": good_table()[:, :3]}), "id_vgs.txt", 4, 3, "nmos")


def test_table_nan_raises():
    rows = good_table()
    rows[4, 3] = np.nan
    with pytest.raises(fit.FitError, match="NaN"):
        fit.table(spice.Result({}, {"id_vgs.txt": rows}), "id_vgs.txt", 4, 3, "nmos")


def test_table_short_sweep_count_raises():
    with pytest.raises(fit.FitError, match="expected 3"):
        fit.table(spice.Result({}, {"id_vgs.txt": good_table(blocks=2)}), "id_vgs.txt", 4, 3, "nmos")


# INPUTS
def test_unknown_process_raises():
    with pytest.raises(fit.FitError, match="unknown process"):
        fit.device_params("n", 0.74e-6, 0.13e-6, "xx", 25, 1.2)


def test_unknown_kind_raises():
    with pytest.raises(fit.FitError, match="unknown device kind"):
        fit.device_params("q", 0.74e-6, 0.13e-6, "tt", 25, 1.2)


def test_kit_nokit_raises(monkeypatch):
    monkeypatch.setattr(kit, "KIT", "nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        fit.device_params("n", 0.74e-6, 0.13e-6, "tt", 25, 1.2)


def test_stored_fit_reused_only_with_same_sweeps(tmp_path):
    params = sample(source={"sweeps": {"id_vgs": "a", "id_vds": "b"}, "miss": None, "form": device.FORM,
                            "method": fit.METHOD})
    path = tmp_path / "fit.json"
    fit._store(path, params)
    assert fit._cached(path, {"id_vgs": "a", "id_vds": "b"}).vth0 == params.vth0
    assert fit._cached(path, {"id_vgs": "a", "id_vds": "c"}) is None
    assert not list(tmp_path.glob("*.tmp*"))
    assert json.loads(path.read_text())["kind"] == "n"


# SWEEPS AND FIT
TEMPERATURES = (-40.0, 25.0, 125.0)
VTH0_MISS = pytest.mark.xfail(strict=True, reason="niscale:miss:vth0_constant_current the joined current puts "
                                                  "Vth0 64 to 116 mV above the constant-current threshold")


@pytest.fixture(scope="module")
def inv1_fits():
    return {(geometry[0], temp): fit.fitted(*geometry, "tt", temp, 1.2) for geometry in (NMOS, PMOS)
            for temp in TEMPERATURES}


@pytest.mark.spice
@pytest.mark.parametrize("kind, temp", [pytest.param("n", -40.0, marks=VTH0_MISS), pytest.param("n", 25.0, marks=VTH0_MISS),
                                        pytest.param("n", 125.0, marks=VTH0_MISS), ("p", -40.0),
                                        pytest.param("p", 25.0, marks=VTH0_MISS), pytest.param("p", 125.0, marks=VTH0_MISS)])
def test_vth0_matches_constant_current_threshold(inv1_fits, kind, temp):
    params = inv1_fits[(kind, temp)]
    drains = params.source["drains"]
    assert drains[0] == pytest.approx(0.05)
    measured = params.source["threshold_cc"][0]
    assert 0.25 < measured < 0.7
    assert float(device.threshold(params, drains[0])) == pytest.approx(measured, abs=0.05)


@pytest.mark.spice
@pytest.mark.parametrize("temp", TEMPERATURES)
def test_on_currents_follow_their_own_sweep(inv1_fits, temp):
    on = {}
    for kind in ("n", "p"):
        params = inv1_fits[(kind, temp)]
        fields = fit._fields(kind, params.finger_width, params.l, "tt", temp)
        deck = fit._id_vgs_deck(fields, fit.SIGNS[kind], 1.2)
        rows = spice.run(deck, expect=["sweeps_done"], tables=["id_vgs.txt"]).tables["id_vgs.txt"]
        measured = abs(rows[-1, 3])
        model = float(device.current(params, params.finger_width, 1.2, 1.2))
        assert model == pytest.approx(measured, rel=0.10)
        on[kind] = measured / params.finger_width
    assert on["n"] > 1.5 * on["p"]


@pytest.mark.spice
def test_capacitances_per_width_are_plausible(inv1_fits):
    for params in inv1_fits.values():
        assert 0.8e-9 < params.cg < 3e-9
        assert 0.1e-9 < params.cm_off < params.cm_lin < params.cg
        assert 0.1e-9 < params.cj < 1e-9
        assert params.cm_drain == pytest.approx(params.cm_off, rel=0.3)


@pytest.mark.spice
@pytest.mark.parametrize("geometry", [pytest.param(NMOS, marks=pytest.mark.xfail(
    strict=True, reason="niscale:fit:typ_1p20V_25C nmos 19.8 % at Vgs 0.580 V, Vds 0.050 V")), PMOS])
def test_device_params_meet_bound_at_tt_25(geometry):
    params = fit.device_params(*geometry, "tt", 25.0, 1.2)
    assert params.source["miss"] is None, params.source["miss"]


@pytest.mark.spice
def test_cell_params_store_and_reuse_every_geometry(monkeypatch, tmp_path, inv1, typical):
    monkeypatch.setattr(fit, "FIT_DIR", tmp_path)
    found = fit.cell_params(inv1, typical)
    assert sorted(found) == [("n", 7.4e-07, 1.3e-07), ("p", 1.12e-06, 1.3e-07)]
    assert found[("n", 7.4e-07, 1.3e-07)].kind == "n" and found[("p", 1.12e-06, 1.3e-07)].kind == "p"
    files = sorted(path.name for path in tmp_path.glob("*.json"))
    assert files == ["nmos_w740n_l130n_tt_25C_1p2V.json", "pmos_w1120n_l130n_tt_25C_1p2V.json"]

    monkeypatch.setattr(fit, "fitted", lambda *arguments: pytest.fail("stored fit was not reused"))
    again = fit.cell_params(inv1, typical)
    assert again[("n", 7.4e-07, 1.3e-07)].vth0 == found[("n", 7.4e-07, 1.3e-07)].vth0
    assert "id_vgs: median" in fit.report(again)



# CONVERGENCE
def synthetic_sweeps(params, vmax=1.2):
    gates = np.linspace(0.0, vmax, 61)
    drains = np.linspace(0.01, vmax, 60)
    vgs, vds = (grid.ravel() for grid in np.meshgrid(gates, drains, indexing="ij"))
    current = device.current(params, params.finger_width, vgs, vds) * (1 + 0.05 * np.sin(7 * vgs + 3 * vds))
    on = np.interp(vds, drains, device.current(params, params.finger_width, vmax, drains))
    return [(vgs, vds, current, on)]


def test_fit_that_does_not_converge_raises(monkeypatch):
    truth = sample()
    template = sample(vth0=0.3, ksat=300.0)
    start = {name: getattr(template, name) for name in fit.PARAMETERS}
    monkeypatch.setattr(fit, "MAX_EVALUATIONS", 5)
    with pytest.raises(fit.FitError, match="nmos w=0.74u.*tt 25 C, vmax 1.2 V: the fit did not converge"):
        fit._fit(template, synthetic_sweeps(truth), truth.finger_width, truth.l, 1.2, start,
                 "nmos w=0.74u l=0.13u tt 25 C, vmax 1.2 V")


def test_fit_recovers_its_own_current():
    truth = sample()
    template = sample(vth0=0.4, ksat=300.0, klin=900.0, n=1.3)
    start = {name: getattr(template, name) for name in fit.PARAMETERS}
    sweeps = synthetic_sweeps(truth)
    fit._fit(template, sweeps, truth.finger_width, truth.l, 1.2, start, "synthetic")
    report = fit.figures(template, {"grid": sweeps[0]}, 1.2)["grid"]
    assert report["worst"] < fit.WORST_ERROR


# SWEEP FILES
def test_garbled_sweep_line_raises(tmp_path):
    path = tmp_path / "id_vgs.txt"
    path.write_text("0.0 0.0 0.05 -1e-12\n0.01 0.01 0.05 -2e-1x\n")
    with pytest.raises(spice.SpiceError, match="id_vgs.txt cannot be read"):
        spice.load_table(path, tmp_path / "deck.log")


def test_missing_sweep_file_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match="wrote no table id_vds.txt"):
        spice.load_table(tmp_path / "id_vds.txt", tmp_path / "deck.log")


@pytest.mark.parametrize("form, method", [("piecewise", fit.METHOD), (device.FORM, "plain pass")])
def test_stored_fit_of_another_form_or_method_is_not_reused(tmp_path, form, method):
    params = sample(source={"sweeps": {"id_vgs": "a"}, "miss": None, "form": form, "method": method})
    path = tmp_path / "fit.json"
    fit._store(path, params)
    assert fit._cached(path, {"id_vgs": "a"}) is None


# CAPACITANCES OF A CELL'S OWN TRANSISTORS

@pytest.mark.spice
def test_a_single_finger_transistor_keeps_the_fits_capacitances():
    from niscale import kit, netlist
    corner = kit.corner("typ_1p20V_25C")
    cell = netlist.read_cell("sg13g2_inv_1")
    params = fit.cell_params(cell, corner)
    for transistor in cell.devices:
        assert fit.drawn_as_fit(transistor), transistor.name
        fitted = params[netlist.geometry(transistor)]
        assert fit.instance(transistor, fitted) is fitted
        assert not fit.drawn_as_fit(dataclasses.replace(transistor, pd=transistor.pd * 1.001))

        # the decks of the transistor as drawn are the fit's own, so they would give the same values
        fields = fit._fields(transistor.kind, transistor.finger_width, transistor.l, corner.process, corner.temp)
        drawn = dict(fields, ng="1", source_area=fields["ad"], source_perimeter=fields["pd"])
        sign = fit.SIGNS[transistor.kind]
        assert fit._cdrain_deck(drawn, sign, corner.vdd) == fit._cdrain_deck(fields, sign, corner.vdd)
        assert fit._cgate_deck(drawn, sign, corner.vdd) == fit._cgate_deck(fields, sign, corner.vdd)


@pytest.mark.spice
def test_shared_drains_of_inv4_against_its_diffusion_and_its_input_against_ngspice():
    from niscale import calibrate, kit, measure, model, netlist
    corner = kit.corner("typ_1p20V_25C")
    cell = netlist.read_cell("sg13g2_inv_4")
    params = fit.cell_params(cell, corner)
    for transistor in cell.devices:
        fitted = params[netlist.geometry(transistor)]
        ratio = fit.instance(transistor, fitted).cj / fitted.cj

        # the junction per width falls between the drawn drain's area and perimeter over those of single fingers
        single_area = transistor.finger_width * fit.DIFFUSION_EXTENT * transistor.ng
        single_perimeter = 2.0 * (transistor.finger_width + fit.DIFFUSION_EXTENT) * transistor.ng
        bounds = sorted((transistor.ad / single_area, transistor.pd / single_perimeter))
        assert bounds[0] - 0.01 < ratio < bounds[1] + 0.01, (transistor.name, ratio, bounds)

    # the input capacitance of the model against the cell's small-signal input in ngspice (9.13 fF when written)
    inverter = calibrate.inverter(cell, params)
    drive = measure.cell_drive(cell, corner, "kit")
    assert model.input_capacitance(inverter, corner.vdd) == pytest.approx(drive.input, rel=0.03)
