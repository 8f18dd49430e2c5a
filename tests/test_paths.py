import shutil

import pytest

import numpy as np

from niscale import kit, measure, netlist, spice
from niscale.checks import paths

CASES = paths.CASES
SYNTHETIC = CASES / "paths_synthetic.lib"
CORNER = "typ_1p20V_25C"
LOCKED_ROWS = ["sg13g2:liberty:sg13g2_inv_1/*/present   cell not yet characterised at these corners",
               "sg13g2:liberty:sg13g2_inv_8/*/present   cell not yet characterised at these corners",
               "sg13g2:liberty:sg13g2_buf_4/*/present   cell not yet characterised at these corners"]

# synthetic tables, ns and pF: delay = d0 + a * transition + r * load, transition = d0 / 2 + a / 2 * transition
# + 2 r * load; rise and fall name the output edge
SYNTHETIC_INV_1 = {"rise": (0.02, 0.3, 8.0), "fall": (0.015, 0.2, 5.0)}
SYNTHETIC_PIN = 0.004


def cases_folder(tmp_path, *names):
    folder = tmp_path / "cases"
    folder.mkdir()
    for name in names:
        for suffix in (".v", ".json"):
            shutil.copy(CASES / f"{name}{suffix}", folder)
    return folder


def pending_list(tmp_path, rows):
    path = tmp_path / "pending"
    path.write_text("\n".join(rows) + "\n")
    return path


# COMPARISON

@pytest.mark.parametrize("sta, passed", [(1.1001e-9, False), (1.0999e-9, True), (0.8999e-9, False), (0.9001e-9, True)])
def test_bound_at_ten_percent(sta, passed):
    error, within = paths.compare(sta, 1e-9)
    assert within is passed
    assert error == pytest.approx(sta / 1e-9 - 1)


@pytest.mark.parametrize("sta, passed", [(1.2001e-9, False), (1.1999e-9, True), (0.7999e-9, False), (0.8001e-9, True)])
def test_pin_loaded_bound_at_twenty_percent(sta, passed):
    assert paths.compare(sta, 1e-9, paths.PIN_LOADED_BOUND)[1] is passed


SINGLE = """// one inv_1 into a capacitor
module paths_single (a, y);
  input a;
  output y;
  sg13g2_inv_1 stage1 (.A(a), .Y(y));
endmodule
"""


@pytest.mark.parametrize("name, bound", [("paths_inv1_fo1", paths.PIN_LOADED_BOUND), ("paths_single", paths.BOUND),
                                         ("paths_side", paths.PIN_LOADED_BOUND)])
def test_a_stage_into_a_cell_pin_takes_the_wider_bound(tmp_path, name, bound):
    # paths_side: one inv_1 into the output, with a second inv_1 hung on it as a side load
    side = SINGLE.replace("paths_single", "paths_side").replace(
        "endmodule", "  wire dangling;\n  sg13g2_inv_1 side1 (.A(y), .Y(dangling));\nendmodule")
    for text, stem in ((SINGLE, "paths_single"), (side, "paths_side")):
        (tmp_path / f"{stem}.v").write_text(text)
        (tmp_path / f"{stem}.json").write_text('{"input": "a", "output": "y", "transition_over_smallest": 3, '
                                               '"loads_ff": {"y": 5}}')
    folder = CASES if name == "paths_inv1_fo1" else tmp_path
    case = paths.read_case(folder / f"{name}.v")
    assert paths.path_bound(case, limited_library()) == bound


def test_nonpositive_ngspice_delay_is_undecided():
    with pytest.raises(paths.PathsError, match="not positive"):
        paths.compare(1e-9, 0.0)


# LEFT-OUT CELLS

def test_path_with_a_left_out_cell_names_its_row(tmp_path, library_without):
    report = paths.check(library_without("sg13g2_inv_1"), CORNER, pending_list(tmp_path, LOCKED_ROWS),
                         cases_folder(tmp_path, "paths_inv1_chain"))
    [path] = report.paths
    assert not path.timed
    assert path.missing == ["sg13g2:liberty:sg13g2_inv_1/typ_1p20V_25C/present"]
    assert path.unlisted == [] and path.passed
    assert not report.passed
    assert "no path at typ_1p20V_25C" in report.problems[0]


def test_left_out_cell_off_the_list_fails(tmp_path):
    rows = ["sg13g2:liberty:sg13g2_inv_8/*/present   cell not yet characterised at these corners"]
    report = paths.check(SYNTHETIC, CORNER, pending_list(tmp_path, rows), cases_folder(tmp_path, "paths_mixed"))
    [path] = report.paths
    assert path.missing == ["sg13g2:liberty:sg13g2_buf_4/typ_1p20V_25C/present",
                            "sg13g2:liberty:sg13g2_inv_8/typ_1p20V_25C/present"]
    assert path.unlisted == ["sg13g2:liberty:sg13g2_buf_4/typ_1p20V_25C/present"]
    assert not path.passed and not report.passed
    assert "not on the list" in report.text()


# INPUTS THAT MUST FAIL

def test_missing_library_fails(tmp_path):
    with pytest.raises(paths.PathsError, match="no Liberty file"):
        paths.check(tmp_path / "absent.lib", CORNER)


def test_garbled_library_fails(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(SYNTHETIC.read_text()[:3000])
    with pytest.raises(paths.PathsError, match="cannot read the library"):
        paths.check(garbled, CORNER)


def test_library_of_another_corner_fails():
    with pytest.raises(paths.PathsError, match="not for typ_0p20V_25C"):
        paths.check(SYNTHETIC, "typ_0p20V_25C")


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(paths.PathsError, match="no pending list"):
        paths.check(SYNTHETIC, CORNER, tmp_path / "pending")


def test_missing_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(paths.PathsError, match="not on PATH"):
        paths.check(SYNTHETIC, CORNER, pending_list(tmp_path, LOCKED_ROWS), cases_folder(tmp_path, "paths_inv1_chain"))


def test_unreadable_sta_report_fails(tmp_path, monkeypatch):
    script = tmp_path / "paths.tcl"
    script.write_text('puts "niscale path rise ^ ^ zero"\nputs "niscale done"\n')
    monkeypatch.setattr(paths, "TCL", script)
    with pytest.raises(paths.PathsError, match="unparsable OpenSTA report"):
        paths.check(SYNTHETIC, CORNER, pending_list(tmp_path, LOCKED_ROWS), cases_folder(tmp_path, "paths_inv1_chain"))


def test_command_fails_on_a_missing_library(tmp_path, capsys):
    assert paths.main(["--lib", str(tmp_path / "absent.lib"), "--corner", CORNER]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_garbled_netlist_fails(tmp_path):
    folder = cases_folder(tmp_path, "paths_inv1_chain")
    netlist = folder / "paths_inv1_chain.v"
    netlist.write_text(netlist.read_text().replace(".A(n2)", "A n2"))
    with pytest.raises(paths.PathsError, match="connections of stage3"):
        paths.cases(folder)


def test_netlist_without_loads_fails(tmp_path):
    folder = cases_folder(tmp_path, "paths_inv1_chain")
    (folder / "paths_inv1_chain.json").unlink()
    with pytest.raises(paths.PathsError, match="no load file"):
        paths.cases(folder)


# OPENSTA REPORT

def sta_log(rise="niscale path rise ^ ^ 0.0 1e-10 a stage1/A stage1/Y y"):
    return "\n".join(["niscale net a 4e-15 0.0 4e-15", "niscale net y 1.5e-14 1.5e-14 0.0", rise,
                      "niscale path fall v v 0.0 2e-10 a stage1/A stage1/Y y", "niscale done"])


def one_stage():
    instance = paths.Instance("sg13g2_inv_1", "stage1", {"A": "a", "Y": "y"})
    return paths.PathCase("one", CASES / "one.v", "one", "a", "y", [instance], {"y": 15e-15}, 9.0)


def test_sta_report_reads_both_edges():
    timed = paths.parse_sta(sta_log(), one_stage(), {"stage1": "Y"})
    assert timed["rise"].delay == pytest.approx(1e-10) and timed["rise"].output_edge == "rise"
    assert timed["fall"].delay == pytest.approx(2e-10) and timed["fall"].output_edge == "fall"


@pytest.mark.parametrize("log, message", [
    (sta_log().replace("niscale done", ""), "no end line"),
    (sta_log().replace("rise ^ ^ 0.0 1e-10", "rise ^ ^ 0.0 fast"), "unparsable"),
    (sta_log() + "\nWarning: module sg13g2_inv_8 not found. Creating black box", "black box"),
    (sta_log().replace("net y 1.5e-14 1.5e-14", "net y 1.5e-14 1.6e-14"), "wire on y"),
    (sta_log().replace("rise ^ ^", "rise v ^"), "OpenSTA timed v"),
])
def test_sta_report_faults_fail(log, message):
    with pytest.raises(paths.PathsError, match=message):
        paths.parse_sta(log, one_stage(), {"stage1": "Y"})


def test_sta_delay_against_hand_calculation(tmp_path):
    """The synthetic tables are linear, so OpenSTA's path delay is the sum of the formulas stage by stage."""
    case = paths.read_case(CASES / "paths_inv1_chain.v")
    library = paths.read_library(SYNTHETIC)
    transition = 0.16
    timed = paths.time_with_sta(library, case, transition * 1e-9)

    nets = ["n1", "n2", "n3", "n4", "n5", "y"]
    for edge in ("rise", "fall"):
        slew, delay, output = transition, 0.0, "fall" if edge == "rise" else "rise"
        for index, net in enumerate(nets):
            load = case.loads.get(net, 0.0) * 1e12 + (SYNTHETIC_PIN if index < len(nets) - 1 else 0.0)
            d0, a, r = SYNTHETIC_INV_1[output]
            delay += d0 + a * slew + r * load
            slew = d0 / 2 + a / 2 * slew + 2 * r * load
            output = "rise" if output == "fall" else "fall"
        assert timed[edge].delay == pytest.approx(delay * 1e-9, rel=1e-4)
        assert timed[edge].output_edge == edge
    assert timed["rise"].delay != pytest.approx(timed["fall"].delay, rel=0.05)


# NGSPICE

@pytest.mark.parametrize("fall, rise, shorter, longer", [(2e-4, 1e-4, "fall", "rise"), (1e-4, 2e-4, "rise", "fall")])
def test_path_cap_takes_the_shortest_stage_of_each_run_with_its_fanout(monkeypatch, fall, rise, shorter, longer):
    case = paths.read_case(CASES / "paths_inv1_chain.v")
    drive = measure.Drive({"fall": fall, "rise": rise}, 2e-15, 3e-15, {"fall": (0.45, 0.55), "rise": (0.45, 0.55)})
    monkeypatch.setattr(measure, "cell_drive", lambda cell, corner, source: drive)
    # n4, the fourth stage's output, has no wire, only the next input's 3 fF: (2 + 3) fF x 1.2 V over 0.2 mA
    # is 30 ps where it makes the edge of the stronger device, and 60 ps where it makes the other
    caps = paths.path_cap(case, kit.corner(CORNER), 160)
    assert caps[shorter] == pytest.approx(30e-12 / 160)
    assert caps[longer] == pytest.approx(60e-12 / 160)


@pytest.mark.parametrize("edge, other", [("rise", "fall"), ("fall", "rise")])
def test_stage_edges_flip_at_inverters_and_follow_a_buffer(edge, other):
    case = paths.read_case(CASES / "paths_mixed.v")
    cells = {name: netlist.read_cell(name) for name in case.cells}
    assert paths.stage_edges(case, cells, edge) == {"a": edge, "n1": other, "n2": other, "n3": edge, "y": other}


def test_path_deck_runs_each_edge_from_rest_under_its_own_cap():
    case = paths.read_case(CASES / "paths_inv1_chain.v")
    text = paths.path_deck(case, kit.corner(CORNER), paths.read_library(SYNTHETIC), 60e-12, 1e-9,
                           {"rise": 0.2e-12, "fall": 0.3e-12}, 160)
    lines = text.splitlines()
    line = next(line for line in lines if line.startswith("vinput "))
    rising = np.array(line.split("pwl(")[1].rstrip(")").split(), dtype=float).reshape(-1, 2)
    line = next(line for line in lines if line.startswith("alter @vinput[pwl]"))
    falling = np.array(line.split(" = [ ")[1].rstrip(" ]").split(), dtype=float).reshape(-1, 2)
    for wave in (rising, falling):
        assert len(wave) == 162 and np.all(np.diff(wave[:, 0]) > 0)
        assert np.allclose(np.diff(wave[1:, 0]), 100e-12 / 160)
    assert rising[0, 1] == 0.0 and rising[-1, 1] == pytest.approx(1.2)
    assert falling[0, 1] == pytest.approx(1.2) and falling[-1, 1] == 0.0
    trans = [line for line in lines if line.startswith("tran ")]
    assert [float(line.split()[4]) for line in trans] == pytest.approx([0.2e-12, 0.3e-12])
    assert lines.index(trans[0]) < lines.index(next(line for line in lines if line.startswith("alter "))) \
        < lines.index(trans[1])


@pytest.fixture(scope="module")
def synthetic_report(tmp_path_factory):
    folder = tmp_path_factory.mktemp("folder")
    return paths.check(SYNTHETIC, CORNER, pending_list(folder, LOCKED_ROWS),
                       cases_folder(folder, "paths_inv1_chain", "paths_mixed"))


def single_stage_sum(case, corner, transition):
    """Second simulation: each stage alone, driven by a ramp of the slew that the stage before gave."""
    nets = [instance.pins["Y"] for instance in case.instances]
    total = {"rise": 0.0, "fall": 0.0}
    slew = {"rise": transition, "fall": transition}     # keyed by the path's input edge
    edge = {"rise": "rise", "fall": "fall"}             # the current stage's input edge
    vdd = corner.vdd
    for index, net in enumerate(nets):
        ramp = {edge[path]: slew[path] / 0.6 for path in total}
        follower = []
        if index + 1 < len(nets):
            follower = ["xnext next out vdd vss sg13g2_inv_1",
                        f"cnext next 0 {case.loads.get(nets[index + 1], 0.0):.6e}"]
        deck = "\n".join([
            f"* single stage {index + 1} of {case.name}", spice.models(corner.section), f".include {kit.cell_spice()}",
            f".temp {corner.temp:g}", ".options reltol=1e-4",
            f"vsupply vdd 0 {vdd}", "vground vss 0 0",
            f"vinput in 0 pwl(0 0 1n 0 {1e-9 + ramp['rise']:.6e} {vdd} 4n {vdd} {4e-9 + ramp['fall']:.6e} 0 8n 0)",
            "xstage out in vdd vss sg13g2_inv_1", f"cload out 0 {case.loads.get(net, 0.0):.6e}", *follower,
            ".control", "set num_threads=1", "tran 1p 8n 0 1p",
            f"meas tran delay_rise trig v(in) val={vdd / 2} rise=1 targ v(out) val={vdd / 2} fall=1",
            f"meas tran delay_fall trig v(in) val={vdd / 2} fall=1 targ v(out) val={vdd / 2} rise=1",
            f"meas tran slew_fall trig v(out) val={0.8 * vdd} fall=1 targ v(out) val={0.2 * vdd} fall=1",
            f"meas tran slew_rise trig v(out) val={0.2 * vdd} rise=1 targ v(out) val={0.8 * vdd} rise=1",
            ".endc", ".end"])
        values = spice.run(deck, expect=["delay_rise", "delay_fall", "slew_rise", "slew_fall"]).values
        for path in total:
            total[path] += values[f"delay_{edge[path]}"]
            slew[path] = values["slew_fall" if edge[path] == "rise" else "slew_rise"]
            edge[path] = "fall" if edge[path] == "rise" else "rise"
    return total


@pytest.mark.spice
def test_synthetic_library_misses_the_bound(synthetic_report):
    chain = next(path for path in synthetic_report.paths if path.name == "paths_inv1_chain")
    assert chain.timed and [edge.edge for edge in chain.edges] == ["rise", "fall"]
    assert all(edge.error > 0.5 and not edge.passed for edge in chain.edges)
    mixed = next(path for path in synthetic_report.paths if path.name == "paths_mixed")
    assert not mixed.timed and mixed.passed
    assert not synthetic_report.passed


@pytest.mark.spice
def test_path_simulation_against_single_stages(synthetic_report):
    chain = next(path for path in synthetic_report.paths if path.name == "paths_inv1_chain")
    case = paths.read_case(CASES / "paths_inv1_chain.v")
    stages = single_stage_sum(case, kit.corner(CORNER), chain.transition)
    simulated = {edge.edge: edge.ngspice for edge in chain.edges}
    for edge in ("rise", "fall"):
        assert simulated[edge] == pytest.approx(stages[edge], rel=0.05)

    # the edges differ by more than the tolerance, so a swap would show
    assert simulated["rise"] != pytest.approx(stages["fall"], rel=0.05)
    assert simulated["fall"] != pytest.approx(stages["rise"], rel=0.05)


# THE LIBRARY'S LIMITS

def limited_library(max_capacitance=None, max_transition=None):
    library = paths.read_library(SYNTHETIC)
    cell = library.cells["sg13g2_inv_1"]
    if max_capacitance is not None:
        cell.max_capacitance = max_capacitance
    if max_transition is not None:
        cell.max_transition = max_transition
    return library


def test_limits_take_wire_load_and_fanout_pins_and_the_input_transition():
    case = paths.read_case(CASES / "paths_inv1_chain.v")
    library = limited_library()
    pin = library.cells["sg13g2_inv_1"].input_capacitance
    heaviest = max(case.loads.values()) + pin           # n1: 50 fF and the next stage's pin
    assert paths.load_past(case, limited_library(max_capacitance=heaviest * 1.0001)) == []
    past = paths.load_past(case, limited_library(max_capacitance=heaviest * 0.9999))
    assert len(past) == 1 and "stage1 drives" in past[0] and "on n1" in past[0]
    transition = case.transition_scale * library.transitions("sg13g2_inv_1")[0]
    assert paths.transition_past(case, limited_library(max_transition=transition * 1.0001), transition) is None
    past = paths.transition_past(case, limited_library(max_transition=transition * 0.9999), transition)
    assert past.startswith("input transition")


# INPUT TRANSITIONS

def test_each_case_is_timed_at_its_own_and_every_index_transition():
    case = paths.read_case(CASES / "paths_inv1_chain.v")
    library = limited_library()
    index = library.transitions("sg13g2_inv_1")
    assert paths.input_transitions(case, library) == [
        ("case", pytest.approx(case.transition_scale * index[0]))] + [
        (f"i{number}", transition) for number, transition in enumerate(index, 1)]


def test_the_sample_takes_the_first_middle_and_last_index_transition():
    case = paths.read_case(CASES / "paths_inv1_chain.v")
    library = limited_library()
    index = library.transitions("sg13g2_inv_1")
    assert paths.input_transitions(case, library, "picked") == [
        ("case", pytest.approx(case.transition_scale * index[0])), ("i1", index[0]), ("i3", index[2]),
        ("i5", index[4])]


@pytest.mark.parametrize("factor, last", [(1.0001, 5), (0.9999, 4)])
def test_the_last_transition_is_the_last_within_max_transition(factor, last):
    case = paths.read_case(CASES / "paths_inv1_chain.v")
    index = limited_library().transitions("sg13g2_inv_1")
    library = limited_library(max_transition=index[4] * factor)
    every = [label for label, _ in paths.input_transitions(case, library)]
    assert every == ["case"] + [f"i{number}" for number in range(1, last + 1)]
    picked = dict(paths.input_transitions(case, library, "picked"))
    assert picked[f"i{last}"] == index[last - 1] and picked["i3"] == index[2]


def test_a_transition_that_two_labels_share_is_timed_once():
    case = paths.read_case(CASES / "paths_inv1_chain.v")
    index = limited_library().transitions("sg13g2_inv_1")
    case.transition_scale = index[2] / index[0]
    assert [label for label, _ in paths.input_transitions(case, limited_library(), "picked")] == \
        ["case/i3", "i1", "i5"]


def test_no_index_transition_within_max_transition_fails():
    case = paths.read_case(CASES / "paths_inv1_chain.v")
    index = limited_library().transitions("sg13g2_inv_1")
    with pytest.raises(paths.PathsError, match="no index transition within"):
        paths.input_transitions(case, limited_library(max_transition=index[0] * 0.9999))


def test_an_unknown_choice_of_transitions_fails():
    case = paths.read_case(CASES / "paths_inv1_chain.v")
    with pytest.raises(paths.PathsError, match="unknown choice"):
        paths.input_transitions(case, limited_library(), "all")


@pytest.mark.parametrize("factor, outside", [(0.9999, True), (1.0001, False), (1.0, False)])
def test_transition_at_both_ends_of_the_index(factor, outside):
    case = paths.read_case(CASES / "paths_inv1_chain.v")
    library = limited_library()
    index = library.transitions("sg13g2_inv_1")
    assert (paths.transition_past(case, library, index[0] * factor) is not None) is outside
    assert (paths.transition_past(case, library, index[-1] / factor) is not None) is outside


def passing_time_path(timed):
    def time_path(case, corner, library, transition, label):
        timed.append(label)
        return paths.PathResult(case.name, case.cells, True, transition, label, edges=[
            paths.EdgeResult(edge, 1e-9, 1e-9, 0.0, True) for edge in paths.EDGES])
    return time_path


def test_a_case_transition_past_max_transition_is_not_timed_and_the_others_are(tmp_path, monkeypatch):
    case = paths.read_case(CASES / "paths_inv1_chain.v")
    index = limited_library().transitions("sg13g2_inv_1")
    library = limited_library(max_transition=case.transition_scale * index[0] * 0.9999)
    monkeypatch.setattr(paths, "read_library", lambda path: library)
    timed = []
    monkeypatch.setattr(paths, "time_path", passing_time_path(timed))
    report = paths.check(SYNTHETIC, CORNER, pending_list(tmp_path, LOCKED_ROWS), cases_folder(tmp_path, "paths_inv1_chain"))
    assert timed == ["i1", "i2"]
    [untimed] = [path for path in report.paths if not path.timed]
    assert untimed.label == "case" and untimed.past[0].startswith("input transition") and report.passed


def test_one_failing_transition_fails_the_case(tmp_path, monkeypatch):
    library = limited_library()
    monkeypatch.setattr(paths, "read_library", lambda path: library)

    def time_path(case, corner, library, transition, label):
        error = 0.1001 if label == "i4" else 0.0
        return paths.PathResult(case.name, case.cells, True, transition, label, edges=[
            paths.EdgeResult(edge, 1e-9 * (1 + error), 1e-9, error, error <= paths.BOUND) for edge in paths.EDGES])
    monkeypatch.setattr(paths, "time_path", time_path)
    report = paths.check(SYNTHETIC, CORNER, pending_list(tmp_path, LOCKED_ROWS), cases_folder(tmp_path, "paths_inv1_chain"))
    assert [path.passed for path in report.paths] == [True, True, True, True, False, True]
    assert not report.passed and " i4 " in next(line for line in report.text().splitlines() if "FAIL" in line)


# ROWS

def rows_file(tmp_path, text):
    path = tmp_path / "rows.toml"
    path.write_text(text)
    return path


ROW = '[[row]]\ncase = "paths_inv1_chain"\ncorner = "typ_1p20V_25C"\nindex = {index}\nfound = "+10.01 %"\n'


def test_the_committed_rows_name_known_cases_and_corners():
    rows = paths.read_rows(paths.ROWS, {case.name for case in paths.cases()})
    assert rows and all(row.found for row in rows)


@pytest.mark.parametrize("text, message", [
    ("", "cannot read"), ("[[row]]\ncase = 'paths_inv1_chain'\n", "cannot read"), ("[[row]\n", "cannot read"),
    (ROW.format(index=0), "whole number"), (ROW.format(index=2.0), "whole number"), (ROW.format(index='"2"'),
                                                                                     "whole number"),
    (ROW.format(index=2) + "extra = 1\n", "a row takes"), (ROW.format(index=2).replace("paths_inv1_chain", "paths_nokit"),
                                                           "not among the cases")])
def test_missing_or_garbled_rows_fail(tmp_path, text, message):
    with pytest.raises(paths.PathsError, match=message):
        paths.read_rows(rows_file(tmp_path, text), {"paths_inv1_chain"})


def test_a_row_of_an_unknown_corner_fails(tmp_path):
    with pytest.raises(kit.KitError):
        paths.read_rows(rows_file(tmp_path, ROW.format(index=2).replace("typ_1p20V_25C", "nokit_1p20V_25C")))


def test_a_missing_rows_file_fails(tmp_path):
    with pytest.raises(paths.PathsError, match="cannot read"):
        paths.read_rows(tmp_path / "rows.toml")


@pytest.mark.parametrize("pick, timed", [("picked", ["case", "i1", "i3", "i5", "i2"]), ("rows", ["i2"]),
                                         ("every", ["case", "i1", "i2", "i3", "i4", "i5"])])
def test_a_row_is_timed_with_every_choice(tmp_path, monkeypatch, pick, timed):
    library = limited_library()
    monkeypatch.setattr(paths, "read_library", lambda path: library)
    found = []
    monkeypatch.setattr(paths, "time_path", passing_time_path(found))
    rows = paths.read_rows(rows_file(tmp_path, ROW.format(index=2)))
    report = paths.check(SYNTHETIC, CORNER, pending_list(tmp_path, LOCKED_ROWS),
                         cases_folder(tmp_path, "paths_inv1_chain", "paths_inv1_fo1"), pick=pick, rows=rows)
    chain = [path.label for path in report.paths if path.name == "paths_inv1_chain"]
    assert chain == timed and report.passed
    assert any(path.name == "paths_inv1_fo1" for path in report.paths) is (pick != "rows")


def test_a_row_of_another_corner_is_not_timed_here(tmp_path, monkeypatch):
    library = limited_library()
    monkeypatch.setattr(paths, "read_library", lambda path: library)
    found = []
    monkeypatch.setattr(paths, "time_path", passing_time_path(found))
    rows = paths.read_rows(rows_file(tmp_path, ROW.format(index=2).replace("typ_1p20V_25C", "typ_0p60V_125C")))
    folder = cases_folder(tmp_path, "paths_inv1_chain")
    report = paths.check(SYNTHETIC, CORNER, pending_list(tmp_path, LOCKED_ROWS), folder, pick="picked", rows=rows)
    assert found == ["case", "i1", "i3", "i5"] and report.passed
    report = paths.check(SYNTHETIC, CORNER, pending_list(tmp_path, LOCKED_ROWS), folder, pick="rows", rows=rows)
    assert not report.passed and report.problems == [f"no row at {CORNER}"]


@pytest.mark.parametrize("factor, refused", [(1.0001, False), (0.9999, True)])
def test_a_row_past_max_transition_fails(tmp_path, monkeypatch, factor, refused):
    index = limited_library().transitions("sg13g2_inv_1")
    library = limited_library(max_transition=index[1] * factor)
    monkeypatch.setattr(paths, "read_library", lambda path: library)
    monkeypatch.setattr(paths, "time_path", passing_time_path([]))
    rows = paths.read_rows(rows_file(tmp_path, ROW.format(index=2)))
    folder = cases_folder(tmp_path, "paths_inv1_chain")
    if refused:
        with pytest.raises(paths.PathsError, match="index transition 2 is not among"):
            paths.check(SYNTHETIC, CORNER, pending_list(tmp_path, LOCKED_ROWS), folder, pick="rows", rows=rows)
    else:
        assert paths.check(SYNTHETIC, CORNER, pending_list(tmp_path, LOCKED_ROWS), folder, pick="rows",
                           rows=rows).passed


def test_a_row_whose_cell_this_run_does_not_build_fails(tmp_path):
    rows = paths.read_rows(rows_file(tmp_path, ROW.format(index=2).replace("paths_inv1_chain", "paths_mixed")))
    report = paths.check(SYNTHETIC, CORNER, pending_list(tmp_path, []), cases_folder(tmp_path, "paths_mixed"),
                         cells=["sg13g2_inv_1", "sg13g2_inv_2"], pick="rows", rows=rows)
    assert not report.passed and "does not build sg13g2_buf_4" in report.problems[0]


def test_a_row_of_a_listed_cell_is_reported_not_timed(tmp_path):
    rows = paths.read_rows(rows_file(tmp_path, ROW.format(index=2).replace("paths_inv1_chain", "paths_mixed")))
    listed = ["sg13g2:liberty:sg13g2_buf_4/*/present   left out", "sg13g2:liberty:sg13g2_inv_8/*/present   left out"]
    report = paths.check(SYNTHETIC, CORNER, pending_list(tmp_path, listed), cases_folder(tmp_path, "paths_mixed"),
                         pick="rows", rows=rows)
    [path] = report.paths
    assert not path.timed and path.passed and report.passed and "(listed)" in report.text()


def test_row_vars_name_the_corners_and_the_cells_of_their_cases(tmp_path):
    text = ROW.format(index=2) + ROW.format(index=3).replace("typ_1p20V_25C", "typ_0p60V_125C").replace(
        "paths_inv1_chain", "paths_mixed")
    rows = paths.read_rows(rows_file(tmp_path, text))
    assert paths.row_vars(rows) == ('ROW_CORNERS="typ_1p20V_25C typ_0p60V_125C" '
                                    'ROW_CELLS="sg13g2_buf_4 sg13g2_inv_1 sg13g2_inv_2 sg13g2_inv_8"')
    with pytest.raises(paths.PathsError, match="no rows"):
        paths.row_vars([])


def test_a_path_past_the_limits_is_reported_not_timed_and_another_must_be_timed(tmp_path, monkeypatch):
    library = limited_library(max_capacitance=20e-15)
    monkeypatch.setattr(paths, "read_library", lambda path: library)
    report = paths.check(SYNTHETIC, CORNER, pending_list(tmp_path, LOCKED_ROWS), cases_folder(tmp_path, "paths_inv1_chain"))
    (chain,) = report.paths
    assert not chain.timed and chain.passed and chain.past
    assert "past the library's limits" in report.text()
    assert not report.passed and "no path" in report.problems[0]


def test_side_loads_of_the_fanout_chain_are_off_the_path():
    case = paths.read_case(CASES / "paths_inv1_fo4.v")
    outputs = {instance.name: "Y" for instance in case.instances}
    assert case.on_path(outputs) == [f"stage{k}" for k in range(1, 6)]
    assert len(case.instances) == 20
    assert sum(1 for instance in case.instances if instance.pins["A"] == "n2") == 4


@pytest.mark.parametrize("fanout", [6, 8, 12])
def test_side_branches_two_deep_are_off_the_path(fanout):
    case = paths.read_case(CASES / f"paths_inv1_fo{fanout}.v")
    outputs = {instance.name: "Y" for instance in case.instances}
    assert case.on_path(outputs) == ["stage1", "stage2", "stage3"]
    assert len(case.instances) == 3 + 2 * 2 * (fanout - 1)
    for net in ("n1", "n2"):
        assert sum(1 for instance in case.instances if instance.pins["A"] == net) == fanout
    assert case.loads == {"y": pytest.approx({6: 18e-15, 8: 24e-15, 12: 36e-15}[fanout])}


def test_instance_the_input_does_not_reach_is_off_the_path(tmp_path):
    (tmp_path / "paths_stray.v").write_text(
        "module paths_stray (a, b, y);\n  input a, b;\n  output y;\n  wire n1;\n"
        "  sg13g2_inv_1 stage1 (.A(a), .Y(n1));\n  sg13g2_inv_1 stray (.A(b), .Y(n1));\n"
        "  sg13g2_inv_1 stage2 (.A(n1), .Y(y));\nendmodule\n")
    (tmp_path / "paths_stray.json").write_text('{"input": "a", "output": "y", "transition_over_smallest": 3, '
                                               '"loads_ff": {}}')
    case = paths.read_case(tmp_path / "paths_stray.v")
    outputs = {instance.name: "Y" for instance in case.instances}
    assert case.on_path(outputs) == ["stage1", "stage2"]


# MIXED INVERTER PATHS AGAINST THE WRITTEN LIMITS

SAMPLES = kit.ROOT / "samples"
# pin capacitance and max_capacitance, F, of inv_2 and inv_8 in the library of make lib at commit f03d495; the
# committed samples hold the CI sample's cells only
WRITTEN = {"typ_0p20V_125C": {"sg13g2_inv_2": (4.8414275e-15, 21.958413e-15),
                              "sg13g2_inv_8": (18.01155e-15, 66.23342e-15)},
           "typ_1p20V_25C": {"sg13g2_inv_2": (6.7115667e-15, 0.6e-12), "sg13g2_inv_8": (24.530667e-15, 2.4e-12)}}


def four_inverters(corner):
    """The committed sample of the corner, with inv_1 from its own build at typ_1p20V_25C, where the list leaves it
    out of the sample, and inv_2 and inv_8 as copies of its inv_4 at their own pin capacitance and
    max_capacitance."""
    from dataclasses import replace

    from conftest import inv1_library_path

    library = paths.read_library(SAMPLES / f"niscale_sg13g2_{corner}.lib")
    if "sg13g2_inv_1" not in library.cells:
        library.cells["sg13g2_inv_1"] = paths.read_library(inv1_library_path()).cells["sg13g2_inv_1"]
    for name, (pin, limit) in WRITTEN[corner].items():
        library.cells[name] = replace(library.cells["sg13g2_inv_4"], name=name, input_capacitance=pin,
                                      max_capacitance=limit)
    return library


def net_load(case, library, net):
    return case.loads.get(net, 0.0) + sum(library.cells[other.cell].input_capacitance for other in case.instances
                                          if other.pins.get("A") == net)


def test_mixed_path_past_one_cells_max_capacitance_is_reported_with_it_and_not_timed(tmp_path, monkeypatch):
    # at 0.2 V and 125 C inv_1 may drive about 16 fF, less than inv_8's input and the wire
    library = four_inverters("typ_0p20V_125C")
    case = paths.read_case(CASES / "paths_inverters.v")
    limit = library.cells["sg13g2_inv_1"].max_capacitance
    load = net_load(case, library, "n1")
    assert load == pytest.approx(2e-15 + 18.01155e-15) and load > limit
    [past] = paths.load_past(case, library)
    assert past == (f"stage1 drives {load * 1e15:.4g} fF on n1, past sg13g2_inv_1's max_capacitance "
                    f"{limit * 1e15:.4g} fF")

    timed = []

    def time_path(case, corner, library, transition, label):
        timed.append((case.name, label))
        return paths.PathResult(case.name, case.cells, True, transition, label, edges=[
            paths.EdgeResult(edge, 1e-9, 1e-9, 0.0, True) for edge in paths.EDGES])
    monkeypatch.setattr(paths, "time_path", time_path)
    monkeypatch.setattr(paths, "read_library", lambda path: library)
    report = paths.check(SAMPLES / "niscale_sg13g2_typ_0p20V_125C.lib", "typ_0p20V_125C", pending_list(tmp_path, []),
                         cases_folder(tmp_path, "paths_inverters", "paths_inverters_graded"), pick="picked")
    graded = paths.read_case(CASES / "paths_inverters_graded.v")
    labels = [label for label, _ in paths.input_transitions(graded, library, "picked")]
    assert timed == [("paths_inverters_graded", label) for label in labels] and len(labels) == 4
    mixed = next(path for path in report.paths if path.name == "paths_inverters")
    assert not mixed.timed and mixed.past == [past] and report.passed
    assert f"not timed, past the library's limits: {past}" in report.text()


@pytest.mark.parametrize("factor, crossed", [(0.9999, True), (1.0001, False)])
def test_mixed_path_limit_of_a_middle_cell(factor, crossed):
    library = four_inverters("typ_1p20V_25C")
    case = paths.read_case(CASES / "paths_inverters.v")
    assert paths.load_past(case, library) == []
    load = net_load(case, library, "n3")
    library.cells["sg13g2_inv_2"].max_capacitance = load * factor
    past = paths.load_past(case, library)
    assert bool(past) is crossed
    if crossed:
        assert past[0].startswith(f"stage3 drives {load * 1e15:.4g} fF on n3, past sg13g2_inv_2's max_capacitance")


def test_cell_outside_the_run_is_not_timed_and_needs_no_row(tmp_path):
    report = paths.check(SYNTHETIC, CORNER, pending_list(tmp_path, []), cases_folder(tmp_path, "paths_mixed"),
                         cells=["sg13g2_inv_1", "sg13g2_inv_2"])
    [path] = report.paths
    assert not path.timed and path.passed and path.missing == []
    assert path.outside == ["sg13g2_buf_4", "sg13g2_inv_8"]
    assert "not timed, sg13g2_buf_4 is not among the cells checked here" in report.text()


def test_absent_cell_of_the_run_still_needs_its_row(tmp_path):
    report = paths.check(SYNTHETIC, CORNER, pending_list(tmp_path, []), cases_folder(tmp_path, "paths_mixed"),
                         cells=["sg13g2_inv_1", "sg13g2_inv_8", "sg13g2_buf_4"])
    [path] = report.paths
    assert path.outside == [] and not path.passed
    assert path.unlisted == ["sg13g2:liberty:sg13g2_buf_4/typ_1p20V_25C/present",
                             "sg13g2:liberty:sg13g2_inv_8/typ_1p20V_25C/present"]


def missing_time_path(error):
    def time_path(case, corner, library, transition, label):
        return paths.PathResult(case.name, case.cells, True, transition, label, bound=paths.PIN_LOADED_BOUND, edges=[
            paths.EdgeResult(edge, 1e-9 * (1 + error), 1e-9, error, abs(error) <= paths.PIN_LOADED_BOUND)
            for edge in paths.EDGES])
    return time_path


@pytest.mark.parametrize("error, rows, passed", [
    (0.2001, [], False), (0.2001, ["sg13g2:liberty:sg13g2_inv_1/typ_1p20V_25C/present   left out"], True),
    (0.2001, ["sg13g2:liberty:sg13g2_inv_1/typ_0p60V_125C/present   left out"], False), (0.1999, [], True)])
def test_a_timed_miss_of_a_listed_cell_is_a_listed_miss(tmp_path, monkeypatch, error, rows, passed):
    library = limited_library()
    monkeypatch.setattr(paths, "read_library", lambda path: library)
    monkeypatch.setattr(paths, "time_path", missing_time_path(error))
    found = paths.read_rows(rows_file(tmp_path, ROW.format(index=2)))
    report = paths.check(SYNTHETIC, CORNER, pending_list(tmp_path, rows), cases_folder(tmp_path, "paths_inv1_chain"),
                         pick="rows", rows=found)
    [path] = report.paths
    assert report.passed is passed and path.listed == [row.split()[0] for row in rows if CORNER in row]
    if rows and passed:
        assert "FAIL, listed (sg13g2:liberty:sg13g2_inv_1/typ_1p20V_25C/present)" in report.text()


def test_a_wildcard_row_does_not_excuse_a_timed_miss(tmp_path, monkeypatch):
    library = limited_library()
    monkeypatch.setattr(paths, "read_library", lambda path: library)
    monkeypatch.setattr(paths, "time_path", missing_time_path(0.2001))
    found = paths.read_rows(rows_file(tmp_path, ROW.format(index=2)))
    report = paths.check(SYNTHETIC, CORNER, pending_list(tmp_path, LOCKED_ROWS), cases_folder(tmp_path, "paths_inv1_chain"),
                         pick="rows", rows=found)
    assert not report.passed and report.paths[0].listed == []
