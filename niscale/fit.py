import json
from dataclasses import asdict, replace
from pathlib import Path

import numpy as np

from . import device, kit, netlist, spice

# JUDGED REGION AND BOUND
WORST_ERROR = 0.10        # worst relative current error allowed per sweep in the judged region
JUDGED_FRACTION = 1e-3    # judged where Id is at least this fraction of the on current at that Vds
FIT_FRACTION = 1e-5       # fitted down to this fraction, on log current, for the subthreshold slope
THRESHOLD_CURRENT = 100e-9  # constant-current threshold, A per square (W/L)

# SWEEPS
GATE_STEP = 0.01
DRAIN_STEP = 0.01
GATE_CURVES = 5
RAMP = 1e-9
RAMP_STEPS = 400
# Drain and source extent of the kit's single-finger devices (ad = w x 0.34 um, pd = 2 (w + 0.34 um)).
DIFFUSION_EXTENT = 0.34e-6

MODELS = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}
SIGNS = {"n": 1.0, "p": -1.0}
FIT_DIR = spice.BUILD / "fit"
PARAMETERS = ("i0", "n", "vth0", "eta", "alpha", "ksat", "klin", "lam")


class FitError(Exception):
    params = None         # the fitted parameters when only the bound was missed


def _number(value):
    return f"{value:.6g}"


def _name(kind, finger_width, length, process, temp, vmax):
    return (f"{kind}mos_w{round(finger_width * 1e9)}n_l{round(length * 1e9)}n_{process}_"
            f"{_number(temp).replace('-', 'm')}C_{_number(vmax).replace('.', 'p')}V")


def _check(kind, process, vmax):
    kit.check_kit(kit.KIT)
    if kind not in MODELS:
        raise FitError(f"unknown device kind {kind!r}; the kinds are n and p")
    if process not in kit.SECTIONS:
        raise FitError(f"unknown process {process!r}; the kit has {', '.join(kit.SECTIONS)}")
    if not vmax > 0:
        raise FitError(f"vmax must be positive, got {vmax}")


def _grid(stop, step):
    count = max(2, round(stop / step))
    return stop / count, count + 1


# SWEEP DECKS
def _fields(kind, finger_width, length, process, temp):
    return {
        "model": MODELS[kind],
        "width": _number(finger_width),
        "length": _number(length),
        "ad": _number(finger_width * DIFFUSION_EXTENT),
        "pd": _number(2.0 * (finger_width + DIFFUSION_EXTENT)),
        "temp": _number(temp),
        "models": spice.models(kit.SECTIONS[process]),
    }


def _id_vgs_deck(fields, sign, vmax):
    step, _ = _grid(vmax, GATE_STEP)
    drains = " ".join(_number(sign * value) for value in (0.05, vmax / 2.0, vmax))
    return spice.fill("id_vgs.sp", drains=drains, stop=_number(sign * vmax), step=_number(sign * step), **fields)


def _id_vds_deck(fields, sign, vmax, gates):
    step, _ = _grid(vmax, DRAIN_STEP)
    return spice.fill("id_vds.sp", gates=" ".join(_number(sign * gate) for gate in gates),
                      stop=_number(sign * vmax), step=_number(sign * step), **fields)


def _charge_fields(fields, sign, vmax):
    step, _ = _grid(vmax, GATE_STEP)
    fields = dict({"ng": "1", "source_area": fields["ad"], "source_perimeter": fields["pd"]}, **fields)
    return dict(fields, stop=_number(sign * vmax), dcstep=_number(sign * step), ramp=_number(RAMP),
                tstep=_number(RAMP / RAMP_STEPS), tstop=_number(RAMP * 1.05))


def _cgate_deck(fields, sign, vmax):
    drains = " ".join(_number(sign * value) for value in (0.0, vmax))
    return spice.fill("cgate.sp", drains=drains, **_charge_fields(fields, sign, vmax))


def _cdrain_deck(fields, sign, vmax):
    return spice.fill("cdrain.sp", **_charge_fields(fields, sign, vmax))


# TABLES
def table(result, name, columns, blocks, label):
    """Check one wrdata table and split it into its sweeps (the scale restarts at each)."""
    if name not in result.tables:
        raise FitError(f"{label}: sweep table {name} is missing")
    rows = np.asarray(result.tables[name], dtype=float)
    if rows.ndim != 2 or rows.shape[1] != columns:
        raise FitError(f"{label}: sweep table {name} has shape {rows.shape}, expected {columns} columns")
    if not np.all(np.isfinite(rows)):
        raise FitError(f"{label}: sweep table {name} holds NaN or infinite values")
    scale = np.abs(rows[:, 0])
    starts = np.flatnonzero(np.diff(scale) < 0) + 1
    parts = np.split(rows, starts)
    if len(parts) != blocks or any(len(part) < 3 for part in parts):
        raise FitError(f"{label}: sweep table {name} holds {len(parts)} sweeps of "
                       f"{[len(part) for part in parts]} points, expected {blocks}")
    return parts


def _iv(parts, sign, label, name):
    curves = []
    for part in parts:
        vgs, vds, current = sign * part[:, 1], sign * part[:, 2], -sign * part[:, 3]
        if not (np.ptp(vgs) == 0 or np.ptp(vds) == 0):
            raise FitError(f"{label}: sweep table {name} sweeps both terminals in one sweep")
        curves.append((vgs, vds, current))
    return curves


def _charge(part, sign, dc, column, swept):
    """Charge delivered through one source over a ramp, less the DC current at the same bias."""
    time = part[:, 0]
    bias = sign * dc[:, swept]
    order = np.argsort(bias)
    steady = np.interp(sign * part[:, swept], bias[order], dc[order, column])
    flow = part[:, column] - steady
    return np.concatenate([[0.0], np.cumsum(0.5 * (flow[1:] + flow[:-1]) * np.diff(time))])


def threshold_cc(vgs, current, finger_width, length):
    """Gate voltage where the current crosses THRESHOLD_CURRENT x W/L, interpolated on log current."""
    target = THRESHOLD_CURRENT * finger_width / length
    above = np.flatnonzero(current >= target)
    if len(above) == 0 or above[0] == 0:
        return None
    index = above[0]
    low, high = np.log(max(current[index - 1], 1e-30)), np.log(current[index])
    return float(vgs[index - 1] + (np.log(target) - low) / (high - low) * (vgs[index] - vgs[index - 1]))


# FIT
def _start(gate_curves, drain_curves, finger_width, length, vmax, ut):
    (vgs_low, vds_low, id_low), _, (vgs_high, vds_high, id_high) = gate_curves
    vt_low = threshold_cc(vgs_low, id_low, finger_width, length) or vmax / 3.0
    vt_high = threshold_cc(vgs_high, id_high, finger_width, length) or vt_low
    eta = np.clip((vt_low - vt_high) / (vds_high[0] - vds_low[0]), 0.0, 0.2)
    vth0 = vt_low + eta * vds_low[0]

    below = (vgs_low < vt_low - 0.05) & (id_low > id_low[-1] * 1e-5)
    slope = np.polyfit(vgs_low[below], np.log(id_low[below]), 1)[0] if below.sum() >= 3 else 1.0 / (1.4 * ut)
    n = float(np.clip(1.0 / (slope * ut), 1.0, 3.0))
    i0 = THRESHOLD_CURRENT / length / (1.0 - np.exp(-vds_low[0] / ut))

    alpha = 1.3
    overdrive = max(vmax - (vth0 - eta * vmax), 0.1)
    ksat = id_high[-1] / finger_width / overdrive ** alpha
    vgs_top, vds_top, id_top = drain_curves[-1]
    small = np.flatnonzero(vds_top > 0)[0]
    klin = id_top[small] / finger_width / vds_top[small] / max(vgs_top[0] - vth0, 0.05) ** (alpha / 2.0)
    return dict(i0=i0, n=n, vth0=vth0, eta=eta, alpha=alpha, ksat=ksat, klin=klin, lam=0.1)


# Bounds of the eight parameters; the fit runs on their logarithms.
BOUNDS = {
    "i0": (1e-3, 1e4),        # A/m
    "n": (1.0, 3.0),
    "vth0": (0.01, 1.5),      # V
    "eta": (1e-4, 0.3),
    "alpha": (1.0, 2.0),
    "ksat": (1.0, 1e5),
    "klin": (1.0, 1e5),
    "lam": (1e-4, 2.0),
}
MAX_EVALUATIONS = 4000
TOLERANCE = 1e-6          # relative change of cost and of parameters that ends a pass
MINIMAX_POWER = 4         # second pass: residuals to this power, so the sum of squares leans on the worst
# The on current sets the delay of a fast input into a large load, so its region weighs more: inv_1's NMOS at
# typ_1p00V_m40C was 10.5 to 12.3 % low at Vgs = Vdd from Vds = Vdd down to Vdd / 2 (bench/fit_locate.py).
ON_GATE = 0.8             # Vgs from this share of vmax
ON_DRAIN = 0.5            # Vds from this share of vmax
ON_WEIGHT = 3.0           # on the relative error there
METHOD = (f"log parameters in fixed bounds, plain pass then power {MINIMAX_POWER}, tolerance {TOLERANCE:g}, "
          f"weight {ON_WEIGHT:g} from Vgs {ON_GATE:g} and Vds {ON_DRAIN:g} vmax, drain-side coupling")


def _parameters(start):
    import lmfit

    parameters = lmfit.Parameters()
    for name in PARAMETERS:
        low, high = BOUNDS[name]
        value = float(np.clip(start[name], low * 1.0001, high / 1.0001))
        parameters.add(f"log_{name}", value=np.log(value), min=np.log(low), max=np.log(high))
    return parameters


def _values(parameters):
    values = parameters.valuesdict()
    return {name: float(np.exp(values[f"log_{name}"])) for name in PARAMETERS}


def _points(curves, on_currents):
    """Stack the curves, with each point's on current at its Vds."""
    vgs = np.concatenate([curve[0] for curve in curves])
    vds = np.concatenate([curve[1] for curve in curves])
    current = np.concatenate([curve[2] for curve in curves])
    return vgs, vds, current, on_currents(vds)


def _residual(params, width, vgs, vds, current, below):
    model = device.current(params, width, vgs, vds)
    ratio = np.maximum(model, 1e-30) / current
    return np.where(below, np.log(ratio), ratio - 1.0)


def _fit(template, sweeps, finger_width, length, vmax, start, label):
    """Least squares from the start, then a minimax-leaning pass from there and from the start.

    The pass with the smaller worst error in the judged region is kept. Every pass must converge
    within MAX_EVALUATIONS.
    """
    threshold = THRESHOLD_CURRENT * finger_width / length
    vgs, vds, current, on = (np.concatenate([sweep[index] for sweep in sweeps]) for index in range(4))
    inside = (vds > 0) & (vds <= vmax * (1 + 1e-9))
    keep = inside & (current >= FIT_FRACTION * on)
    judged = inside & (current >= JUDGED_FRACTION * on)
    below = current[keep] < threshold
    weights = np.where((vgs[keep] >= ON_GATE * vmax) & (vds[keep] >= ON_DRAIN * vmax) & ~below, ON_WEIGHT, 1.0)

    def apply(values):
        for name, value in values.items():
            setattr(template, name, value)

    def objective(parameters, power):
        apply(_values(parameters))
        residual = weights * _residual(template, finger_width, vgs[keep], vds[keep], current[keep], below)
        return np.sign(residual) * np.abs(residual) ** power

    # lmfit is imported here because its import takes about two seconds that a stored fit never needs.
    import lmfit

    def run(first, power):
        result = lmfit.minimize(objective, _parameters(first), method="least_squares", args=(power,),
                                max_nfev=MAX_EVALUATIONS, x_scale="jac",
                                ftol=TOLERANCE, xtol=TOLERANCE)
        if result.nfev >= MAX_EVALUATIONS or not result.success:
            raise FitError(f"{label}: the fit did not converge within {MAX_EVALUATIONS} evaluations "
                           f"({result.message})")
        values = _values(result.params)
        apply(values)
        model = device.current(template, finger_width, vgs[judged], vds[judged])
        return float(np.max(np.abs(model / current[judged] - 1.0))), values, result

    _, plain, _ = run(start, 1)
    _, values, result = min((run(plain, MINIMAX_POWER), run(start, MINIMAX_POWER)), key=lambda item: item[0])
    apply(values)
    return result


def device_label(params):
    return f"{params.kind}mos w={params.finger_width * 1e6:.3g}u l={params.l * 1e6:.3g}u {params.process} {params.temp:g} C"


# JUDGING
def figures(params, sweeps, vmax):
    """Median and worst relative current error per sweep in the judged region."""
    report = {}
    for name, (vgs, vds, current, on) in sweeps.items():
        judged = (vds > 0) & (vds <= vmax * (1 + 1e-9)) & (current >= JUDGED_FRACTION * on)
        if not judged.any():
            raise FitError(f"{device_label(params)}: sweep {name} has no point in the judged region")
        model = device.current(params, params.finger_width, vgs[judged], vds[judged])
        error = np.abs(model / current[judged] - 1.0)
        worst = int(np.argmax(error))
        report[name] = {
            "median": float(np.median(error)),
            "worst": float(error[worst]),
            "worst_at": [float(vgs[judged][worst]), float(vds[judged][worst])],
            "judged": int(judged.sum()),
            "excluded": int((~judged).sum()),
        }
    return report


def judge(label, report, bound=None):
    bound = WORST_ERROR if bound is None else bound
    misses = [f"{name} worst {item['worst'] * 100:.2f} % at Vgs {item['worst_at'][0]:.3f} V, "
              f"Vds {item['worst_at'][1]:.3f} V" for name, item in report.items() if not item["worst"] <= bound]
    if misses:
        raise FitError(f"{label}: fit misses the {bound * 100:g} % current bound in the judged region "
                       f"({'; '.join(misses)})")


# CAPACITANCES
def _capacitances(params, gate_result, drain_result, sign, vmax):
    label = device_label(params)
    width = params.finger_width
    gate_tran = table(gate_result, "cgate_tran.txt", 5, 2, label)
    gate_dc = table(gate_result, "cgate_dc.txt", 5, 2, label)
    drain_tran = table(drain_result, "cdrain_tran.txt", 5, 1, label)[0]
    drain_dc = table(drain_result, "cdrain_dc.txt", 5, 1, label)[0]

    # gate ramp, drain at 0 and at vmax
    gate_charge = [-sign * _charge(part, sign, dc, 3, 1)[-1] for part, dc in zip(gate_tran, gate_dc)]
    for part in gate_tran:
        if abs(sign * part[-1, 1] - vmax) > 1e-3 * vmax:
            raise FitError(f"{label}: gate ramp ends at {sign * part[-1, 1]:.4g} V, not at {vmax:.4g} V")
    coupling = sign * _charge(gate_tran[0], sign, gate_dc[0], 4, 1)
    gate_voltage = sign * gate_tran[0][:, 1]

    # split of the coupling charge at the threshold, as equation (11) weighs it
    split = params.vth0
    if split < vmax - 0.02:
        charge_split = float(np.interp(split, gate_voltage, coupling))
        cm_off = charge_split / split / width
        cm_lin = (coupling[-1] - charge_split) / (vmax - split) / width
    else:
        cm_off = cm_lin = coupling[-1] / vmax / width

    # drain ramp, gate off
    drain_charge = -sign * _charge(drain_tran, sign, drain_dc, 4, 2)[-1]
    gate_coupling = sign * _charge(drain_tran, sign, drain_dc, 3, 2)[-1]
    cj = (drain_charge - gate_coupling) / vmax / width

    values = {
        "cg": 0.5 * (gate_charge[0] + gate_charge[1]) / vmax / width,
        "cm_off": cm_off,
        "cm_lin": cm_lin,
        "cj": cj,
        "cm_drain": gate_coupling / vmax / width,
    }
    for name, value in values.items():
        if not (np.isfinite(value) and value > 0):
            raise FitError(f"{label}: capacitance {name} came out {value:.4g} F/m")
    extra = {
        "cg_drain_low": gate_charge[0] / vmax / width,
        "cg_drain_high": gate_charge[1] / vmax / width,
    }
    return values, extra


# CAPACITANCES OF ONE TRANSISTOR OF A CELL

def drawn_as_fit(transistor):
    """Whether the transistor is one finger with the diffusions of the fit's own decks."""
    width = transistor.finger_width
    area, perimeter = width * DIFFUSION_EXTENT, 2.0 * (width + DIFFUSION_EXTENT)
    return transistor.ng == 1 and all(np.isclose(value, target, rtol=1e-9, atol=0.0) for value, target in (
        (transistor.ad, area), (transistor.as_, area), (transistor.pd, perimeter), (transistor.ps, perimeter)))


def instance(transistor, params):
    """The fitted parameters of a cell's transistor with its capacitances simulated on the transistor as the
    cell's netlist draws it (total width, fingers, drain and source area and perimeter), per metre of width.

    The fit's capacitances are per width of one finger with its own diffusions, but fingers share their
    drains and gate edges: sg13g2_inv_4 read as four single fingers had 1.8 times the drain junction and
    1.2 times the input capacitance that ngspice gives it. A transistor drawn as the fit's finger gets
    the fit's own decks, and so the fit's values.
    """
    if drawn_as_fit(transistor):
        return params
    vmax = params.source.get("vmax")
    if vmax is None:
        raise FitError(f"{transistor.name}: its fitted parameters carry no supply to simulate its capacitances at")
    _check(transistor.kind, params.process, vmax)
    sign = SIGNS[transistor.kind]
    fields = dict(_fields(transistor.kind, transistor.w, transistor.l, params.process, params.temp),
                  ng=str(transistor.ng), ad=_number(transistor.ad), pd=_number(transistor.pd),
                  source_area=_number(transistor.as_), source_perimeter=_number(transistor.ps))
    gate = spice.run(_cgate_deck(fields, sign, vmax), expect=["sweeps_done"], tables=TABLES["cgate"])
    drain = spice.run(_cdrain_deck(fields, sign, vmax), expect=["sweeps_done"], tables=TABLES["cdrain"])
    whole = replace(params, finger_width=transistor.w)
    values, _ = _capacitances(whole, gate, drain, sign, vmax)
    return replace(params, **{name: float(value) for name, value in values.items()})


# ENTRY POINTS
def _store(path, params):
    spice.write_text(path, params.to_json())


def _cached(path, keys):
    if not path.is_file():
        return None
    try:
        params = device.DeviceParams.from_json(path.read_text())
    except (ValueError, TypeError):
        return None
    source = params.source
    if source.get("sweeps") != keys or source.get("form") != device.FORM or source.get("method") != METHOD:
        return None
    if "miss" not in source:
        return None
    return params


def _sweeps(kind, finger_width, length, process, temp, vmax, label):
    """Run the four sweeps; the Id(Vds) gate voltages follow the threshold of the Id(Vgs) sweep."""
    sign = SIGNS[kind]
    fields = _fields(kind, finger_width, length, process, temp)
    decks = {"id_vgs": _id_vgs_deck(fields, sign, vmax)}
    results = {"id_vgs": spice.run(decks["id_vgs"], expect=["sweeps_done"], tables=["id_vgs.txt"])}
    gate_curves = _iv(table(results["id_vgs"], "id_vgs.txt", 4, 3, label), sign, label, "id_vgs.txt")
    vt_high = threshold_cc(gate_curves[-1][0], gate_curves[-1][2], finger_width, length)
    low = vt_high if vt_high is not None and vt_high < vmax - 0.05 else 0.0
    gates = [round(low + (vmax - low) * (index + 1) / GATE_CURVES, 3) for index in range(GATE_CURVES)]
    decks["id_vds"] = _id_vds_deck(fields, sign, vmax, gates)
    decks["cgate"] = _cgate_deck(fields, sign, vmax)
    decks["cdrain"] = _cdrain_deck(fields, sign, vmax)
    keys = {name: spice.cache_key(deck) for name, deck in decks.items()}
    return decks, keys, results, gate_curves, gates


TABLES = {"id_vds": ["id_vds.txt"], "cgate": ["cgate_tran.txt", "cgate_dc.txt"],
          "cdrain": ["cdrain_tran.txt", "cdrain_dc.txt"]}


def fitted(kind, finger_width, length, process, temp, vmax):
    """Fit one device and attach its residual figures, without judging them or storing the result."""
    _check(kind, process, vmax)
    sign = SIGNS[kind]
    params = device.DeviceParams(kind=kind, process=process, temp=float(temp), l=float(length),
                                 finger_width=float(finger_width), i0=0.0, n=1.0, vth0=0.0, eta=0.0,
                                 alpha=1.0, ksat=0.0, klin=0.0, lam=0.0)
    label = device_label(params)
    decks, keys, results, gate_curves, gates = _sweeps(kind, finger_width, length, process, temp, vmax, label)

    results.update(_run_after(decks))
    drain_curves = _iv(table(results["id_vds"], "id_vds.txt", 4, GATE_CURVES, label), sign, label, "id_vds.txt")
    return _fit_curves(params, keys, gate_curves, drain_curves, gates, results, vmax)


def _fit_curves(params, keys, gate_curves, drain_curves, gates, results, vmax):
    finger_width, length, sign = params.finger_width, params.l, SIGNS[params.kind]

    # on current at each Vds, from the top curve of each sweep
    gate_on = {float(round(curve[1][0], 6)): curve[2][-1] for curve in gate_curves}
    top_vds, top_current = drain_curves[-1][1], drain_curves[-1][2]

    def on_gate(vds):
        return np.array([gate_on[float(round(value, 6))] for value in vds])

    def on_drain(vds):
        return np.interp(vds, top_vds, top_current)

    sweeps = {"id_vgs": _points(gate_curves, on_gate), "id_vds": _points(drain_curves, on_drain)}
    start = _start(gate_curves, drain_curves, finger_width, length, vmax, params.ut)
    result = _fit(params, list(sweeps.values()), finger_width, length, vmax, start,
                  f"{device_label(params)}, vmax {vmax:g} V")
    report = figures(params, sweeps, vmax)

    capacitances, extra = _capacitances(params, results["cgate"], results["cdrain"], sign, vmax)
    for name, value in capacitances.items():
        setattr(params, name, float(value))
    params.source = {
        "sweeps": keys,
        "form": device.FORM,
        "method": METHOD,
        "vmax": float(vmax),
        "gates": gates,
        "drains": [float(curve[1][0]) for curve in gate_curves],
        "threshold_cc": [threshold_cc(curve[0], curve[2], finger_width, length) for curve in gate_curves],
        "junction": {"ad": finger_width * DIFFUSION_EXTENT, "pd": 2.0 * (finger_width + DIFFUSION_EXTENT)},
        "residuals": report,
        "bound": WORST_ERROR,
        "excluded": (f"Vds = 0, Vds above {vmax:g} V, and Id below {JUDGED_FRACTION:g} of the on current "
                     f"(Vgs = {vmax:g} V) at the same Vds"),
        "fit_points": int(len(result.residual)),
        "capacitance_checks": extra,
    }
    return params


def stored(kind, finger_width, length, process, temp, vmax):
    """Whether the fit store holds this device; device_params still checks that it is current."""
    return (FIT_DIR / f"{_name(kind, finger_width, length, process, temp, vmax)}.json").is_file()


def sweeps(kind, finger_width, length, process, temp, vmax):
    """Run the four sweeps of one device into the deck cache, where device_params finds them."""
    _check(kind, process, vmax)
    label = f"{kind}mos w={finger_width * 1e6:.3g}u l={length * 1e6:.3g}u {process} {temp:g} C"
    decks, _, _, _, _ = _sweeps(kind, finger_width, length, process, temp, vmax, label)
    _run_after(decks)


def _run_after(decks):
    """The sweeps that follow Id(Vgs), by name."""
    return {name: spice.run(decks[name], expect=["sweeps_done"], tables=tables) for name, tables in TABLES.items()}


def device_params(kind, finger_width, length, process, temp, vmax):
    _check(kind, process, vmax)
    path = FIT_DIR / f"{_name(kind, finger_width, length, process, temp, vmax)}.json"
    if path.is_file():
        label = f"{kind}mos w={finger_width * 1e6:.3g}u l={length * 1e6:.3g}u {process} {temp:g} C"
        _, keys, _, _, _ = _sweeps(kind, finger_width, length, process, temp, vmax, label)
        stored = _cached(path, keys)
        if stored is not None:
            return stored

    params = fitted(kind, finger_width, length, process, temp, vmax)

    # A miss of the current bound is recorded and listed, not raised: equations (2) to (4) cannot follow
    # moderate inversion at small Vds, and the raw Tout50 bound of the calibration decides whether the
    # model describes the cell.
    try:
        judge(device_label(params), params.source["residuals"])
        params.source["miss"] = None
    except FitError as error:
        params.source["miss"] = str(error)
    _store(path, params)
    return params


def cell_params(cell, corner):
    if isinstance(cell, str):
        cell = netlist.read_cell(cell)
    found = {}
    for kind, finger_width, length in netlist.geometries([cell]):
        found[(kind, finger_width, length)] = device_params(kind, finger_width, length, corner.process,
                                                            corner.temp, corner.vdd)
    return found


def report(params):
    if isinstance(params, device.DeviceParams):
        params = {(params.kind, params.finger_width, params.l): params}
    lines = []
    for item in params.values():
        lines.append(f"{device_label(item)}, vmax {item.source.get('vmax', float('nan')):g} V")
        lines.append(f"  i0 {item.i0:.4g} A/m  n {item.n:.4g}  vth0 {item.vth0:.4g} V  eta {item.eta:.4g}  "
                     f"alpha {item.alpha:.4g}")
        lines.append(f"  ksat {item.ksat:.4g} A/m/V^alpha  klin {item.klin:.4g} A/m/V^(1+alpha/2)  lam {item.lam:.4g} 1/V")
        lines.append(f"  cg {item.cg * 1e9:.4g} fF/um  cm_off {item.cm_off * 1e9:.4g} fF/um  "
                     f"cm_lin {item.cm_lin * 1e9:.4g} fF/um  cj {item.cj * 1e9:.4g} fF/um")
        for name, figure in item.source.get("residuals", {}).items():
            lines.append(f"  {name}: median {figure['median'] * 100:.2f} %, worst {figure['worst'] * 100:.2f} % "
                         f"at Vgs {figure['worst_at'][0]:.3f} V, Vds {figure['worst_at'][1]:.3f} V "
                         f"({figure['judged']} judged, {figure['excluded']} excluded)")
        if "excluded" in item.source:
            lines.append(f"  excluded: {item.source['excluded']}")
    return "\n".join(lines)
