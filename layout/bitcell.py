"""usage: bitcell.py DEVICES OUT

DEVICES holds pull_down.gds, access.gds and pull_up.gds from devices.tcl, and
OUT receives bitcell.gds and bitcell_2x2.gds.
"""

import math
import sys
from pathlib import Path

import klayout.db as db

NWELL, DIFF, TAP, POLY = (64, 20), (65, 20), (65, 44), (66, 20)
LICON, LI, MCON, MET1, VIA1, MET2 = (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
NSDM, PSDM, NPC, LVTN = (93, 44), (94, 20), (95, 20), (125, 44)
MET1_LABEL, MET2_LABEL = (68, 5), (69, 5)

# sky130 rules in nm
DIFF_SPACE = 270
POLY_SPACE = 210
CUT = 170  # licon and mcon
LICON_SPACE = 170
LICON_TO_DIFF = 190  # from a licon on poly
POLY_ENCLOSURE, POLY_ENCLOSURE_END = 50, 80
LI_SPACE, LI_ENCLOSURE_END = 170, 80
NPC_ENCLOSURE = 100
MCON_SPACE = 190
MET1_SPACE, MET1_ENCLOSURE, MET1_ENCLOSURE_END = 140, 30, 60
VIA, VIA_ENCLOSURE, VIA_ENCLOSURE_END = 150, 55, 85
MET2_SPACE = 140
TAP_ENCLOSURE, TAP_ENCLOSURE_END = 40, 120
POLY_TO_DIFF = 75
IMPLANT_ENCLOSURE = 125
NWELL_TO_PDIFF, NWELL_TO_PTAP, NWELL_TO_NTAP = 180, 130, 180

RAIL = 330  # the part of an edge rail inside one cell
STRAP = 2 * VIA_ENCLOSURE + VIA  # a met2 line that takes a via1


class Device:
    """A generated transistor, drawn about its origin with source and drain left and right."""

    def __init__(self, cell):
        self.cell = cell
        layout = cell.layout()

        def boxes(layer):
            index = layout.find_layer(*layer)
            return [] if index is None else [shape.bbox() for shape in cell.shapes(index).each()]

        def extent(layer):
            found = boxes(layer)
            return sum(found[1:], found[0]) if found else db.Box()

        self.diff, self.poly = extent(DIFF), extent(POLY)
        self.implant = extent(NSDM) + extent(PSDM)
        self.lvtn, self.nwell = extent(LVTN), extent(NWELL)
        self.columns = sorted(boxes(LI), key=lambda box: box.left)
        if len(self.columns) != 2 or self.diff.center() != db.Point(0, 0) or self.columns[0].left != -self.columns[1].right:
            raise SystemExit(f"{cell.name}: expected a single finger drawn about its origin with two contact columns")

    @property
    def half_height(self):
        return self.diff.top

    @property
    def column(self):
        return self.columns[1].center().x

    @property
    def column_top(self):
        return self.columns[1].top

    @property
    def gate(self):
        return self.poly.width() // 2


def grid(value):
    return int(math.ceil(value / 5)) * 5


def read_device(layout, folder, role, name):
    """A copy, named name, of the cell that devices.tcl drew for role."""
    path = Path(folder, f"{role}.gds")
    if not path.exists():
        raise SystemExit(f"missing {path}; run devices.tcl first")
    source = db.Layout()
    source.read(str(path))
    if source.dbu != layout.dbu or not source.has_cell(role):
        raise SystemExit(f"{path} must hold the cell {role} in nm")
    cell = layout.create_cell(name)
    cell.copy_tree(source.cell(role))
    return cell


def read_devices(layout, folder):
    return {role: Device(read_device(layout, folder, role, f"bitcell_{role}"))
            for role in ("pull_down", "access", "pull_up")}


class Drawing:
    def __init__(self, cell, width):
        self.cell, self.width = cell, width
        self.layout = cell.layout()

    def box(self, layer, left, bottom, right, top, mirrored=False):
        shapes = self.cell.shapes(self.layout.layer(*layer))
        shapes.insert(db.Box(left, bottom, right, top))
        if mirrored:
            shapes.insert(db.Box(self.width - right, bottom, self.width - left, top))

    def cut(self, layer, x, y, size=CUT, mirrored=False):
        self.box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2, mirrored)

    def place(self, device, x, y, mirrored=False):
        self.cell.insert(db.CellInstArray(device.cell.cell_index(), db.Trans(x, y)))
        if mirrored:
            self.cell.insert(db.CellInstArray(device.cell.cell_index(), db.Trans(db.Trans.M90, self.width - x, y)))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.Text(text, db.Trans(x, y)))


def bitcell(layout, devices):
    """The cell, with vgnd on its bottom edge and vdd on its top edge."""
    down, access, up = devices["pull_down"], devices["access"], devices["pull_up"]
    gate_pad = CUT // 2 + POLY_ENCLOSURE  # poly around a gate contact, across the gate
    gate_pad_end = CUT // 2 + POLY_ENCLOSURE_END
    li_pad = CUT // 2 + LI_ENCLOSURE_END

    # columns: the access device sits under the pull-down with its inner column
    # in line with the pull-down drain, and the two halves share the pull-down
    # and pull-up sources
    # the mirrored source columns are placed a contact pitch apart instead of
    # overlapping, because the diffusion contacts set most of the source resistance
    x_access = DIFF_SPACE // 2 + access.diff.right
    x_down = x_access + access.column + down.column
    split = (CUT + LICON_SPACE) // 2
    middle = x_down + down.column + split
    width = 2 * middle
    x_up = middle - split - up.column
    if x_up + up.gate != x_down + down.gate:
        raise SystemExit("the pull-up and pull-down gates do not line up on their source side")
    x_node = x_up - up.column  # the pull-up drain
    x_run = x_down - CUT - LI_SPACE  # the storage node, passing the gate contact
    x_other = width - x_down  # the right-hand gate
    x_tap = TAP_ENCLOSURE_END + CUT // 2
    if x_run - x_tap < CUT + LI_SPACE:
        raise SystemExit("no room for the storage node between the substrate tap and the gate contact")
    x_strap = middle
    side_strap = STRAP + VIA_ENCLOSURE_END - VIA_ENCLOSURE
    x_bitline = side_strap + MET2_SPACE + STRAP // 2

    # rows, from vgnd up
    y_word = RAIL + MET1_SPACE + CUT // 2 + MET1_ENCLOSURE
    y_access = y_word + CUT // 2 + LI_SPACE + access.column_top
    if (y_access - access.half_height) - (y_word + CUT // 2) < LICON_TO_DIFF:
        raise SystemExit("word-line contact too close to the access device")
    y_down = y_access + access.half_height + DIFF_SPACE + down.half_height
    if (y_down - down.half_height) - (y_access + access.poly.top) < POLY_TO_DIFF:
        raise SystemExit("access gate too close to the pull-down")

    # the two cross-coupling runs on li, each ending on the other side's gate
    y_right = y_down + down.column_top + LI_SPACE + li_pad
    across = (x_other - gate_pad) - (x_down + gate_pad)
    rise = 0 if across >= POLY_SPACE else grid(math.sqrt(POLY_SPACE ** 2 - across ** 2))
    y_left = max(y_right + 2 * gate_pad_end + rise, y_right + li_pad + LI_SPACE + CUT // 2)
    y_up = y_left + li_pad + LI_SPACE + up.column_top
    if (y_up - up.half_height) - (y_left + CUT // 2) < LICON_TO_DIFF:
        raise SystemExit("gate contact too close to the pull-up")

    nwell_bottom = y_up - up.half_height - NWELL_TO_PDIFF
    if not up.nwell.empty():
        nwell_bottom = min(nwell_bottom, y_up + up.nwell.bottom)
    ptap_bottom = y_down + down.lvtn.top + IMPLANT_ENCLOSURE
    ptap_top = nwell_bottom - NWELL_TO_PTAP
    if ptap_top - ptap_bottom < CUT + 2 * TAP_ENCLOSURE:
        raise SystemExit("no room for the substrate tap")
    y_vss = (ptap_bottom + ptap_top) // 2 // 5 * 5
    ntap_bottom = y_up + up.half_height + DIFF_SPACE
    ntap_top = ntap_bottom + 2 * TAP_ENCLOSURE + CUT
    y_ntap = (ntap_bottom + ntap_top) // 2
    height = grid(ntap_top + NWELL_TO_NTAP)

    cell = layout.create_cell("bitcell")
    draw = Drawing(cell, width)

    # devices
    draw.place(down, x_down, y_down, mirrored=True)
    draw.place(access, x_access, y_access, mirrored=True)
    draw.place(up, x_up, y_up, mirrored=True)

    # wells, implants and taps
    draw.box(NWELL, 0, nwell_bottom, width, height)
    draw.box(NSDM, 0, y_access + access.implant.bottom, width, y_down + down.implant.top)
    draw.box(LVTN, 0, y_access + access.lvtn.bottom, width, y_down + down.lvtn.top)
    ptap_right = x_tap + CUT // 2 + TAP_ENCLOSURE_END
    draw.box(TAP, 0, ptap_bottom, ptap_right, ptap_top, mirrored=True)
    # the substrate tap's implant runs up into the pull-ups' own, which is too close to leave a gap
    draw.box(PSDM, 0, y_up + up.implant.bottom, width, y_up + up.implant.top)
    # and past the side edges, where the tap ends, so that the array's outer taps are enclosed too (psd.5a)
    draw.box(PSDM, -IMPLANT_ENCLOSURE, ptap_bottom - IMPLANT_ENCLOSURE, ptap_right + IMPLANT_ENCLOSURE,
             y_up + up.implant.bottom, mirrored=True)
    draw.box(TAP, NWELL_TO_NTAP, ntap_bottom, width - NWELL_TO_NTAP, ntap_top)
    draw.box(NSDM, 0, ntap_bottom - IMPLANT_ENCLOSURE, width, height)

    # gates: each inverter's pair joined, and the access gates run down to the word line
    for x, device in ((x_down, down), (x_other, down)):
        draw.box(POLY, x - device.gate, y_down + down.poly.top, x + device.gate, y_up + up.poly.bottom)
    draw.box(POLY, x_access - access.gate, y_word, x_access + access.gate, y_access + access.poly.bottom, mirrored=True)
    draw.box(POLY, x_access - gate_pad, y_word - gate_pad_end, x_access + gate_pad, y_word + gate_pad_end, mirrored=True)
    draw.cut(LICON, x_access, y_word, mirrored=True)
    draw.box(LI, x_access - li_pad, y_word - CUT // 2, x_access + li_pad, y_word + CUT // 2, mirrored=True)
    draw.cut(MCON, x_access, y_word, mirrored=True)
    pad = CUT // 2 + NPC_ENCLOSURE
    draw.box(NPC, x_access - pad, y_word - pad, x_access + pad, y_word + pad, mirrored=True)

    # storage nodes: q leaves the pull-down drain sideways, so its run up to
    # the pull-up clears the left gate contact
    drain = x_down - down.column
    jog_bottom = y_down + down.column_top - CUT
    jog_top = y_up - up.column_top + CUT
    draw.box(LI, min(x_run, drain) - CUT // 2, jog_bottom, max(x_run, drain) + CUT // 2, y_down + down.column_top, mirrored=True)
    draw.box(LI, x_run - CUT // 2, jog_bottom, x_run + CUT // 2, jog_top, mirrored=True)
    draw.box(LI, min(x_run, x_node) - CUT // 2, jog_top - CUT, max(x_run, x_node) + CUT // 2, jog_top, mirrored=True)
    x_inner = x_access + access.column
    draw.box(LI, x_inner - CUT // 2, y_access + access.column_top, x_inner + CUT // 2, y_down - down.column_top, mirrored=True)

    # cross-coupling: q to the right gate low down, qb to the left gate higher up
    draw.box(LI, x_run - CUT // 2, y_right - CUT // 2, x_other + CUT // 2, y_right + CUT // 2)
    draw.box(LI, x_down - CUT // 2, y_left - CUT // 2, width - x_run + CUT // 2, y_left + CUT // 2)
    for x, y in ((x_other, y_right), (x_down, y_left)):
        draw.box(POLY, x - gate_pad, y - gate_pad_end, x + gate_pad, y + gate_pad_end)
        draw.cut(LICON, x, y)
        draw.box(LI, x - CUT // 2, y - li_pad, x + CUT // 2, y + li_pad)
    draw.box(NPC, x_down - pad, y_right - pad, x_other + pad, y_left + pad)
    # fills the notch between the upper contact and the longer pull-up gate
    draw.box(POLY, x_down - gate_pad, y_left, x_down + down.gate, y_up + up.poly.bottom)

    # sources: pull-downs to vgnd below, pull-ups and the n-well tap to vdd above
    pair = (CUT + MCON_SPACE) // 2  # mcons and vias in pairs about the middle
    source = pair + CUT // 2
    for y, device in ((y_down, down), (y_up, up)):
        draw.box(DIFF, middle - split, y - device.half_height, middle + split, y + device.half_height)
        draw.box(LI, middle - source, y - device.column_top, middle + source, y + device.column_top)
    draw.box(LI, middle - source, 0, middle + source, y_down)
    draw.box(LI, middle - source, y_up, middle + source, height)
    reach = pair + VIA // 2 + VIA_ENCLOSURE_END
    draw.box(MET1, middle - reach, y_down - reach, middle + reach, y_down + reach)
    y_vgnd_cut = MCON_SPACE // 2 + CUT // 2
    for x in (middle - pair, middle + pair):
        for y in (y_down - pair, y_down + pair):
            draw.cut(MCON, x, y)
            draw.cut(VIA1, x, y, VIA)
        draw.cut(MCON, x, y_vgnd_cut)
        draw.cut(MCON, x, height - y_vgnd_cut)

    # n-well tap contacts along the vdd rail
    taps = range(middle - 2 * (CUT + LICON_SPACE), middle + 2 * (CUT + LICON_SPACE) + 1, CUT + LICON_SPACE)
    draw.box(LI, taps[0] - li_pad, y_ntap - CUT // 2, taps[-1] + li_pad, y_ntap + CUT // 2)
    for x in taps:
        draw.cut(LICON, x, y_ntap)

    # substrate taps on both side edges, shared with the neighbours
    draw.cut(LICON, x_tap, y_vss, mirrored=True)
    draw.box(LI, 0, y_vss - li_pad, x_tap + CUT // 2, y_vss + li_pad, mirrored=True)
    draw.cut(MCON, x_tap, y_vss, mirrored=True)

    # rails
    vss_half = VIA // 2 + VIA_ENCLOSURE + 5
    draw.box(MET1, 0, 0, width, RAIL)
    draw.box(MET1, 0, y_word - CUT // 2 - MET1_ENCLOSURE, width, y_word + CUT // 2 + MET1_ENCLOSURE)
    draw.box(MET1, 0, y_vss - vss_half, width, y_vss + vss_half)
    draw.box(MET1, 0, height - RAIL, width, height)

    # bit lines, from the access device's outer column
    x_outer = x_access - access.column
    draw.cut(MCON, x_outer, y_access, mirrored=True)
    draw.box(MET1, x_outer - CUT // 2 - MET1_ENCLOSURE_END, y_access - VIA // 2 - VIA_ENCLOSURE,
             x_bitline + VIA // 2 + VIA_ENCLOSURE_END, y_access + VIA // 2 + VIA_ENCLOSURE, mirrored=True)
    draw.cut(VIA1, x_bitline, y_access, VIA, mirrored=True)
    draw.box(MET2, x_bitline - STRAP // 2, 0, x_bitline + STRAP // 2, height, mirrored=True)

    # straps that join the rails of stacked rows: vss on the side edges, vgnd in the middle
    x_via = VIA_ENCLOSURE_END + VIA // 2
    draw.box(MET2, 0, 0, side_strap, height, mirrored=True)
    draw.cut(VIA1, x_via, y_vss, VIA, mirrored=True)
    strap_half = pair + VIA // 2 + VIA_ENCLOSURE
    draw.box(MET2, x_strap - strap_half, 0, x_strap + strap_half, height)
    for x in (x_strap - pair, x_strap + pair):
        draw.cut(VIA1, x, VIA_ENCLOSURE_END + VIA // 2, VIA)

    # ports
    quarter = width // 4
    draw.label(MET2_LABEL, "bl", x_bitline, height // 2)
    draw.label(MET2_LABEL, "blb", width - x_bitline, height // 2)
    draw.label(MET1_LABEL, "wl", quarter, y_word)
    draw.label(MET1_LABEL, "vdd", quarter, height - RAIL // 2)
    draw.label(MET1_LABEL, "vgnd", quarter, RAIL // 2)
    draw.label(MET1_LABEL, "vss", quarter, y_vss)

    places = {"bitline": x_bitline, "word": y_word, "vss": y_vss}
    return cell, width, height, places


def tile(layout, cell, width, height, places):
    """Four mirrored copies: columns mirror about their shared vertical edge, rows about vdd."""
    top = layout.create_cell("bitcell_2x2")
    for row in (0, 1):
        for column in (0, 1):
            mirror = {(0, 0): db.Trans.R0, (0, 1): db.Trans.M90, (1, 0): db.Trans.M0, (1, 1): db.Trans.R180}[row, column]
            top.insert(db.CellInstArray(cell.cell_index(), db.Trans(mirror, 2 * width * column, 2 * height * row)))

    draw = Drawing(top, 2 * width)
    x_bitline = places["bitline"]
    for column, (bl, blb) in enumerate(((x_bitline, width - x_bitline), (2 * width - x_bitline, width + x_bitline))):
        draw.label(MET2_LABEL, f"bl{column}", bl, height // 2)
        draw.label(MET2_LABEL, f"blb{column}", blb, height // 2)
    draw.label(MET1_LABEL, "wl0", width // 2, places["word"])
    draw.label(MET1_LABEL, "wl1", width // 2, 2 * height - places["word"])
    draw.label(MET1_LABEL, "vdd", width // 2, height)
    draw.label(MET1_LABEL, "vgnd", width // 2, RAIL // 2)
    draw.label(MET1_LABEL, "vss", width // 2, places["vss"])
    return top


def check_implant(cell):
    """Every diffusion or tap that psdm reaches must lie 0.125 um inside it (psd.5a), in the flattened cell."""
    layout = cell.layout()

    def flat(layer):
        index = layout.find_layer(*layer)
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()

    implant = flat(PSDM)
    active = (flat(DIFF) + flat(TAP)).merged().overlapping(implant)
    if active.is_empty():
        raise SystemExit(f"{cell.name}: no diffusion or tap under psdm")
    # a butted junction, which the rule exempts, counts as crossing here
    crossing = active.not_inside(implant)
    if not crossing.is_empty():
        box = crossing.bbox()
        raise SystemExit(f"{cell.name}: {crossing.count()} diffusion or tap shapes cross the edge of psdm (psd.5a), "
                         f"within ({box.left / 1000:g}, {box.bottom / 1000:g}) to ({box.right / 1000:g}, "
                         f"{box.top / 1000:g}) um")
    pairs = implant.enclosing_check(active, IMPLANT_ENCLOSURE)
    found = sorted(((pair.second.p1.x + pair.second.p2.x) / 2, (pair.second.p1.y + pair.second.p2.y) / 2)
                   for pair in pairs.each())
    if found:
        places = ", ".join(f"({x / 1000:g}, {y / 1000:g})" for x, y in found[:3])
        more = " and more" if len(found) > 3 else ""
        raise SystemExit(f"{cell.name}: {len(found)} edges of diffusion or tap lie closer than "
                         f"{IMPLANT_ENCLOSURE / 1000:g} um to the edge of psdm (psd.5a), at {places} um{more}")


def write(cell, path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    options.gds2_libname = "generated by layout/bitcell.py"
    options.select_all_cells = False
    options.add_cell(cell.cell_index())
    cell.layout().write(str(path), options)


def main(devices_folder, out):
    layout = db.Layout()
    layout.dbu = 0.001
    devices = read_devices(layout, devices_folder)
    cell, width, height, places = bitcell(layout, devices)
    top = tile(layout, cell, width, height, places)
    check_implant(cell)
    check_implant(top)
    Path(out).mkdir(parents=True, exist_ok=True)
    write(cell, Path(out, "bitcell.gds"))
    write(top, Path(out, "bitcell_2x2.gds"))
    print(f"bitcell {width / 1000:g} x {height / 1000:g} um, {width * height / 1e6:.3f} um2")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
