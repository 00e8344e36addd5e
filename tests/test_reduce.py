import collections
import hashlib
import os
import subprocess
import sys

import pytest

from footer.spice import reduce
from footer.__main__ import main

from conftest import CASES, ROOT, write_testbench

FEMTOFARAD = 1e-15
PORTS = "wl bl blb wake vgnd vdd vss".split()
REDUCING = ["reduce_pair_under.spice", "reduce_pair_over.spice", "reduce_pair_summed.spice", "reduce_supplies.spice",
            "reduce_bodies.spice", "reduce_cell.spice"]
PAIRS = [("Cc1", "a1__t1", "b1__t1"), ("Cc2", "b2__t1", "a2__t1"), ("Cc3", "a3__t1", "b3__t1"),
         ("Cc4", "b4__t1", "a4__t1")]
PAIR_IDS = ["a_smaller_a_listed_first", "a_smaller_b_listed_first", "b_smaller_a_listed_first",
            "b_smaller_b_listed_first"]


def reduced(name):
    path = CASES / name
    return reduce.reduce(path.read_text(), str(path))


def capacitance(lines):
    found = collections.Counter()
    for line in lines:
        words = line.split()
        if words and words[0][0].lower() == "c":
            for net in {words[1].split("__")[0], words[2].split("__")[0]}:
                found[net] += float(words[3])
    return found


def to_vss(lines):
    """{node: capacitance to the vss port}."""
    found = collections.Counter()
    for words in (line.split() for line in lines):
        if words[0][0].lower() == "c" and "vss" in words[1:3]:
            found[words[1] if words[2] == "vss" else words[2]] += float(words[3])
    return found


def flip_one_byte(path):
    data = bytearray(path.read_bytes())
    data[100] ^= 0x01
    path.write_bytes(bytes(data))


@pytest.fixture
def record(tmp_path):
    """(layout, reduced netlist, the reduced netlist without comments as signoff hands it to the benches)"""
    layout = tmp_path / "reduce_cell.gds"
    layout.write_bytes(bytes(range(256)) * 4)
    target = tmp_path / "reduced" / "reduce_cell.spice"
    reduce.write(CASES / "reduce_cell.spice", layout, target)
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("".join(line for line in target.read_text().splitlines(keepends=True) if not line.startswith("*")))
    return layout, target, netlist


# refusals

def test_a_netlist_without_a_vss_port_is_refused():
    with pytest.raises(reduce.ReduceError, match="no vss port"):
        reduced("reduce_no_vss.spice")


@pytest.mark.parametrize("case, body", [("reduce_body_on_vgnd.spice", "vgnd__t1"),
                                        ("reduce_body_on_signal.spice", "q__t1")], ids=["vgnd", "signal"])
def test_a_body_on_neither_vss_nor_vdd_is_refused(case, body):
    with pytest.raises(reduce.ReduceError, match=f"body of XM1 is on {body}, not on a piece of vss"):
        reduced(case)


@pytest.mark.parametrize("model, body, wanted", [("sky130_fd_pr__nfet_01v8", "vdd__t1", "vss"),
                                                 ("sky130_fd_pr__pfet_01v8", "vss__t1", "vdd")], ids=["nfet", "pfet"])
def test_a_body_on_the_other_supply_is_refused(model, body, wanted):
    text = (f".subckt cell a vdd vss\nXM1 a a vss {body} {model} w=1 l=0.15\nRw1 vdd vdd__t1 1\n"
            "Rw2 vss vss__t1 1\n.ends cell\n")
    with pytest.raises(reduce.ReduceError, match=f"body of XM1 is on {body}, not on a piece of {wanted}"):
        reduce.reduce(text)


def test_a_negative_capacitor_is_refused():
    text = ".subckt cell a b vss\nC1 a b -1e-15\n.ends cell\n"
    with pytest.raises(reduce.ReduceError, match="not below 0"):
        reduce.reduce(text)


@pytest.mark.parametrize("case", ["reduce_capacitor_no_value.spice", "reduce_capacitor_cut_value.spice"],
                         ids=["no_value", "cut_value"])
def test_a_garbled_capacitor_line_is_refused(case):
    with pytest.raises(reduce.ReduceError, match=f"{case}:4: expected NAME NODE NODE VALUE"):
        reduced(case)


def test_a_missing_netlist_is_refused(tmp_path):
    layout = tmp_path / "bank.gds"
    layout.write_bytes(b"\x00\x06\x00\x02\x02\x58")
    with pytest.raises(reduce.ReduceError, match="no such netlist"):
        reduce.write(tmp_path / "missing.spice", layout, tmp_path / "reduced.spice")
    assert not (tmp_path / "reduced.spice").exists()


def test_a_missing_layout_is_refused(tmp_path):
    with pytest.raises(reduce.ReduceError, match="no such layout"):
        reduce.write(CASES / "reduce_cell.spice", tmp_path / "missing.gds", tmp_path / "reduced.spice")
    assert not (tmp_path / "reduced.spice").exists()


def test_a_netlist_with_two_subcircuits_is_refused():
    with pytest.raises(reduce.ReduceError, match="expected one .subckt, found 2"):
        reduced("reduce_two_subcircuits.spice")


def test_a_grounded_half_that_would_take_another_capacitor_name_is_refused():
    with pytest.raises(reduce.ReduceError, match="C1a is taken"):
        reduced("reduce_name_taken.spice")


# bodies

def test_an_nfet_body_on_a_piece_of_vss_moves_to_the_vss_port():
    lines, summary = reduced("reduce_bodies.spice")
    assert ("XM1 out__t0 in__t0 vss__t1 vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 "
            "l=0.15") in lines
    assert summary.bodies == 1


def test_a_pfet_body_on_a_piece_of_vdd_is_unchanged():
    lines, _ = reduced("reduce_bodies.spice")
    assert ("XM2 out__t1 in__t1 vdd__t1 vdd__t2 sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 "
            "l=0.15") in lines


def test_every_body_of_the_cell_ends_on_vss_or_a_piece_of_vdd():
    lines, summary = reduced("reduce_cell.spice")
    bodies = {line.split()[0]: line.split()[4] for line in lines if line.startswith("X")}
    assert bodies == {"X0": "vdd__t1", "X1": "vdd__t1", "X2": "vss", "X3": "vss", "X4": "vss", "X5": "vss",
                      "X6": "vss", "X7": "vss"}
    assert summary.bodies == 4


# couplings between signal nets

@pytest.mark.parametrize("name, first, second", PAIRS, ids=PAIR_IDS)
def test_a_coupling_just_under_a_tenth_of_the_smaller_net_is_grounded(name, first, second):
    smaller = 90.01e-15 + 9.99e-15
    larger = 200e-15 + 9.99e-15
    assert 9.99e-15 < reduce.SHARE * smaller < reduce.SHARE * larger

    lines, summary = reduced("reduce_pair_under.spice")
    assert f"{name} {first} {second} 9.99e-15" not in lines
    assert f"{name}a {first} vss 9.99e-15" in lines
    assert f"{name}b {second} vss 9.99e-15" in lines
    assert summary.pairs == 4 and summary.grounded == 4


@pytest.mark.parametrize("name, first, second", PAIRS, ids=PAIR_IDS)
def test_a_coupling_just_over_a_tenth_of_the_smaller_net_is_kept(name, first, second):
    smaller = 89.99e-15 + 10.01e-15
    larger = 200e-15 + 10.01e-15
    assert reduce.SHARE * smaller < 10.01e-15 < reduce.SHARE * larger

    lines, summary = reduced("reduce_pair_over.spice")
    assert f"{name} {first} {second} 10.01e-15" in lines
    assert not any(line.startswith((f"{name}a ", f"{name}b ")) for line in lines)
    assert summary.pairs == 0 and summary.grounded == 0


def test_the_couplings_of_a_pair_are_added_before_they_are_held_to_the_share():
    smaller = 88e-15 + 6e-15 + 6e-15
    assert 6e-15 < reduce.SHARE * smaller < 6e-15 + 6e-15

    lines, summary = reduced("reduce_pair_summed.spice")
    assert "Cc1 a__t1 b__t1 6e-15" in lines
    assert "Cc2 b__t2 a__t2 6e-15" in lines
    assert summary.grounded == 0


def test_couplings_to_vdd_and_vgnd_are_kept_however_small():
    lines, summary = reduced("reduce_supplies.spice")
    for line in ("Cv1 wl__t1 vdd__t3 0.1e-15", "Cv2 vdd wl__t2 0.1e-15", "Cg1 vgnd__t7 wl__t2 0.1e-15",
                 "Cg2 wl vgnd 0.1e-15"):
        assert line in lines
    grounded = to_vss(lines)
    assert grounded["wl__t2"] == pytest.approx(0.1e-15) and grounded["bl__t1"] == pytest.approx(500.1e-15)
    assert not any(line.startswith("Cl ") for line in lines) and summary.grounded == 1


def test_the_cell_grounds_its_weak_couplings_only():
    lines, summary = reduced("reduce_cell.spice")
    names = {line.split()[0] for line in lines if line.startswith("C")}
    assert {"C1", "C2", "C3", "C4"}.isdisjoint(names)
    assert {"C0", "C5", "C6", "C7", "C8"} <= names
    # each grounded half joins the capacitor that its node already had to vss
    grounded = to_vss(lines)
    for node, farads in (("wl__t0", 32e-15), ("bl__t0", 43.4e-15), ("blb__t0", 43e-15), ("wl__t1", 2e-15),
                         ("q__t2", 0.4e-15)):
        assert grounded[node] == pytest.approx(farads)
    assert (summary.pairs, summary.grounded, summary.kept) == (4, 4, 13)


# parallel capacitors

def test_capacitors_between_the_same_nodes_are_summed_into_the_first(tmp_path):
    path = tmp_path / "parallel.spice"
    path.write_text(".subckt parallel a b vss\nRa a b 10\nC1 a b 1e-15\nC2 b a 2e-15\nC3 a vss 4e-15\n"
                    "C4 a vss 8e-15\nC5 b vss 16e-15\n.ends\n")
    lines, summary = reduce.reduce(path.read_text(), str(path))
    capacitors = [line.split() for line in lines if line.startswith("C")]
    assert [words[0] for words in capacitors] == ["C1", "C3", "C5"]
    assert [float(words[3]) for words in capacitors] == pytest.approx([3e-15, 12e-15, 16e-15])
    assert summary.merged == 2


# totals

@pytest.mark.parametrize("case", REDUCING)
def test_every_net_but_vss_keeps_its_total_capacitance(case):
    before = capacitance((CASES / case).read_text().splitlines())
    lines, _ = reduced(case)
    after = capacitance(lines)
    del before["vss"], after["vss"]
    assert after == pytest.approx(before, abs=FEMTOFARAD)


def test_vss_takes_both_ends_of_every_grounded_coupling():
    before = capacitance((CASES / "reduce_pair_under.spice").read_text().splitlines())
    lines, _ = reduced("reduce_pair_under.spice")
    assert capacitance(lines)["vss"] == pytest.approx(before["vss"] + 4 * 2 * 9.99e-15, abs=FEMTOFARAD)


# record of the layout

def test_a_reduced_netlist_records_its_layout_and_passes_the_check(record):
    layout, target, netlist = record
    head = target.read_text().splitlines()[:2]
    assert head[1] == f"* layout {layout} sha256 {hashlib.sha256(bytes(range(256)) * 4).hexdigest()}"
    assert reduce.check(netlist, target) == layout
    assert reduce.check(target, target) == layout


def test_a_layout_changed_by_one_byte_after_the_reduction_fails_the_check(record):
    layout, target, netlist = record
    flip_one_byte(layout)
    with pytest.raises(reduce.ReduceError, match=f"reduced from another {layout}"):
        reduce.check(netlist, target)


def test_a_layout_removed_after_the_reduction_fails_the_check(record):
    layout, target, netlist = record
    layout.unlink()
    with pytest.raises(reduce.ReduceError, match=f"{layout}, which is gone"):
        reduce.check(netlist, target)


def test_a_netlist_with_one_element_line_changed_fails_the_check(record):
    _, target, netlist = record
    text = netlist.read_text()
    assert "C8 wake__t0 wl 3e-15\n" in text
    netlist.write_text(text.replace("C8 wake__t0 wl 3e-15\n", "C8 wake__t0 wl 3.1e-15\n"))
    with pytest.raises(reduce.ReduceError, match="is not the reduced netlist"):
        reduce.check(netlist, target)


def test_the_unreduced_extraction_fails_the_check(record):
    _, target, _ = record
    with pytest.raises(reduce.ReduceError, match="is not the reduced netlist"):
        reduce.check(CASES / "reduce_cell.spice", target)


def test_a_reduced_file_without_the_record_fails_the_check(record):
    _, target, netlist = record
    lines = target.read_text().splitlines(keepends=True)
    target.write_text(lines[0] + "".join(lines[2:]))
    with pytest.raises(reduce.ReduceError, match="records no layout"):
        reduce.check(netlist, target)


def test_a_missing_netlist_or_reduced_file_fails_the_check(record, tmp_path):
    _, target, netlist = record
    with pytest.raises(reduce.ReduceError, match="no such netlist"):
        reduce.check(tmp_path / "missing.spice", target)
    with pytest.raises(reduce.ReduceError, match="no such reduced netlist"):
        reduce.check(netlist, tmp_path / "missing.spice")


# commands

def test_the_reduce_command_writes_a_netlist_that_passes_the_check(tmp_path, capsys):
    layout = tmp_path / "reduce_cell.gds"
    layout.write_bytes(b"\x00\x06\x00\x02\x02\x58")
    target = tmp_path / "reduce_cell.spice"
    assert main(["reduce", str(CASES / "reduce_cell.spice"), "--layout", str(layout), "--output", str(target)]) == 0
    assert "4 bodies moved to the vss port, 4 couplings of 4 weak pairs grounded" in capsys.readouterr().err
    assert reduce.check(target, target) == layout


def test_the_reduce_command_stops_on_a_missing_netlist(tmp_path, capsys):
    layout = tmp_path / "reduce_cell.gds"
    layout.write_bytes(b"\x00\x06\x00\x02\x02\x58")
    code = main(["reduce", str(tmp_path / "missing.spice"), "--layout", str(layout), "--output",
                 str(tmp_path / "reduced.spice")])
    assert code == 1
    assert capsys.readouterr().err.startswith("footer: ") and not (tmp_path / "reduced.spice").exists()


def run_footer(arguments, environment=None):
    return subprocess.run([sys.executable, "-m", "footer", *map(str, arguments)], cwd=ROOT, capture_output=True,
                          text=True, timeout=60, env=environment)


@pytest.mark.parametrize("bench", ["timing", "static"])
def test_a_bank_bench_stops_on_a_layout_changed_after_the_reduction(bench, record, plain_header, tmp_path):
    layout, target, netlist = record
    flip_one_byte(layout)
    testbench = write_testbench(tmp_path, "reduce_cell", PORTS)
    runs = tmp_path / "runs"
    done = run_footer(["bench", bench, "--testbench", testbench, "--netlist", netlist, "--header", plain_header,
                       "--vdd", "1.8", "--dir", runs, "--reduced", target])
    assert done.returncode == 1, done.stderr
    assert done.stderr.startswith("footer: ") and str(layout) in done.stderr
    assert done.stdout == "" and not runs.exists()


def test_the_area_bench_stops_on_a_layout_changed_after_the_reduction(record):
    layout, target, netlist = record
    flip_one_byte(layout)
    done = run_footer(["bench", "area", "--gds", layout, "--netlist", netlist, "--reduced", target])
    assert done.returncode == 1, done.stderr
    assert done.stderr.startswith("footer: ") and str(layout) in done.stderr


def test_the_area_bench_stops_on_a_reduced_netlist_of_another_layout(record, tmp_path):
    _, target, netlist = record
    other = tmp_path / "other.gds"
    other.write_bytes(b"\x00\x06\x00\x02\x02\x58")
    done = run_footer(["bench", "area", "--gds", other, "--netlist", netlist, "--reduced", target])
    assert done.returncode == 1, done.stderr
    assert done.stderr.startswith("footer: ") and f"not from {other}" in done.stderr


def test_the_area_bench_without_a_netlist_stops_with_a_message(record):
    layout, target, _ = record
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_NETLIST"}
    done = run_footer(["bench", "area", "--gds", layout, "--reduced", target], environment)
    assert done.returncode == 1, done.stderr
    assert done.stderr.startswith("footer: ")


def test_a_netlist_reduced_already_is_refused(record, tmp_path):
    layout, target, _ = record
    with pytest.raises(reduce.ReduceError, match="reduced netlist already"):
        reduce.write(target, layout, tmp_path / "again.spice")


# wiring-only nodes

def resistances(lines):
    return {frozenset(words[1:3]): float(words[3]) for words in (line.split() for line in lines)
            if words[0][0].lower() == "r"}


def test_a_star_of_wiring_becomes_its_delta():
    lines, summary = reduced("reduce_wiring.spice")
    found = resistances(lines)
    # arms of 10, 20 and 40 ohms: each side of the delta is the sum of the arms' pairwise products over the far arm
    for ends, ohms in ((("vss", "vss__t1"), 35), (("vss__t1", "vss__t2"), 140), (("vss__t2", "vss"), 70)):
        assert found[frozenset(ends)] == pytest.approx(ohms, rel=1e-12)
    assert not any("vss__t3" in pair for pair in found)


def test_a_chain_of_wiring_becomes_one_resistor():
    found = resistances(reduced("reduce_wiring.spice")[0])
    assert found[frozenset(("vgnd__t0", "vgnd"))] == pytest.approx(18, rel=1e-12)
    assert not any(node in pair for pair in found for node in ("vgnd__t1", "vgnd__t2"))


def test_a_star_whose_delta_would_hold_more_resistors_is_kept():
    found = resistances(reduced("reduce_wiring.spice")[0])
    assert sum("wake__t1" in pair for pair in found) == 4


def test_a_dangling_piece_goes_and_a_zero_ohm_wire_stays():
    found = resistances(reduced("reduce_wiring.spice")[0])
    assert not any("vdd__t5" in pair for pair in found)
    assert found[frozenset(("vdd", "vdd__t6"))] == 0 and frozenset(("vdd__t6", "vdd__t0")) in found


def test_the_summary_counts_the_eliminated_wiring():
    _, summary = reduced("reduce_wiring.spice")
    assert (summary.eliminated, summary.removed, summary.added) == (4, 7, 4)


def test_the_elimination_does_not_hang_on_the_order_of_the_lines(tmp_path):
    path = CASES / "reduce_wiring.spice"
    head, *body, ends = path.read_text().splitlines()[1:]
    shuffled = tmp_path / "shuffled.spice"
    shuffled.write_text("\n".join([path.read_text().splitlines()[0], head, *body[::-1], ends]) + "\n")
    forward = resistances(reduce.reduce(path.read_text(), str(path))[0])
    backward = resistances(reduce.reduce(shuffled.read_text(), str(shuffled))[0])
    assert forward.keys() == backward.keys()
    assert all(backward[pair] == pytest.approx(ohms, rel=1e-12) for pair, ohms in forward.items())


def test_an_eliminated_resistor_whose_name_is_taken_is_refused(tmp_path):
    path = tmp_path / "taken.spice"
    path.write_text((CASES / "reduce_wiring.spice").read_text().replace("Rd0 ", "Rj0 "))
    with pytest.raises(reduce.ReduceError, match="Rj0 is taken"):
        reduce.reduce(path.read_text(), str(path))
