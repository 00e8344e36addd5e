import hashlib
import json

import klayout.db as db
import pytest

from conftest import ROOT

GDS = ROOT / "build/gds"
# digests of the wake buffer's GDS: the footer's as drawn at commit 7ad6701, before both banks were drawn by the
# same rules, and the bank's with its tap implant past the array's side edges
RECORDED = ROOT / "tests/fixtures/wake_buffer_layout.json"
MET1 = (68, 20)
LABEL = (68, 5)


def built(name):
    path = GDS / f"{name}.gds"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make layouts")
    return path


def digest(path, name):
    """A sha256 over the geometry of one cell, since KLayout writes the date into every GDS it saves."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(name)
    assert top is not None, f"{path} holds no cell {name}"
    lines = [f"dbu {layout.dbu}", f"cells {sorted(cell.name for cell in layout.each_cell())}"]

    # each layer: merged polygons of the flattened cell, and the cell's own labels
    numbers = {index: (layout.get_info(index).layer, layout.get_info(index).datatype)
               for index in layout.layer_indexes()}
    for index, (layer, datatype) in sorted(numbers.items(), key=lambda item: item[1]):
        region = db.Region(top.begin_shapes_rec(index)).merged()
        polygons = sorted(str(polygon) for polygon in region.each())
        texts = sorted(str(shape.text) for shape in top.shapes(index).each() if shape.is_text())
        shapes = hashlib.sha256("".join(polygons).encode()).hexdigest()
        lines.append(f"{layer}/{datatype} {len(polygons)} {shapes} {texts}")
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()


def changed_copy(source, name, folder, change):
    layout = db.Layout()
    layout.read(str(source))
    top = layout.cell(name)
    change(layout, top)
    path = folder / source.name
    layout.write(str(path))
    return path


def add_box(layout, top):
    box = top.bbox()
    top.shapes(layout.layer(*MET1)).insert(db.Box(box.right + 500, box.bottom, box.right + 1000, box.bottom + 500))


def move_label(layout, top):
    shapes = top.shapes(layout.layer(*LABEL))
    label = next(shape for shape in shapes.each() if shape.is_text() and shape.text_string == "vgnd")
    label.text = label.text.moved(db.Vector(0, 5))


@pytest.mark.parametrize("name", ["wake_buffer", "footer"])
def test_the_wake_buffer_layout_is_unchanged(name):
    recorded = json.loads(RECORDED.read_text())
    assert digest(built(name), name) == recorded[name]


def test_a_rewritten_copy_keeps_its_digest(tmp_path):
    source = built("wake_buffer")
    copy = changed_copy(source, "wake_buffer", tmp_path, lambda layout, top: None)
    assert digest(copy, "wake_buffer") == digest(source, "wake_buffer")


@pytest.mark.parametrize("change", [add_box, move_label], ids=["one_box_added", "label_moved_5_nm"])
def test_a_changed_copy_changes_the_digest(tmp_path, change):
    source = built("wake_buffer")
    copy = changed_copy(source, "wake_buffer", tmp_path, change)
    assert digest(copy, "wake_buffer") != digest(source, "wake_buffer")
