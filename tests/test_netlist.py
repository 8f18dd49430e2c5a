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
    assert stage.nmos.l == pytest.approx(0.13e-6) and stage.nmos.ad == pytest.approx(2.516e-13)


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
