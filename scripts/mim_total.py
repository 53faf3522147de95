#!/usr/bin/env python3
"""MIM area of the whole channel, block by block, against a limit.

Each leaf's MIM comes from its netlist (every cap_cmim, w times l, times m); a drawn leaf's comes
from the figure its layout script wrote. The number of copies of each leaf comes from the
hand-written levels above it, walked down from the top cell.
"""

import argparse
import re
import sys
from pathlib import Path

SUFFIXES = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[kmunpf])?", text.strip().lower())
    if not found:
        raise ValueError(f"{text!r} is not a number")
    return float(found.group(1)) * SUFFIXES.get(found.group(2), 1.0)


def joined_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def leaf_mim_um2(text):
    """Total MIM area of one leaf's netlist in um2."""
    total = 0.0
    for line in joined_lines(text):
        words = line.split()
        nets = [word for word in words[1:] if "=" not in word]
        if not words[0].lower().startswith("x") or not nets or nets[-1].lower() != "cap_cmim":
            continue
        settings = {key.lower(): value for key, value in (word.split("=", 1) for word in words[1:] if "=" in word)}
        try:
            width, length = number(settings["w"]), number(settings["l"])
        except KeyError as missing:
            raise ValueError(f"a cap_cmim without {missing.args[0]}: {line}") from None
        count = number(settings.get("m", "1"))
        if width <= 0 or length <= 0 or count != int(count) or count < 1:
            raise ValueError(f"a cap_cmim of no area: {line}")
        total += width * length * 1e12 * count
    return total


def subcircuits(text):
    """{name: [cell of each instance]} of the .subckt blocks in a hand-written netlist."""
    cells = {}
    current = None
    for line in joined_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            cells[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            nets = [word for word in words[1:] if "=" not in word]
            cells[current].append(nets[-1])
    return cells


def copies(top, levels, leaves):
    """How many times each leaf sits under the top cell."""
    counts = dict.fromkeys(leaves, 0)

    def walk(cell, depth):
        if depth > 20:
            raise ValueError(f"the levels above the leaves loop at {cell}")
        for child in levels[cell]:
            if child in leaves:
                counts[child] += 1
            elif child in levels:
                walk(child, depth + 1)

    if top not in levels:
        raise ValueError(f"no subcircuit {top} in the levels above the leaves")
    walk(top, 0)
    return counts


def drawn_mim_um2(path):
    found = re.search(r"^mim_um2 = ([0-9.eE+-]+)\s*$", Path(path).read_text(), re.M)
    if not found:
        raise ValueError(f"{path} holds no line 'mim_um2 = N'")
    value = float(found.group(1))
    if not value > 0:
        raise ValueError(f"{path}: MIM of {value} um2")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--top", default="alpine_gauge")
    parser.add_argument("--levels", nargs="+", required=True, help="hand-written netlists above the leaves")
    parser.add_argument("--leaf", nargs="+", required=True, metavar="CELL=NETLIST",
                        help="a leaf and its netlist, or CELL=drawn:FILE for the MIM that its layout script wrote")
    parser.add_argument("--limit", type=float, required=True, help="um2")
    args = parser.parse_args(argv)

    try:
        levels = {}
        for path in args.levels:
            levels.update(subcircuits(Path(path).read_text()))
        areas, sources = {}, {}
        for item in args.leaf:
            cell, _, source = item.partition("=")
            if not cell or not source:
                raise ValueError(f"{item!r} is not CELL=NETLIST")
            if source.startswith("drawn:"):
                areas[cell], sources[cell] = drawn_mim_um2(source[6:]), "layout"
            else:
                areas[cell], sources[cell] = leaf_mim_um2(Path(source).read_text()), "netlist"
        counts = copies(args.top, levels, areas)
    except (OSError, ValueError) as error:
        raise SystemExit(f"mim_total: {error}")
    missing = [cell for cell, count in counts.items() if count == 0]
    if missing:
        raise SystemExit(f"mim_total: {', '.join(missing)} not found under {args.top}")

    total = 0.0
    print(f"{'block':<12} {'copies':>6} {'MIM um2':>10}  from")
    for cell in areas:
        total += counts[cell] * areas[cell]
        print(f"{cell:<12} {counts[cell]:>6} {counts[cell] * areas[cell]:>10.0f}  {sources[cell]}")
    print(f"mim_total_um2 = {total:.0f}")
    if total > args.limit:
        raise SystemExit(f"mim_total: {total:.0f} um2 of MIM, over the limit of {args.limit:.0f} um2")


if __name__ == "__main__":
    sys.exit(main())
