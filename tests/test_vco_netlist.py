import pytest

from benches import ring, spice

FLAT = "tests/cases/vco_flat.spice"
HIERARCHICAL = "cells/vco.spice"


def test_flat_and_hierarchical_vco_are_told_apart():
    assert spice.vco_is_flat(open(FLAT).read())
    assert not spice.vco_is_flat(open(HIERARCHICAL).read())


def test_a_netlist_without_vco_is_refused():
    with pytest.raises(spice.SimulationError):
        spice.vco_is_flat(".subckt dcell a b\n.ends\n")


def test_inner_net_names():
    assert spice.inner_net("xvco.xbias.nb", True) == "xvco.xbias_nb"
    assert spice.inner_net("xvco.xbias.nb", False) == "xvco.xbias.nb"
    assert spice.inner_net("xvco.vbn", True) == "xvco.vbn"


def test_flat_pair_to_latch_takes_the_worst_stage():
    # stage 3 of the case has a 30 um pair against a 12 um latch; the others 36 um
    assert ring.pair_to_latch(FLAT) == pytest.approx(30 / 12)


def test_flat_pair_to_latch_refuses_a_stage_without_latch(tmp_path):
    text = open(FLAT).read().replace("x2_tail vss sg13_lv_nmos w=12u", "x2_other vss sg13_lv_nmos w=12u")
    path = tmp_path / "vco.spice"
    path.write_text(text)
    with pytest.raises(ring.measure.MeasureError):
        ring.pair_to_latch(path)
