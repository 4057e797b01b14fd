#!/usr/bin/env python3
"""Each block's shortest bench at the crossings of the ranges, and the plan review's runs that need corners.

The locked corners pair a slow process with the low supply and cold, and a
fast one with the high supply and heat. The crossings pair them the other way
(process against supply and temperature) and cross the passives' corners
against the transistors'. Then come the plan review's runs away from the
sign-off's own: column_margin started from all-1 contents beside its all-0
start on the same dies, standby at ss_1p08V_m40C, and sa_skew with the bitline
25% under and over the column's own at the five corners. Each run is `signoff sim`
of one bench at one point, one core each, in build/crossings/; the record,
doc/crossings.md, keeps every result, failures too.

    python3 tools/crossings.py [-j CORES] [BENCH ...]
"""

import argparse
import datetime
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "tools/crossings.toml"
RECORD = ROOT / "doc/crossings.md"

# the shortest bench of each block: pulse_gen, row_decoder and control; the sense
# amplifier; the cell and the write driver
BENCHES = ("pulse_steps", "sa_skew", "tdw", "collapse_floor")

# (label, corner, supply, temperature); None keeps the corner's own
POINTS = (
    ("ss process, 1.32 V, 85 C", "ss_1p08V_m40C", 1.32, 85),
    ("sf process, 1.32 V, 85 C", "sf_1p08V_m40C", 1.32, 85),
    ("ss process, 1.08 V, 85 C", "ss_1p08V_85C", None, None),
    ("ff process, 1.08 V, -40 C", "ff_1p32V_85C", 1.08, -40),
    ("fs process, 1.08 V, -40 C", "fs_1p32V_85C", 1.08, -40),
    ("ff process, 1.32 V, -40 C", "ff_1p32V_m40C", None, None),
    ("tt process, 1.08 V, -40 C", "tt_1p20V_27C", 1.08, -40),
    ("tt process, 1.32 V, 85 C", "tt_1p20V_27C", 1.32, 85),
    ("ss transistors, bcs passives", "ss_1p08V_m40C_passives_bcs", None, None),
    ("ff transistors, wcs passives", "ff_1p32V_85C_passives_wcs", None, None),
)


# (bench, label, corner, samples): the calibration from both power-up contents
# on the same dies, where writes are weakest and at typical; standby with the
# bias dropped after the last access at the slow corner; the skew offset with
# the bitline 25% under and over the column's own at every corner
REVIEW_RUNS = (
    ("column_margin_zeros", "all-0 power-up, tt", "tt_1p20V_27C", 2),
    ("column_margin_ones", "all-1 power-up, tt", "tt_1p20V_27C", 2),
    ("column_margin_zeros", "all-0 power-up, sf", "sf_1p08V_m40C", 2),
    ("column_margin_ones", "all-1 power-up, sf", "sf_1p08V_m40C", 2),
    ("standby", "bias dropped 0.2 ns after the last access, ss", "ss_1p08V_m40C", None),
) + tuple((bench, f"bitline {label}, {corner}", corner, None)
          for bench, label in (("sa_skew_light", "25% under the column's"), ("sa_skew_heavy", "25% over the column's"))
          for corner in ("tt_1p20V_27C", "ss_1p08V_m40C", "ff_1p32V_85C", "sf_1p08V_m40C", "fs_1p32V_85C"))


def command(bench, corner, vdd, temp, out, samples=None):
    words = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(out)]
    if samples:
        words += ["--samples", str(samples)]
    if vdd is not None:
        words += ["--at", f"vdd={vdd:g}"]
    if temp is not None:
        words += ["--at", f"temp={temp:g}"]
    return words


def run(bench, point, samples=None):
    label, corner, vdd, temp = point
    slug = "".join(c if c.isalnum() else "_" for c in f"{bench}_{label}")
    out = ROOT / "build/crossings" / slug
    # the run folder relative to the checkout, so that the record names no machine's path
    words = command(bench, corner, vdd, temp, out.relative_to(ROOT), samples)
    done = subprocess.run(words, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, check=False)
    (ROOT / "build/crossings").mkdir(parents=True, exist_ok=True)
    (out.parent / f"{slug}.log").write_text(done.stdout)
    lines = [line.strip() for line in done.stdout.splitlines()
             if line.startswith(f"{bench} ") or line.startswith("row ")]
    if done.returncode != 0 or not lines:
        tail = [line.strip() for line in done.stdout.splitlines() if line.strip()][-3:]
        lines.append(f"run failed (exit {done.returncode}): " + " / ".join(tail))
    return bench, label, " ".join(words), lines


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("-j", type=int, default=2, help="simulations at a time, one core each")
    parser.add_argument("--no-review", action="store_true", help="leave out the plan review's runs")
    parser.add_argument("benches", nargs="*", default=list(BENCHES))
    arguments = parser.parse_args()
    jobs = [(bench, point, None) for bench in arguments.benches for point in POINTS]
    if not arguments.no_review:
        jobs += [(bench, (label, corner, None, None), samples) for bench, label, corner, samples in REVIEW_RUNS]
    with ThreadPoolExecutor(max_workers=arguments.j) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))

    revision = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, stdout=subprocess.PIPE,
                              text=True, check=False).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           stdout=subprocess.PIPE, text=True, check=False).stdout.strip()
    out = ["# Crossings of the ranges",
           "",
           "Written by tools/crossings.py (`make crossings`); edit the script, not this file.",
           f"Run on {datetime.date.today().isoformat()} at commit {revision}"
           + (" with changes not yet committed" if dirty else "")
           + ", on the drawn column's extraction and the other blocks' schematics, as signoff/krecalram.toml"
           " simulates them.",
           "Each entry is one `signoff sim` of the bench at the point, with the figures and row verdicts that it printed.",
           ""]
    sections = [(f"## {bench} at the crossings", [bench]) for bench in arguments.benches]
    if not arguments.no_review:
        sections.append(("## The plan review's runs at corners", sorted({run[0] for run in REVIEW_RUNS})))
    for title, benches in sections:
        out += [title, ""]
        review = title.startswith("## The plan")
        for index, (result_bench, label, words, lines) in enumerate(results):
            if result_bench not in benches or (index >= len(arguments.benches) * len(POINTS)) != review:
                continue
            out += [f"- {result_bench}, {label} (`{words}`)"] + [f"  - {line}" for line in lines]
        out.append("")
    RECORD.write_text("\n".join(out))
    print(f"wrote {RECORD.relative_to(ROOT)}")
    failed = [r for r in results if any(line.startswith("run failed") for line in r[3])]
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
