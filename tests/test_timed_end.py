"""The pulse generator with its end detector fed from a port."""

from pathlib import Path

import pytest

from krecalram.timed_end import pulse_gen_timed_end

CASES = Path(__file__).parent / "cases"
NETLIST = CASES / "timed_end.spice"


def test_only_the_end_detector_takes_the_new_port():
    lines = pulse_gen_timed_end(NETLIST, "pg_timed")
    assert lines[0] == ".subckt pg_timed start c0 xend pulse pend vdd vss"
    assert "Xdet M xend XB VDD VSS pulse_nand2 wn=0.5u wp=3u" in lines
    assert "Xrdet VDD XR XRB VDD VSS pulse_nand2 wn=0.5u wp=3u" in lines
    assert "XMpre X STD VDD VDD sg13_lv_pmos w=0.5u l=0.13u" in lines
    assert "Xpe STD XB PEB VDD VSS pulse_nand2" in lines
    assert lines[-1] == ".ends pg_timed"


def test_a_generator_without_that_detector_is_an_error():
    with pytest.raises(ValueError, match="0 detectors"):
        pulse_gen_timed_end(NETLIST, "pg_timed", cell="no_detector")


def test_two_detectors_on_the_node_are_an_error():
    with pytest.raises(ValueError, match="2 detectors"):
        pulse_gen_timed_end(NETLIST, "pg_timed", cell="two_detectors")


def test_a_missing_generator_is_an_error():
    with pytest.raises(ValueError, match="no subcircuit"):
        pulse_gen_timed_end(NETLIST, "pg_timed", cell="absent")


def test_without_the_maximum_width_the_detector_other_input_is_held_high():
    lines = pulse_gen_timed_end(NETLIST, "pg_held", max_width=False)
    assert "Xdet vdd xend XB VDD VSS pulse_nand2 wn=0.5u wp=3u" in lines
    assert "Xrdet VDD XR XRB VDD VSS pulse_nand2 wn=0.5u wp=3u" in lines
