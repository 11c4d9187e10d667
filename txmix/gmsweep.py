"""Straightness of the transconductor's Gm over the control span, from the gmsweep bench's logs."""

import argparse
import math
import re
import sys
from pathlib import Path

from txmix.sweep import CONTROLS, SweepError, minimax_line

FIGURE = re.compile(r"^(\w+?)_(\d+)\s*=\s*(\S+)\s*$")


def read_curve(text, figure="gm_db", points=len(CONTROLS)):
    """The figure at each control point, in order, from one run's log."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) == figure:
            try:
                value = float(match.group(3))
            except ValueError:
                raise SweepError(f"{figure}_{match.group(2)} is not a number: {match.group(3)}") from None
            found[int(match.group(2))] = value
    missing = [index for index in range(points) if index not in found]
    if missing:
        raise SweepError(f"{figure} missing at points {missing}")
    values = [found[index] for index in range(points)]
    if not all(math.isfinite(value) for value in values):
        raise SweepError(f"{figure} has a value that is not finite")
    return values


def summary(values, controls=CONTROLS):
    line = minimax_line(list(controls), values)
    steps = [later - earlier for earlier, later in zip(values, values[1:])]
    return line.deviation, values[-1] - values[0], steps


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m txmix.gmsweep")
    parser.add_argument("folder", help="output folder of signoff sim benches/sweep.toml gmsweep")
    options = parser.parse_args(argv)
    logs = sorted(Path(options.folder).glob("spec/gmsweep/*/run.log"))
    if not logs:
        print(f"gmsweep: no run.log under {options.folder}/spec/gmsweep", file=sys.stderr)
        return 1
    status = 0
    for log in logs:
        run = log.parent.name
        try:
            deviation, span, steps = summary(read_curve(log.read_text()))
        except SweepError as error:
            print(f"{run}: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{run}: worst deviation {deviation:.2f} dB, range {span:.1f} dB, "
              f"steps {' '.join(f'{step:.1f}' for step in steps)}")
    return status


if __name__ == "__main__":
    sys.exit(main())
