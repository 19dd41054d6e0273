import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import spice  # noqa: E402
from test_benches import FakeCorner  # noqa: E402
from measure import MeasureError  # noqa: E402

PRINTED = """Doing analysis at TEMP = 0.000000 and TNOM = 27.000000
din = 2.1781848251e-09
vsup#branch = -6.2717900000e-04
xdut.vctl = 2.8425541334e-01
xdut.xvco.vp = 5.0580000000e-01
n.xdut.xvco.x110.nr1#i1 = 4.0000000000e-01
xdut.hold = 1.0795000000e+00
"""


def test_node_voltages_of_printed_operating_point():
    voltages = spice.node_voltages(PRINTED)
    assert voltages == {"din": pytest.approx(2.1781848251e-09), "xdut.vctl": pytest.approx(0.28425541334),
                        "xdut.xvco.vp": pytest.approx(0.5058), "xdut.hold": pytest.approx(1.0795)}


def test_node_voltages_fail_on_nan_garbled_and_empty():
    with pytest.raises(MeasureError):
        spice.node_voltages(PRINTED + "xdut.ck = nan\n")
    with pytest.raises(MeasureError):
        spice.node_voltages(PRINTED + "xdut.ck = 1.2e+05\n")
    with pytest.raises(MeasureError):
        spice.node_voltages(PRINTED + "xdut.ck = 0.3V\n")
    with pytest.raises(MeasureError):
        spice.node_voltages("DC solution failed -\n")


def test_nodeset_card_of_every_node():
    card = spice.nodeset(spice.node_voltages(PRINTED), per_line=2)
    assert card == (".nodeset v(din)=2.17818e-09 v(xdut.hold)=1.0795\n"
                    "+ v(xdut.vctl)=0.284255 v(xdut.xvco.vp)=0.5058\n")


def test_guess_needs_the_shunt_option_once(tmp_path):
    corner = FakeCorner(tmp_path)
    with pytest.raises(MeasureError):
        spice.guessed(corner, "rc", "vin in 0 dc 1\nr1 in 0 1k\n")
    with pytest.raises(MeasureError):
        spice.guessed(corner, "rc", ".options rshunt=1e10\n.options rshunt=1e10\nvin in 0 dc 1\nr1 in 0 1k\n")


def test_guess_solves_the_deck_without_its_control_lines(tmp_path):
    deck = (".options klu rshunt=1e10\nvin in 0 dc 1\nr1 in mid 1k\nr2 mid 0 1k\n"
            ".control\ntran 1n 10n\nquit 1\n.endc\n")
    card = spice.guessed(FakeCorner(tmp_path), "divider", deck)
    assert card.startswith(".nodeset v(in)=1 v(mid)=0.49999")


def test_guess_takes_the_first_shunt_that_converges(tmp_path):
    deck = ".options klu rshunt=1e10\nvin in 0 dc 1\nr1 in mid 1k\nr2 mid 0 1k\n"
    card = spice.guessed(FakeCorner(tmp_path), "divider", deck, shunts=("rshunt=1e8 badoption=", "rshunt=1e9"))
    assert card == ".nodeset v(in)=1 v(mid)=0.5\n"
    assert (tmp_path / "divider_guess1.log").is_file()
    with pytest.raises(MeasureError):
        spice.guessed(FakeCorner(tmp_path), "divider", deck, shunts=("rshunt=1e8 badoption=",))
