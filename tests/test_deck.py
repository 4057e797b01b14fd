"""Inner net names of the column on the schematic and in the extracted netlist."""

from pathlib import Path

import pytest

from krecalram.deck import cell_ic, column_is_flat, column_net, idle_row_loads, latch_ic
from krecalram.stimulus import Access, q_load_lines, source_lines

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


def test_idle_rows_keep_only_their_off_drive_devices():
    nets = {"pulse": "PULSE", "vdd": "VDD", "vss": "0"}
    lines = idle_row_loads(CASES / "decoder_row.spice", {1: "WL1", 2: "WL2"}, nets, "LOW", "HIGH")
    assert lines == [
        "XMpass_n_row1 PULSE LOW WL1 0 sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.29p as=0.58p pd=2.58u ps=5.16u",
        "XMpass_p_row1 WL1 HIGH PULSE VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.58p as=1.16p pd=4.58u ps=9.16u",
        "XMpass_n_row2 PULSE LOW WL2 0 sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.29p as=0.58p pd=2.58u ps=5.16u",
        "XMpass_p_row2 WL2 HIGH PULSE VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.58p as=1.16p pd=4.58u ps=9.16u",
    ]


def test_idle_row_with_an_inner_net_is_an_error():
    with pytest.raises(ValueError):
        idle_row_loads(CASES / "decoder_row.spice", {1: "WL1"}, {"pulse": "PULSE", "vss": "0"}, "LOW", "HIGH",
                       row="inner_row")


def test_idle_row_that_is_missing_is_an_error():
    with pytest.raises(ValueError):
        idle_row_loads(CASES / "decoder_row.spice", {1: "WL1"}, {"pulse": "PULSE"}, "LOW", "HIGH", row="no_row")


def test_q_loads_are_the_kit_flip_flop_and_wire():
    lines = q_load_lines([0])
    assert "Xload0 load_q0 load_qn0 clk_load Q0 reset_load VDDIO 0 sg13g2_dfrbp_1" in lines
    assert "Cload0 Q0 0 10f" in lines


def test_pins_but_the_clock_have_a_source_resistance():
    lines = source_lines([Access(en=0), Access(en=1)], period=10e-9)
    assert "Rsrc_EN EN src_EN 1000" in lines
    assert "Xbuf_CLK CLK src_CLK VDDIO 0 sg13g2_buf_8" in lines
    assert not [line for line in lines if "buf_2" in line]


def test_light_q_load_is_the_flop_input_and_wire():
    assert q_load_lines([0], light=True) == ["Cload0 Q0 0 1.155e-14"]
