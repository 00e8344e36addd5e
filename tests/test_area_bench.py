import klayout.db as db
import pytest

from footer.benches import area as area_bench
from footer.__main__ import main

from conftest import ROOT

BOUNDARY = (235, 4)
MET2 = (69, 20)
CELL = (2660, 4640)
STRAP = 1300  # the vdd strap's met1 beyond the array, in layout/bank.py
IMPLANT = 0.125  # the first column's tap implant past the array's edge, in layout/bitcell.py, in um
NWELL = (64, 20)
GDS = ROOT / "build/gds"
PORTS = ("wake", "vgnd", "vss")
LABEL = (68, 5)


@pytest.fixture(autouse=True)
def bank_netlist(tmp_path, monkeypatch):
    """A netlist of the bank whose ports the test banks label, given as signoff gives it."""
    path = tmp_path / "bank.spice"
    path.write_text(f".subckt wake_buffer {' '.join(PORTS)}\nr1 wake vgnd 1k\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    return path


def bank_gds(path, rows=4, columns=3, cell=CELL, footer=(7980, 3185), strap=STRAP, footer_y=0, footers=1,
             footer_first=True, array_y=None, extra=None):
    """A bank in the form that layout/bank.py writes: an array of a box cell over a footer strip at y = 0 and a
    strap beside the array. Sizes are in nm."""
    layout = db.Layout()
    layout.dbu = 0.001
    boundary = layout.layer(*BOUNDARY)
    names = ["footer", "wake_buffer"] if footer_first else ["wake_buffer", "footer"]
    made = {name: layout.create_cell(name) for name in names}
    bitcell = layout.create_cell("bitcell")
    bitcell.shapes(boundary).insert(db.Box(0, 0, *cell))
    made["footer"].shapes(boundary).insert(db.Box(0, 0, *footer))

    bank = made["wake_buffer"]
    array_y = footer[1] if array_y is None else array_y
    bank.insert(db.CellInstArray(bitcell.cell_index(), db.Trans(0, array_y), db.Vector(cell[0], 0),
                                 db.Vector(0, cell[1]), columns, rows))
    if footers:
        bank.insert(db.CellInstArray(made["footer"].cell_index(), db.Trans(0, footer_y), db.Vector(0, 10 * footer[1]),
                                     db.Vector(0, 0), footers, 1))
    width = columns * cell[0]
    if strap:
        bank.shapes(layout.layer(*MET2)).insert(db.Box(width, array_y, width + strap, array_y + rows * cell[1]))
    if extra:
        bank.shapes(layout.layer(*MET2)).insert(extra)
    for index, port in enumerate(PORTS):
        bank.shapes(layout.layer(*LABEL)).insert(db.Text(port, db.Trans(100 * index, array_y + 100)))
    layout.write(str(path))
    return path


def figures(capsys, *options):
    assert main(["bench", "area", *map(str, options)]) == 0
    out, _ = capsys.readouterr()
    found = dict(line.split(" = ") for line in out.splitlines())
    assert list(found) == list(area_bench.FIGURES)
    return {name: float(value) for name, value in found.items()}


def failure(capsys, *options):
    assert main(["bench", "area", *map(str, options)]) == 1
    return capsys.readouterr().err


def hand(footer_width, footer_height, bank_width, bank_height):
    return 100 * footer_width * footer_height / (bank_width * (bank_height - footer_height))


# hand calculation

@pytest.mark.parametrize("rows, columns, footer, strap", [(4, 3, (7980, 3185), STRAP), (2, 5, (13300, 2000), 0),
                                                          (16, 16, (42560, 3185), STRAP)],
                         ids=["small", "no strap", "wake buffer"])
def test_overhead_by_hand(tmp_path, capsys, rows, columns, footer, strap):
    path = bank_gds(tmp_path / "bank.gds", rows, columns, footer=footer, strap=strap)
    found = figures(capsys, "--gds", path)
    bank_width, bank_height = (columns * CELL[0] + strap) / 1000, (footer[1] + rows * CELL[1]) / 1000
    footer_width, footer_height = footer[0] / 1000, footer[1] / 1000
    assert found["overhead_pct"] == pytest.approx(hand(footer_width, footer_height, bank_width, bank_height), rel=1e-3)
    assert found["footer_um2"] == pytest.approx(footer_width * footer_height, rel=1e-3)
    assert found["array_um2"] == pytest.approx(bank_width * (bank_height - footer_height), rel=1e-3)


@pytest.mark.parametrize("footer_first", [True, False], ids=["footer first", "bank first"])
@pytest.mark.parametrize("footer", [(5000, 1500), (12000, 6000)],
                         ids=["narrower than the array", "wider than the bank"])
def test_overhead_in_either_cell_order(tmp_path, capsys, footer_first, footer):
    # a footer wider than the array and strap sets the bank's width itself
    path = bank_gds(tmp_path / "bank.gds", 3, 3, footer=footer, footer_first=footer_first)
    bank_width = max(footer[0], 3 * CELL[0] + STRAP) / 1000
    bank_height = (footer[1] + 3 * CELL[1]) / 1000
    expected = hand(footer[0] / 1000, footer[1] / 1000, bank_width, bank_height)
    assert figures(capsys, "--gds", path)["overhead_pct"] == pytest.approx(expected, rel=1e-3)


def test_named_cells(tmp_path, capsys, bank_netlist):
    bank_netlist.write_text(bank_netlist.read_text() + bank_netlist.read_text().replace("wake_buffer", "log_buffer"))
    layout = db.Layout()
    layout.read(str(bank_gds(tmp_path / "bank.gds")))
    layout.rename_cell(layout.cell("wake_buffer").cell_index(), "log_buffer")
    layout.rename_cell(layout.cell("footer").cell_index(), "log_buffer_footer")
    layout.write(str(tmp_path / "log.gds"))
    named = figures(capsys, "--gds", tmp_path / "log.gds", "--bank", "log_buffer", "--footer", "log_buffer_footer")
    assert named == figures(capsys, "--gds", tmp_path / "bank.gds")


def test_swapped_cells_fail(tmp_path, capsys):
    path = bank_gds(tmp_path / "bank.gds")
    assert "footer holds no instance of wake_buffer" in failure(capsys, "--gds", path, "--bank", "footer",
                                                                "--footer", "wake_buffer")


# the drawn banks, which CI builds with make all before the unit tests

# both banks place the cell of bitcell.gds, since the log buffer's sizing file takes its cell from the wake
# buffer's; the log buffer has 8 rows over a strip as wide as the wake buffer's
@pytest.mark.parametrize("bank, footer_cell, rows", [("wake_buffer", "footer", 16),
                                                      ("log_buffer", "log_buffer_footer", 8)],
                         ids=["wake_buffer", "log_buffer"])
def test_drawn_bank_by_hand(capsys, monkeypatch, bank, footer_cell, rows):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(ROOT / f"build/netlist/{bank}.spice"))
    for name in (bank, "bitcell", footer_cell):
        assert (GDS / f"{name}.gds").is_file(), f"{GDS / name}.gds is missing: run make layouts"
    boxes = {}
    for name in ("bitcell", footer_cell):
        layout = db.Layout()
        layout.read(str(GDS / f"{name}.gds"))
        boxes[name] = layout.cell(name).dbbox()
        if name == "bitcell":
            pitch = layout.cell(name).dbbox(layout.layer(*NWELL)).width()

    # the cell's pitch is its n-well's width, since the tap implant reaches past both side edges
    cell, footer = boxes["bitcell"], boxes[footer_cell]
    assert cell.width() == pytest.approx(pitch + 2 * IMPLANT)
    bank_width = IMPLANT + 16 * pitch + STRAP / 1000
    bank_height = footer.height() + rows * cell.height()
    expected = hand(footer.width(), footer.height(), bank_width, bank_height)
    found = figures(capsys, "--gds", GDS / f"{bank}.gds", "--bank", bank, "--footer", footer_cell)
    assert found["overhead_pct"] == pytest.approx(expected, rel=1e-3)
    assert found["array_um2"] == pytest.approx(bank_width * rows * cell.height(), rel=1e-3)


# failures

def test_missing_file_fails(tmp_path, capsys):
    assert "no such layout" in failure(capsys, "--gds", tmp_path / "absent.gds")


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "bank.gds"
    path.write_text("* not a layout\n.subckt wake_buffer a b\n.ends\n")
    assert "not a GDS file" in failure(capsys, "--gds", path)


def test_cut_short_file_fails(tmp_path, capsys):
    path = bank_gds(tmp_path / "bank.gds")
    path.write_bytes(path.read_bytes()[:200])
    assert "cannot read the layout" in failure(capsys, "--gds", path)


@pytest.mark.parametrize("cell", ["footer", "wake_buffer"])
def test_missing_cell_fails(tmp_path, capsys, cell):
    layout = db.Layout()
    layout.read(str(bank_gds(tmp_path / "bank.gds")))
    layout.delete_cell(layout.cell(cell).cell_index())
    layout.write(str(tmp_path / "cut.gds"))
    assert f"holds no cell {cell}" in failure(capsys, "--gds", tmp_path / "cut.gds")


def test_footer_not_placed_fails(tmp_path, capsys):
    path = bank_gds(tmp_path / "bank.gds", footers=0)
    assert "wake_buffer holds no instance of footer" in failure(capsys, "--gds", path)


def test_footer_placed_twice_fails(tmp_path, capsys):
    path = bank_gds(tmp_path / "bank.gds", footers=2)
    assert "places footer 2 times" in failure(capsys, "--gds", path)


def test_footer_on_top_fails(tmp_path, capsys):
    path = bank_gds(tmp_path / "bank.gds", footer_y=4 * CELL[1], array_y=0)
    assert "not on the bank's bottom edge at 0 um" in failure(capsys, "--gds", path)


def test_shape_beside_the_footer_fails(tmp_path, capsys):
    path = bank_gds(tmp_path / "bank.gds", extra=db.Box(3 * CELL[0] + 100, 0, 3 * CELL[0] + 600, 1000))
    assert "reach below its top edge at 3.185 um" in failure(capsys, "--gds", path)


def test_missing_netlist_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST")
    assert "no netlist" in failure(capsys, "--gds", bank_gds(tmp_path / "bank.gds"))


def test_netlist_without_the_bank_fails(tmp_path, capsys, bank_netlist):
    bank_netlist.write_text(".subckt other a b\nr1 a b 1k\n.ends\n")
    assert "no .subckt wake_buffer" in failure(capsys, "--gds", bank_gds(tmp_path / "bank.gds"))


def test_netlist_with_other_ports_fails(tmp_path, capsys, bank_netlist):
    bank_netlist.write_text(".subckt wake_buffer wake vgnd vdd\nr1 wake vgnd 1k\n.ends\n")
    error = failure(capsys, "--gds", bank_gds(tmp_path / "bank.gds"))
    assert "ports vdd that the layout does not label" in error and "labels vss that the netlist lacks" in error
