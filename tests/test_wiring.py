from pathlib import Path

import pytest

from kouzin import wiring
from kouzin.wiring import WiringError

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def ladder():
    return wiring.read(CASES / "wiring_ladder.spice")


def test_series_path(ladder):
    # 2 ohm then 3 ohm; the 6 ohm branch ends in nothing
    assert wiring.resistance(ladder, ["A__1"], ["A__3"]) == pytest.approx(5.0)
    assert wiring.resistance(ladder, ["A__3"], ["A__1"]) == pytest.approx(5.0)


def test_sinks_taken_together(ladder):
    # 2 ohm then 3 ohm in parallel with 6 ohm
    assert wiring.resistance(ladder, ["A__1"], ["A__3", "A__4"]) == pytest.approx(4.0)
    assert wiring.resistance(ladder, ["A__3", "A__4"], ["A__1"]) == pytest.approx(4.0)


def test_net_of_a_piece():
    assert wiring.net("VSS__label3xt37") == "VSS"
    assert wiring.net("vbn") == "vbn"


@pytest.mark.parametrize("sources, sinks, message", [
    (["A__1"], ["B__2"], "not joined"),
    (["A__1"], [], "at least one"),
    (["A__1"], ["A__1"], "both ends"),
    (["A__1"], ["A__3", "g"], "on no resistor"),
])
def test_bad_paths_fail(ladder, sources, sinks, message):
    with pytest.raises(WiringError, match=message):
        wiring.resistance(ladder, sources, sinks)


@pytest.mark.parametrize("name, message", [
    ("wiring_missing.spice", "no extracted netlist"),
    ("wiring_garbled.spice", "not a resistance"),
    ("wiring_negative.spice", "not a positive number"),
    ("wiring_capacitance_only.spice", "holds no resistor"),
])
def test_bad_netlists_fail(name, message):
    with pytest.raises(WiringError, match=message):
        wiring.read(CASES / name)


def test_block_paths_need_the_block(ladder):
    with pytest.raises(WiringError, match="one MiM from gate to RFIN"):
        wiring.lna_paths(ladder)["CC top plate to M1 gates"]()
    assert wiring.main([str(CASES / "wiring_ladder.spice")]) == 1
    assert wiring.main([]) == 2
