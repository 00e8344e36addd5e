import numpy as np
import pytest

from footer.spice import run as spice

DIVIDER = ["vin in 0 {vdd}", "r1 in mid 1k", "r2 mid 0 1k", ".dc vin 0 1 0.5"]


def test_a_run_gives_its_vectors(tmp_path, plain_header):
    run = spice.simulate(tmp_path / "run", "divider", "divider", plain_header, DIVIDER)
    assert np.allclose(run.voltage("mid"), [0, 0.25, 0.5])
    deck = (tmp_path / "run/divider.sp").read_text()
    assert deck.startswith("* divider\n") and f".option gmin={spice.GMIN:g}\n" in deck
    assert "set num_threads=1" in (tmp_path / "run/.spiceinit").read_text()


def test_a_missing_vector_fails(tmp_path, plain_header):
    run = spice.simulate(tmp_path, "divider", "divider", plain_header, DIVIDER)
    with pytest.raises(spice.SpiceError, match=r"no vector v\(absent\)"):
        run.voltage("absent")


def test_a_nodeset_off_the_deck_fails_before_the_run(tmp_path, plain_header):
    with pytest.raises(spice.SpiceError, match="nodeset on absent, which is no node"):
        spice.simulate(tmp_path, "divider", "divider", plain_header, DIVIDER, nodesets={"absent": 1}, known={"in", "mid"})
    assert not (tmp_path / "divider.sp").exists()


def test_a_nodeset_that_ngspice_drops_fails(tmp_path, plain_header):
    # the node list is wrong on purpose, so only ngspice's own warning can catch it
    with pytest.raises(spice.SpiceError, match="(?i)nodeset on non-existent node"):
        spice.simulate(tmp_path, "divider", "divider", plain_header, DIVIDER, nodesets={"absent": 1}, known={"absent"})


def test_nodesets_need_the_deck_nodes(tmp_path, plain_header):
    with pytest.raises(spice.SpiceError, match="without the deck's nodes"):
        spice.simulate(tmp_path, "divider", "divider", plain_header, DIVIDER, nodesets={"mid": 1})


def test_an_error_in_the_deck_fails(tmp_path, plain_header):
    with pytest.raises(spice.SpiceError, match="unknown subckt"):
        spice.simulate(tmp_path, "broken", "broken", plain_header, [*DIVIDER, "x1 mid 0 nokit_cell"])


def test_a_missing_header_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no such header"):
        spice.simulate(tmp_path, "divider", "divider", tmp_path / "absent.spice", DIVIDER)


def test_no_ngspice_fails(tmp_path, plain_header, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        spice.simulate(tmp_path, "divider", "divider", plain_header, DIVIDER)


def test_a_deck_without_analysis_fails(tmp_path, plain_header):
    with pytest.raises(spice.SpiceError, match="raw"):
        spice.simulate(tmp_path, "idle", "idle", plain_header, DIVIDER[:3])


def test_a_leakage_run_asks_for_its_abstol(tmp_path, plain_header):
    spice.simulate(tmp_path, "divider", "divider", plain_header, DIVIDER, abstol=spice.LEAKAGE_ABSTOL)
    assert f".option gmin={spice.GMIN:g} abstol={spice.LEAKAGE_ABSTOL:g}\n" in (tmp_path / "divider.sp").read_text()


# Va = 1 V * (1 + Va^2) has no real root, so Newton's iteration alone finds no operating point
UNSOLVABLE = ["r1 a 0 1k", "b1 0 a i=1e-3*(1+v(a)*v(a))", "vin in 0 {vdd}", "r2 in mid 1k", "r3 mid 0 1k"]
NEWTON = ["optran 1 0 0 0 10u 0", "destroy all"]


def test_an_operating_point_that_may_fail_is_left_out(tmp_path, plain_header):
    control = [*NEWTON, *spice.measured("unsolved", "op"), "write unsolved.raw", "destroy all",
               "alter r1 = 1", *spice.measured("solved", "op"), "write solved.raw", "quit"]
    runs = spice.simulate(tmp_path, "two", "two", plain_header, UNSOLVABLE, control=control,
                          outputs=["unsolved.raw", "solved.raw"], may_fail=["unsolved.raw"])
    assert list(runs) == ["solved.raw"]
    assert runs["solved.raw"].voltage("mid")[-1] == pytest.approx(0.9, abs=1e-6)
    assert [phase.name for phase in spice.phases(runs["solved.raw"].log)] == ["load", "unsolved", "solved"]


def test_an_operating_point_that_must_not_fail_fails_the_run(tmp_path, plain_header):
    control = [*NEWTON, "op", "write unsolved.raw", "quit"]
    with pytest.raises(spice.SpiceError, match="operating point could not be simulated"):
        spice.simulate(tmp_path, "one", "one", plain_header, UNSOLVABLE, control=control, outputs=["unsolved.raw"])


def test_another_error_beside_a_failed_operating_point_fails_the_run(tmp_path, plain_header):
    control = [*NEWTON, "op", "write unsolved.raw", "nokit_command", "quit"]
    with pytest.raises(spice.SpiceError):
        spice.simulate(tmp_path, "one", "one", plain_header, UNSOLVABLE, control=control, outputs=["unsolved.raw"],
                       may_fail=["unsolved.raw"])
