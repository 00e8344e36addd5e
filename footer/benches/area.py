"""The area bench: the footer strip's area as a share of the bank without it, from the bank's GDS."""

import os
import sys
from pathlib import Path

import klayout.db as db

from ..errors import FooterError
from ..spice import netlist, reduce

FIGURES = ("overhead_pct", "footer_um2", "array_um2")
GDS_HEADER = b"\x00\x06\x00\x02"  # the HEADER record that opens every GDSII stream


class AreaError(FooterError):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise AreaError(f"{path}: no such layout")
    # KLayout reads other formats too, so a file that does not open as GDSII is refused before it is read
    with path.open("rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise AreaError(f"{path}: not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise AreaError(f"{path}: cannot read the layout ({error})") from None
    return layout


def cell(layout, name, path):
    if not layout.has_cell(name):
        raise AreaError(f"{path} holds no cell {name}")
    found = layout.cell(name)
    if found.bbox().empty():
        raise AreaError(f"cell {name} of {path} is empty")
    return found


def placed_footer(bank, footer):
    """The footer's box in the bank's coordinates, which must hold exactly one placement of it on its bottom edge."""
    places = bank.begin_instances_rec()
    places.targets = [footer.cell_index()]
    boxes = []
    while not places.at_end():
        boxes.append(footer.bbox().transformed(places.trans() * places.inst_trans()))
        places.next()

    dbu = bank.layout().dbu
    if not boxes:
        raise AreaError(f"{bank.name} holds no instance of {footer.name}")
    if len(boxes) > 1:
        raise AreaError(f"{bank.name} places {footer.name} {len(boxes)} times, where the bench takes one footer")
    [box] = boxes
    if box.bottom != bank.bbox().bottom:
        raise AreaError(f"{footer.name} is placed at y = {box.bottom * dbu:g} um in {bank.name}, not on the bank's "
                        f"bottom edge at {bank.bbox().bottom * dbu:g} um")
    return box


def beside(bank, footer, placed):
    """Drawn shapes of the bank outside its footer that reach below the footer's top edge."""
    layout = bank.layout()
    band = db.Box(bank.bbox().left, bank.bbox().bottom, bank.bbox().right, placed.top)
    shapes = db.RecursiveShapeIterator(layout, bank, list(layout.layer_indexes()), band, True)
    shapes.unselect_cells([footer.cell_index()])
    shapes.shape_flags = db.Shapes.SBoxes | db.Shapes.SPolygons | db.Shapes.SPaths
    found = 0
    while not shapes.at_end():
        found += 1
        shapes.next()
    return found


def layout_ports(path, bank_name):
    """The texts labelled in the bank's top cell."""
    return set(label_places(path, bank_name))


def label_places(path, bank_name):
    """{text: (x, y) in um} of the labels in the bank's top cell, each text at its first place."""
    layout = read(path)
    top = cell(layout, bank_name, path)
    places = {}
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                where = shape.text.trans.disp
                places.setdefault(shape.text_string, (where.x * layout.dbu, where.y * layout.dbu))
    return places


def measure(path, bank_name, footer_name):
    layout = read(path)
    bank, footer = cell(layout, bank_name, path), cell(layout, footer_name, path)
    placed = placed_footer(bank, footer)
    dbu = layout.dbu

    # the footer runs along the bank's bottom and the vdd strap column beside it is empty there, so the bank
    # without its footer is the bank's full width over the height above the footer
    crowded = beside(bank, footer, placed)
    if crowded:
        raise AreaError(f"{crowded} shapes of {bank.name} outside {footer.name} reach below its top edge at "
                        f"{placed.top * dbu:g} um, so the bank without it is not the band above it")
    box = bank.bbox()
    rest = box.width() * (box.height() - placed.height())
    if rest <= 0:
        raise AreaError(f"{bank.name} holds nothing above {footer.name}")

    footer_area = footer.bbox().width() * footer.bbox().height()
    figures = {"overhead_pct": 100 * footer_area / rest, "footer_um2": footer_area * dbu ** 2,
               "array_um2": rest * dbu ** 2}
    sizes = (f"{footer.name} {footer.bbox().width() * dbu:g} x {footer.bbox().height() * dbu:g} um, "
             f"{bank.name} {box.width() * dbu:g} x {box.height() * dbu:g} um")
    return figures, sizes


def netlist_bank(path, bank_name):
    """The ports of the bank's subcircuit in the netlist under test, so that the figure belongs to that circuit."""
    if not path:
        raise AreaError("no netlist: give --netlist or set $SIGNOFF_NETLIST")
    try:
        found = netlist.read(path).subcircuit(bank_name)
    except netlist.NetlistError as error:
        raise AreaError(str(error)) from None
    return found.ports


def main(options):
    if options.reduced:
        layout = reduce.check(options.netlist or os.environ.get("SIGNOFF_NETLIST") or "", options.reduced)
        if layout.resolve() != Path(options.gds).resolve():
            raise AreaError(f"{options.reduced} was reduced from {layout}, not from {options.gds}")
    figures, sizes = measure(options.gds, options.bank, options.footer)
    ports = netlist_bank(options.netlist or os.environ.get("SIGNOFF_NETLIST"), options.bank)
    labels = layout_ports(options.gds, options.bank)
    if set(ports) != labels:
        raise AreaError(f"the netlist's {options.bank} has ports {' '.join(sorted(set(ports) - labels)) or '-'} that the "
                        f"layout does not label, and the layout labels {' '.join(sorted(labels - set(ports))) or '-'} "
                        "that the netlist lacks, so the layout is not the circuit under test")
    sys.stdout.write("".join(f"{name} = {figures[name]:.4g}\n" for name in FIGURES))
    print(f"footer: area bench: {sizes}", file=sys.stderr)
    return 0
