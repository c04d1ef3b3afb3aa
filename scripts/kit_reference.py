#!/usr/bin/env python3
"""Writes reports/kit-reference.md from signoff's reference check.

Each --run LABEL=FOLDER names a signoff output folder (report.json and
models/reference.CORNER.csv). The medians are signoff's own figures; this
script only adds histograms of the signed error per arc class, and the cost
per simulated point from a characterise log given as --cost LABEL=LOG.
"""

import argparse
import csv
import json
import math
import re
import statistics
import sys
from pathlib import Path

BINS = [-50, -40, -30, -20, -10, 0, 10, 20, 30, 40, 50]
FIELDS = ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"]
SUMMARY = re.compile(r"^ngspice: (\d+) decks, (\d+) points run, (\d+) from cache, (\d+) run again alone, "
                     r"(\d+) failed, ([0-9.]+) s in ngspice, ([0-9.]+) s wall on (\d+) workers$")


class ReportError(Exception):
    pass


def read_reference(folder):
    """Medians and verdict texts of the reference check, by corner."""
    report = Path(folder) / "report.json"
    if not report.is_file():
        raise ReportError(f"{report} is missing")
    data = json.loads(report.read_text())
    check = data.get("checks", {}).get("reference")
    if not check or not check.get("items"):
        raise ReportError(f"{report} has no reference check")
    rows = []
    for item in check["items"]:
        corner, _, kind = item["name"].partition("/")
        figure = f"kit_median_error_{corner}_{kind}_pct"
        if figure not in check.get("figures", {}):
            raise ReportError(f"{report} has no figure {figure}")
        rows.append({"corner": corner, "kind": kind, "median": check["figures"][figure]["value"],
                     "status": item["status"], "text": item["text"]})
    return rows


def read_arcs(folder):
    """Verdict of the arcs check of the same signoff run, which simulates the tables again."""
    report = Path(folder) / "report.json"
    data = json.loads(report.read_text())
    check = data.get("checks", {}).get("arcs")
    if not check or not check.get("items"):
        raise ReportError(f"{report} has no arcs check")
    items = check["items"]
    failed = [item for item in items if item.get("status") != "pass"]
    summary = f"{check['status']}, {len(items) - len(failed)} of {len(items)} items pass"
    if failed:
        summary += f"; first miss {failed[0]['name']}: {failed[0]['text']}"
    return summary


def read_errors(path):
    """Signed error in percent of each entry, by (timing_type, table)."""
    classes = {}
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header != FIELDS:
            raise ReportError(f"{path}: unexpected header {header}")
        for number, row in enumerate(reader, start=2):
            if len(row) != len(FIELDS):
                raise ReportError(f"{path}:{number}: {len(row)} fields")
            try:
                own, kit = float(row[5]), float(row[6])
            except ValueError:
                raise ReportError(f"{path}:{number}: not a number")
            if not (math.isfinite(own) and math.isfinite(kit)) or kit <= 0:
                raise ReportError(f"{path}:{number}: kit value {row[6]} cannot scale an error")
            classes.setdefault((row[2], row[3]), []).append(100.0 * (own - kit) / kit)
    if not classes:
        raise ReportError(f"{path} has no entries")
    return classes


def cell_medians(path):
    """Median of the absolute error of each cell, in percent, from the same file."""
    read_errors(path)
    cells = {}
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        next(reader, None)
        for row in reader:
            cells.setdefault(row[0], []).append(abs(100.0 * (float(row[5]) - float(row[6])) / float(row[6])))
    return {cell: (len(values), statistics.median(values)) for cell, values in sorted(cells.items())}


def histogram(errors):
    """Counts below the first edge, between edges, and from the last edge up."""
    counts = [0] * (len(BINS) + 1)
    for error in errors:
        slot = 0
        while slot < len(BINS) and error >= BINS[slot]:
            slot += 1
        counts[slot] += 1
    return counts


def read_cost(path):
    for line in Path(path).read_text().splitlines():
        match = SUMMARY.match(line.strip())
        if match:
            points, seconds = int(match.group(2)), float(match.group(6))
            if points == 0:
                raise ReportError(f"{path}: no point was simulated, so there is no cost to report")
            return {"decks": int(match.group(1)), "points": points, "seconds": seconds,
                    "per_point": seconds / points}
    raise ReportError(f"{path} has no ngspice summary line")


def read_study(path):
    """A study's printed figures, less its first line, which names the commit."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 2 or not any(line.strip() for line in lines[1:]):
        raise ReportError(f"{path} holds no figures")
    return lines[0], lines[1:]


def bin_labels():
    labels = [f"< {BINS[0]}"]
    labels += [f"{low} to {high}" for low, high in zip(BINS, BINS[1:])]
    labels.append(f">= {BINS[-1]}")
    return labels


def render(runs, costs, command, studies=()):
    lines = [f"<!-- Generated by scripts/kit_reference.py ({command}); do not edit. -->", "",
             "# Tables against the kit", "",
             "The medians are those of signoff's reference check, read from its report.json, and each run also "
             "ran signoff's arcs check, which simulates the same tables again; its verdict stands beside the median. "
             "The histograms count the signed error (ours less the kit's, over the kit's) of every entry "
             "that the check compared, in percent, per arc class, from models/reference.CORNER.csv.", "",
             "| Netlist | Corner | Median (signoff) | Verdict | Arcs check of the same run |", "|---|---|---|---|---|"]
    for label, folder, rows, _, arcs in runs:
        for row in rows:
            lines.append(f"| {label} | {row['corner']} | {row['median']:.1f} % | {row['status']}: {row['text']} | {arcs} |")
    if costs:
        lines += ["", "| Netlist | Decks | Points | ngspice time | Per point (model loading included) |",
                  "|---|---|---|---|---|"]
        for label, cost in costs:
            lines.append(f"| {label} | {cost['decks']} | {cost['points']} | {cost['seconds']:.0f} s | "
                         f"{cost['per_point']:.2f} s |")
    labels = bin_labels()
    for label, folder, rows, errors, _ in runs:
        for corner, classes in errors:
            path = Path(folder) / "models" / f"reference.{corner}.csv"
            lines += ["", f"## {label}, {corner}", "", f"Read from {folder}/models/reference.{corner}.csv. The median of "
                      "each cell is that of the absolute errors of its entries, worked out here from the same file.", "",
                      "| Cell | Entries | Median |", "|---|---|---|"]
            for cell, (entries, median) in cell_medians(path).items():
                lines.append(f"| {cell} | {entries} | {median:.1f} % |")
            lines += ["", "| Arc class | Entries | " + " | ".join(labels) + " |",
                      "|---|---|" + "---|" * len(labels)]
            for (timing_type, table), values in sorted(classes.items()):
                counts = histogram(values)
                lines.append(f"| {timing_type} {table} | {len(values)} | " + " | ".join(map(str, counts)) + " |")
    for title, script, first, body in studies:
        lines += ["", f"## {title}", "", f"Printed by `{script}`, run by `{command.split(' at commit')[0]}` ({first}).", "",
                  "```"] + body + ["```"]
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", action="append", required=True, help="LABEL=signoff output folder")
    parser.add_argument("--cost", action="append", default=[], help="LABEL=characterise log")
    parser.add_argument("--study", action="append", default=[], help="TITLE=SCRIPT=OUTPUT of a study to include")
    parser.add_argument("--out", required=True)
    parser.add_argument("--command", required=True, help="the command that made the runs, for the report")
    args = parser.parse_args(argv)

    runs = []
    for entry in args.run:
        label, _, folder = entry.partition("=")
        if not folder:
            raise ReportError(f"--run {entry} is not LABEL=FOLDER")
        rows = read_reference(folder)
        errors = [(row["corner"], read_errors(Path(folder) / "models" / f"reference.{row['corner']}.csv"))
                  for row in rows]
        runs.append((label, folder, rows, errors, read_arcs(folder)))
    costs = []
    for entry in args.cost:
        label, _, log = entry.partition("=")
        if not log:
            raise ReportError(f"--cost {entry} is not LABEL=LOG")
        costs.append((label, read_cost(log)))
    studies = []
    for entry in args.study:
        parts = entry.split("=")
        if len(parts) != 3 or not all(parts):
            raise ReportError(f"--study {entry} is not TITLE=SCRIPT=OUTPUT")
        first, body = read_study(parts[2])
        studies.append((parts[0], parts[1], first, body))
    Path(args.out).write_text(render(runs, costs, args.command, studies))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ReportError as error:
        print(f"kit_reference: {error}", file=sys.stderr)
        sys.exit(1)
