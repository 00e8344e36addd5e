import ast

import pytest

from footer import __main__ as command_line

from conftest import ROOT

# lowest first: a module may import from its own room and from the rooms below it; the modules at the top of
# footer/ sit under every room, and __main__ over all of them
ROOMS = ("spice", "benches", "sizing", "views")
TOP = len(ROOMS) + 1


def floor(name):
    """The floor of a module of footer by its dotted name, or None for a module of another package."""
    parts = name.split(".")
    if parts[0] != "footer":
        return None
    if len(parts) == 1:
        return 0
    if parts[1] == "__main__":
        return TOP
    if parts[1] in ROOMS:
        return ROOMS.index(parts[1]) + 1
    if len(parts) > 2:
        raise ValueError(f"{name} is in footer/{parts[1]}/, which is on no floor")
    return 0


def imported(text, name, package):
    """(line, dotted name) of every import in a module's text, those inside functions too."""
    for node in ast.walk(ast.parse(text, name)):
        if isinstance(node, ast.Import):
            yield from ((node.lineno, alias.name) for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and node.level:
            parts = package.split(".")
            if node.level > len(parts):
                raise ValueError(f"{name}:{node.lineno}: the relative import reaches above footer")
            base = ".".join(parts[:len(parts) - node.level + 1])
            if node.module:
                yield node.lineno, f"{base}.{node.module}"
            else:
                yield from ((node.lineno, f"{base}.{alias.name}") for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and node.module == "footer":
            yield from ((node.lineno, f"footer.{alias.name}") for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            yield node.lineno, node.module


def breaches(text, name, package=None):
    own = floor(name)
    package = package or name.rpartition(".")[0]
    return [f"{name}:{line} imports {target}" for line, target in imported(text, name, package)
            if floor(target) is not None and floor(target) > own]


def modules():
    """(dotted name, package, text) of every module of footer/."""
    found = []
    for path in sorted((ROOT / "footer").rglob("*.py")):
        parts = list(path.relative_to(ROOT).with_suffix("").parts)
        if parts[-1] == "__init__":
            parts.pop()
            package = ".".join(parts)
        else:
            package = ".".join(parts[:-1])
        found.append((".".join(parts), package, path.read_text()))
    return found


def test_no_room_imports_from_a_room_above():
    found = modules()
    assert len(found) > 30, f"only {len(found)} modules found under footer/"
    assert {name.split(".")[1] for name, _, _ in found if name.count(".") > 1} == set(ROOMS)
    assert [breach for name, package, text in found for breach in breaches(text, name, package)] == []


@pytest.mark.parametrize("name, text", [
    ("footer.sizing.fake", "from ..views import liberty\n"),
    ("footer.benches.fake", "from ..sizing import tables\n"),
    ("footer.spice.fake", "from footer.benches import bank\n"),
    ("footer.spice.fake", "import footer.benches.bank\n"),
    ("footer.kits", "from .spice import corners\n"),
    ("footer.sizes", "from footer import benches\n"),
    ("footer.benches.fake", "def late():\n    from ..views import plots\n"),
    ("footer.views.fake", "from .. import __main__\n"),
], ids=["sizing_from_views", "benches_from_sizing", "spice_from_benches", "plain_import", "top_from_spice",
        "top_from_a_room_package", "inside_a_function", "views_from_main"])
def test_an_import_from_one_floor_up_fails(name, text):
    assert len(breaches(text, name)) == 1


@pytest.mark.parametrize("name, text", [
    ("footer.benches.fake", "from ..spice import run as spice\nfrom . import cells\n"),
    ("footer.views.fake", "from ..sizing import tables\nfrom ..benches import bank\nfrom .. import kits, sizes\n"),
    ("footer.spice.fake", "from .. import kits\nfrom ..errors import FooterError\nimport numpy\n"),
    ("footer.__main__", "from .views import plots\nfrom .spice import reduce\n"),
], ids=["benches_from_spice", "views_from_below", "spice_from_the_top", "main_from_every_room"])
def test_an_import_from_below_passes(name, text):
    assert breaches(text, name) == []


def test_a_garbled_module_fails():
    with pytest.raises(SyntaxError):
        breaches("from . import (cells,\n", "footer.benches.garbled")


def test_a_relative_import_above_the_package_fails():
    with pytest.raises(ValueError, match="reaches above footer"):
        breaches("from .... import kits\n", "footer.spice.fake")


def test_a_module_of_a_new_room_is_put_on_a_floor():
    with pytest.raises(ValueError, match="on no floor"):
        breaches("from .. import kits\n", "footer.decoder.fake")


def test_every_command_is_run_by_a_room():
    parser = command_line.command_line()
    names = set(parser._subparsers._group_actions[0].choices)
    assert names == set(command_line.ROOMS) | set(command_line.OWN_OPTIONS)
