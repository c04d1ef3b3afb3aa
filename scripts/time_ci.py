#!/usr/bin/env python3
"""Times .ci/run on a clean clone of HEAD under taskset -c 0,1 with an empty HOME.

Every line of the run's output is logged with the seconds since the start, and each recipe
line that make echoes starts a step, in the order that `make -n check` prints them. The step
times and the run's exit status are printed at the end.
"""

import argparse
import os
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORES = "0,1"


class StepError(Exception):
    pass


def tenths(seconds):
    """Seconds as the log writes them, so that the run's end compares with its last line."""
    return float(f"{seconds:.1f}")


def parse_log(lines):
    """(seconds, text) of each "SECONDS TEXT" line; a line without its time fails."""
    out = []
    for number, line in enumerate(lines, 1):
        seconds, _, text = line.rstrip("\n").partition(" ")
        try:
            value = float(seconds)
        except ValueError:
            raise StepError(f"log line {number} has no time: {line.rstrip()}") from None
        if out and value < out[-1][0]:
            raise StepError(f"log line {number} goes back in time")
        out.append((value, text))
    return out


def recipe_starts(lines):
    """The lines of `make -n` output that begin a recipe line, leaving out those that continue one
    ending in a backslash."""
    out = []
    continued = False
    for line in lines:
        if not continued:
            out.append(line)
        continued = line.endswith("\\")
    return out


def steps(recipes, log, end):
    """(seconds, recipe) of each recipe, from the log line that echoes it to the next step's, the
    last to end. The recipes are found in their order; one that never appears fails."""
    found = []
    at = 0
    for recipe in recipes:
        while at < len(log) and log[at][1] != recipe:
            at += 1
        if at == len(log):
            raise StepError(f"the log never echoes the recipe line: {recipe}")
        found.append((log[at][0], recipe))
        at += 1
    if found and end < found[-1][0]:
        raise StepError("the run ends before its last step starts")
    return [(stop - start, recipe) for (start, recipe), stop in zip(found, [f[0] for f in found[1:]] + [end])]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--log", default=str(ROOT / "build" / "time-ci" / "ci.log"), help="the timed log")
    args = parser.parse_args()

    # CLEAN CLONE
    work = Path(tempfile.mkdtemp(prefix="gipicap-time-ci-"))
    clone, home = work / "clone", work / "home"
    subprocess.run(["git", "clone", "-q", str(ROOT), str(clone)], check=True)
    home.mkdir()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=clone, check=True, capture_output=True,
                            text=True).stdout.strip()
    environment = dict(os.environ, HOME=str(home))
    taskset = ["taskset", "-c", CORES]
    jobs = subprocess.run(taskset + ["nproc"], check=True, capture_output=True, text=True).stdout.strip()
    printed = subprocess.run(taskset + ["make", "-n", "check", f"JOBS={jobs}"], cwd=clone, env=environment, check=True,
                             capture_output=True, text=True).stdout.splitlines()
    recipes = recipe_starts(printed)

    # RUN
    log_path = Path(args.log)
    log_path.parent.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    with open(log_path, "w") as log:
        run = subprocess.Popen(taskset + ["bash", ".ci/run"], cwd=clone, env=environment, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True, errors="replace")
        for line in run.stdout:
            log.write(f"{tenths(time.monotonic() - start)} {line}")
            log.flush()
        status = run.wait()
    end = tenths(time.monotonic() - start)

    # STEPS
    print(f"time-ci: .ci/run at commit {commit} on cores {CORES} ended with status {status} after {end:.1f} s; "
          f"log {log_path}")
    with open(log_path) as log:
        timed = steps(recipes, parse_log(log), end)
    for seconds, recipe in timed:
        print(f"{seconds:9.1f} s  {recipe[:150]}")
    shutil.rmtree(work)
    return status


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StepError as error:
        print(f"time-ci: {error}", file=sys.stderr)
        sys.exit(1)
