#!/usr/bin/env python3
"""The table of rows in the datasheet and the README, from the values.csv of one signoff run."""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
README_BEGIN = "<!-- rows: written by scripts/datasheet_tables.py, do not edit by hand -->"
README_END = "<!-- end of rows -->"

# what each bench simulates; gain_core is extracted wherever it is simulated
SOURCES = {
    "gain": "transistors, core extracted",
    "offset": "transistors, core extracted",
    "noise": "transistors, core extracted (.noise estimate)",
    "settle": "transistors, core extracted",
    "supply": "transistors, core extracted",
    "loop": "transistors, core extracted",
    "channel": "transistors and logic, core extracted",
    "dac": "transistors (bias and DAC)",
    "dac_mismatch": "transistors (bias and DAC)",
    "startup": "transistors (bias)",
    "phases": "transistors (phase generator)",
    "model": "model with the corner's block figures",
    "logic": "logic around the model",
    "reset": "logic",
    "flow": "routed logic",
}


def number(value):
    if value == 0:
        return "0"
    digits = max(0, 3 - int(math.floor(math.log10(abs(value)))))
    text = f"{value:.{digits}f}"
    return text.rstrip("0").rstrip(".") if "." in text else text


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        if low == -high:
            return f"within +/-{number(high)}"
        return f"{number(low)} to {number(high)}"
    if high is not None:
        return f"at most {number(high)}"
    if low is not None:
        return f"at least {number(low)}"
    raise ValueError(f"row {row['name']} has no limit")


def read_rows(config):
    """Locked rows first, then the project's own, each as the dict of its [[spec]] table."""
    text = Path(config).read_text()
    own = tomllib.loads(text)
    rows = []
    include = own.get("include")
    if include:
        for row in tomllib.loads((ROOT / include).read_text()).get("spec", []):
            rows.append({**row, "own": False})
    rows += [{**row, "own": True} for row in own.get("spec", [])]
    if not rows:
        raise ValueError(f"{config} holds no rows")
    return rows


def read_values(path):
    """(row, where, value, unit) from a values.csv of signoff."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise ValueError(f"{path} is not a values.csv of signoff")
        values = []
        for number_, line in enumerate(reader, 2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise ValueError(f"{path}:{number_}: {line['value']!r} is not a number") from None
            if not math.isfinite(value) or not line["row"] or not line["where"]:
                raise ValueError(f"{path}:{number_}: not a row of figures")
            values.append((line["row"], line["where"], value, line["unit"]))
    return values


def summary(row, values):
    """Least, typical and greatest figure of one row, with the condition of the worst."""
    found = [(where, value) for name, where, value, _ in values if name == row["name"]]
    if not found:
        return None
    figures = [value for _, value in found]
    if "samples" in row:
        # signoff gives mean - 3 sigma and mean + 3 sigma of the samples
        typical = number(sum(figures) / len(figures))
        corner = found[0][0].split(",")[0]
        condition = f"{corner}, {row['samples']} mismatch samples, mean +/- 3 sigma"
    else:
        typical_values = [value for where, value in found if where.split()[0] == "tt"]
        if len(typical_values) == 1:
            typical = number(typical_values[0])
        elif typical_values:
            typical = f"{number(min(typical_values))} to {number(max(typical_values))}"
        else:
            typical = "-"
        if row.get("max") is not None and row.get("min") is None:
            condition = max(found, key=lambda item: item[1])[0]
        elif row.get("min") is not None and row.get("max") is None:
            condition = min(found, key=lambda item: item[1])[0]
        else:
            middle = (row["min"] + row["max"]) / 2
            condition = max(found, key=lambda item: abs(item[1] - middle))[0]
    return {"least": number(min(figures)), "typical": typical, "greatest": number(max(figures)),
            "worst_at": condition}


def read_statuses(path):
    """signoff's verdict on each row, from the spec check of its report.json."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    try:
        check = json.loads(path.read_text())["checks"]["spec"]
        statuses = {item["name"]: "pending" if item["status"] != "pass" and item.get("pending")
                    else {"pass": "met"}.get(item["status"], "missed") for item in check["items"]}
        for note in check["notes"]:
            found = re.match(r"stretch row (\w+), (met|missed)", note)
            if found:
                statuses[found.group(1)] = f"{found.group(2)} (stretch row, gates nothing)"
    except (ValueError, KeyError, TypeError) as error:
        raise ValueError(f"{path} is not a report of signoff: {error}") from None
    return statuses


def table(rows, values, statuses):
    lines = []
    for row in rows:
        bench = row["figure"].split(".")[0]
        if bench not in SOURCES:
            raise ValueError(f"row {row['name']} reads bench {bench!r}, whose source is not known")
        figures = summary(row, values)
        if row["name"] not in statuses:
            raise ValueError(f"the report gives no verdict on row {row['name']}")
        lines.append({
            "row": row["name"] + (" (own)" if row["own"] else ""),
            "about": row.get("about", ""),
            "limit": limit_text(row),
            "unit": row.get("unit", ""),
            "least": figures["least"] if figures else "",
            "typical": figures["typical"] if figures else "",
            "greatest": figures["greatest"] if figures else "",
            "worst_at": figures["worst_at"] if figures else "",
            "source": SOURCES[bench],
            "status": statuses[row["name"]],
        })
    return lines


COLUMNS = [("row", "row"), ("limit", "limit"), ("least", "least"), ("typical", "tt"),
           ("greatest", "greatest"), ("unit", "unit"), ("worst_at", "worst at"),
           ("source", "from"), ("status", "status")]


def rst_table(lines, run):
    out = [f".. Written by scripts/datasheet_tables.py from the {run}; do not edit by hand.", "",
           ".. list-table::", "   :header-rows: 1", ""]
    for index, (_, title) in enumerate(COLUMNS):
        out.append(f"   {'* -' if index == 0 else '  -'} {title}")
    for line in lines:
        for index, (key, _) in enumerate(COLUMNS):
            text = line[key] or "-"
            out.append(f"   {'* -' if index == 0 else '  -'} {text}")
    return "\n".join(out) + "\n"


def markdown_table(lines, run):
    out = [README_BEGIN, "", f"From the {run}.", "",
           "| " + " | ".join(title for _, title in COLUMNS) + " |",
           "|" + "---|" * len(COLUMNS)]
    for line in lines:
        out.append("| " + " | ".join(line[key].replace("|", "/") or "-" for key, _ in COLUMNS) + " |")
    out += ["", README_END]
    return "\n".join(out)


def replace_block(text, block):
    pattern = re.compile(re.escape(README_BEGIN) + r".*?" + re.escape(README_END), re.S)
    if len(pattern.findall(text)) != 1:
        raise ValueError("the README must hold the rows' markers exactly once")
    return pattern.sub(lambda _: block, text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_folder", help="the folder of a signoff run, such as build/signoff/alpine_gauge")
    parser.add_argument("--config", default="signoff/alpine_gauge.toml")
    parser.add_argument("--run", required=True, help="the run that made the values, e.g. 'CI run of commit 1234abc'")
    parser.add_argument("--rst", help="RST file to write the table into")
    parser.add_argument("--readme", help="README whose marked block the table replaces")
    args = parser.parse_args(argv)
    try:
        folder = Path(args.run_folder)
        lines = table(read_rows(args.config), read_values(folder / "spec" / "values.csv"),
                      read_statuses(folder / "report.json"))
        if args.rst:
            Path(args.rst).write_text(rst_table(lines, args.run))
        if args.readme:
            readme = Path(args.readme)
            readme.write_text(replace_block(readme.read_text(), markdown_table(lines, args.run)))
    except (OSError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1
    if not args.rst and not args.readme:
        print(rst_table(lines, args.run))
    return 0


if __name__ == "__main__":
    sys.exit(main())
