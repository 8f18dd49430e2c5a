import pytest

from niscale import netlist


def normalise(text):
    lines = []
    for line in text.strip().splitlines():
        words = line.lower().split()
        if words[0].startswith("x"):
            params = sorted(f"{key}={netlist.value(number):.6g}"
                            for key, _, number in (word.partition("=") for word in words[6:]))
            words = words[:6] + params
        lines.append(" ".join(words))
    return sorted(lines)


@pytest.mark.parametrize("name", ["sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_inv_4", "sg13g2_inv_8",
                                  "sg13g2_buf_1", "sg13g2_buf_4"])
def test_written_subcircuit_equals_the_kits(name):
    cell = netlist.read_cell(name)
    assert normalise(netlist.write_subckt(cell)) == normalise(netlist.kit_subckt(name))


def test_inverter_stage(inv1):
    (stage,) = inv1.stages
    assert (stage.input, stage.output) == ("A", "Y")
    assert stage.nmos.w == pytest.approx(0.74e-6) and stage.pmos.w == pytest.approx(1.12e-6)
    assert stage.nmos.l == pytest.approx(0.13e-6) and stage.nmos.ad == pytest.approx(2.516e-13, rel=1e-9, abs=0.0)


def test_buffer_has_two_stages_in_order():
    cell = netlist.read_cell("sg13g2_buf_1")
    assert [(stage.input, stage.output) for stage in cell.stages] == [("A", "net1"), ("net1", "X")]


def test_nand_is_refused_by_name():
    with pytest.raises(netlist.NetlistError, match="sg13g2_nand2_1"):
        netlist.read_cell("sg13g2_nand2_1")


def test_unknown_cell_names_what_exists():
    with pytest.raises(netlist.NetlistError, match="nokit_inv_1.*sg13g2_inv_1"):
        netlist.read_cell("nokit_inv_1")


def test_garbled_device_line():
    spice = (".subckt sg13g2_inv_1 Y A VDD VSS\n"
             "XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=13O.00n ng=1 ad=1 as=1 pd=1 ps=1\n"
             "XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=1 as=1 pd=1 ps=1\n.ends\n")
    with pytest.raises(netlist.NetlistError, match="not a number"):
        netlist.read_cell("sg13g2_inv_1", spice_text=spice)


def test_missing_geometry_parameter():
    spice = (".subckt sg13g2_inv_1 Y A VDD VSS\n"
             "XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 as=1 pd=1 ps=1\n"
             "XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=1 as=1 pd=1 ps=1\n.ends\n")
    with pytest.raises(netlist.NetlistError, match="has no ad"):
        netlist.read_cell("sg13g2_inv_1", spice_text=spice)


def test_missing_ends():
    spice = ".subckt sg13g2_inv_1 Y A VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=1u l=1u ad=1 as=1 pd=1 ps=1\n"
    with pytest.raises(netlist.NetlistError, match="no .ends"):
        netlist.read_cell("sg13g2_inv_1", spice_text=spice)


def test_geometries_of_the_buffers():
    cells = [netlist.read_cell(name) for name in ("sg13g2_inv_1", "sg13g2_buf_1")]
    found = netlist.geometries(cells)
    assert ("n", 0.55e-6, 0.13e-6) in found and ("p", 1.12e-6, 0.13e-6) in found
    assert len(found) == 4


def test_changed_device_reaches_the_written_subcircuit(inv1):
    changed = netlist.with_device(inv1, "XN0", l=0.26e-6)
    assert "l=2.6e-07" in netlist.write_subckt(changed)


# BUFFERS

@pytest.mark.parametrize("name, first, second", [
    ("sg13g2_buf_1", ((0.55e-6, 1), (0.84e-6, 1)), ((0.74e-6, 1), (1.12e-6, 1))),
    ("sg13g2_buf_4", ((0.74e-6, 1), (1.68e-6, 2)), ((2.96e-6, 4), (4.48e-6, 4))),
])
def test_buffer_stages_and_their_devices(name, first, second):
    cell = netlist.read_cell(name)
    assert [(stage.input, stage.output) for stage in cell.stages] == [("A", "net1"), ("net1", "X")]
    for stage, expected in zip(cell.stages, (first, second)):
        for transistor, kind, (width, fingers) in zip((stage.nmos, stage.pmos), "np", expected):
            assert transistor.kind == kind
            assert transistor.w == pytest.approx(width, rel=1e-9, abs=0.0)
            assert transistor.l == pytest.approx(0.13e-6, rel=1e-9, abs=0.0)
            assert transistor.ng == fingers


def made_up_cell(name, devices):
    """SPICE and CDL text of a cell with input A and output X, one inverter per (input, output) pair."""
    lines = [f".subckt {name} X A VDD VSS"]
    for number, (gate, drain) in enumerate(devices):
        lines += [f"XN{number} {drain} {gate} VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 "
                  f"as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1",
                  f"XP{number} {drain} {gate} VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 "
                  f"as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1"]
    spice = "\n".join(lines + [".ends"]) + "\n"
    cdl = f".SUBCKT {name} X A VDD VSS\n*.PININFO A:I X:O VDD:B VSS:B\n.ENDS\n"
    return spice, cdl


def test_three_stages_are_refused_by_name():
    spice, cdl = made_up_cell("nokit_buf_3", [("A", "net1"), ("net1", "net2"), ("net2", "X")])
    with pytest.raises(netlist.NetlistError, match="nokit_buf_3: 3 stages"):
        netlist.read_cell("nokit_buf_3", spice_text=spice, cdl_text=cdl)


@pytest.mark.parametrize("devices", [
    [("A", "net1")],                          # X driven by nothing
    [("A", "X"), ("net2", "net3")],           # a second inverter on a net nothing drives
])
def test_a_stage_off_the_chain_is_refused_by_name(devices):
    spice, cdl = made_up_cell("nokit_buf_1", devices)
    with pytest.raises(netlist.NetlistError, match="nokit_buf_1: its stages do not form one chain from A to X"):
        netlist.read_cell("nokit_buf_1", spice_text=spice, cdl_text=cdl)


def test_a_made_up_buffer_of_two_stages_reads():
    spice, cdl = made_up_cell("nokit_buf_2", [("net1", "X"), ("A", "net1")])
    cell = netlist.read_cell("nokit_buf_2", spice_text=spice, cdl_text=cdl)
    assert [(stage.input, stage.output) for stage in cell.stages] == [("A", "net1"), ("net1", "X")]
