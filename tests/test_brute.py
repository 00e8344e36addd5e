import json
from pathlib import Path

from footer.sizing import brute, sizing
from footer.spice.netlist import number, read

ROOT = Path(__file__).resolve().parent.parent


def test_candidate_follows_the_footer_it_is_given(tmp_path):
    design = json.loads((ROOT / "sizing/wake_buffer.json").read_text())
    folder = tmp_path / "candidate"
    path = brute.candidate(design, 7, (0.8, 0.15), folder)

    assert path == folder / "wake_buffer.spice"
    written = json.loads((folder / "wake_buffer.json").read_text())["footer"]
    assert written["gated_ground"]["fingers"] == 7 and written["diode"]["w"] == 0.8
    assert json.loads((ROOT / "sizing/wake_buffer.json").read_text()) == design

    source = read(path)
    cells = [element for element in source.subcircuit("wake_buffer").elements if element.model.lower() == "bitcell"]
    assert len(cells) == 256
    assert len(source.subcircuit("bitcell").elements) == 6

    footer = source.subcircuit("footer").elements
    gate = [element for element in footer if element.nodes == ["vgnd", "wake", "vss", "vss"]]
    diode = [element for element in footer if element.nodes == ["vgnd", "vgnd", "vss", "vss"]]
    assert len(gate) == 7 and all(number(element.params["w"]) == sizing.FINGER.w for element in gate)
    assert len(diode) == 1
    assert number(diode[0].params["w"]) == 0.8 and number(diode[0].params["l"]) == 0.15
    assert len(footer) == 8
