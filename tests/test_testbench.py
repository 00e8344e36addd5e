import pytest

from footer.benches import testbench
from footer.spice import netlist
from footer.errors import FooterError

from conftest import ROOT, write_testbench

PORTS = "wl[0] wl[1] bl[0] bl[1] blb[0] blb[1] wake vgnd vdd vss".split()


def ports_of(model):
    return PORTS


def read(path):
    return testbench.read(path, ports_of)


@pytest.mark.parametrize("name, rows, columns", [("wake_buffer", 16, 16), ("log_buffer", 8, 16)])
def test_drawn_testbench_roles(name, rows, columns):
    path = ROOT / f"build/netlist/sim/{name}_tb.spice"
    if not path.exists():
        pytest.fail(f"{path} is missing: run make netlists")
    ports = [*(f"wl[{row}]" for row in range(rows)), *(f"bl[{column}]" for column in range(columns)),
             *(f"blb[{column}]" for column in range(columns)), "wake", "vgnd", "vdd", "vss"]
    bench = testbench.read(path, lambda model: ports)
    assert (bench.instance, bench.model) == ("xbank", name)
    assert (bench.supply, bench.wake, bench.tie, bench.tie_ohms) == ("vvdd", "vwake", "rtie", 1e15)
    assert bench.wordlines == {row: f"vwl{row}" for row in range(rows)}
    assert len(bench.bitlines) == 2 * columns and bench.bitlines["blb", 3] == "vblb3"
    assert bench.nodes[-4:] == ["wake", "vgnd", "vdd", "0"] and bench.nodes[0] == "wl0"


def test_sources_are_the_supply_and_bit_lines(tmp_path):
    bench = read(write_testbench(tmp_path, "bank", PORTS))
    assert bench.sources() == ["vvdd", "vbl0", "vbl1", "vblb0", "vblb1"]


def test_new_source_values(tmp_path):
    bench = read(write_testbench(tmp_path, "bank", PORTS))
    lines = bench.lines({"vwake": "0"})
    assert "vwake wake 0 0" in lines and "vvdd vdd 0 {vdd}" in lines
    assert "xbank wl0 wl1 bl0 bl1 blb0 blb1 wake vgnd vdd 0 bank" in lines
    with pytest.raises(testbench.TestbenchError, match="no element vnone"):
        bench.lines({"vnone": "0"})


def test_no_tie_fails(tmp_path):
    with pytest.raises(testbench.TestbenchError, match="0 resistors tie the rail"):
        read(write_testbench(tmp_path, "bank", PORTS, tie=None))


def test_a_closed_tie_fails(tmp_path):
    with pytest.raises(testbench.TestbenchError, match="not open"):
        read(write_testbench(tmp_path, "bank", PORTS, tie="1k"))


def test_a_missing_word_line_source_fails(tmp_path):
    with pytest.raises(testbench.TestbenchError, match=r"0 sources from ground drive word line wl\[1\]"):
        read(write_testbench(tmp_path, "bank", PORTS, skip=("vwl1",)))


def test_a_missing_supply_fails(tmp_path):
    with pytest.raises(testbench.TestbenchError, match="drive the supply"):
        read(write_testbench(tmp_path, "bank", PORTS, skip=("vvdd",)))


def test_two_instances_fail(tmp_path):
    path = write_testbench(tmp_path, "bank", PORTS)
    path.write_text(path.read_text().replace(".GLOBAL", "xother a b bank2\n.GLOBAL"))
    with pytest.raises(testbench.TestbenchError, match="2 subcircuit instances"):
        read(path)


def test_wrong_node_count_fails(tmp_path):
    with pytest.raises(testbench.TestbenchError, match="has 10 nodes where the bank bank has 9 ports"):
        testbench.read(write_testbench(tmp_path, "bank", PORTS), lambda model: PORTS[1:])


def test_vss_off_ground_fails(tmp_path):
    path = write_testbench(tmp_path, "bank", PORTS)
    path.write_text(path.read_text().replace("vdd GND bank", "vdd vneg bank"))
    with pytest.raises(testbench.TestbenchError, match="vss goes to vneg"):
        read(path)


def test_bus_names_that_clash_fail(tmp_path):
    path = write_testbench(tmp_path, "bank", PORTS)
    path.write_text(path.read_text().replace(".GLOBAL", "cextra wl0 GND 1f\n.GLOBAL"))
    with pytest.raises(testbench.TestbenchError, match="take the same name"):
        read(path)


def test_missing_testbench_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="no such netlist"):
        read(tmp_path / "absent.spice")


def test_garbled_testbench_fails(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text("** garbled\nxbank wl[0] wl[1\n+ .subckt\n")
    with pytest.raises(FooterError, match="garbled.spice:2"):
        read(path)
