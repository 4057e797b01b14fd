"""ngspice runs for krecalram scripts."""

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy


class SpiceError(Exception):
    """An ngspice run or one of its output files that cannot be trusted."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"


CORNERS = {
    corner.name: corner
    for corner in (
        Corner("tt_1p20V_27C", "tt", 1.2, 27),
        Corner("ss_1p08V_m40C", "ss", 1.08, -40, "wcs", "wcs", "wcs"),
        Corner("ff_1p32V_85C", "ff", 1.32, 85, "bcs", "bcs", "bcs"),
        Corner("sf_1p08V_m40C", "sf", 1.08, -40),
        Corner("fs_1p32V_85C", "fs", 1.32, 85),
    )
}

ROOT = Path(__file__).resolve().parent.parent
OSDI_MODELS = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# A figure line is a bare name, "=", then a value. Anything after the value (.meas adds targ= and trig=) is ignored.
_FIGURE = re.compile(r"^\s*([A-Za-z_][\w.\[\]()]*)\s*=\s*(\S*)(.*)$")
_FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I)
_ERROR = re.compile(
    r"^\s*((error|fatal)\b(?!\s*=)|.*\berror:)|simulation\(s\) aborted|Timestep too small|"
    r"interrupted due to error|no such command|Unable to open input file|^Undefined parameter|"
    r"^Too (few|many) parameters for subcircuit",
    re.I,
)


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set, so the model files cannot be found")
    return Path(root)


def corner(name):
    try:
        return CORNERS[name]
    except KeyError:
        raise SpiceError(f"unknown corner {name!r}; known corners: {', '.join(CORNERS)}") from None


def corner_header(corner_name, seed=None):
    """Model sections, .temp and .param vdd for one corner, as signoff writes them.

    A seed selects the kit's mismatch sections and sets the mismatch draw.
    """
    this = corner(corner_name)
    models = pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models"
    end = "" if seed is None else "_mismatch"
    diode = this.process if this.process in ("ss", "ff") else "tt"
    sections = {
        "MOSlv": f"mos_{this.process}{end}",
        "MOShv": f"mos_{this.process}{end}",
        "RES": f"res_{this.res}{end}",
        "CAP": f"cap_{this.cap}{end}",
        "HBT": f"hbt_{this.hbt}{end}",
        "DIO": f"dio_{diode}",
    }
    lines = [f".lib {models}/corner{kind}.lib {section}" for kind, section in sections.items()]
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    lines += [f".temp {this.temp:g}", f".param vdd={this.vdd:g}"]
    return "\n".join(lines) + "\n"


def signoff_environment():
    """The header, cell netlist, run folder and supply that signoff gives a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SpiceError(f"not run by signoff: {' '.join(missing)} unset")
    return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
            Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))


def write_spiceinit(folder):
    """Write the .spiceinit that signoff would provide, for runs outside signoff."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit = pdk_root() / "ihp-sg13g2"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for model in OSDI_MODELS:
        path = kit / "libs.tech/ngspice/osdi" / f"{model}.osdi"
        if not path.is_file():
            raise SpiceError(f"compiled model {path} is missing")
        lines.append(f"osdi '{path}'")
    lines.append(
        f"setcs sourcepath = ( $sourcepath '{kit}/libs.tech/ngspice/models' '{kit}/libs.ref/sg13g2_stdcell/spice' )"
    )
    path = folder / ".spiceinit"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_folder(name):
    """The folder a bench works in: SIGNOFF_DIR inside signoff, else build/NAME with its own .spiceinit."""
    inside = os.environ.get("SIGNOFF_DIR")
    if inside:
        folder = Path(inside)
        folder.mkdir(parents=True, exist_ok=True)
        return folder
    folder = ROOT / "build" / name
    folder.mkdir(parents=True, exist_ok=True)
    if not os.environ.get("SPICE_USERINIT_DIR"):
        write_spiceinit(folder)
    return folder


def bench_includes(cells=(), corner_name="tt_1p20V_27C"):
    """Deck lines that load the models and the cells.

    Inside signoff these include SIGNOFF_HEADER and SIGNOFF_NETLIST. Outside it they hold
    the header of SIGNOFF_CORNER (or corner_name) and include spice/CELL.sp for each cell.
    """
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header:
        lines = f'.include "{header}"\n'
        if cells:
            if not netlist:
                raise SpiceError("SIGNOFF_HEADER is set but SIGNOFF_NETLIST is not, so the cells cannot be loaded")
            lines += f'.include "{netlist}"\n'
        return lines
    lines = corner_header(os.environ.get("SIGNOFF_CORNER") or corner_name)
    for cell in cells:
        path = ROOT / "spice" / f"{cell}.sp"
        if not path.is_file():
            raise SpiceError(f"cell netlist {path} does not exist")
        lines += f'.include "{path}"\n'
    return lines


def log_errors(text, may_fail=()):
    """Lines of an ngspice log that void its results, including measures not named in may_fail."""
    allowed = {name.lower() for name in may_fail}
    found = []
    for line in text.splitlines():
        failed = _FAILED_MEASURE.match(line)
        if failed:
            if (failed[1] or failed[2]).lower() not in allowed:
                found.append(line.strip())
        elif _ERROR.search(line):
            found.append(line.strip())
    return found


def run_ngspice(deck_path, folder, may_fail=()):
    """Run ngspice -b on a deck in folder and return its log (stdout and stderr).

    Raises SpiceError on a non-zero exit, an error line, an aborted transient,
    or a failed measure whose name is not in may_fail.
    """
    folder = Path(folder)
    deck = Path(deck_path)
    if not deck.is_absolute():
        deck = (Path.cwd() / deck) if (Path.cwd() / deck).is_file() else folder / deck
    if not deck.is_file():
        raise SpiceError(f"deck {deck} does not exist")
    if not (os.environ.get("SPICE_USERINIT_DIR") or (folder / ".spiceinit").is_file()):
        raise SpiceError(f"no .spiceinit in {folder} and SPICE_USERINIT_DIR is not set; call write_spiceinit first")
    command = ["ngspice", "-b", str(deck.resolve())]

    # Line-buffer stdout so that stderr messages cannot land inside a printed number.
    if shutil.which("stdbuf"):
        command = ["stdbuf", "-oL"] + command
    done = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, check=False)
    text = done.stdout
    (folder / (deck.stem + ".log")).write_text(text)

    problems = log_errors(text, may_fail)
    if done.returncode != 0:
        problems.insert(0, f"ngspice exited with code {done.returncode}")
    if problems:
        shown = "; ".join(problems[:3])
        raise SpiceError(f"ngspice run of {deck.name} in {folder} failed: {shown}")
    return text


def read_wrdata(path, names, scale="time"):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns {scale: ..., name: ...} for each requested name. A name may be given
    as written in the header (v(bl)) or, for a node voltage, bare (bl).
    A DC sweep's scale is v-sweep (or i-sweep).
    """
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"wrdata file {path} does not exist")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise SpiceError(f"wrdata file {path} is empty")
    header = lines[0].split()
    if not header or header[0].lower() != scale.lower():
        raise SpiceError(f"{path}: the first line must hold the vector names, starting with {scale} (set wr_vecnames)")
    if len(lines) < 3:
        raise SpiceError(f"{path}: only {len(lines) - 1} data rows")

    # Find each requested column
    columns = {}
    lowered = [name.lower() for name in header]
    for name in names:
        key = name.lower()
        for candidate in (key, f"v({key})"):
            if candidate in lowered:
                columns[name] = lowered.index(candidate)
                break
        else:
            raise SpiceError(f"{path}: no vector {name!r} among {' '.join(header)}")

    # Parse rows strictly
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise SpiceError(f"{path} line {number}: {len(fields)} fields where the header names {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise SpiceError(f"{path} line {number}: a field is not a number: {line.strip()[:80]}") from None
    table = numpy.array(rows)
    if not numpy.all(numpy.isfinite(table)):
        bad = int(numpy.argwhere(~numpy.isfinite(table))[0][0]) + 2
        raise SpiceError(f"{path} line {bad}: NaN or infinite value")

    result = {scale: table[:, 0]}
    for name, index in columns.items():
        result[name] = table[:, index]
    return result


def parse_figures(text):
    """{name: [values]} of the "name = number" lines of a log, in order.

    A line that looks like a figure but carries no number (a failed measure,
    nan, a garbled value) raises SpiceError.
    """
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = _FIGURE.match(line)
        if not match:
            continue
        # Accept a zero imaginary part, as print writes for a real value of a complex vector
        value = re.fullmatch(rf"({NUMBER})(,-?0\.0*e\+00)?", match[2], re.I)
        if not value:
            raise SpiceError(f"line {number} looks like a figure but does not parse: {line.strip()[:80]}")
        parsed = float(value[1])
        if not math.isfinite(parsed):
            raise SpiceError(f"line {number}: figure {match[1]} is not finite")
        figures.setdefault(match[1], []).append(parsed)
    return figures


def last_figures(text):
    """{name: last value} of parse_figures."""
    return {name: values[-1] for name, values in parse_figures(text).items()}


def last_node_voltages(path):
    """{node: voltage} at the last point of an ascii raw file, device-internal nodes (with '#') left out.

    A bench writes such a file with `set filetype=ascii` and `write FILE all`
    after a transient, to start later runs from the state it ended in.
    """
    text = Path(path).read_text()
    head, found, values = text.partition("Values:")
    if not found:
        raise SpiceError(f"{path} holds no values")
    names = [line.split()[1] for line in head.splitlines() if line.startswith("\t") and len(line.split()) > 2]
    count = next((int(line.split(":")[1]) for line in head.splitlines() if line.startswith("No. Points:")), None)
    if not names or names[0] != "time" or not count:
        raise SpiceError(f"{path} is not a transient's ascii raw file")
    numbers = values.split()
    width = len(names) + 1
    if len(numbers) != count * width:
        raise SpiceError(f"{path} holds {len(numbers)} numbers, not {count} points of {len(names)} vectors")
    last = numbers[(count - 1) * width:]
    if int(last[0]) != count - 1:
        raise SpiceError(f"{path}: the last point is numbered {last[0]}, not {count - 1}")
    out = {}
    for name, value in zip(names[1:], last[2:]):
        if name.startswith("v(") and name.endswith(")") and "#" not in name:
            out[name[2:-1]] = float(value)
    if not out:
        raise SpiceError(f"{path} holds no node voltages")
    return out
