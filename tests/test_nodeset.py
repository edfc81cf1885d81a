import pathlib

import pytest

from matlo import nodeset

CASES = pathlib.Path(__file__).parent / "cases"


def test_last_point_is_taken():
    point = nodeset.last_point((CASES / "settle_small.raw").read_text())
    assert point["v(vout)"] == pytest.approx(1.19925)
    assert point["xcore.xloop.gate"] == pytest.approx(0.8534)


def test_nodesets_cover_voltages_only():
    lines = nodeset.nodesets(nodeset.last_point((CASES / "settle_small.raw").read_text()))
    assert lines == [".nodeset v(vout)=1.19925", ".nodeset v(xcore.xloop.gate)=0.8534"]


@pytest.mark.parametrize("name", ["settle_truncated.raw", "settle_nan.raw"])
def test_bad_raw_fails(name):
    with pytest.raises(nodeset.RawError):
        nodeset.last_point((CASES / name).read_text())


def test_not_a_raw_fails():
    with pytest.raises(nodeset.RawError):
        nodeset.last_point("ngspice aborted\n")


def test_deck_is_switched_out_of_settling(tmp_path):
    out = tmp_path / "settled.sp"
    nodeset.main(CASES / "settle_small.raw", CASES / "settle_deck.sp", out)
    text = out.read_text()
    assert ".param settling=0" in text
    assert ".control" not in text and "tran" not in text
    assert text.rstrip().endswith(".end")
    assert ".nodeset v(vout)=1.19925" in text


def test_deck_without_settling_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nrload vout 0 1k\n.end\n")
    with pytest.raises(nodeset.RawError):
        nodeset.main(CASES / "settle_small.raw", deck, tmp_path / "out.sp")


def test_deck_takes_initial_conditions(tmp_path):
    out = tmp_path / "settled.sp"
    nodeset.main(CASES / "settle_small.raw", CASES / "settle_deck.sp", out, "ic")
    text = out.read_text()
    assert ".ic v(vout)=1.19925" in text and ".ic v(xcore.xloop.gate)=0.8534" in text
    assert ".nodeset" not in text


def test_unknown_kind_fails(tmp_path):
    with pytest.raises(nodeset.RawError):
        nodeset.main(CASES / "settle_small.raw", CASES / "settle_deck.sp", tmp_path / "out.sp", "guess")
