"""Lighter forms of the slice decks' idle rows and holding registers."""

from pathlib import Path

import pytest

from krecalram.light import light_control_timing, light_pulse_gen, light_row_decoder

CASES = Path(__file__).parent / "cases"
NETLIST = CASES / "light_forms.spice"


# The forms name nets in lower case; SPICE reads names without case

def test_an_idle_row_keeps_its_pulse_and_wl_devices_as_unselected():
    lines = light_row_decoder(NETLIST, [0], "dec_light")
    assert lines[0] == ".subckt dec_light a0 pulse wl0 wl1 vdd vss"
    assert "Xrow0 A0 A0 PULSE WL0 VDD VSS decoder_row" in lines
    assert "XMpass_n_Xrow1 pulse vss wl1 vss sg13_lv_nmos w=2u l=0.13u" in lines
    assert "XMpass_p_Xrow1 pulse vdd wl1 vdd sg13_lv_pmos w=4u l=0.13u" in lines
    assert "XMhold_Xrow1 wl1 vdd vss vss sg13_lv_nmos w=0.6u l=0.13u" in lines
    assert not [line for line in lines if line.startswith("Xrow1 ")]
    assert "Xi0 A0 A0B VDD VSS decoder_inv" in lines
    assert lines[-1] == ".ends dec_light"


def test_every_row_active_keeps_the_decoder_whole():
    lines = light_row_decoder(NETLIST, [0, 1], "dec_light")
    assert not [line for line in lines if line.startswith("XM")]


def test_a_row_that_is_not_there_is_an_error():
    with pytest.raises(ValueError):
        light_row_decoder(NETLIST, [0, 5], "dec_light")


def test_a_gate_of_unknown_idle_level_is_an_error():
    with pytest.raises(ValueError):
        light_row_decoder(NETLIST, [0], "dec_light", row_cell="odd_row")


def test_a_holding_register_keeps_its_output_inverter_on_the_right_rail():
    high = light_control_timing(NETLIST, {"xrc0": 1}, "ctl_light")
    assert "Xrc0_q vss cr0 vdd vss ctl_inv wn=0.3u wp=0.45u" in high
    assert not [line for line in high if line.startswith("Xrc0 ")]
    assert "CXrc0_ck ck vss 3e-15" in high and "CXrc0_ckb ckb vss 3e-15" in high
    low = light_control_timing(NETLIST, {"xrc0": 0}, "ctl_light")
    assert "Xrc0_q vdd cr0 vdd vss ctl_inv wn=0.3u wp=0.45u" in low
    assert "Xuse CR0 OUT VDD VSS ctl_inv" in low


def test_a_register_that_is_not_there_is_an_error():
    with pytest.raises(ValueError):
        light_control_timing(NETLIST, {"xrc7": 1}, "ctl_light")


def test_an_instance_that_is_not_a_register_is_an_error():
    with pytest.raises(ValueError):
        light_control_timing(NETLIST, {"xuse": 1}, "ctl_light")


PULSE_GEN = CASES / "light_pulse_gen.spice"
PULSE_GEN_HELD = ("xki", "xs0", "xs1")


def test_a_held_code_ties_each_leg_select_and_leaves_the_decoder_out():
    lines = light_pulse_gen(PULSE_GEN, 1, "pg_held", held=PULSE_GEN_HELD)
    assert lines[0] == ".subckt pg_held start act bias_en c0 c1 c2 pulse pend vdd vss"
    assert "Xleg0 X vdd STB NBIAS VDD VSS pulse_leg wl=4u" in lines
    assert "Xleg1 X vss STB NBIAS VDD VSS pulse_leg wl=3u" in lines
    assert "XMbsw rtop BOFF VDD VDD sg13_lv_pmos w=1u l=0.13u" in lines
    assert "Xbor BIAS_EN ACT BOFF VDD VSS pulse_nor2" in lines
    assert "XMkdd NBIAS vss KDR VSS sg13_lv_nmos w=2u l=0.13u" in lines
    assert not [line for line in lines if line.split()[0] in ("Xki", "Xs0", "Xs1")]
    assert "Xodd C2 X VDD VSS pulse_inv" in lines
    assert lines[-1] == ".ends pg_held"


def test_a_left_out_instance_that_drives_a_kept_net_is_an_error():
    # Xodd drives X, which the legs and XMcap use and which no level holds
    with pytest.raises(ValueError):
        light_pulse_gen(PULSE_GEN, 1, "pg_held", held=PULSE_GEN_HELD + ("xodd",))


def test_a_left_out_instance_that_is_not_there_is_an_error():
    with pytest.raises(ValueError):
        light_pulse_gen(PULSE_GEN, 1, "pg_held", held=PULSE_GEN_HELD + ("xnone",))


def test_the_product_pulse_gen_keeps_its_legs_first_in_the_lighter_form():
    netlist = Path(__file__).resolve().parent.parent / "spice" / "pulse_gen.sp"
    lines = light_pulse_gen(netlist, 0, "pg_held")
    names = [line.split()[0].lower() for line in lines[2:-1]]
    assert "xs0" not in names and "xbon" not in names and "xbor" in names and "xkm1" in names
    assert names.index("xleg0") < names.index("xkm1")
    assert "Xleg0 X vss STB NBIAS VDD VSS pulse_leg wl=4.453u" in lines
