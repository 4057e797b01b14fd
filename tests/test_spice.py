"""Tests of the ngspice runner and its readers."""

import shutil
from pathlib import Path

import pytest

from krecalram import measure, spice
from krecalram.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
VECTORS = ["wl", "bl", "blb", "sae", "pulse", "ramp"]


@pytest.fixture
def folder(request):
    """A scratch run folder with its own .spiceinit."""
    path = ROOT / "build" / "tests" / request.node.name.replace("[", "_").replace("]", "")
    shutil.rmtree(path, ignore_errors=True)
    path.mkdir(parents=True)
    spice.write_spiceinit(path)
    return path


@pytest.fixture(scope="module")
def bitline_read():
    """The known-answer read deck, run once."""
    path = ROOT / "build" / "tests" / "bitline_read"
    shutil.rmtree(path, ignore_errors=True)
    path.mkdir(parents=True)
    spice.write_spiceinit(path)
    log = spice.run_ngspice(CASES / "bitline_read.sp", path)
    return log, spice.read_wrdata(path / "bitline_read.txt", VECTORS)


# corners and start-up file

@pytest.mark.parametrize(
    "name, sections, vdd, temp",
    [
        ("tt_1p20V_27C", ["mos_tt", "res_typ", "cap_typ", "hbt_typ"], "1.2", "27"),
        ("ss_1p08V_m40C", ["mos_ss", "res_wcs", "cap_wcs", "hbt_wcs"], "1.08", "-40"),
        ("ff_1p32V_85C", ["mos_ff", "res_bcs", "cap_bcs", "hbt_bcs"], "1.32", "85"),
        ("sf_1p08V_m40C", ["mos_sf", "res_typ", "cap_typ", "hbt_typ"], "1.08", "-40"),
        ("fs_1p32V_85C", ["mos_fs", "res_typ", "cap_typ", "hbt_typ"], "1.32", "85"),
    ],
)
def test_corner_header(name, sections, vdd, temp):
    header = spice.corner_header(name)
    assert f"cornerMOSlv.lib {sections[0]}\n" in header
    assert f"cornerRES.lib {sections[1]}\n" in header
    assert f"cornerCAP.lib {sections[2]}\n" in header
    assert f"cornerHBT.lib {sections[3]}\n" in header
    assert f".param vdd={vdd}\n" in header
    assert f".temp {temp}\n" in header
    assert "mismatch" not in header and "seed" not in header


def test_corner_header_with_mismatch():
    header = spice.corner_header("ss_1p08V_m40C", seed=7)
    assert "cornerMOSlv.lib mos_ss_mismatch\n" in header
    assert ".option seed=7\n" in header


def test_unknown_corner_fails():
    with pytest.raises(SpiceError, match="unknown corner 'nokit_tt'"):
        spice.corner_header("nokit_tt")


def test_spiceinit(folder):
    text = (folder / ".spiceinit").read_text()
    assert "set num_threads=1" in text
    for model in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        assert model in text
    assert "sg13g2_stdcell/spice" in text


# known-answer deck

def test_known_read_gives_150_ps(bitline_read):
    _, waves = bitline_read
    tdr = measure.tdr_from_read(waves["time"], waves["wl"], waves["bl"], waves["blb"], 1.2, 1)
    assert tdr == pytest.approx(150e-12, rel=0.01)


def test_known_read_swapped_fails(bitline_read):
    _, waves = bitline_read
    with pytest.raises(measure.MeasureError, match="bitlines swapped"):
        measure.tdr_from_read(waves["time"], waves["wl"], waves["blb"], waves["bl"], 1.2, 1)
    with pytest.raises(measure.MeasureError, match="bitlines swapped"):
        measure.tdr_from_read(waves["time"], waves["wl"], waves["bl"], waves["blb"], 1.2, 0)


def test_known_pulse_ramp_and_sae(bitline_read):
    _, waves = bitline_read
    time = waves["time"]
    assert measure.pulse_width(time, waves["pulse"], 0.6) == pytest.approx(240e-12, rel=0.01)
    assert measure.crossing(time, waves["ramp"], 0.3) == pytest.approx(0.5e-9, rel=0.01)
    # 10 uA on 15 fF for the 210 ps from the WL to SAE, BLB low
    assert measure.split_at_sae(time, waves["bl"], waves["blb"], waves["sae"], 1.2) == pytest.approx(0.14, rel=0.01)


def test_known_read_figures(bitline_read):
    log, _ = bitline_read
    figures = spice.parse_figures(log)
    assert figures["tdr"] == [pytest.approx(150e-12, rel=0.01)]
    assert figures["wl_rise"] == [pytest.approx(1e-9, rel=0.01)]
    assert "TEMP" not in figures


# transistors at the corners

def nmos_current(folder, corner):
    deck = folder / f"nmos_{corner}.sp"
    deck.write_text(
        "NMOS on-current\n"
        + spice.corner_header(corner)
        + "XM1 d g 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u\n"
        + "Vd d 0 {vdd}\nVg g 0 {vdd}\n"
        + ".control\nop\nlet id = -i(Vd)\necho \"id = $&id\"\n.endc\n.end\n"
    )
    return spice.parse_figures(spice.run_ngspice(deck, folder))["id"][0]


def test_nmos_current_orders_with_the_corner(folder):
    slow, typical, fast = (nmos_current(folder, name) for name in ("ss_1p08V_m40C", "tt_1p20V_27C", "ff_1p32V_85C"))
    assert 100e-6 < typical < 1e-3
    assert slow < typical < fast


# failures

def test_missing_deck_fails(folder):
    with pytest.raises(SpiceError, match="does not exist"):
        spice.run_ngspice(folder / "absent.sp", folder)


def test_unknown_subcircuit_fails(folder):
    with pytest.raises(SpiceError, match="failed"):
        spice.run_ngspice(CASES / "unknown_subcircuit.sp", folder)


def test_failed_measure_fails_unless_allowed(folder):
    with pytest.raises(SpiceError, match="never_reached"):
        spice.run_ngspice(CASES / "failed_measure.sp", folder)
    log = spice.run_ngspice(CASES / "failed_measure.sp", folder, may_fail=["never_reached"])
    assert spice.parse_figures(log)["half_way"] == [pytest.approx(0.5e-9, rel=0.01)]


@pytest.mark.parametrize(
    "line",
    [
        "Error: no such vector v(out)",
        "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22: trouble with node \"bl\"",
        "run simulation(s) aborted",
        "Error on line 12 :",
        "stdin: error: unknown model",
    ],
)
def test_error_lines_are_caught(line):
    assert spice.log_errors(f"Circuit: x\n{line}\nbit_errors = 0\n") == [line.strip()]


def test_ordinary_log_has_no_errors():
    assert spice.log_errors((CASES / "figures_log.txt").read_text()) == []


# wrdata

def test_wrdata_good():
    waves = spice.read_wrdata(CASES / "wrdata_good.txt", ["v(wl)", "bl", "BLB"])
    assert list(waves["time"]) == pytest.approx([0, 1e-10, 2e-10, 3e-10])
    assert waves["BLB"][-1] == pytest.approx(1.05)
    assert waves["v(wl)"][1] == pytest.approx(0.6)


@pytest.mark.parametrize(
    "case, names, message",
    [
        ("wrdata_absent.txt", ["bl"], "does not exist"),
        ("wrdata_empty.txt", ["bl"], "is empty"),
        ("wrdata_good.txt", ["sae"], "no vector 'sae'"),
        ("wrdata_cut_line.txt", ["bl"], "line 4: 3 fields"),
        ("wrdata_nan.txt", ["bl"], "line 3: NaN"),
        ("wrdata_garbled.txt", ["bl"], "line 3: a field is not a number"),
        ("wrdata_no_header.txt", ["bl"], "vector names"),
    ],
)
def test_wrdata_bad_input_fails(case, names, message):
    with pytest.raises(SpiceError, match=message):
        spice.read_wrdata(CASES / case, names)


# figures

def test_parse_figures_keeps_every_value():
    figures = spice.parse_figures((CASES / "figures_log.txt").read_text())
    assert figures["pulse_ps"] == [52.5, 69.8, 93.1]
    assert figures["split_time"] == [pytest.approx(1.150049e-09)]
    assert figures["bit_errors"] == [0.0]
    assert figures["v(q)[5]"] == [1.08]
    assert spice.last_figures("a = 1\na = 2\n") == {"a": 2.0}


@pytest.mark.parametrize("case", ["figures_failed.txt", "figures_garbled.txt"])
def test_parse_figures_bad_value_fails(case):
    with pytest.raises(SpiceError, match="line 2 looks like a figure"):
        spice.parse_figures((CASES / case).read_text())


def test_parse_figures_nan_fails():
    with pytest.raises(SpiceError, match="does not parse|not finite"):
        spice.parse_figures("tdr = nan\n")


def test_wrdata_of_a_dc_sweep():
    sweep = spice.read_wrdata(CASES / "wrdata_dc.txt", ["i(vd)"], scale="v-sweep")
    assert list(sweep["v-sweep"]) == pytest.approx([0, 0.6, 1.2])
    assert sweep["i(vd)"][2] == pytest.approx(173.05e-6, rel=1e-4)
    with pytest.raises(SpiceError, match="starting with time"):
        spice.read_wrdata(CASES / "wrdata_dc.txt", ["i(vd)"])


# bench set-up

def test_run_without_spiceinit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    with pytest.raises(SpiceError, match="no .spiceinit"):
        spice.run_ngspice(CASES / "bitline_read.sp", tmp_path)


def test_bench_includes_inside_signoff(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    assert spice.bench_includes(["sram_column"]) == '.include "/run/header.spice"\n.include "/run/cells.spice"\n'
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(SpiceError, match="SIGNOFF_NETLIST is not"):
        spice.bench_includes(["sram_column"])


def test_bench_includes_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    lines = spice.bench_includes([], "ff_1p32V_85C")
    assert "mos_ff\n" in lines and ".param vdd=1.32\n" in lines
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_1p08V_m40C")
    assert "mos_ss\n" in spice.bench_includes([])
    with pytest.raises(SpiceError, match="no_such_cell.sp does not exist"):
        spice.bench_includes(["no_such_cell"])


def test_run_folder_inside_signoff(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    folder = spice.run_folder("ignored")
    assert folder == tmp_path / "run" and folder.is_dir()
    assert not (folder / ".spiceinit").exists()


# the state a transient ended in

def test_last_node_voltages_take_the_last_point_and_skip_device_nodes():
    found = spice.last_node_voltages(CASES / "snapshot_raw.txt")
    assert found == {"bl": pytest.approx(1.19), "xone.xcell15_q": pytest.approx(1.18)}


def test_last_node_voltages_reject_a_cut_file():
    with pytest.raises(SpiceError, match="not 2 points"):
        spice.last_node_voltages(CASES / "snapshot_cut_raw.txt")


def test_last_node_voltages_reject_a_file_without_values():
    with pytest.raises(SpiceError, match="no values"):
        spice.last_node_voltages(CASES / "light_forms.spice")
