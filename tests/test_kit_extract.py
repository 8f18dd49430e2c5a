import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

from conftest import SYNTHETIC, load_bench

kit_cells = load_bench("kit_cells")
kit_paths = load_bench("kit_paths")
kit = kit_paths.kit

INV1, BUF1 = "sg13g2_inv_1", "sg13g2_buf_1"
TYPICAL = "typ_1p20V_25C"
INV1_PORTS = ["Y", "A", "VDD", "VSS"]

# as Magic writes them: ports in its own order, Magic's internal net names, C only
INV1_MAGIC = """* NGSPICE file created from sg13g2_inv_1.ext - technology: ihp-sg13g2

.subckt sg13g2_inv_1 Y A VSS VDD
X0 Y A VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u
C0 A Y 0.07236f
C1 VDD Y 0.17546f
C2 A VDD 0.11028f
C3 Y VSS 0.21734f
C4 A VSS 0.17806f
C5 VDD VSS 0.13996f
.ends
"""
BUF1_MAGIC = """* NGSPICE file created from sg13g2_buf_1.ext - technology: ihp-sg13g2

.subckt sg13g2_buf_1 A X VDD VSS
X0 X a_40_152# VSS VSS sg13_lv_nmos ad=0.2886p pd=2.26u as=0.14875p ps=1.16u w=0.74u l=0.13u
X1 X a_40_152# VDD VDD sg13_lv_pmos ad=0.42p pd=2.99u as=0.2114p ps=1.54u w=1.12u l=0.13u
X2 VDD A a_40_152# VDD sg13_lv_pmos ad=0.2114p pd=1.54u as=0.2856p ps=2.36u w=0.84u l=0.13u
X3 VSS A a_40_152# VSS sg13_lv_nmos ad=0.14875p pd=1.16u as=0.187p ps=1.78u w=0.55u l=0.13u
C0 A VDD 0.0816f
C1 A X 0.00143f
C2 a_40_152# A 0.23529f
C3 VDD X 0.09007f
C4 a_40_152# VDD 0.21522f
C5 a_40_152# X 0.24411f
C6 X VSS 0.19609f
C7 A VSS 0.09943f
C8 VDD VSS 0.12141f
C9 a_40_152# VSS 0.25922f $ **FLOATING
.ends
"""
MAGIC = {INV1: INV1_MAGIC, BUF1: BUF1_MAGIC}


@pytest.fixture(scope="module")
def plain():
    return kit_cells.subcircuits(kit.cell_spice().read_text())


def extracted(cell, old="", new=""):
    text = MAGIC[cell]
    if old:
        assert old in text
        text = text.replace(old, new, 1)
    return kit_cells.subcircuits(text)[cell]


# NUMBERS AND NETLISTS

@pytest.mark.parametrize("text, wanted", [("740.00n", 7.4e-7), ("1.12u", 1.12e-6), ("2.516e-13", 2.516e-13),
                                          ("0.07236f", 7.236e-17), ("2meg", 2e6), ("2M", 2e-3), ("3", 3.0)])
def test_numbers_with_their_suffix(text, wanted):
    assert kit_cells.value(text) == pytest.approx(wanted)


@pytest.mark.parametrize("text", ["0.74x", "", "u", "w=0.74u"])
def test_garbled_number_fails(text):
    with pytest.raises(kit_cells.CellError, match="cannot read the number"):
        kit_cells.value(text)


def test_subcircuits_join_continuations_and_drop_comments():
    text = ("* header\n.subckt chain A Y VDD VSS\nX0 Y A VSS VSS sg13_lv_nmos\n+ w=0.74u l=0.13u\n"
            "* inside\n\nC0 A Y 0.1f $ **FLOATING\n.ends\nX9 stray line after the ends\n")
    found = kit_cells.subcircuits(text)
    assert list(found) == ["chain"]
    ports, body = found["chain"]
    assert ports == ["A", "Y", "VDD", "VSS"]
    assert [line.split() for line in body] == [
        ["X0", "Y", "A", "VSS", "VSS", "sg13_lv_nmos", "w=0.74u", "l=0.13u"], ["C0", "A", "Y", "0.1f"]]


def test_devices_of_the_extracted_inv_1():
    transistors, capacitors = kit_cells.devices(extracted(INV1)[1])
    name, model, drain, gate, source, bulk, parameters = transistors[0]
    assert (name, model, drain, gate, source, bulk) == ("X0", "sg13_lv_nmos", "Y", "A", "VSS", "VSS")
    assert parameters["w"] == pytest.approx(0.74e-6) and parameters["l"] == pytest.approx(0.13e-6)
    assert transistors[1][1] == "sg13_lv_pmos" and len(capacitors) == 6
    assert capacitors[0] == ("A", "Y", pytest.approx(0.07236e-15))


@pytest.mark.parametrize("line, message", [
    ("R0 A Y 10", "unexpected element"),
    ("X0 Y A VSS sg13_lv_nmos w=0.74u l=0.13u", "unexpected instance"),
    ("X0 Y A VSS VSS sg13_hv_nmos w=0.74u l=0.13u", "unexpected instance"),
    ("X0 Y A VSS VSS sg13_lv_nmos w=0.74q l=0.13u", "cannot read the number"),
    ("C0 A Y", "list index out of range"),
])
def test_garbled_element_fails(line, message):
    with pytest.raises((kit_cells.CellError, IndexError), match=message):
        kit_cells.devices([line])


# DEVICE COMPARISON

def test_totals_by_hand(plain):
    transistors, _ = kit_cells.devices(plain["sg13g2_inv_4"][1])
    totals = kit_cells.totals(transistors)
    # ng=4 on one line each: 4 fingers, 2.96 um and 4.48 um, L 130 nm
    assert totals["sg13_lv_nmos"][0] == 4 and totals["sg13_lv_nmos"][1] == pytest.approx(2.96e-6)
    assert totals["sg13_lv_pmos"][0] == 4 and totals["sg13_lv_pmos"][1] == pytest.approx(4.48e-6)
    assert totals["sg13_lv_nmos"][2] == totals["sg13_lv_pmos"][2] == {130.0}

    # ng=2 and m=3: six fingers of 1 um each side of the multiplier
    transistors, _ = kit_cells.devices(["X0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2 m=3"])
    assert kit_cells.totals(transistors)["sg13_lv_nmos"][:2] == [6, pytest.approx(3e-6)]


@pytest.mark.parametrize("cell", [INV1, BUF1])
def test_exact_copy_drops_in(plain, cell):
    assert kit_cells.compare(cell, plain[cell], plain[cell])[0] == []
    assert kit_cells.compare(cell, plain[cell], extracted(cell))[0] == []


@pytest.mark.parametrize("cell, old, new, message", [
    # 0.7408 um is 1.08e-3 past the kit's 0.74 um, the bound is 1e-3
    (INV1, "w=0.74u", "w=0.7408u", "sg13_lv_nmos: total W 0.7408 um against 0.74 um"),
    (INV1, "w=1.12u", "w=1u", "sg13_lv_pmos: total W 1 um against 1.12 um"),
    (INV1, "w=0.74u l=0.13u", "w=0.74u l=0.15u", "sg13_lv_nmos: L [150.0] nm against [130.0] nm"),
    (INV1, "X0 Y A VSS", "X0 Y Y VSS", "the transistors connect differently from the kit's"),
    (BUF1, "X0 X a_40_152#", "X0 X A", "the transistors connect differently from the kit's"),
    (INV1, "X1 Y A VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u\n", "",
     "sg13_lv_pmos only in the plain netlist"),
    (BUF1, "X3 VSS A a_40_152# VSS sg13_lv_nmos ad=0.14875p pd=1.16u as=0.187p ps=1.78u w=0.55u l=0.13u\n", "",
     "sg13_lv_nmos: 1 fingers against 2"),
    (BUF1, "X2 VDD A a_40_152#", "X2 VDD A a_41_152#", "internal nets ['a_40_152#', 'a_41_152#'] against ['net1']"),
    (INV1, ".subckt sg13g2_inv_1 Y A VSS VDD", ".subckt sg13g2_inv_1 Y A VSS",
     "ports Y A VSS against the kit's Y A VDD VSS"),
])
def test_changed_extraction_fails(plain, cell, old, new, message):
    problems = kit_cells.compare(cell, plain[cell], extracted(cell, old, new))[0]
    assert message in problems


def test_plain_netlist_with_capacitors_fails():
    problems = kit_cells.compare(INV1, extracted(INV1), extracted(INV1))[0]
    assert problems == ["the kit's plain netlist already holds capacitors"]


CHAIN_PLAIN = ["XN0 net1 A VSS VSS sg13_lv_nmos w=0.5u l=0.13u", "XN1 net2 net1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u",
               "XN2 Y net2 VSS VSS sg13_lv_nmos w=0.7u l=0.13u", "XP0 net1 A VDD VDD sg13_lv_pmos w=1u l=0.13u",
               "XP1 net2 net1 VDD VDD sg13_lv_pmos w=1.1u l=0.13u", "XP2 Y net2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u"]


@pytest.mark.parametrize("first, second", [("a_1#", "a_9#"), ("a_9#", "a_1#")])
def test_internal_nets_pair_up_in_either_order(first, second):
    body = [line.replace("net1", first).replace("net2", second) for line in CHAIN_PLAIN]
    assert kit_cells.compare("chain", (INV1_PORTS, CHAIN_PLAIN), (INV1_PORTS, body))[0] == []

    # the middle stage on the wrong internal net
    body[1] = body[1].replace(f" {first} VSS", f" {second} VSS")
    assert "the transistors connect differently from the kit's" in kit_cells.compare(
        "chain", (INV1_PORTS, CHAIN_PLAIN), (INV1_PORTS, body))[0]


def test_net_caps_by_hand():
    caps, total = kit_cells.net_caps(*extracted(INV1))
    # Y: C0 0.07236 + C1 0.17546 + C3 0.21734 fF; every cap once in the total
    assert caps["Y"] == pytest.approx(0.46516e-15)
    assert total == pytest.approx(0.89346e-15)
    caps, _ = kit_cells.net_caps(*extracted(BUF1))
    assert caps["a_40_152#"] == pytest.approx((0.23529 + 0.21522 + 0.24411 + 0.25922) * 1e-15)


# PORT ORDER

def test_magic_ports_come_out_in_the_kits_order(plain):
    ports, body = extracted(INV1)
    assert ports == ["Y", "A", "VSS", "VDD"] and plain[INV1][0] == INV1_PORTS
    text = kit_cells.dropin(INV1, plain[INV1][0], body)
    assert text.splitlines()[0] == ".subckt sg13g2_inv_1 Y A VDD VSS" and text.splitlines()[-1] == ".ends"
    assert kit_cells.subcircuits(text)[INV1] == (INV1_PORTS, body)


# WHOLE RUN, MAGIC AND NGSPICE LEFT OUT

@pytest.fixture
def extraction(tmp_path, monkeypatch):
    folder = tmp_path / "extract"
    folder.mkdir()
    for cell, text in MAGIC.items():
        (folder / f"{cell}.spice").write_text(text)
    monkeypatch.setattr(kit_cells, "CELLS", (INV1, BUF1))
    monkeypatch.setattr(kit_cells, "OUT", tmp_path)
    monkeypatch.setattr(kit_cells, "EXTRACT", folder)
    monkeypatch.setattr(kit_cells, "EXTRACTED", tmp_path / "sg13g2_extracted.spice")
    monkeypatch.setattr(kit_cells, "SUMMARY", tmp_path / "extracted_cells.txt")
    monkeypatch.setattr(kit_cells, "magic_version", lambda: "8.3.629")

    # main points spice.BUILD at OUT and leaves it there, so the old value is put back after the test.
    monkeypatch.setattr(kit_cells.spice, "BUILD", kit_cells.spice.BUILD)
    levels = {INV1: 1.2, BUF1: 0.0}
    monkeypatch.setattr(kit_cells, "smoke", lambda path: dict(levels))
    return SimpleNamespace(folder=folder, out=tmp_path, levels=levels)


def test_run_writes_each_cell_in_the_kits_port_order(extraction):
    kit_cells.main()
    written = kit_cells.subcircuits((extraction.out / "sg13g2_extracted.spice").read_text())
    assert written[INV1][0] == INV1_PORTS and written[BUF1][0] == ["X", "A", "VDD", "VSS"]
    assert written[BUF1][1] == extracted(BUF1)[1]
    summary = (extraction.out / "extracted_cells.txt").read_text()
    assert "sg13g2_inv_1  ports Y A VDD VSS (Magic wrote Y A VSS VDD)  devices match" in summary


@pytest.mark.parametrize("text, message", [
    (None, r"no .*sg13g2_buf_1\.spice; run bench/kit_extract.sh first"),
    ("", "holds no subcircuit sg13g2_buf_1"),
    (BUF1_MAGIC.replace(".subckt sg13g2_buf_1", ".subckt sg13g2_buf_2"), "holds no subcircuit sg13g2_buf_1"),
    (BUF1_MAGIC.replace("w=0.84u", "w=0.94u"), "do not match the kit's plain netlist"),
])
def test_missing_garbled_or_changed_extraction_stops_the_run(extraction, text, message):
    source = extraction.folder / f"{BUF1}.spice"
    if text is None:
        source.unlink()
    else:
        source.write_text(text)
    with pytest.raises(SystemExit, match=message):
        kit_cells.main()
    assert not (extraction.out / "sg13g2_extracted.spice").exists()


@pytest.mark.parametrize("cell, level, passed", [(INV1, 1.189, False), (INV1, 1.191, True),
                                                 (BUF1, 0.011, False), (BUF1, 0.009, True)])
def test_dc_level_within_ten_millivolts(extraction, cell, level, passed):
    extraction.levels[cell] = level
    if passed:
        kit_cells.main()
    else:
        with pytest.raises(SystemExit, match=f"{cell}: output {level:.3f} V with the input low"):
            kit_cells.main()


# LIBRARIES

def test_library_missing_at_a_corner_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(kit_paths, "LIBRARIES", tmp_path)
    with pytest.raises(kit_paths.KitPathsError, match="make lib at that corner first"):
        kit_paths.check_libraries([TYPICAL])
    path = kit_paths.niscale_path(TYPICAL)
    path.parent.mkdir()
    path.write_text("")
    kit_paths.check_libraries([TYPICAL])


def test_kits_own_header_passes():
    header = kit_paths.check_kit_header(kit.kit_liberty(TYPICAL), kit.corner(TYPICAL))
    assert header.nom_voltage == 1.2


@pytest.mark.parametrize("old, new, corner, message", [
    ("slew_lower_threshold_pct_rise : 20;", "slew_lower_threshold_pct_rise : 30;", TYPICAL,
     "slew_lower_threshold_pct_rise is 30, not 20"),
    ("input_threshold_pct_fall : 50;", "input_threshold_pct_fall : 40;", TYPICAL,
     "input_threshold_pct_fall is 40, not 50"),
    ("slew_derate_from_library : 1;", "slew_derate_from_library : 0.5;", TYPICAL, "slew_derate_from_library is 0.5"),
    ('time_unit : "1ns";', 'time_unit : "1ps";', TYPICAL, "units are 1ps and"),
    ("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,ff);", TYPICAL, "units are 1ns and"),
    ("", "", "slow_1p35V_125C", "written for 1.2 V, 25 C"),
    ("input_threshold_pct_fall : 50;", "", TYPICAL, "header has no threshold input_threshold_pct_fall"),
])
def test_header_off_the_kits_fails(tmp_path, old, new, corner, message):
    text = Path(SYNTHETIC).read_text()
    path = tmp_path / "header.lib"
    path.write_text(text.replace(old, new, 1) if old else text)
    with pytest.raises((kit_paths.KitPathsError, kit_paths.liberty.LibertyError), match=message):
        kit_paths.check_kit_header(path, kit.corner(corner))


@pytest.fixture
def built(tmp_path, monkeypatch):
    monkeypatch.setattr(kit_paths, "LIBRARIES", tmp_path)

    def place(corner_name):
        path = kit_paths.niscale_path(corner_name)
        path.parent.mkdir(parents=True)
        path.write_text(Path(SYNTHETIC).read_text())
    return place


def test_setup_borrows_the_cells_niscale_lacks(built):
    built(TYPICAL)
    setup = kit_paths.corner_setup(TYPICAL)
    assert setup.borrowed == ["sg13g2_inv_4", "sg13g2_inv_8", "sg13g2_buf_4"]
    assert setup.library.path == setup.limits.path == kit.kit_liberty(TYPICAL)
    assert set(setup.library.cells) == set(setup.limits.cells) == set(kit_paths.CELLS)

    # niscale's own inv_1 for OpenSTA, the kit's for the limits
    assert setup.library.cells[INV1].area == 5.0 and setup.limits.cells[INV1].area != 5.0
    assert setup.limits.cells[INV1].max_transition == pytest.approx(2.5074e-9)


def test_setup_of_a_library_built_at_another_corner_fails(built):
    built("slow_1p35V_125C")
    with pytest.raises(kit_paths.KitPathsError, match="is written for 1.2 V, 25 C"):
        kit_paths.corner_setup("slow_1p35V_125C")


# PLAN

def cell_model(index, max_transition, max_capacitance=3e-13, output="Y"):
    arc = SimpleNamespace(cell_rise=SimpleNamespace(index_1=list(index)))
    return SimpleNamespace(input_pin="A", output_pin=output, input_capacitance=2e-15, max_capacitance=max_capacitance,
                           max_transition=max_transition, arcs=[arc])


def library(cells):
    return kit_paths.paths.Library(Path("kit.lib"), cells, 1e-9, 1e-12, 1.2, 25.0, {}, None)


NISCALE_INDEX = [10e-12, 40e-12, 160e-12, 640e-12]           # s
KIT_INDEX = [18.6e-12, 40e-12 * (1 + 1e-10), 96.6e-12, 174e-12, 329.4e-12, 2507.4e-12]


def setup_of(niscale_cells=(INV1,)):
    niscale = library({cell: cell_model(NISCALE_INDEX, 500e-12) for cell in niscale_cells})
    limits = library({cell: cell_model(KIT_INDEX, 174e-12, output="X" if "buf" in cell else "Y")
                      for cell in kit_paths.CELLS})
    return SimpleNamespace(niscale=niscale, limits=limits)


def case_of(name, cells, loads=None):
    instances = [kit_paths.paths.Instance(cell, f"stage{number}", {"A": f"n{number}", "Y": f"n{number + 1}"})
                 for number, cell in enumerate(cells, 1)]
    return kit_paths.paths.PathCase(name, Path(f"{name}.v"), name, "n1", f"n{len(cells) + 1}", instances,
                                    loads or {}, 1.0)


def test_transitions_merge_where_niscale_and_kit_agree():
    found = kit_paths.transitions(case_of("paths_inv1_inv2", [INV1]), setup_of())
    # niscale's 640 ps lies past its 500 ps max_transition, the kit's 329.4 ps past its 174 ps
    assert [(source, round(value * 1e12, 3)) for source, value in found] == [
        ("niscale", 10.0), ("kit", 18.6), ("both", 40.0), ("kit", 96.6), ("niscale", 160.0), ("kit", 174.0)]


def test_transitions_of_a_cell_niscale_lacks_are_the_kits():
    found = kit_paths.transitions(case_of("paths_inv1_inv2", [INV1]), setup_of(niscale_cells=()))
    assert [source for source, _ in found] == ["kit"] * 4


def test_plan_skips_other_cells_heavy_loads_and_transitions_off_the_kits_index():
    setups = {TYPICAL: setup_of()}
    cases = [case_of("paths_mixed", [INV1, "sg13g2_nand2_1"]),
             case_of("paths_inv1_heavy", [INV1], loads={"n2": 0.4e-12}),
             case_of("paths_inv1_fo1", [INV1])]
    jobs, skipped = kit_paths.plan(setups, cases)
    assert [(job.case, job.source, round(job.transition * 1e12, 3)) for job in jobs] == [
        ("paths_inv1_fo1", "kit", 18.6), ("paths_inv1_fo1", "both", 40.0), ("paths_inv1_fo1", "kit", 96.6),
        ("paths_inv1_fo1", "niscale", 160.0), ("paths_inv1_fo1", "kit", 174.0)]
    assert [item["case"] for item in skipped] == ["paths_mixed", "paths_inv1_heavy", "paths_inv1_fo1"]
    assert skipped[0]["reason"] == "cells outside the six: sg13g2_nand2_1"
    assert "stage1 drives 400 fF on n2, past sg13g2_inv_1's max_capacitance 300 fF" in skipped[1]["reason"]
    assert skipped[2]["source"] == "niscale" and skipped[2]["transition_s"] == 10e-12
    assert skipped[2]["reason"].startswith("input transition 1e-11 s outside sg13g2_inv_1's")


# OPENSTA LIMITS

LIMITS_LOG = """kit_paths checks
max slew

Pin                                    Limit    Slew   Slack
------------------------------------------------------------
stage1/A                                2.51    5.00   -2.49 (VIOLATED)

max fanout

Pin                                   Limit Fanout  Slack
---------------------------------------------------------
stage1/Y                                  8     12     -4 (VIOLATED)

max capacitance

Pin                                    Limit     Cap   Slack
------------------------------------------------------------
stage3/Y                                0.30    1.00   -0.70 (VIOLATED)

kit_paths done
"""


def fake_sta(monkeypatch, log, returncode=0):
    scripts = []

    def run(command, **options):
        scripts.append(Path(command[-1]).read_text())
        return subprocess.CompletedProcess(command, returncode, log, "")
    monkeypatch.setattr(kit_paths.subprocess, "run", run)
    return scripts


def test_limits_read_from_the_opensta_report(monkeypatch):
    scripts = fake_sta(monkeypatch, LIMITS_LOG)
    case = case_of("paths_inv1_fo12", [INV1, INV1], loads={"n3": 36e-15})
    found = kit_paths.sta_limits(library({}), case, 5e-9)
    assert found == {"slew": ["stage1/A slew 5.00 past 2.51"], "capacitance": ["stage3/Y capacitance 1.00 past 0.30"],
                     "fanout": ["stage1/Y fanout 12 past 8"]}
    # 5 ns and 36 fF in the library's ns and pF
    assert "set transition 5\n" in scripts[0] and "set loads {{n3 0.036}}" in scripts[0]


@pytest.mark.parametrize("log, returncode", [(LIMITS_LOG.replace("kit_paths done", ""), 0), (LIMITS_LOG, 1)])
def test_limit_check_that_did_not_finish_fails(monkeypatch, log, returncode):
    fake_sta(monkeypatch, log, returncode)
    with pytest.raises(kit_paths.KitPathsError, match="OpenSTA limit check of paths_inv1_fo1 failed"):
        kit_paths.sta_limits(library({}), case_of("paths_inv1_fo1", [INV1]), 5e-9)


# NGSPICE

@pytest.fixture
def extracted_file(tmp_path, monkeypatch):
    path = tmp_path / "sg13g2_extracted.spice"
    path.write_text(INV1_MAGIC)
    monkeypatch.setattr(kit_paths, "EXTRACTED", path)
    return path


def deck_with(includes=1):
    return "\n".join(["* path deck", *[f".include {kit.cell_spice()}"] * includes, ".end"]) + "\n"


def test_deck_swaps_the_kits_cells_for_the_extracted(extracted_file):
    assert kit_paths.netlist_deck(deck_with(), "plain") == deck_with()
    lines = kit_paths.netlist_deck(deck_with(), "extracted").splitlines()
    digest = kit_paths.hashlib.sha256(INV1_MAGIC.encode()).hexdigest()
    assert lines == ["* path deck", f".include {extracted_file}", f"* extracted cells sha256 {digest}", ".end"]


@pytest.mark.parametrize("includes", [0, 2])
def test_deck_without_one_include_of_the_kits_cells_fails(extracted_file, includes):
    with pytest.raises(kit_paths.KitPathsError, match="exactly once"):
        kit_paths.netlist_deck(deck_with(includes), "extracted")


SWITCHED = {"input_rise": 1.0e-9, "output_rise": 1.15e-9, "input_fall": 3.0e-9, "output_fall": 3.12e-9}


@pytest.mark.parametrize("levels, output_edges", [((1.2, 0.0, 1.2), {"rise": "fall", "fall": "rise"}),
                                                  ((0.0, 1.2, 0.0), {"rise": "rise", "fall": "fall"}),
                                                  ((1.085, 0.115, 1.085), {"rise": "fall", "fall": "rise"})])
def test_simulated_delays_by_hand(monkeypatch, levels, output_edges):
    values = dict(SWITCHED, level_start=levels[0], level_rise=levels[1], level_fall=levels[2])
    monkeypatch.setattr(kit_paths.spice, "run", lambda deck, expect: SimpleNamespace(values=values))
    delays, edges = kit_paths.simulate("* deck\n", SimpleNamespace(vdd=1.2))
    assert delays == {"rise": pytest.approx(150e-12), "fall": pytest.approx(120e-12)}
    assert edges == output_edges


# settled within 10 % of 1.2 V, so 0.12 V off a rail
@pytest.mark.parametrize("levels", [(1.2, 0.125, 1.2), (1.075, 0.0, 1.2), (1.2, 1.2, 1.2), (1.2, 0.0, 0.0)])
def test_output_that_did_not_settle_and_switch_fails(monkeypatch, levels):
    values = dict(SWITCHED, level_start=levels[0], level_rise=levels[1], level_fall=levels[2])
    monkeypatch.setattr(kit_paths.spice, "run", lambda deck, expect: SimpleNamespace(values=values))
    with pytest.raises(kit_paths.KitPathsError, match="did not settle and switch"):
        kit_paths.simulate("* deck\n", SimpleNamespace(vdd=1.2))


# ONE JOB, OPENSTA AND NGSPICE STUBBED

@pytest.fixture
def job(monkeypatch, extracted_file):
    case = case_of("paths_inv1_fo1", [INV1])
    setup = SimpleNamespace(corner=kit.corner(TYPICAL), library=library({}), limits=library({}))
    state = SimpleNamespace(limits={"slew": [], "capacitance": [], "fanout": []},
                            sta={"rise": (110e-12, "fall"), "fall": (90e-12, "rise")},
                            ngspice={"extracted": {"rise": 100e-12, "fall": 120e-12},
                                     "plain": {"rise": 125e-12, "fall": 90e-12}},
                            output_edges={"rise": "fall", "fall": "rise"})
    monkeypatch.setattr(kit_paths, "load", lambda corner_name: setup)
    monkeypatch.setattr(kit_paths, "CASES", {case.name: case})
    monkeypatch.setattr(kit_paths, "sta_limits", lambda library, case, transition: state.limits)
    monkeypatch.setattr(kit_paths.paths, "time_with_sta", lambda library, case, transition: {
        edge: SimpleNamespace(delay=delay, output_edge=output) for edge, (delay, output) in state.sta.items()})
    monkeypatch.setattr(kit_paths.paths, "path_cap", lambda case, corner: {})
    monkeypatch.setattr(kit_paths.paths, "path_deck", lambda *arguments: deck_with())

    def simulate(deck, corner):
        netlist = "extracted" if "extracted cells sha256" in deck else "plain"
        return state.ngspice[netlist], state.output_edges
    monkeypatch.setattr(kit_paths, "simulate", simulate)
    state.job = kit_paths.Job(TYPICAL, case.name, "both", 96.6e-12)
    return state


def test_error_of_opensta_against_ngspice_by_hand(job):
    row = kit_paths.run_job(job.job)
    assert row["problem"] == "" and row["skipped"] == ""
    rise, fall = row["edges"]
    # rise: (110 - 100) / 100 extracted, (110 - 125) / 125 plain; fall: (90 - 120) / 120 and (90 - 90) / 90
    assert rise["edge"] == "rise" and rise["output_edge"] == "fall" and rise["sta_s"] == 110e-12
    assert rise["error_extracted"] == pytest.approx(0.10) and rise["error_plain"] == pytest.approx(-0.12)
    assert fall["error_extracted"] == pytest.approx(-0.25) and fall["error_plain"] == pytest.approx(0.0)
    assert fall["ngspice_extracted_s"] == 120e-12 and fall["ngspice_plain_s"] == 90e-12


def test_job_past_the_kits_limits_is_skipped_and_fanout_noted(job):
    job.limits["fanout"] = ["stage1/Y fanout 12 past 8"]
    row = kit_paths.run_job(job.job)
    assert row["notes"] == ["max_fanout: stage1/Y fanout 12 past 8"] and len(row["edges"]) == 2

    job.limits["slew"] = ["stage1/A slew 5.00 past 2.51"]
    row = kit_paths.run_job(job.job)
    assert row["skipped"] == "OpenSTA: stage1/A slew 5.00 past 2.51" and row["edges"] == []


def test_job_with_a_bad_ngspice_delay_or_edge_fails(job):
    job.ngspice["plain"]["rise"] = 0.0
    row = kit_paths.run_job(job.job)
    assert row["edges"] == [] and row["problem"].startswith("ngspice path delay 0.0 s is not positive")

    job.ngspice["plain"]["rise"] = 125e-12
    job.output_edges = {"rise": "rise", "fall": "fall"}
    row = kit_paths.run_job(job.job)
    assert row["problem"] == "extracted: OpenSTA's output edge for the rise input is fall, ngspice's is rise"


# REPORT

def row_of(corner, case, errors, transition=96.6e-12):
    """One timed row; errors gives (extracted, plain) for the rise and the fall input."""
    edges = [{"edge": edge, "output_edge": edge, "sta_s": 100e-12 * (1 + extracted), "ngspice_extracted_s": 100e-12,
              "error_extracted": extracted, "ngspice_plain_s": 100e-12 * (1 + extracted) / (1 + plain),
              "error_plain": plain} for edge, (extracted, plain) in zip(("rise", "fall"), errors)]
    return {"corner": corner, "case": case, "source": "both", "transition_s": transition, "edges": edges,
            "skipped": "", "problem": "", "notes": []}


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_of_either_sign_in_either_order(reverse):
    rows = [row_of(TYPICAL, "paths_inv1_fo1", [(-0.12, 0.03), (0.05, 0.01)]),
            row_of(TYPICAL, "paths_buf1_buf4", [(-0.08, 0.04), (0.07, -0.02)])]
    rows = rows[::-1] if reverse else rows
    positive, negative = kit_paths.worst(rows, "extracted", 1), kit_paths.worst(rows, "extracted", -1)
    assert (positive["error"], positive["case"], positive["edge"]) == (0.07, "paths_buf1_buf4", "fall")
    assert (negative["error"], negative["case"], negative["edge"]) == (-0.12, "paths_inv1_fo1", "rise")
    assert kit_paths.worst(rows, "plain", 1)["error"] == 0.04
    assert kit_paths.worst(rows, "plain", -1)["ngspice_s"] == pytest.approx(107e-12 / 0.98)


def test_worst_without_an_error_of_that_sign_is_none():
    rows = [row_of(TYPICAL, "paths_inv1_fo1", [(0.0, 0.02), (0.03, 0.01)])]
    assert kit_paths.worst(rows, "extracted", -1) is None and kit_paths.worst(rows, "plain", -1) is None


def test_summary_by_hand():
    rows = [row_of(TYPICAL, "paths_inv1_fo1", [(-0.12, 0.03), (0.10, 0.01)]),
            row_of(TYPICAL, "paths_inv1_chain", [(0.1001, -0.04), (-0.05, 0.02)]),
            row_of("fast_1p65V_m40C", "paths_buf1_buf4", [(-0.101, 0.11), (0.02, -0.2)])]
    found = kit_paths.summary(rows)
    assert list(found) == [*kit_paths.CORNERS, "all"]

    # past 10 %: -0.12 and 0.1001 at typ, -0.101 at fast; 0.10 itself is within
    assert found[TYPICAL]["edges"] == 4 and found[TYPICAL]["extracted"]["past_bound"] == 2
    assert found[TYPICAL]["extracted"]["worst_positive"]["error"] == 0.1001
    assert found[TYPICAL]["extracted"]["worst_negative"]["error"] == -0.12
    assert found[TYPICAL]["plain"]["past_bound"] == 0
    assert found["fast_1p65V_m40C"]["extracted"]["past_bound"] == 1
    assert found["fast_1p65V_m40C"]["plain"]["past_bound"] == 2
    assert found["slow_1p35V_125C"] == {"edges": 0, **{netlist: {"worst_positive": None, "worst_negative": None,
                                                                 "past_bound": 0} for netlist in kit_paths.NETLISTS}}
    assert found["all"]["edges"] == 6 and found["all"]["extracted"]["past_bound"] == 3
    assert found["all"]["plain"]["worst_negative"]["case"] == "paths_buf1_buf4"


@pytest.mark.parametrize("field", ["error_extracted", "error_plain", "ngspice_plain_s", "sta_s"])
def test_summary_of_a_row_without_its_field_fails(field):
    row = row_of(TYPICAL, "paths_inv1_fo1", [(-0.12, 0.03), (0.05, -0.01)])
    del row["edges"][0][field]
    with pytest.raises(KeyError, match=field):
        kit_paths.summary([row])


def test_worst_in_words_by_hand():
    item = {"error": -0.1133, "corner": TYPICAL, "case": "paths_buf1_buf4", "transition_s": 18.6e-12,
            "edge": "rise", "sta_s": 199.36e-12, "ngspice_s": 224.84e-12}
    assert kit_paths.describe(item) == ("-11.33%  paths_buf1_buf4 typ_1p20V_25C 18.60 ps rise input "
                                        "(OpenSTA 199.36 ps, ngspice 224.84 ps)")
    assert kit_paths.describe(None) == "none"


def test_report_text_lists_rows_failures_skips_and_summary():
    rows = [row_of(TYPICAL, "paths_inv1_fo1", [(-0.12, 0.03), (0.05, -0.01)])]
    failed = dict(row_of(TYPICAL, "paths_inv1_fo4", []), problem="the output did not settle")
    skipped = [{"corner": TYPICAL, "case": "paths_mixed", "transition_s": None, "reason": "cells outside the six"},
               {"corner": TYPICAL, "case": "paths_inv1_fo1", "transition_s": 10e-12, "reason": "past the index"}]
    text = kit_paths.report_text([*rows, failed], skipped, kit_paths.summary(rows), ["a note"])
    lines = text.splitlines()
    # OpenSTA 88 ps, extracted 100 ps, plain 88 / 1.03 = 85.44 ps
    assert ("typ_1p20V_25C    paths_inv1_fo1           both        96.60 rise     88.00    100.00  -12.00%"
            "     85.44   +3.00%") in lines
    assert "typ_1p20V_25C    paths_inv1_fo4           both        96.60 FAILED the output did not settle" in lines
    assert "  typ_1p20V_25C paths_mixed: cells outside the six" in lines
    assert "  typ_1p20V_25C paths_inv1_fo1 at 10.00 ps: past the index" in lines
    assert "  a note" in lines and "    extracted edges past 10%: 1" in lines
    assert "    plain     worst positive  +3.00%  paths_inv1_fo1 typ_1p20V_25C 96.60 ps rise input " \
           "(OpenSTA 88.00 ps, ngspice 85.44 ps)" in lines
    assert kit_paths.report_text([], [], {}, []).split("SKIPPED\n")[1].startswith("  none\n")
