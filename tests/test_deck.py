"""Inner net names of the column on the schematic and in the extracted netlist."""

from pathlib import Path

import pytest

from krecalram.deck import cell_ic, column_is_flat, column_net, latch_ic

CASES = Path(__file__).parent / "cases"


def test_schematic_column_is_not_flat():
    assert column_is_flat(CASES / "column_schematic.spice") is False


def test_extracted_column_is_flat():
    assert column_is_flat(CASES / "column_flat.spice") is True


def test_missing_netlist_is_an_error(tmp_path):
    with pytest.raises(FileNotFoundError):
        column_is_flat(tmp_path / "none.spice")


def test_netlist_without_column_is_an_error(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt other a b\n.ends other\n")
    with pytest.raises(ValueError):
        column_is_flat(path)


def test_net_names():
    assert column_net("xmac.xcol3", "xcell5.q", flat=False) == "xmac.xcol3.xcell5.q"
    assert column_net("xmac.xcol3", "xcell5.q", flat=True) == "xmac.xcol3.xcell5_q"


def test_start_state_uses_the_flat_names():
    cells = cell_ic([1], "xcol", columns=[0], flat=True)
    assert cells == [".ic v(xcol.xcell0_q)={vdd} v(xcol.xcell0_qb)=0"]
    latch = latch_ic(0, "xcol", columns=[0], flat=True)
    assert latch == [".ic v(xcol.xsense_qlb)={vdd} v(xcol.xsense_ql)=0"]
