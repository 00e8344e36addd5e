"""usage: bank.py SIZING DEVICES OUT

SIZING is a bank's sizing file, DEVICES holds the device GDS from devices.tcl (the cell's three devices,
gated_ground.gds and diode.gds), and OUT receives NAME.gds for the bank and NAME_footer.gds, or footer.gds for
the wake buffer, for its footer strip.

The footer is a strip under the array, as wide as the array and with its straps at the column pitch. From its
top edge down: the vgnd band on met1, which the bottom row's vgnd rail meets; the gated-ground device, its drains
on the vgnd band and its sources on a vss line; the wake line; the substrate ties on a vss line. Its met2 straps
carry the array's vss straps down to both vss lines and its vgnd straps onto the vgnd band. The diode stands
beside the gated-ground device, its gate joined to its drain on li.
"""

import json
import math
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bitcell as cell_layout  # noqa: E402
from bitcell import (  # noqa: E402
    CUT, DIFF, DIFF_SPACE, IMPLANT_ENCLOSURE, LI, LI_ENCLOSURE_END, LI_SPACE, LICON, LICON_SPACE, LICON_TO_DIFF,
    MCON, MCON_SPACE, MET1, MET1_LABEL, MET1_SPACE, MET2, MET2_LABEL, NPC, NPC_ENCLOSURE, NSDM, POLY,
    POLY_ENCLOSURE, POLY_ENCLOSURE_END, PSDM, TAP, TAP_ENCLOSURE, TAP_ENCLOSURE_END, VIA, VIA1, VIA_ENCLOSURE,
    VIA_ENCLOSURE_END, Drawing, grid,
)

LI_LABEL = (67, 5)
MCON_ENCLOSURE, MCON_ENCLOSURE_END = 30, 60  # met1 around an mcon
FOOTER_DEVICES = ("gated_ground", "diode")
SIZE_TOLERANCE = 1  # nm


class LayoutError(SystemExit):
    """Stops the build with a message that names what is wrong."""


def layer_boxes(cell, layer):
    index = cell.layout().find_layer(*layer)
    return [] if index is None else sorted((shape.bbox() for shape in cell.shapes(index).each()),
                                           key=lambda box: (box.left, box.bottom))


class Fingers:
    """A generated device of one or more fingers, drawn about its origin: its contact columns left to right and
    the gate contacts above and below its diffusion."""

    def __init__(self, cell, fingers, width, length):
        self.cell = cell
        diffusion = layer_boxes(cell, DIFF)
        if len(diffusion) != 1 or diffusion[0].center() != db.Point(0, 0):
            raise LayoutError(f"{cell.name}: expected one diffusion drawn about the origin")
        self.diff = diffusion[0]
        li = layer_boxes(cell, LI)
        self.columns = [box for box in li if box.bottom < 0 < box.top]
        self.top_pads = [box for box in li if box.bottom > 0]
        self.bottom_pads = [box for box in li if box.top < 0]
        self.gates = [box for box in layer_boxes(cell, POLY) if box.bottom < self.diff.bottom and box.top > self.diff.top]
        if len(self.columns) != fingers + 1 or len(self.gates) != fingers:
            raise LayoutError(f"{cell.name}: expected {fingers} fingers with {fingers + 1} contact columns, found "
                              f"{len(self.gates)} gates and {len(self.columns)} columns")
        drawn = self.diff.height()
        if abs(drawn - round(width * 1000 / fingers)) > SIZE_TOLERANCE:
            raise LayoutError(f"{cell.name}: a finger is {drawn} nm wide, not the sizing file's "
                              f"{width * 1000 / fingers:g} nm")
        for gate in self.gates:
            if abs(gate.width() - round(length * 1000)) > SIZE_TOLERANCE:
                raise LayoutError(f"{cell.name}: a gate is {gate.width()} nm long, not the sizing file's "
                                  f"{length * 1000:g} nm")
        implants = layer_boxes(cell, NSDM)
        self.implant = sum(implants[1:], implants[0]) if implants else db.Box()

    def extent(self, layer):
        found = layer_boxes(self.cell, layer)
        return sum(found[1:], found[0]) if found else db.Box()


def read_footer_devices(layout, folder, sizing):
    devices = {}
    for role in FOOTER_DEVICES:
        size = sizing["footer"][role]
        cell = cell_layout.read_device(layout, folder, role, f"footer_{role}")
        devices[role] = Fingers(cell, int(size.get("fingers", 1)), size["w"], size["l"])
    return devices


def cuts_along(left, right, pitch=CUT + MCON_SPACE):
    """Centres of cuts spread evenly from left to right, ends included where they fit."""
    count = max(1, (right - left - CUT) // pitch + 1)
    first = left + CUT // 2 + (right - left - CUT - (count - 1) * pitch) // 2
    return [first + index * pitch for index in range(count)]


def footer(layout, name, devices, columns, cell_width, cell_places):
    """The footer strip of a bank of the given column count; returns the cell and its height and places."""
    gated, diode = devices["gated_ground"], devices["diode"]
    width = columns * cell_width
    li_pad = CUT // 2 + LI_ENCLOSURE_END

    # rows, from the device's centre; the top of the strip keeps the device's gate contacts clear of the bottom
    # row of cells, whose vgnd source contacts run down to its edge on li
    pad_top = max(box.top for box in gated.top_pads)
    pad_bottom = min(box.bottom for box in gated.bottom_pads)
    npc_top = gated.extent(NPC).top
    y_drain = gated.diff.top - CUT // 2 - 115  # the drains' mcons in the upper half of the fingers
    y_source = -y_drain
    band_bottom = y_drain - CUT // 2 - 85
    source_top = band_bottom - MET1_SPACE - 120
    source_bottom = min(y_source - CUT // 2 - MCON_ENCLOSURE_END, source_top - 2 * VIA_ENCLOSURE - VIA - 70)
    y_wake = (pad_bottom + max(box.top for box in gated.bottom_pads)) // 2
    wake_half = CUT // 2 + MCON_ENCLOSURE
    if source_bottom - (y_wake + wake_half) < MET1_SPACE:
        raise LayoutError("no room for the wake line between the vss line and the gate contacts")
    tap_top = min(gated.extent(POLY).bottom - 75, y_wake - wake_half - MET1_SPACE - 120)
    tap_bottom = tap_top - CUT - 2 * TAP_ENCLOSURE_END
    y_tap = (tap_top + tap_bottom) // 2
    tap_line_half = CUT // 2 + MCON_ENCLOSURE_END
    if (y_wake - wake_half) - (y_tap + tap_line_half) < MET1_SPACE:
        raise LayoutError("no room for the substrate ties' vss line under the wake line")
    bottom = grid(-(tap_bottom - IMPLANT_ENCLOSURE))
    top = grid(max(npc_top, pad_top) + 540)
    height = bottom + top
    y0 = bottom  # the device's centre in the strip

    cell = layout.create_cell(name)
    draw = Drawing(cell, width)
    xc = width // 2 // 5 * 5
    draw.place(gated, xc, y0)

    # gates: the contacts above and below are joined by li bars, and the bars by li at both ends
    top_bar = (pad_top - CUT, pad_top)
    bottom_bar = (pad_bottom, pad_bottom + CUT)
    join_left = xc + gated.columns[0].left - LI_SPACE - CUT
    join_right = xc + gated.columns[-1].right + LI_SPACE
    for low, high in (top_bar, bottom_bar):
        draw.box(LI, join_left, y0 + low, join_right + CUT, y0 + high)
    draw.box(LI, join_left, y0 + bottom_bar[0], join_left + CUT, y0 + top_bar[1])
    draw.box(LI, join_right, y0 + bottom_bar[0], join_right + CUT, y0 + top_bar[1])
    for pad in gated.bottom_pads:
        draw.cut(MCON, xc + pad.center().x, y0 + y_wake)
    draw.box(MET1, 0, y0 + y_wake - wake_half, width, y0 + y_wake + wake_half)

    # drains up to the vgnd band, sources down to the vss line
    for index, column in enumerate(gated.columns):
        draw.cut(MCON, xc + column.center().x, y0 + (y_drain if index % 2 else y_source))
    draw.box(MET1, 0, y0 + band_bottom, width, height)
    draw.box(MET1, 0, y0 + source_bottom, width, y0 + source_top)

    # the diode beside the fingers: source column down to the vss line, drain column up to the vgnd band and on
    # to its own gate, which a contact above the diffusion reaches
    x_diode = join_right + CUT + LI_SPACE - diode.columns[0].left
    if (x_diode + diode.diff.left) - (xc + gated.diff.right) < DIFF_SPACE:
        raise LayoutError("the diode is too close to the gated-ground device")
    draw.place(diode, x_diode, y0)
    source, drain = diode.columns
    draw.box(LI, x_diode + source.left, y0 + y_source - CUT // 2, x_diode + source.right, y0)
    draw.cut(MCON, x_diode + source.center().x, y0 + y_source)
    y_link = diode.diff.top + LICON_TO_DIFF + CUT // 2
    draw.box(LI, x_diode + drain.left, y0, x_diode + drain.right, y0 + y_link + CUT // 2)
    draw.cut(MCON, x_diode + drain.center().x, y0 + y_drain)
    gate = diode.gates[0]
    gate_pad = CUT // 2 + POLY_ENCLOSURE
    gate_pad_end = CUT // 2 + POLY_ENCLOSURE_END
    if y_link + gate_pad_end > top - LI_SPACE:
        raise LayoutError("the diode's gate contact does not fit under the top of the strip")
    draw.box(POLY, x_diode - gate_pad, y0 + y_link - gate_pad_end, x_diode + gate_pad, y0 + y_link + gate_pad_end)
    draw.box(POLY, x_diode + gate.left, y0 + gate.top - 10, x_diode + gate.right, y0 + y_link)
    draw.cut(LICON, x_diode, y0 + y_link)
    npc = CUT // 2 + NPC_ENCLOSURE
    draw.box(NPC, x_diode - npc, y0 + y_link - npc, x_diode + npc, y0 + y_link + npc)
    # the link from the gate contact to the drain column, which the opened-diode fault cuts
    draw.box(LI, x_diode - CUT // 2 - LI_ENCLOSURE_END, y0 + y_link - CUT // 2, x_diode + drain.right,
             y0 + y_link + CUT // 2)
    implant_right = x_diode + diode.implant.right
    draw.box(NSDM, xc + gated.implant.left, y0 + gated.implant.bottom, implant_right, y0 + gated.implant.top)

    # substrate ties along the bottom, on their own vss line
    tap_left, tap_right = TAP_ENCLOSURE + 160, width - TAP_ENCLOSURE - 160
    draw.box(TAP, tap_left, y0 + tap_bottom, tap_right, y0 + tap_top)
    draw.box(PSDM, tap_left - IMPLANT_ENCLOSURE, y0 + tap_bottom - IMPLANT_ENCLOSURE, tap_right + IMPLANT_ENCLOSURE,
             y0 + tap_top + IMPLANT_ENCLOSURE)
    ties = cuts_along(tap_left + TAP_ENCLOSURE, tap_right - TAP_ENCLOSURE, CUT + max(LICON_SPACE, MCON_SPACE))
    draw.box(LI, ties[0] - li_pad, y0 + y_tap - CUT // 2, ties[-1] + li_pad, y0 + y_tap + CUT // 2)
    for x in ties:
        draw.cut(LICON, x, y0 + y_tap)
        draw.cut(MCON, x, y0 + y_tap)
    draw.box(MET1, 0, y0 + y_tap - tap_line_half, width, y0 + y_tap + tap_line_half)

    # met2 straps at the column pitch: vss on the column edges, down to both vss lines; vgnd in the middle of
    # each column, onto the band
    side = cell_places["vss_strap"]
    strap_half = cell_places["vgnd_strap"]
    x_via = VIA_ENCLOSURE_END + VIA // 2
    for edge in range(columns + 1):
        x = edge * cell_width
        left, right = max(0, x - side), min(width, x + side)
        draw.box(MET2, left, y0 + y_tap - VIA // 2 - VIA_ENCLOSURE_END, right, height)
        x_cut = x_via if edge == 0 else width - x_via if edge == columns else x
        for y in (y_tap, (source_bottom + source_top) // 2):
            draw.cut(VIA1, x_cut, y0 + y, VIA)
    pair = (CUT + MCON_SPACE) // 2
    vias = cuts_along(y0 + band_bottom + VIA_ENCLOSURE_END, height - VIA_ENCLOSURE_END, VIA + 170)
    for column in range(columns):
        x = column * cell_width + cell_width // 2
        draw.box(MET2, x - strap_half, y0 + band_bottom, x + strap_half, height)
        for y in vias:
            for dx in (-pair, pair):
                draw.cut(VIA1, x + dx, y, VIA)

    places = {"wake": y0 + y_wake, "vss": y0 + y_tap, "vgnd": height - 200, "width": width}
    draw.label(MET1_LABEL, "vgnd", width // 4, places["vgnd"])
    draw.label(MET1_LABEL, "wake", width // 4, places["wake"])
    draw.label(MET1_LABEL, "vss", width // 4, places["vss"])
    return cell, height, places


def bank(layout, name, rows, columns, bitcell, cell_width, cell_height, cell_places, strip, strip_height, strip_places):
    """The array over its footer strip, with the vdd rails joined by a strap beyond the last column."""
    top = layout.create_cell(name)
    top.insert(db.CellInstArray(strip.cell_index(), db.Trans(0, 0)))
    for row in range(rows):
        for column in range(columns):
            mirror_x, mirror_y = column % 2, row % 2
            x = (column + mirror_x) * cell_width
            y = strip_height + (row + mirror_y) * cell_height
            rotation = {(0, 0): db.Trans.R0, (1, 0): db.Trans.M90, (0, 1): db.Trans.M0, (1, 1): db.Trans.R180}
            top.insert(db.CellInstArray(bitcell.cell_index(), db.Trans(rotation[mirror_x, mirror_y], x, y)))

    width = columns * cell_width
    draw = Drawing(top, width)
    rail = cell_layout.RAIL
    strap_left, strap_right = width + 600, width + 1200
    vdd_rows = range(1, rows, 2)
    rails = [strip_height + row * cell_height for row in vdd_rows]
    if rows % 2:
        rails.append(strip_height + rows * cell_height)
    offset = rail - VIA_ENCLOSURE - VIA // 2 - 20  # two vias on each rail, which is two cells' rails wide
    for y in rails:
        draw.box(MET1, width, y - rail, strap_right + 100, y + rail)
        for dy in (-offset, offset):
            draw.cut(VIA1, (strap_left + strap_right) // 2, y + dy, VIA)
    draw.box(MET2, strap_left, rails[0] - rail, strap_right, rails[-1] + rail)

    pins = {}
    for row in range(rows):
        y = strip_height + (row * cell_height + cell_places["word"] if row % 2 == 0
                            else (row + 1) * cell_height - cell_places["word"])
        pins[f"wl[{row}]"] = (MET1_LABEL, cell_width // 4, y)
    x_bitline = cell_places["bitline"]
    y_lines = strip_height + rows * cell_height - cell_height // 2
    for column in range(columns):
        left, right = column * cell_width + x_bitline, (column + 1) * cell_width - x_bitline
        bl, blb = (left, right) if column % 2 == 0 else (right, left)
        pins[f"bl[{column}]"] = (MET2_LABEL, bl, y_lines)
        pins[f"blb[{column}]"] = (MET2_LABEL, blb, y_lines)
    pins["wake"] = (MET1_LABEL, width // 4, strip_places["wake"])
    pins["vgnd"] = (MET1_LABEL, cell_width // 4, strip_height + rail // 2)
    pins["vdd"] = (MET2_LABEL, (strap_left + strap_right) // 2, (rails[0] + rails[-1]) // 2)
    pins["vss"] = (MET2_LABEL, 145, strip_places["vss"])
    for text, (layer, x, y) in pins.items():
        draw.label(layer, text, x, y)
    return top, pins


def check_pins(cell, pins):
    """Every label must land on a shape of its own metal, in the flattened cell."""
    layout = cell.layout()
    for text, (label, x, y) in pins.items():
        metal = (label[0], 20)
        index = layout.find_layer(*metal)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        probe = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
        if (probe & region).is_empty():
            raise LayoutError(f"{cell.name}: pin {text} at ({x / 1000:g}, {y / 1000:g}) um lands on no "
                              f"{metal[0]}/{metal[1]} shape")


def footer_name(bank_name):
    return "footer" if bank_name == "wake_buffer" else f"{bank_name}_footer"


def main(sizing_path, devices_folder, out):
    try:
        sizing = json.loads(Path(sizing_path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise LayoutError(f"{sizing_path}: {error}") from None
    name, rows, columns = sizing["name"], int(sizing["rows"]), int(sizing["columns"])
    layout = db.Layout()
    layout.dbu = 0.001
    devices = cell_layout.read_devices(layout, devices_folder)
    bitcell, cell_width, cell_height, cell_places = cell_layout.bitcell(layout, devices)
    cell_places = dict(cell_places, vss_strap=cell_layout.STRAP + VIA_ENCLOSURE_END - VIA_ENCLOSURE,
                       vgnd_strap=(CUT + MCON_SPACE) // 2 + VIA // 2 + VIA_ENCLOSURE)
    footer_devices = read_footer_devices(layout, devices_folder, sizing)
    strip, strip_height, strip_places = footer(layout, footer_name(name), footer_devices, columns, cell_width,
                                               cell_places)
    strip_pins = {text: (MET1_LABEL, strip_places["width"] // 4, strip_places[text]) for text in ("vgnd", "wake", "vss")}
    check_pins(strip, strip_pins)
    top, pins = bank(layout, name, rows, columns, bitcell, cell_width, cell_height, cell_places, strip, strip_height,
                     strip_places)
    check_pins(top, pins)
    cell_layout.check_implant(strip)
    cell_layout.check_implant(top)
    Path(out).mkdir(parents=True, exist_ok=True)
    cell_layout.write(strip, Path(out, f"{strip.name}.gds"))
    cell_layout.write(top, Path(out, f"{name}.gds"))
    box = top.bbox()
    print(f"{strip.name} {strip_places['width'] / 1000:g} x {strip_height / 1000:g} um; "
          f"{name} {box.width() / 1000:g} x {box.height() / 1000:g} um")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
