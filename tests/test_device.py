import numpy as np
import pytest

from niscale import device

STEP = 1e-6


def sample(kind, **changes):
    values = dict(kind=kind, process="tt", temp=25.0, l=0.13e-6, finger_width=0.74e-6, i0=1.5, n=1.5,
                  vth0=0.45, eta=0.05, alpha=1.5, ksat=500.0, klin=1200.0, lam=0.1)
    if kind == "p":
        values.update(finger_width=1.12e-6, i0=0.8, n=1.55, vth0=0.42, eta=0.04, alpha=1.9, ksat=230.0,
                      klin=550.0, lam=0.35)
    values.update(changes)
    return device.DeviceParams(**values)


def piecewise(params, width, vgs, vds):
    """Equation (2) as the paper writes it, with Vdsat where (2b) meets (2c)."""
    vov = vgs - (params.vth0 - params.eta * vds)
    sub = params.i0 * width * (1 - np.exp(-vds / params.ut))
    if vov < 0:
        return sub * np.exp(vov / (params.n * params.ut))
    linear = params.klin * width * vov ** (params.alpha / 2) * vds
    saturated = params.ksat * width * vov ** params.alpha * (1 + params.lam * vds)
    return min(linear, saturated) + sub


# JOIN AT THRESHOLD
@pytest.mark.parametrize("kind", ["n", "p"])
@pytest.mark.parametrize("vds", [0.02, 0.6, 1.2])
def test_current_and_slope_continuous_at_threshold(kind, vds):
    params = sample(kind)
    width = params.finger_width
    vth = float(device.threshold(params, vds))
    left, middle, right = (float(device.current(params, width, vth + offset, vds)) for offset in (-STEP, 0.0, STEP))
    assert left < middle < right
    assert right - left == pytest.approx(2 * (middle - left), rel=1e-3)
    below = (middle - float(device.current(params, width, vth - 2 * STEP, vds))) / STEP
    above = (float(device.current(params, width, vth + 2 * STEP, vds)) - middle) / STEP
    assert above == pytest.approx(below, rel=1e-3)


@pytest.mark.parametrize("kind", ["n", "p"])
def test_piecewise_form_has_a_slope_step_at_threshold(kind):
    params = sample(kind)
    width, vds = params.finger_width, 0.6
    vth = float(device.threshold(params, vds))
    below = (piecewise(params, width, vth, vds) - piecewise(params, width, vth - 1e-4, vds)) / 1e-4
    above = (piecewise(params, width, vth + 1e-4, vds) - piecewise(params, width, vth, vds)) / 1e-4
    assert above < 0.5 * below


# FAR FROM THRESHOLD
@pytest.mark.parametrize("kind", ["n", "p"])
def test_well_below_threshold_is_equation_2a(kind):
    params = sample(kind)
    width, vds = params.finger_width, 0.3
    vgs = float(device.threshold(params, vds)) - 12 * params.n * params.ut
    assert float(device.current(params, width, vgs, vds)) == pytest.approx(piecewise(params, width, vgs, vds), rel=1e-3)


@pytest.mark.parametrize("kind", ["n", "p"])
@pytest.mark.parametrize("vds, klin", [(0.01, 1200.0), (1.2, 5000.0)])
def test_well_above_threshold_is_equation_2b_or_2c(kind, vds, klin):
    # at 1.2 V klin is raised so that Vdsat sits far below the drain, where the smooth knee has let go of (2b)
    params = sample(kind, klin=klin)
    width = params.finger_width
    vgs = 1.2
    joined = float(device.current(params, width, vgs, vds))
    assert joined == pytest.approx(piecewise(params, width, vgs, vds), rel=0.02)


def test_current_grows_with_gate_and_drain():
    params = sample("n")
    gates = np.linspace(0.0, 1.2, 121)
    drains = np.linspace(0.0, 1.2, 121)
    assert np.all(np.diff(device.current(params, params.finger_width, gates, 0.6)) > 0)
    assert np.all(np.diff(device.current(params, params.finger_width, 1.0, drains)) > 0)
    assert float(device.current(params, params.finger_width, 1.0, 0.0)) == 0.0


# DEVICES TOGETHER

def test_a_bank_gives_each_device_the_numbers_of_current_slope_to_the_last_bit():
    nmos, pmos = sample("n"), sample("p")
    gates = np.linspace(-0.3, 1.5, 37)
    drains = np.linspace(1.5, -0.3, 37)
    devices = [(nmos, nmos.finger_width), (pmos, 2 * pmos.finger_width), (nmos, 3 * nmos.finger_width)]
    biases = [(gates, drains), (1.2 - gates, 1.2 - drains), (gates + 0.01, drains)]
    bank = device.Bank(devices)
    currents, slopes = bank.current_slope(np.array([vgs for vgs, _ in biases]), np.array([vds for _, vds in biases]), 2)
    assert currents.shape == (3, 37) and slopes.shape == (2, 37)
    for row, ((params, width), (vgs, vds)) in enumerate(zip(devices, biases)):
        current, slope = device.current_slope(params, width, vgs, vds)
        np.testing.assert_array_equal(currents[row], current)
        if row < 2:
            np.testing.assert_array_equal(slopes[row], slope)
    every, _ = bank.current_slope(np.array([vgs for vgs, _ in biases]), np.array([vds for _, vds in biases]), 0)
    np.testing.assert_array_equal(every, currents)
