#!/usr/bin/env python3
"""The column's own check of the kit's latch-up and wide-metal spacing rules.

    $PYTHON_EXE tools/check_rules.py build/sram_column.gds [--cell NAME] [--netlist FILE] [--metals 1,2,3,4]

Rules and values come from the kit's KLayout deck (rule_decks/sg13g2_tech_default.json):

- LU.b: every point of N+ Activ in the PWell lies within LU_b (20 um) of a substrate tie (P+ Activ in the
  PWell). The kit's main deck flags only an N+ shape that no part of reaches its sized ties, so a long strip
  with one end near a tie passes there; here the farthest point of every shape is measured.
- LU.a: every point of P+ Activ in an NWell lies within LU_a (20 um) of an NWell tie (N+ Activ) in the same
  NWell. The kit's main deck has no LU.a; its extra-rules deck has one. Here it is measured the same way as
  LU.b, for the worst distance.
- M1.e, M1.f, Mn.e, Mn.f: two Metal edges closer than the rule's spacing, where at least one of them is the
  edge of a line wider than the rule's width over a parallel run longer than the rule's length.

Layers and derived regions follow the kit's deck: N+ Activ is Activ not under pSD or nSD:block, the PWell is
the cell's extent less NWell and PWell:block. The metals named by --metals must be drawn; Metal5 is checked
when it is. With --netlist (signoff passes its extracted netlist), the cell checked is the netlist's first
subcircuit, so the figures are the extracted cell's.

Prints one line per rule (worst figure against the limit), then the figures as 'name = number':
lu_a_violations, lu_b_violations, wide_metal_violations, lu_a_worst_um, lu_b_worst_um. Exits 1 on a
violation and 2 when it cannot measure (an unreadable file, a missing cell or layer, no kit deck).
"""

import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    print("check_rules: the klayout module is missing; run with $PYTHON_EXE", file=sys.stderr)
    sys.exit(2)

ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21)
METALS = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
RULES_FILE = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
CIRCLE_POINTS = 256          # the disc used to grow ties: inscribed, so a reach is never overstated
RESOLUTION_NM = 5            # the worst latch-up distance is found to the kit's grid
SEARCH_UM = 1.0              # how far the closest wide-metal spacing is looked for


class CannotMeasure(Exception):
    pass


def kit_rules():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CannotMeasure("PDK_ROOT is not set, so the kit's rule values can't be read")
    path = Path(root, RULES_FILE)
    try:
        rules = json.loads(path.read_text())["drc_rules"]
        return {name: float(rules[name]) for name in (
            "LU_a", "LU_b", "M1_e", "M1_e_w", "M1_e_cr", "M1_f", "M1_f_w", "M1_f_cr",
            "Mn_e", "Mn_e_w", "Mn_e_cr", "Mn_f", "Mn_f_w", "Mn_f_cr")}
    except (OSError, ValueError, KeyError) as error:
        raise CannotMeasure(f"can't read the rule values from {path}: {error}") from None


def cell_of_netlist(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CannotMeasure(f"can't read the netlist {path}: {error}") from None
    found = re.search(r"(?im)^\s*\.subckt\s+(\S+)", text)
    if not found:
        raise CannotMeasure(f"the netlist {path} holds no subcircuit")
    return found[1]


def load(gds, name):
    if not Path(gds).is_file():
        raise CannotMeasure(f"no layout at {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise CannotMeasure(f"can't read {gds}: {error}") from None
    if name:
        cell = layout.cell(name)
        if cell is None:
            raise CannotMeasure(f"{gds} has no cell {name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise CannotMeasure(f"{gds} has {len(tops)} top cells; name one with --cell")
        cell = tops[0]
    return layout, cell


def region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def grown(ties, dbu_reach, disc_cache={}):
    """The ties grown by a disc of radius dbu_reach (inscribed polygon, so never more than the true reach)."""
    if dbu_reach <= 0:
        return ties.dup()
    if dbu_reach not in disc_cache:
        points = [db.Point(round(dbu_reach * math.cos(2 * math.pi * i / CIRCLE_POINTS)),
                           round(dbu_reach * math.sin(2 * math.pi * i / CIRCLE_POINTS))) for i in range(CIRCLE_POINTS)]
        disc_cache[dbu_reach] = db.Polygon(points)
    return ties.minkowski_sum(disc_cache[dbu_reach]).merged() + ties


def farthest(diffusion, ties, dbu, limit_um):
    """(worst distance in um from a point of diffusion to the nearest tie, shapes beyond the limit, about where).

    The worst distance is inf where there is diffusion and no tie."""
    if diffusion.is_empty():
        return 0.0, 0, None
    if ties.is_empty():
        return math.inf, diffusion.count(), None
    limit = round(limit_um / dbu)
    beyond = diffusion - grown(ties, limit)
    over = diffusion.interacting(beyond).count() if not beyond.is_empty() else 0
    box = diffusion.bbox() + ties.bbox()
    low, high = 0, max(box.width(), box.height()) * 2
    step = max(1, round(RESOLUTION_NM * 1e-3 / dbu))
    if not (diffusion - ties).is_empty():
        while high - low > step:
            mid = (low + high) // 2
            if (diffusion - grown(ties, mid)).is_empty():
                high = mid
            else:
                low = mid
    else:
        high = 0
    rest = diffusion - grown(ties, max(0, high - step))
    where = rest.bbox().center() if not rest.is_empty() else diffusion.bbox().center()
    return high * dbu, over, (where.x * dbu, where.y * dbu)


def _at(where):
    return f" near ({where[0]:.2f}, {where[1]:.2f})" if where else ""


def widest(metal, dbu):
    """The width in um of the widest line: twice the smallest shrink that leaves nothing (to 2 dbu)."""
    low, high = 0, max(metal.bbox().width(), metal.bbox().height())
    while high - low > 1:
        mid = (low + high) // 2
        if metal.sized(-mid).is_empty():
            high = mid
        else:
            low = mid
    return 2 * high * dbu


def latch_up(layout, cell, rules):
    dbu = layout.dbu
    activ = region(layout, cell, ACTIV)
    psd, nsd_block = region(layout, cell, PSD), region(layout, cell, NSD_BLOCK)
    nwell, pwell_block = region(layout, cell, NWELL), region(layout, cell, PWELL_BLOCK)
    for name, layer in (("Activ", activ), ("pSD", psd), ("NWell", nwell)):
        if layer.is_empty():
            raise CannotMeasure(f"layer {name} is not drawn in {cell.name}")
    extent = db.Region(cell.bbox()).sized(round(1.0 / dbu))
    pwell = extent - pwell_block - nwell
    nactiv, pactiv = activ - (psd + nsd_block), activ & psd
    ptap, nfet = pactiv & pwell, nactiv & pwell
    ntap, pfet = nactiv & nwell, pactiv & nwell
    lines, figures, failed = [], {}, False

    worst_b, over_b, at_b = farthest(nfet, ptap, dbu, rules["LU_b"])
    lines.append(f"LU.b: N+ Activ in the PWell, farthest point {worst_b:.3f} um from a substrate tie{_at(at_b)} "
                 f"(limit {rules['LU_b']:g} um), {over_b} shape(s) beyond")
    figures["lu_b_violations"], figures["lu_b_worst_um"] = over_b, worst_b

    worst_a, over_a, at_a = 0.0, 0, None
    for well in nwell.each():
        one = db.Region(well)
        w, o, at = farthest(pfet & one, ntap & one, dbu, rules["LU_a"])
        if w > worst_a or at_a is None and at is not None:
            worst_a, at_a = w, at
        over_a += o
    lines.append(f"LU.a: P+ Activ in an NWell, farthest point {worst_a:.3f} um from a tie in its NWell{_at(at_a)} "
                 f"(limit {rules['LU_a']:g} um), {over_a} shape(s) beyond")
    figures["lu_a_violations"], figures["lu_a_worst_um"] = over_a, worst_a
    failed = over_a > 0 or over_b > 0
    return lines, figures, failed


def _run(part, other):
    """Length of part's projection onto other (parallel or not), in dbu."""
    d = other.d()
    length = math.hypot(d.x, d.y)
    if length == 0:
        return 0.0
    ux, uy = d.x / length, d.y / length

    def along(p):
        return (p.x - other.p1.x) * ux + (p.y - other.p1.y) * uy

    a, b = sorted((along(part.p1), along(part.p2)))
    return max(0.0, min(b, length) - max(a, 0.0))


def wide_pairs(metal, wide_edges, distance, run_min):
    """Edge pairs of metal closer than distance where a wide line's edge runs more than run_min beside the other."""
    found = []
    if distance <= 0:
        return found
    pairs = metal.space_check(distance, False, db.Region.Euclidian, None, None, None, True)
    for pair in pairs.each():
        for one, other in ((pair.first, pair.second), (pair.second, pair.first)):
            parts = db.Edges(one) & wide_edges
            if any(_run(part, other) > run_min for part in parts.each()):
                found.append(pair)
                break
    return found


def wide_metal(layout, cell, rules, metals):
    dbu = layout.dbu
    lines, count, failed = [], 0, False
    for n in sorted(set(metals) | ({5} if layout.find_layer(*METALS[5]) is not None else set())):
        metal = region(layout, cell, METALS[n])
        if metal.is_empty():
            if n in metals:
                raise CannotMeasure(f"layer Metal{n} is not drawn in {cell.name}")
            continue
        prefix = "M1" if n == 1 else "Mn"
        for letter in ("e", "f"):
            space, width, run = (rules[f"{prefix}_{letter}"], rules[f"{prefix}_{letter}_w"], rules[f"{prefix}_{letter}_cr"])
            half = round(width / 2 / dbu)
            wide = metal.sized(-half).sized(half) & metal      # the parts wider than the width (the kit's opening)
            name = f"M{n}.{letter}"
            if wide.is_empty():
                lines.append(f"{name}: the widest Metal{n} line is {widest(metal, dbu):.3f} um, none wider than {width:g} um, "
                             f"so nothing to check (limit {space:g} um)")
                continue
            edges = wide.edges() & metal.edges()
            run_dbu = run / dbu
            bad = wide_pairs(metal, edges, round(space / dbu), run_dbu)
            near = wide_pairs(metal, edges, round(max(SEARCH_UM, 2 * space) / dbu), run_dbu)
            count += len(bad)
            if near:
                closest = min(pair.distance() for pair in near) * dbu
                where = min(near, key=lambda pair: pair.distance()).bbox().center()
                lines.append(f"{name}: closest Metal{n} beside a line wider than {width:g} um over more than {run:g} um: "
                             f"{closest:.3f} um at ({where.x * dbu:.3f}, {where.y * dbu:.3f}) "
                             f"(limit {space:g} um), {len(bad)} violation(s)")
            else:
                lines.append(f"{name}: no Metal{n} within {max(SEARCH_UM, 2 * space):g} um of a line wider than "
                             f"{width:g} um over more than {run:g} um (limit {space:g} um)")
    failed = count > 0
    return lines, {"wide_metal_violations": count}, failed


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("gds")
    parser.add_argument("--cell", help="the cell to check (default: the netlist's, or the only top cell)")
    parser.add_argument("--netlist", help="a SPICE netlist whose first subcircuit names the cell")
    parser.add_argument("--metals", default="1,2,3,4", help="the metals the cell must have drawn")
    args = parser.parse_args()
    try:
        metals = [int(n) for n in args.metals.split(",") if n.strip()]
        if not set(metals) <= set(METALS):
            raise CannotMeasure(f"--metals names a metal outside 1 to 5: {args.metals}")
        name = args.cell or (cell_of_netlist(args.netlist) if args.netlist else None)
        rules = kit_rules()
        layout, cell = load(args.gds, name)
        print(f"{args.gds}, cell {cell.name}: rule values from the kit's {RULES_FILE.rsplit('/', 1)[-1]}")
        lu_lines, lu_figures, lu_failed = latch_up(layout, cell, rules)
        wm_lines, wm_figures, wm_failed = wide_metal(layout, cell, rules, metals)
    except (CannotMeasure, ValueError) as error:
        print(f"check_rules: cannot measure: {error}", file=sys.stderr)
        return 2
    for line in lu_lines + wm_lines:
        print(line)
    for figure, value in {**lu_figures, **wm_figures}.items():
        print(f"{figure} = {value:.4g}" if isinstance(value, float) else f"{figure} = {value}")
    if lu_failed or wm_failed:
        print("check_rules: rule violations found", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
