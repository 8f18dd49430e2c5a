import pytest

from conftest import load_bench

reports = load_bench("corner_reports")


def grid_row(table, errors):
    items = [{"slew_s": 1e-10 * (number + 1), "load_f": 1e-15, "ngspice_s": 1e-10, "table_s": 1e-10 * (1 + error),
              "error": error} for number, error in enumerate(errors)]
    worst = max(items, key=lambda item: abs(item["error"]))
    return {"cell": "sg13g2_inv_1", "table": table, "entries": len(items),
            "misses": [item for item in items if abs(item["error"]) > 0.05], "worst": worst,
            "histogram": [["< -10 %", 0], ["-10 to -5 %", 1], [">= 10 %", 0]]}


def test_missing_output_stops_the_report(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(reports, "CHECKS", tmp_path)
    assert reports.main(["--run", "test", "--corner", "typ_1p20V_25C", "--out", str(tmp_path / "out.rst")]) == 2
    assert "cannot read" in capsys.readouterr().err
    assert not (tmp_path / "out.rst").exists()


def test_garbled_output_stops_the_report(tmp_path):
    path = tmp_path / "fullgrid_x.json"
    path.write_text("{")
    with pytest.raises(reports.ReportError, match="cannot read"):
        reports.load(path)


@pytest.mark.parametrize("errors", [[0.02, -0.07], [-0.07, 0.02]])
def test_summary_takes_the_worst_of_either_order_and_counts_misses(errors):
    class Corner:
        name, vdd, temp = "typ_1p20V_25C", 1.2, 25.0
    unseen = [{"error": 0.01, "passed": True, "table": "cell_rise"}, {"error": -0.03, "passed": True, "table": "cell_fall"}]
    found = {"corner": Corner(), "listed": "", "fullgrid": {"tables": [grid_row(table, errors) for table in reports.TABLES]},
             "unseen": {"items": unseen},
             "paths": {"corner": "typ_1p20V_25C", "paths": [{"edges": [{"error": 0.004}, {"error": -0.012}]}]}}
    (row,) = reports.summary_rows({"typ_1p20V_25C": found})
    assert row[2:6] == ["1, -7.00%"] * 4
    assert row[6] == "0, -3.00%" and row[7] == "+0.4%, -1.2%"


def test_time_text_picks_its_unit():
    assert reports.ps(12.5e-12) == "12.5 ps" and reports.ps(3.2e-9) == "3.2 ns" and reports.ps(0.2e-3) == "200 us"
