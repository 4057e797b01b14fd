"""Loads probed from the column: charge over swing, the probe's record and the load lines."""

from pathlib import Path

import numpy
import pytest

from krecalram import loads
from krecalram.spice import SpiceError

CASES = Path(__file__).parent / "cases"
VDD = 1.2
# the synthetic record holds WL at 1.7 fF and SAE at 13 fF rising, 12 fF falling
NETS = ("wl", "sae")


def ramp_charge(capacitance, swing=VDD, start=1e-9, edge=30e-12, stop=2e-9, step=5e-12):
    time = numpy.arange(0, stop + step / 2, step)
    voltage = numpy.interp(time, [0, start, start + edge, stop], [0, 0, swing, swing])
    return time, capacitance * voltage


def test_charge_over_swing_gives_the_capacitance():
    print("charge over swing of a 5 fF ramp")
    time, charge = ramp_charge(5e-15)
    assert loads.charge_over_swing(time, charge, 0.9e-9, 1.5e-9, VDD) == pytest.approx(5e-15, rel=1e-6)


def test_falling_swing_gives_a_positive_load():
    print("charge over swing of a falling ramp")
    time, charge = ramp_charge(5e-15, swing=-VDD)
    assert loads.charge_over_swing(time, charge, 0.9e-9, 1.5e-9, -VDD) == pytest.approx(5e-15, rel=1e-6)


def test_window_before_the_ramp_gives_nothing():
    time, charge = ramp_charge(5e-15)
    assert loads.charge_over_swing(time, charge, 0.1e-9, 0.9e-9, VDD) == pytest.approx(0, abs=1e-21)


@pytest.mark.parametrize("start, stop, swing", [(-1e-9, 1.5e-9, VDD), (0.9e-9, 3e-9, VDD),
                                                (1.0e-9, 1.02e-9, VDD), (0.9e-9, 1.5e-9, 0.0),
                                                (0.9e-9, 1.5e-9, float("nan"))])
def test_bad_window_or_swing_fails(start, stop, swing):
    print(f"window {start:g} to {stop:g} s, swing {swing} V")
    time, charge = ramp_charge(5e-15)
    with pytest.raises(SpiceError):
        loads.charge_over_swing(time, charge, start, stop, swing)


def test_vectors_of_unequal_length_fail():
    time, charge = ramp_charge(5e-15)
    with pytest.raises(SpiceError):
        loads.charge_over_swing(time, charge[:-1], 0.9e-9, 1.5e-9, VDD)


def test_record_gives_each_net_and_the_larger_edge():
    print("loads of the synthetic probe record")
    found = loads.loads_from_waves(loads.read_probe(CASES / "loads_probe.txt", NETS), VDD, loads.edges(NETS))
    assert found["wl"]["rise"] == pytest.approx(1.7e-15, rel=1e-3)
    assert found["wl"]["fall"] == pytest.approx(1.7e-15, rel=1e-3)
    assert found["sae"]["rise"] == pytest.approx(13e-15, rel=1e-3)
    assert found["sae"]["fall"] == pytest.approx(12e-15, rel=1e-3)
    assert found["sae"]["load"] == pytest.approx(13e-15, rel=1e-3)


def probe_waves(rise_load, fall_load, net="sae"):
    """One net driven as the probe drives it, with its rising and falling loads."""
    rise, fall = loads.edges((net,))[net]
    stop = rise + loads.SLOT
    time = numpy.arange(0, stop + 1e-12, 5e-12)
    voltage = numpy.interp(time, [0, rise, rise + loads.EDGE, fall, fall + loads.EDGE, stop],
                           [0, 0, VDD, VDD, 0, 0])
    charge = numpy.where(time <= fall, rise_load * voltage, rise_load * VDD - fall_load * (VDD - voltage))
    return {"time": time, f"v_{net}": voltage, f"q_{net}": charge}


@pytest.mark.parametrize("rise_load, fall_load", [(13e-15, 12e-15), (12e-15, 13e-15)])
def test_larger_edge_is_taken_in_either_order(rise_load, fall_load):
    print(f"rising {rise_load * 1e15:g} fF, falling {fall_load * 1e15:g} fF")
    found = loads.loads_from_waves(probe_waves(rise_load, fall_load), VDD, loads.edges(("sae",)))["sae"]
    assert found["rise"] == pytest.approx(rise_load, rel=1e-6)
    assert found["fall"] == pytest.approx(fall_load, rel=1e-6)
    assert found["load"] == pytest.approx(13e-15, rel=1e-6)


def test_charge_with_its_sign_swapped_fails():
    print("charge of the wrong sign")
    waves = loads.read_probe(CASES / "loads_probe.txt", NETS)
    waves["q_wl"] = -waves["q_wl"]
    with pytest.raises(SpiceError):
        loads.loads_from_waves(waves, VDD, loads.edges(NETS))


def test_net_that_does_not_reach_the_rail_fails():
    print("a net that swings to half the supply")
    waves = loads.read_probe(CASES / "loads_probe.txt", NETS)
    waves["v_wl"] = 0.5 * waves["v_wl"]
    with pytest.raises(SpiceError):
        loads.loads_from_waves(waves, VDD, loads.edges(NETS))


def test_record_read_at_the_wrong_supply_fails():
    waves = loads.read_probe(CASES / "loads_probe.txt", NETS)
    with pytest.raises(SpiceError):
        loads.loads_from_waves(waves, 1.32, loads.edges(NETS))


def test_missing_net_fails():
    print("a probed net missing from the record")
    with pytest.raises(SpiceError):
        loads.read_probe(CASES / "loads_probe.txt", ("wl", "sae", "collapse"))
    waves = loads.read_probe(CASES / "loads_probe.txt", NETS)
    del waves["q_sae"]
    with pytest.raises(SpiceError):
        loads.loads_from_waves(waves, VDD, loads.edges(NETS))


def test_garbled_record_fails():
    with pytest.raises(SpiceError):
        loads.read_probe(CASES / "loads_probe_garbled.txt", NETS)


def test_missing_record_fails(tmp_path):
    with pytest.raises(SpiceError):
        loads.read_probe(tmp_path / "none.txt", NETS)


def test_load_lines_scale_with_the_columns():
    print("load lines of 14 columns")
    lines = loads.load_lines({"wl": 1.7e-15, "sae": 13e-15}, 14, {"wl": "wl0", "sae": "sae"})
    assert lines == ["cload_wl0 wl0 0 2.38e-14", "cload_sae sae 0 1.82e-13"]


def test_load_lines_without_a_probed_load_fail():
    with pytest.raises(KeyError):
        loads.load_lines({"wl": 1.7e-15}, 14, {"sae": "sae"})
    with pytest.raises(ValueError):
        loads.load_lines({"wl": 1.7e-15}, -1, {"wl": "wl0"})


def test_probe_deck_drives_every_net_and_names_the_extraction():
    print("probe deck on the extracted column")
    text = loads.probe_deck(["header.spice", "cells.spice"], VDD, True)
    lines = text.splitlines()
    assert lines.index(".include header.spice") < lines.index(".include cells.spice")
    instance = next(line for line in lines if line.startswith("xcol "))
    words = instance.split()
    assert words[1] == "n_wl" and words[2:17] == ["idle"] * 15
    assert words[17:24] == ["n_pre_b", "n_we_int", "n_collapse", "n_sae", "n_skew", "n_dr", "q"]
    for net in loads.PORTS:
        assert any(line.startswith(f"v_{net} n_{net} 0 pwl(") for line in lines)
        assert f"f_{net} 0 q_{net} v_{net} -1" in lines
    assert ".ic v(xcol.xcell0_qb)=1.2 v(xcol.xcell0_q)=0" in lines
    assert "xcol.xcell0.q" not in text


def test_probe_deck_on_the_schematic_keeps_hierarchical_names():
    text = loads.probe_deck(["header.spice", "cells.spice"], VDD, False)
    assert ".ic v(xcol.xcell1.q)=1.2 v(xcol.xcell1.qb)=0" in text.splitlines()


def test_probe_outside_signoff_fails(monkeypatch, tmp_path):
    print("probe with no run environment")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SpiceError):
        loads.column_loads()
    with pytest.raises(SpiceError):
        loads.column_loads([tmp_path / "none.spice"], VDD, tmp_path)
