import hashlib
import subprocess

import pytest

from conftest import ROOT


def doc_state():
    return {path.name: hashlib.sha256(path.read_bytes()).hexdigest() for path in sorted((ROOT / "doc").iterdir())}


@pytest.mark.parametrize("setting", ["missing", "garbled", "no run words"])
def test_make_datasheet_stops_and_leaves_the_documents(tmp_path, setting):
    folder = tmp_path / "run"
    if setting != "missing":
        folder.mkdir()
        (folder / "report.json").write_text("{")
    words = [] if setting == "no run words" else ["RUN=the test"]
    before = doc_state()
    done = subprocess.run(["make", "-s", "-C", str(ROOT), "datasheet", f"DATASHEET_RUN={folder}",
                           f"SHEET={tmp_path / 'sheet'}", *words], capture_output=True, text=True)
    assert done.returncode != 0, done.stdout
    assert doc_state() == before
