import numpy as np
import pytest

from niscale import flow, kit, liberty, tables

NS = 1e-9
PF = 1e-12
KIT_SLEWS = np.array([0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]) * NS
KIT_LOADS = np.array([0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]) * PF
SUPPLIES = ("typ_1p20V_25C", "typ_0p60V_25C", "typ_0p40V_25C", "typ_0p20V_25C")


# SHIPPED CORNERS

@pytest.mark.parametrize("name", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_shipped_corner_keeps_the_kit_index(name, monkeypatch):
    def no_model(corner):
        raise AssertionError("a shipped corner needs no FO4 delay")
    monkeypatch.setattr(flow, "fo4_delay", no_model)
    index = flow.corner_index(name)
    slews, loads = liberty.kit_index(kit.kit_liberty(name), flow.DELAY_TEMPLATE)
    assert index.scale == 1.0 and index.header == name and index.fo4 == {}
    assert np.array_equal(index.slews, slews) and np.array_equal(index.loads, loads)
    assert index.slews == pytest.approx(KIT_SLEWS, rel=1e-12)


# EACH CELL'S OWN KIT INDEX

@pytest.mark.parametrize("cell, last_load", [("sg13g2_inv_2", 0.6), ("sg13g2_inv_4", 1.2), ("sg13g2_inv_8", 2.4)])
def test_each_cell_takes_its_own_kit_loads_and_the_shared_slews(cell, last_load):
    index = flow.corner_index("typ_1p20V_25C", cell_name=cell)
    assert index.slews == pytest.approx(KIT_SLEWS, rel=1e-12)
    assert index.loads[0] == pytest.approx(0.001 * PF) and index.loads[-1] == pytest.approx(last_load * PF)
    assert len(index.loads) == 7


def test_scaled_cell_index_scales_only_its_slews(monkeypatch):
    monkeypatch.setattr(flow, "fo4_delay", lambda corner: {"typ_0p60V_25C": 3.0, "typ_1p20V_25C": 1.0}[corner.name])
    index = flow.scaled_index("typ_0p60V_25C", "sg13g2_inv_8")
    assert index.scale == 3.0 and index.header == "typ_1p20V_25C"
    assert index.slews == pytest.approx(3.0 * KIT_SLEWS, rel=1e-12)
    assert index.loads[-1] == pytest.approx(2.4 * PF)


KIT_HEADER = """library (nokit_stdcell) {
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (TIMING_DELAY_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.01");
  }
"""
KIT_CELL = """  cell (sg13g2_inv_2) {
    area : 5.4432;
    pin (A) { direction : input; capacitance : 0.006; max_transition : 2.5; }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (TIMING_DELAY_2x2) { index_2 ("0.001, 0.6"); values ("1, 2", "3, 4"); }
        cell_fall (TIMING_DELAY_2x2) { index_2 ("0.001, 0.6"); values ("1, 2", "3, 4"); }
        rise_transition (TIMING_DELAY_2x2) { index_2 ("0.001, LAST"); values ("1, 2", "3, 4"); }
        fall_transition (TIMING_DELAY_2x2) { index_2 ("0.001, 0.6"); values ("1, 2", "3, 4"); }
      }
    }
  }
"""


def kit_file(tmp_path, monkeypatch, cells):
    path = tmp_path / "nokit.lib"
    path.write_text(KIT_HEADER + cells + "}\n")
    monkeypatch.setattr(kit, "kit_liberty", lambda name: path)
    return path


def test_cell_index_reads_the_cell_alone(tmp_path, monkeypatch):
    kit_file(tmp_path, monkeypatch, KIT_CELL.replace("LAST", "0.6"))
    index = flow.scaled_index("typ_1p20V_25C", "sg13g2_inv_2")
    assert index.slews == pytest.approx([0.01 * NS, 0.1 * NS]) and index.loads == pytest.approx([0.001 * PF, 0.6 * PF])


def test_cell_missing_from_the_header_corner_fails(tmp_path, monkeypatch):
    path = kit_file(tmp_path, monkeypatch, KIT_CELL.replace("LAST", "0.6"))
    with pytest.raises(flow.CornerError, match=f"no kit index for sg13g2_inv_8 at the header corner typ_1p20V_25C: "
                                               f"{path} has no cell sg13g2_inv_8"):
        flow.scaled_index("typ_1p20V_25C", "sg13g2_inv_8")


def test_cell_without_an_arc_at_the_header_corner_fails(tmp_path, monkeypatch):
    cell = KIT_CELL[:KIT_CELL.index("      timing ()")] + "    }\n  }\n"
    kit_file(tmp_path, monkeypatch, cell)
    with pytest.raises(flow.CornerError, match="sg13g2_inv_2 has no timing arc"):
        flow.scaled_index("typ_1p20V_25C", "sg13g2_inv_2")


def test_cell_whose_tables_differ_in_index_fails(tmp_path, monkeypatch):
    kit_file(tmp_path, monkeypatch, KIT_CELL.replace("LAST", "0.5"))
    with pytest.raises(flow.CornerError, match="rise_transition from A has another index"):
        flow.scaled_index("typ_1p20V_25C", "sg13g2_inv_2")


def test_header_corner_of_a_typical_corner_off_the_kit():
    assert flow.header_name(kit.corner("typ_0p40V_m40C")) == "typ_1p20V_25C"
    assert flow.header_name(kit.corner("fast_1p32V_m40C")) == "fast_1p32V_m40C"


# SCALED CORNERS

@pytest.mark.spice
def test_scale_grows_as_the_supply_falls():
    indexes = [flow.corner_index(name) for name in SUPPLIES]
    scales = [index.scale for index in indexes]
    assert scales[0] == 1.0
    assert scales[1] > 1.0
    assert all(lower < higher for lower, higher in zip(scales, scales[1:])), scales
    for index in indexes[1:]:
        assert index.header == "typ_1p20V_25C"
        assert index.scale == pytest.approx(index.fo4[index.scale_corner] / index.fo4[index.header], rel=1e-12)
        kept = len(index.slews) - 1 if index.end else len(index.slews)
        assert index.slews[:kept] == pytest.approx(KIT_SLEWS[:kept] * index.scale, rel=1e-12)
        assert np.array_equal(index.loads, indexes[0].loads)
    assert indexes[0].loads == pytest.approx(KIT_LOADS, rel=1e-12)


# LOW-SUPPLY END OF THE SLEW AXIS (case C1)

def linear_ratio(at_end):
    """A delay ratio falling linearly in log slew from 0.5 at 1 ns to `at_end` at 100 ns."""
    return lambda slews: 0.5 + (at_end - 0.5) * np.log(np.asarray(slews) / 1e-9) / np.log(100.0)


def test_axis_end_where_the_ratio_falls_to_its_limit():
    # 0.5 at 1 ns, -0.3 at 100 ns: the ratio reaches 0.1 half way in log, at 10 ns
    end = flow.axis_end([1e-9, 1e-8, 1e-7], linear_ratio(-0.3))
    assert end == pytest.approx(1e-8, rel=1e-9)


def test_axis_end_just_past_and_just_short_of_the_limit():
    assert flow.axis_end([1e-9, 1e-7], linear_ratio(flow.END_RATIO * 1.001)) is None
    end = flow.axis_end([1e-9, 1e-7], linear_ratio(flow.END_RATIO * 0.999))
    assert end is not None and 0.99e-7 < end < 1e-7


def test_axis_end_refuses_a_ratio_below_the_limit_at_the_first_slew_and_one_not_finite():
    with pytest.raises(flow.CornerError, match="already at the fastest slew"):
        flow.axis_end([1e-9, 1e-7], lambda slews: np.full(np.shape(slews), 0.05))
    with pytest.raises(flow.CornerError, match="finite"):
        flow.axis_end([1e-9, 1e-7], lambda slews: np.full(np.shape(slews), np.nan))


def test_axis_end_cuts_only_at_low_supply(monkeypatch):
    monkeypatch.setattr(flow, "fo4_delay", lambda corner: {"typ_1p20V_25C": 1e-11}.get(corner.name, 1e-9))
    monkeypatch.setattr(flow, "delay_ratio", lambda corner, load, waveform, inverter: linear_ratio(-0.3))
    # the scaled kit slews run from 1.86 ns to 251 ns, so the end is at 10 ns
    low = flow.with_end(flow.scaled_index("typ_0p40V_25C"), "sg13g2_inv_1", None)
    assert low.slews[-1] == pytest.approx(1e-8, rel=1e-9)
    assert low.slews[:-1] == pytest.approx(KIT_SLEWS[KIT_SLEWS * 100 < 1e-8] * 100, rel=1e-12)
    assert low.end["slew_s"] == low.slews[-1] and low.end["ratio"] == flow.END_RATIO
    assert low.end["scaled_kit_end_s"] == pytest.approx(KIT_SLEWS[-1] * 100, rel=1e-12)
    assert low.end["cell"] == "sg13g2_inv_1"
    # at 0.6 V the scaled slews end at 251 ns, where this ratio is -0.46: the delay has changed sign
    middle = flow.with_end(flow.scaled_index("typ_0p60V_25C"), "sg13g2_inv_1", None)
    assert middle.slews[-1] == pytest.approx(1e-8, rel=1e-9) and middle.end["ratio"] == flow.END_RATIO


def ratio_at_last_slew(value):
    """A linear_ratio that reaches `value` at the last scaled slew of 0.6 V, 251 ns."""
    return linear_ratio(0.5 + (value - 0.5) * np.log(100.0) / np.log(KIT_SLEWS[-1] * 100 / 1e-9))


@pytest.mark.parametrize("name, at_last, ends", [
    ("typ_0p60V_25C", 1e-6, False),     # below END_RATIO by the last slew but no sign change: the axis stays
    ("typ_0p60V_25C", -1e-6, True),     # just past the sign change
    ("typ_0p60V_25C", 0.05, False),
    ("typ_0p45V_125C", 0.05, True),     # below 0.6 V the end is always searched
    ("typ_0p45V_125C", 0.2, False),     # searched, but the ratio never falls to END_RATIO
])
def test_axis_end_below_0p6V_and_wherever_the_delay_changes_sign(monkeypatch, name, at_last, ends):
    monkeypatch.setattr(flow, "fo4_delay", lambda corner: {"typ_1p20V_25C": 1e-11}.get(corner.name, 1e-9))
    monkeypatch.setattr(flow, "delay_ratio", lambda corner, load, waveform, inverter: ratio_at_last_slew(at_last))
    index = flow.with_end(flow.scaled_index(name), "sg13g2_inv_1", None)
    assert bool(index.end) == ends
    if not ends:
        assert index.slews == pytest.approx(KIT_SLEWS * 100, rel=1e-12)


@pytest.mark.spice
def test_axis_end_at_the_twelve_corners_lies_where_the_solver_gives_its_ratio():
    """At every corner of 0.4 V and below with an end, the solver's ratio there is the limit, on both sides
    of which it lies; the end is stated in the library's comment."""
    for name in ("typ_0p40V_125C", "typ_0p20V_m40C", "typ_0p20V_25C", "typ_0p20V_125C"):
        index = flow.corner_index(name)
        assert index.end, name
        ratio = flow.delay_ratio(kit.corner(name), index.loads[0])
        below, at, above = ratio([index.slews[-1] * 0.9, index.slews[-1], index.slews[-1] * 1.1])
        assert below > flow.END_RATIO > above, name
        assert at == pytest.approx(flow.END_RATIO, abs=0.005), name
        assert any("Slew axis end" in line for line in flow.end_lines({index.end["cell"]: index.end}))
    for name in ("typ_0p40V_m40C", "typ_0p40V_25C"):
        assert flow.corner_index(name).end == {}, name


@pytest.mark.spice
def test_axis_end_at_0p45V_125C_comes_before_the_solvers_sign_change_of_inv_8():
    """U4: between the grid supplies inv_8's rise delay into 1 fF changes sign inside the scaled index (near
    47 ns in ngspice, the index ending near 55 ns), so the axis ends where the solver's ratio is END_RATIO."""
    corner = kit.corner("typ_0p45V_125C")
    scaled = flow.scaled_index(corner, "sg13g2_inv_8")
    index = flow.corner_index(corner, cell_name="sg13g2_inv_8")
    assert 50e-9 < scaled.slews[-1] < 65e-9
    assert index.end and index.slews[-1] < 47e-9
    cell = flow.netlist.read_cell("sg13g2_inv_8")
    inverter = flow.calibrate.inverter(cell, flow.fit.cell_params(cell, corner))
    ratio = flow.delay_ratio(corner, index.loads[0], inverter=inverter)
    at_end, at_kit_end = ratio([index.slews[-1], scaled.slews[-1]])
    assert at_end == pytest.approx(flow.END_RATIO, abs=0.005)
    assert at_kit_end <= 0.0


# MAX_CAPACITANCE

def transition_table(last_row):
    """A 2 x 3 table over 1, 2 and 4 ns and 1, 10 and 100 fF whose corners all differ."""
    return tables.Table(np.array([1e-9, 4e-9]), np.array([1e-15, 1e-14, 1e-13]),
                        np.array([[0.5e-9, 0.9e-9, 3.0e-9], last_row]))


@pytest.mark.parametrize("order", [("rise", "fall"), ("fall", "rise")])
def test_max_capacitance_takes_the_first_table_to_reach_max_transition(order):
    early = transition_table([2e-9, 3e-9, 5e-9])      # reaches 4 ns at 10 + 90 * 1 / 2 = 55 fF
    late = transition_table([2e-9, 3.5e-9, 4.2e-9])   # and at 10 + 90 * 0.5 / 0.7 = 74.3 fF
    tables_in_order = dict(zip((f"{order[0]}_transition", f"{order[1]}_transition"), (early, late)))
    found = flow.max_capacitance(tables_in_order, 4e-9)
    assert found == pytest.approx(55e-15, rel=1e-12)
    tables_in_order = dict(zip((f"{order[0]}_transition", f"{order[1]}_transition"), (late, early)))
    assert flow.max_capacitance(tables_in_order, 4e-9) == pytest.approx(55e-15, rel=1e-12)
    assert flow.max_capacitance({"rise_transition": late}, 4e-9) == pytest.approx(
        1e-14 + 9e-14 * 0.5 / 0.7, rel=1e-12)


def test_max_capacitance_just_past_and_just_short_of_the_last_load():
    short = transition_table([2e-9, 3e-9, 4e-9 * 0.9999])
    assert flow.max_capacitance({"rise_transition": short}, 4e-9) == 1e-13
    past = transition_table([2e-9, 3e-9, 4e-9 * 1.0001])
    found = flow.max_capacitance({"rise_transition": past}, 4e-9)
    assert 0.999e-13 < found < 1e-13


def test_max_capacitance_refuses_a_transition_past_the_limit_at_the_first_load():
    with pytest.raises(flow.CellLimitError, match="smallest load"):
        flow.max_capacitance({"fall_transition": transition_table([4.1e-9, 5e-9, 6e-9])}, 4e-9)
    with pytest.raises(flow.CellLimitError, match="no output transition"):
        flow.max_capacitance({}, 4e-9)


def test_max_capacitance_reads_the_table_as_opensta_between_slews():
    # at 2.5 ns, half way between the rows in linear slew: 1.25, 1.95 and 4.0 ns; 2.5 ns is reached at
    # 10 + 90 * (2.5 - 1.95) / (4.0 - 1.95) fF
    table = transition_table([2e-9, 3e-9, 5e-9])
    assert flow.max_capacitance({"rise_transition": table}, 2.5e-9) == pytest.approx(
        1e-14 + 9e-14 * 0.55 / 2.05, rel=1e-12)


def test_scale_is_the_ratio_of_the_fo4_delays(monkeypatch):
    delays = {"typ_0p40V_25C": 3e-9, "typ_1p20V_25C": 5e-11}
    monkeypatch.setattr(flow, "fo4_delay", lambda corner: delays[corner.name])
    index = flow.corner_index("typ_0p40V_25C")
    assert index.scale == pytest.approx(60.0, rel=1e-12)
    assert index.slews == pytest.approx(KIT_SLEWS * 60.0, rel=1e-12)
    assert np.array_equal(index.loads, flow.corner_index("typ_1p20V_25C").loads)
    assert index.report()["scale"] == index.scale and index.report()["fo4_s"] == delays

    lines = flow.comment_lines(kit.corner("typ_0p40V_25C"), flow.CornerBuild("typ_0p40V_25C", "x.lib"), index)
    assert any(line.startswith("Slew scale 60: FO4 delay") for line in lines)


def test_fo4_input_slew_is_its_own_output_transition(monkeypatch):
    from niscale import model
    slews = []
    original = model.evaluate

    def recorded(inverter, vdd, tin, cload, edge):
        slews.append(tin)
        return original(inverter, vdd, tin, cload, edge)
    monkeypatch.setattr(model, "evaluate", recorded)
    corner = kit.corner("typ_1p20V_25C")
    flow.fo4_delay(corner)
    assert len(slews) == 2 * flow.FO4_ROUNDS
    assert slews[-1] == pytest.approx(slews[-3], rel=1e-6)


# WRONG NAMES

def test_corner_off_the_specification_fails():
    with pytest.raises(kit.KitError, match="unknown corner 'nokit'"):
        flow.corner_index("nokit")


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="not found under PDK_ROOT"):
        flow.corner_index("typ_0p40V_25C")


# CELLS THE LIST LEAVES OUT

LISTED = """\
sg13g2:liberty:sg13g2_inv_8/slow_1p08V_125C/present   left out with its figure
sg13g2:liberty:sg13g2_inv_2/*/present                 not yet characterised at these corners
sg13g2:liberty:sg13g2_inv_4/typ_1p20V_25C/present     left out at another corner
sample:liberty:sg13g2_inv_1/slow_1p08V_125C/present   a row of the sample
"""


def test_listed_out_takes_exact_rows_of_the_corner_alone(tmp_path):
    path = tmp_path / "pending"
    path.write_text(LISTED)
    cells = ["sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_inv_4", "sg13g2_inv_8"]
    assert flow.listed_out("slow_1p08V_125C", cells, path) == {"sg13g2_inv_8": "left out with its figure"}
    assert flow.listed_out("typ_1p20V_25C", cells, path) == {"sg13g2_inv_4": "left out at another corner"}
    assert flow.listed_out("typ_0p40V_25C", cells, path) == {}


def test_listed_out_refuses_a_missing_or_garbled_list(tmp_path):
    with pytest.raises(flow.pending.PendingError, match="no pending list"):
        flow.listed_out("slow_1p08V_125C", ["sg13g2_inv_8"], tmp_path / "pending")
    path = tmp_path / "pending"
    path.write_text("sg13g2:liberty:sg13g2_inv_8/slow_1p08V_125C/present\n")
    with pytest.raises(flow.pending.PendingError, match="line 1: has no reason"):
        flow.listed_out("slow_1p08V_125C", ["sg13g2_inv_8"], path)


def test_build_corner_leaves_a_listed_cell_out_and_builds_the_rest(tmp_path, monkeypatch):
    path = tmp_path / "pending"
    path.write_text(LISTED)
    built, saved = [], []
    monkeypatch.setattr(flow, "PENDING", path)
    monkeypatch.setattr(flow, "prefit", lambda corner, cells, workers: None)
    monkeypatch.setattr(flow, "scaled_index", lambda name: None)
    monkeypatch.setattr(flow, "own_index", lambda index, name: None)
    monkeypatch.setattr(flow, "build_cell", lambda corner, cell, index, waveform, save_calibration:
                        built.append(cell.name) or flow.CellRecord(cell.name, corner.name, waveform.name))
    monkeypatch.setattr(flow, "save_record", lambda record, folder: saved.append(record))
    monkeypatch.setattr(flow, "assemble", lambda *args: "assembled")
    assert flow.build_corner("slow_1p08V_125C", ["sg13g2_inv_1", "sg13g2_inv_8"], folder=tmp_path) == "assembled"
    assert built == ["sg13g2_inv_1"]
    assert [(record.cell, record.left_out) for record in saved] == \
        [("sg13g2_inv_1", ""), ("sg13g2_inv_8", "listed: left out with its figure")]
    path.write_text("sg13g2:liberty:sg13g2_inv_8/slow_1p08V_125C/present   left out: paths +10.3 %\n")
    saved.clear()
    flow.build_corner("slow_1p08V_125C", ["sg13g2_inv_8"], folder=tmp_path)
    assert saved[0].left_out == "listed: paths +10.3 %"
    saved.clear()
    built.clear()
    flow.build_corner("slow_1p08V_125C", ["sg13g2_inv_1", "sg13g2_inv_8"], folder=tmp_path, keep_listed=True)
    assert built == ["sg13g2_inv_1", "sg13g2_inv_8"] and [record.left_out for record in saved] == ["", ""]
