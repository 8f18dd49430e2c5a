import pytest

from niscale import device, fit, fits, runner
from niscale.checks import pending


def params(worsts, kind="n", temp=25.0):
    residuals = {name: {"median": value / 2, "worst": value, "worst_at": [0.5 + index / 10, 0.05],
                        "judged": 10, "excluded": 0}
                 for index, (name, value) in enumerate(worsts.items())}
    return device.DeviceParams(kind=kind, process="tt", temp=temp, l=0.13e-6, finger_width=0.74e-6, i0=1.0, n=1.5,
                               vth0=0.45, eta=0.05, alpha=1.5, ksat=500.0, klin=1200.0, lam=0.1,
                               source={"residuals": residuals, "vmax": 1.2})


def job(corner):
    return (corner, "n", 0.74e-6, 0.13e-6, "tt", 25.0, 1.2)


# WORST FIGURE
@pytest.mark.parametrize("first, second", [(0.12, 0.08), (0.08, 0.12)])
def test_worst_sweep_in_either_order(first, second):
    error, sweep, vgs, _ = fits.worst(params({"id_vgs": first, "id_vds": second}))
    assert error == 0.12
    assert sweep == ("id_vgs" if first > second else "id_vds")
    assert vgs == (0.5 if first > second else 0.6)


def test_summary_counts_a_miss_just_past_the_bound():
    results = [(job("typ_a"), params({"id_vgs": fit.WORST_ERROR * 1.001})),
               (job("typ_b"), params({"id_vgs": fit.WORST_ERROR * 0.999})),
               (job(None), params({"id_vgs": 0.5}))]
    table = fits.summary(results)
    assert sorted(table) == ["typ_a", "typ_b"]
    assert len(table["typ_a"]["misses"]) == 1 and table["typ_b"]["misses"] == []


# LIST
def write_list(tmp_path, *rows):
    path = tmp_path / "pending"
    path.write_text("".join(f"{row}\n" for row in rows))
    return path


def test_list_must_name_every_corner_that_misses(tmp_path):
    table = fits.summary([(job("typ_a"), params({"id_vgs": 0.2})), (job("typ_b"), params({"id_vgs": 0.05}))])
    assert fits.list_problems(table, write_list(tmp_path, "niscale:fit:typ_a  nmos 20 %")) == []
    problems = fits.list_problems(table, write_list(tmp_path, "niscale:solver  not built"))
    assert len(problems) == 1 and "typ_a misses" in problems[0]


def test_list_must_not_name_a_corner_that_meets_the_bound(tmp_path):
    table = fits.summary([(job("typ_b"), params({"id_vgs": 0.05}))])
    problems = fits.list_problems(table, write_list(tmp_path, "niscale:fit:typ_b  stale"))
    assert len(problems) == 1 and "every fit at typ_b meets the bound" in problems[0]


def test_missing_list_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="no pending list"):
        fits.list_problems({}, tmp_path / "pending")


# POOL
def square_or_fail(value):
    if value == 3:
        raise ValueError("three")
    return value * value


def test_pool_keeps_order_and_every_failure():
    outcomes = runner.run_all(square_or_fail, [1, 2, 3, 4], max_workers=2)
    assert [result for result, _ in outcomes] == [1, 4, None, 16]
    assert [str(error) for _, error in outcomes if error] == ["three"]


def test_failed_fit_fails_the_run(monkeypatch):
    def failing(function, work, max_workers=None):
        return [(None, fit.FitError("nmos did not converge"))] + [(params({"id_vgs": 0.05}), None)] * (len(work) - 1)
    monkeypatch.setattr(runner, "run_all", failing)
    from niscale import kit
    with pytest.raises(fits.FitsError, match=r"1 of \d+ fits failed:\ntyp_1p20V_25C: nmos did not converge"):
        fits.run([kit.corner("typ_1p20V_25C")], ["sg13g2_inv_1"])
