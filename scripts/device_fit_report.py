#!/usr/bin/env python3
"""Writes reports/device-fit.md from the .devices files that gipicap devices writes.

Each file's first comment names the run that made it; the report lists every output
group of every file with its square-law fit, its r_DS and the playback of its level-1
card, and the seed of each pin. The .common_source files that gipicap common-source
writes add the predicted and simulated common-source stage. A file that does not read
whole stops the report.
"""

import argparse
import math
import re
import sys
from pathlib import Path

FIELDS = ["model", "devices", "w", "l", "m", "k", "vt", "lambda", "r_ds", "rms_error", "window", "playback"]
RUN = re.compile(r"Run: (gipicap devices [^;]*?) at (commit [0-9a-f]+(?: with uncommitted changes)?|no git commit);")
ATTRIBUTE = re.compile(r'^(\w+) : ("[^"]*"|[-+0-9.eE]+);$')
STAGE_RUN = re.compile(r"Run: (gipicap common-source [^;]*?) at (commit [0-9a-f]+(?: with uncommitted changes)?|no git commit);")
STAGE_FIELDS = ["model", "w", "l", "m", "k", "vt", "lambda", "v_g", "r_d", "r_o", "frequency",
                "predicted_v_d", "simulated_v_d", "predicted_i_d", "simulated_i_d", "predicted_g_m", "simulated_g_m",
                "predicted_a_v", "simulated_a_v", "simulated_phase"]
STAGE_FIGURES = [("V_D (V)", "v_d", 1), ("I_D (uA)", "i_d", 1e6), ("g_m (uS)", "g_m", 1e6), ("A_v (V/V)", "a_v", 1)]


class ReportError(Exception):
    pass


def read_devices(path):
    """The cell, corner, run and groups of one file; each group a dict of its attributes."""
    text = Path(path).read_text()
    if not text.startswith("/*"):
        raise ReportError(f"{path} does not begin with the comment that names its run")
    first = text[2:text.index("*/")]
    run = RUN.search(first)
    if not run:
        raise ReportError(f"{path}: the first comment names no run")
    cell = corner = pin = None
    seeds, groups, group = {}, [], None
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("/*"):
            continue
        match = re.match(r'^devices \("([^"]+)"\) \{$', line)
        if match:
            cell = match.group(1)
            continue
        match = re.match(r'^pin \("([^"]+)"\) \{$', line)
        if match:
            pin = match.group(1)
            seeds[pin] = {}
            continue
        match = re.match(r'^group \("(pull_up|pull_down)"\) \{$', line)
        if match:
            if pin is None:
                raise ReportError(f"{path}:{number}: a group outside a pin")
            group = {"pin": pin, "side": match.group(1)}
            continue
        if line == "}":
            if group is not None:
                missing = [name for name in FIELDS if name not in group]
                if "failed" not in group and missing:
                    raise ReportError(f"{path}:{number}: group {group['pin']} {group['side']} lacks {', '.join(missing)}")
                groups.append(group)
                group = None
            continue
        match = ATTRIBUTE.match(line)
        if not match:
            raise ReportError(f"{path}:{number}: cannot read '{line}'")
        name, value = match.group(1), match.group(2).strip('"')
        if group is not None:
            group[name] = value
        elif name == "corner":
            corner = value
        elif name in ("rise_r_ds", "fall_r_ds") and pin is not None:
            seeds[pin][name] = float(value)
        elif name not in ("vdd", "temperature"):
            raise ReportError(f"{path}:{number}: unexpected attribute {name}")
    if cell is None or corner is None or not groups:
        raise ReportError(f"{path} names no cell, corner or group")
    return {"path": str(path), "cell": cell, "corner": corner, "run": run.group(1), "at": run.group(2),
            "seeds": seeds, "groups": groups}


def read_common_source(path):
    """The cell, corner, run and the one stage of a .common_source file, with its figures as numbers."""
    text = Path(path).read_text()
    if not text.startswith("/*"):
        raise ReportError(f"{path} does not begin with the comment that names its run")
    run = STAGE_RUN.search(text[2:text.index("*/")])
    if not run:
        raise ReportError(f"{path}: the first comment names no common-source run")
    heads = [r'^common_source \("([^"]+)"\) \{$', r'^pin \("([^"]+)"\) \{$', r'^group \("(pull_down)"\) \{$']
    found, stage, closed = [], {}, 0
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("/*"):
            continue
        if len(found) < len(heads):
            match = re.match(heads[len(found)], line)
            if match:
                found.append(match.group(1))
                continue
        if line == "}":
            closed += 1
            continue
        match = ATTRIBUTE.match(line)
        if not match or closed:
            raise ReportError(f"{path}:{number}: cannot read '{line}'")
        name, value = match.group(1), match.group(2).strip('"')
        if name in stage:
            raise ReportError(f"{path}:{number}: {name} twice")
        stage[name] = value
    if len(found) < len(heads) or closed != len(heads):
        raise ReportError(f"{path} names no cell, pin or pull_down group")
    missing = [name for name in ["corner", "vdd"] + STAGE_FIELDS if name not in stage]
    if missing:
        raise ReportError(f"{path} lacks {', '.join(missing)}")
    for name in STAGE_FIELDS[1:] + ["vdd"]:
        try:
            stage[name] = float(stage[name])
        except ValueError:
            raise ReportError(f"{path}: garbled {name} '{stage[name]}'") from None
        if not math.isfinite(stage[name]):
            raise ReportError(f"{path}: {name} is not finite")
        if name.startswith("predicted_") and stage[name] == 0:
            raise ReportError(f"{path}: {name} is zero, so it has no relative error")
    return {"path": str(path), "cell": found[0], "pin": found[1], "corner": stage.pop("corner"), "run": run.group(1),
            "at": run.group(2), "stage": stage}


def render(files, command, stages=()):
    lines = [f"<!-- Generated by scripts/device_fit_report.py ({command}); do not edit. -->", "",
             "# Device fit", "",
             "Each output group of each cell is simulated alone as one finger at its drawn W and L with m equal to "
             "its finger count, with its body at its rail, at the corner's model section, VDD and temperature. "
             "Lambda comes from two drain voltages at one gate voltage in saturation, and k and Vt from a "
             "least-squares line through sqrt(i/(1 + lambda v)) of the diode-mode sweep in 10 mV steps, over a "
             "window from 0.2 V above the first-pass intercept to VDD (Lab 5: MOSFET Characteristics and "
             "Applications, Part II, steps MC1, MC2, M3, C4, M5 and C6). r_DS = 1/(k (VDD - Vt)). The RMS error "
             "is that of the square-law current against the simulated one over the window, reported and not "
             "gated. The playback column is the current of the fitted level-1 card in ngspice over the square "
             "law's own, at V_GS = V_DS = VDD, less one (step S9); the fit fails beyond 1 %.", "",
             "| Cell | Corner | Pin | Side | Model | W (um) | L (um) | m | k (A/V^2) | Vt (V) | lambda (1/V) "
             "| r_DS (ohm) | RMS error | Playback |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for entry in files:
        for group in entry["groups"]:
            head = (f"| {entry['cell']} | {entry['corner']} | {group['pin']} | {group['side']} | {group['model']} "
                    f"| {group['w']} | {group['l']} | {group['m']} |")
            if "failed" in group:
                lines.append(head + f" failed: {group['failed']} | | | | | |")
                continue
            simulated, predicted = (float(value) for value in group["playback"].split())
            lines.append(head + f" {float(group['k']):.4e} | {float(group['vt']):.4f} | {float(group['lambda']):.4f} "
                         f"| {float(group['r_ds']):.1f} | {float(group['rms_error']):.3f} "
                         f"| {simulated / predicted - 1:+.1e} |")
    lines += ["", "## Seeds", "", "The driver seed of each output: the pull-up groups in parallel for a rising edge, "
              "the pull-down groups for a falling one.", "",
              "| Cell | Corner | Pin | Rising r_DS (ohm) | Falling r_DS (ohm) |", "|---|---|---|---|---|"]
    for entry in files:
        for pin, seed in entry["seeds"].items():
            rise = f"{seed['rise_r_ds']:.1f}" if "rise_r_ds" in seed else "none"
            fall = f"{seed['fall_r_ds']:.1f}" if "fall_r_ds" in seed else "none"
            lines.append(f"| {entry['cell']} | {entry['corner']} | {pin} | {rise} | {fall} |")
    if stages:
        lines += ["", "## Common-source stage", "",
                  "The pull-down group of an output is biased as the common-source amplifier of step C7: the gate at "
                  "V_G = VDD/2 with the source and body at ground, and a drain resistor R_D from VDD chosen so that the "
                  "fitted square law puts the drain at VDD/2, R_D = (VDD - VDD/2)/I_D with "
                  "I_D = (k/2)(V_GS - Vt)^2 (1 + lambda V_DS). The prediction takes "
                  "g_m = sqrt(2 k I_D (1 + lambda V_DS)), equation (14) with the factor that the fitted current "
                  "carries, r_o = (1/lambda + V_DS)/I_D, and A_v = -g_m (r_o || R_D), equation (19). In place of the "
                  "bench of step M8, ngspice runs the kit device at its drawn W, L and m with that R_D: the operating "
                  "point gives V_D, I_D and the device's own g_m, and one AC point at 10 kHz gives A_v as "
                  "|v(d)| cos(phase) for 1 V at the gate. Each error is the simulated figure over the predicted one, "
                  "less one, as step C10 compares them; the figures gate nothing. At mid-supply the errors of V_D "
                  "and I_D are equal and opposite, because R_D ties the drain voltage to the current.", "",
                  "The same deck with a level-1 card of known KP, VTO and LAMBDA in place of the kit device, the "
                  "simulation of step S9, gives V_D, I_D, g_m and A_v within 1 % of a calculation from those "
                  "parameters, in the unit test "
                  "\"common source: a level-1 card of known KP, VTO and LAMBDA matches the hand calculation\".", "",
                  "| Cell | Corner | Pin | Model | W (um) | L (um) | m | V_G (V) | R_D (ohm) | Predicted r_o (ohm) "
                  "| Phase of v(d) (deg) |",
                  "|---|---|---|---|---|---|---|---|---|---|---|"]
        for entry in stages:
            stage = entry["stage"]
            lines.append(f"| {entry['cell']} | {entry['corner']} | {entry['pin']} | {stage['model']} "
                         f"| {stage['w']:g} | {stage['l']:g} | {stage['m']:g} | {stage['v_g']:.4f} "
                         f"| {stage['r_d']:.1f} | {stage['r_o']:.1f} | {stage['simulated_phase']:.2f} |")
        lines += ["", "| Cell | Corner | Pin | Figure | Predicted | Simulated | Error |", "|---|---|---|---|---|---|---|"]
        for entry in stages:
            stage = entry["stage"]
            for label, name, scale in STAGE_FIGURES:
                predicted, simulated = stage["predicted_" + name], stage["simulated_" + name]
                lines.append(f"| {entry['cell']} | {entry['corner']} | {entry['pin']} | {label} "
                             f"| {predicted * scale:.4f} | {simulated * scale:.4f} "
                             f"| {(simulated / predicted - 1) * 100:+.1f} % |")
    lines += ["", "## Runs", ""]
    for entry in list(files) + list(stages):
        lines.append(f"- `{entry['path']}`: {entry['run']}, {entry['at']}")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("files", nargs="+")
    parser.add_argument("--common-source", action="append", default=[], metavar="FILE",
                        help="a .common_source file of gipicap common-source")
    parser.add_argument("--out", required=True)
    parser.add_argument("--command", required=True, help="the command that made the report")
    args = parser.parse_args(argv)
    files = [read_devices(path) for path in args.files]
    stages = [read_common_source(path) for path in args.common_source]
    Path(args.out).write_text(render(files, args.command, stages))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ReportError, OSError, ValueError) as error:
        print(f"device_fit_report: {error}", file=sys.stderr)
        sys.exit(1)
