"""Gain curve over the control span from the runs of `make sweep`, and its deviation from a straight dB line."""

import argparse
import csv
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from txmix.crossings import fill_entry, read_run_lines, run_matches

BENCH = "sweep"
CONTROLS = (0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6)
BETAS = (2.0, 10.0)
FIGURES = ("gain_db", "image_db", "lo2_dbc", "drift_db", "well_drift_mv", "time_points")


class SweepError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    name: str
    corner: str
    process: str
    vdd: float
    temp: float
    passives: str = None
    at: dict = field(default_factory=dict)

    @property
    def conditions(self):
        text = f"{self.process}, {self.vdd:g} V, {self.temp:g} C"
        return f"{text}, {self.passives} passives" if self.passives else text


# The cases of `make sweep`, which must match the Makefile: each is one signoff sim
# call with its own log and out folder.
CASES = {
    case.name: case for case in (
        Case("tt", "tt", "tt", 1.2, 27),
        Case("ss_cold", "ss_cold", "ss", 1.08, -40, "wcs"),
        Case("ff_hot", "ff_hot", "ff", 1.32, 85, "bcs"),
        Case("ff_hot_low", "ff_hot", "ff", 1.08, 85, "bcs", {"vdd": 1.08}),
    )
}


@dataclass(frozen=True)
class Line:
    slope: float
    intercept: float
    deviation: float

    def __call__(self, control):
        return self.slope * control + self.intercept


@dataclass
class Entry:
    case: Case
    beta: float
    control: float
    values: dict = field(default_factory=dict)
    reason: str = ""

    @property
    def failed(self):
        return bool(self.reason)


@dataclass(frozen=True)
class Curve:
    case: Case
    beta: float
    entries: tuple
    line: Line = None
    image_line: Line = None
    reason: str = ""

    @property
    def gains(self):
        return [entry.values["gain_db"] for entry in self.entries]

    @property
    def range_db(self):
        return self.gains[-1] - self.gains[0]

    @property
    def worst_drift_db(self):
        return max((entry.values["drift_db"] for entry in self.entries), key=abs)


def minimax_line(controls, gains):
    """Straight line of least worst deviation through the points (Chebyshev fit), exact.

    For a given slope the best intercept is the middle of the residuals, and the worst
    deviation is half their spread. That spread is convex and piecewise linear in the
    slope, with corners where two residuals are equal, so its least value lies at the
    slope of some pair of points, and every pair is tried.
    """
    points = list(zip(controls, gains))
    if len(points) != len(controls) or len(points) != len(gains):
        raise SweepError(f"{len(controls)} control points for {len(gains)} gains")
    if not all(math.isfinite(value) for point in points for value in point):
        raise SweepError("a control point or a gain is not a finite number")
    if len({control for control, _ in points}) < 2:
        raise SweepError("a line needs two or more distinct control points")

    best = None
    for first in range(len(points)):
        for second in range(first + 1, len(points)):
            (x0, y0), (x1, y1) = points[first], points[second]
            if x0 == x1:
                continue
            slope = (y1 - y0) / (x1 - x0)
            residuals = [y - slope * x for x, y in points]
            spread = max(residuals) - min(residuals)
            if best is None or spread < best[0]:
                best = (spread, slope, (max(residuals) + min(residuals)) / 2)
    spread, slope, intercept = best
    return Line(slope, intercept, spread / 2)


def gain_line(gains, controls=CONTROLS):
    """Minimax line of a gain curve given as control to gain, which must hold every control point."""
    missing = [control for control in controls if not any(math.isclose(control, key) for key in gains)]
    extra = [key for key in gains if not any(math.isclose(control, key) for control in controls)]
    if missing or extra:
        raise SweepError(
            f"control points missing {[f'{value:g}' for value in missing]}, "
            f"unexpected {[f'{value:g}' for value in extra]}")
    ordered = sorted(gains)
    return minimax_line(ordered, [gains[control] for control in ordered])


def planned_entries(cases, betas, controls=CONTROLS):
    return [Entry(case, beta, control) for case in cases for beta in betas for control in controls]


def collect(build, cases, betas, controls=CONTROLS):
    build = Path(build)
    lines = {}
    entries = planned_entries(cases, betas, controls)
    for entry in entries:
        case = entry.case
        log = build / "logs" / f"{case.name}.log"
        if case.name not in lines:
            lines[case.name] = read_run_lines(log, {BENCH}) if log.is_file() else None
        if lines[case.name] is None:
            entry.reason = f"no log {log}"
            continue

        wanted = dict(case.at, pnp_beta=entry.beta, vctrl=entry.control)
        found = [line for line in lines[case.name] if run_matches(line, case, wanted)]
        fill_entry(entry, found, lambda count: f"{log} has {count or 'no'} run lines of {BENCH} at {case.corner} {wanted}",
                   build / case.name / "spec" / BENCH, case, FIGURES)
    return entries


def curves(entries):
    grouped = {}
    for entry in entries:
        grouped.setdefault((entry.case.name, entry.beta), []).append(entry)

    found = []
    for group in grouped.values():
        case, beta = group[0].case, group[0].beta
        group = tuple(sorted(group, key=lambda entry: entry.control))
        failed = [entry for entry in group if entry.failed]
        if failed:
            points = ", ".join(f"{entry.control:g} V" for entry in failed)
            found.append(Curve(case, beta, group, reason=f"no figure at {points}"))
            continue
        gains = {entry.control: entry.values["gain_db"] for entry in group}
        images = {entry.control: entry.values["gain_db"] - entry.values["image_db"] for entry in group}
        try:
            found.append(Curve(case, beta, group, gain_line(gains), gain_line(images)))
        except SweepError as error:
            found.append(Curve(case, beta, group, reason=str(error)))
    return found


def write_csv(entries, found, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["case", "process", "vdd", "temp", "passives", "pnp_beta", "vctrl",
                         "figure", "value", "status", "reason"])

        def row(case, beta, control, name, value, reason):
            writer.writerow([case.name, case.process, f"{case.vdd:g}", f"{case.temp:g}", case.passives or "",
                             f"{beta:g}", control, name, "" if value is None else f"{value:.6g}",
                             "fail" if reason else "ok", reason])

        for entry in entries:
            for name in FIGURES:
                row(entry.case, entry.beta, f"{entry.control:g}", name, entry.values.get(name), entry.reason)
        for curve in found:
            figures = {"worst_deviation_db": None, "range_db": None, "slope_db_per_v": None,
                       "image_worst_deviation_db": None, "worst_drift_db": None}
            if not curve.reason:
                figures = {
                    "worst_deviation_db": curve.line.deviation,
                    "range_db": curve.range_db,
                    "slope_db_per_v": curve.line.slope,
                    "image_worst_deviation_db": curve.image_line.deviation,
                    "worst_drift_db": curve.worst_drift_db,
                }
            for name, value in figures.items():
                row(curve.case, curve.beta, "", name, value, curve.reason)


def markdown(found):
    text = []
    for curve in found:
        text.append(f"{curve.case.name} ({curve.case.conditions}), PNP beta {curve.beta:g}")
        text.append("")
        text.append("| VCTRL (V) | Gain (dB) | Off the line (dB) | Window change (dB) | Wanted over image (dB) | 2 x LO (dBc) |")
        text.append("|---|---|---|---|---|---|")
        for entry in curve.entries:
            if entry.failed:
                text.append(f"| {entry.control:g} | FAIL | | | | |")
                continue
            values = entry.values
            off = "" if curve.reason else f"{values['gain_db'] - curve.line(entry.control):+.2f}"
            text.append(f"| {entry.control:g} | {values['gain_db']:.2f} | {off} | {values['drift_db']:+.2f} | "
                        f"{values['image_db']:.1f} | {values['lo2_dbc']:.1f} |")
        text.append("")
        if curve.reason:
            text.append(f"No line: {curve.reason}")
        else:
            text.append(f"Worst deviation {curve.line.deviation:.2f} dB, "
                        f"range {curve.range_db:.2f} dB, slope {curve.line.slope / 10:.2f} dB per 0.1 V, "
                        f"image sideband {curve.image_line.deviation:.2f} dB")
        text.append("")

    text.append("| Case | Conditions | beta | Worst deviation (dB) | Range (dB) | Image deviation (dB) "
                "| Largest window change (dB) |")
    text.append("|---|---|---|---|---|---|---|")
    for curve in found:
        cells = [curve.case.name, curve.case.conditions, f"{curve.beta:g}"]
        if curve.reason:
            cells += ["FAIL"] * 4
        else:
            cells += [f"{curve.line.deviation:.2f}", f"{curve.range_db:.2f}",
                      f"{curve.image_line.deviation:.2f}", f"{curve.worst_drift_db:+.2f}"]
        text.append("| " + " | ".join(cells) + " |")
    return "\n".join(text)


def _cases(text):
    names = text.split()
    unknown = [name for name in names if name not in CASES]
    if unknown or not names:
        raise argparse.ArgumentTypeError(f"cases are some of {', '.join(CASES)}, got {text!r}")
    return [CASES[name] for name in names]


def _betas(text):
    try:
        return [float(value) for value in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"betas are numbers with commas between them, got {text!r}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m txmix.sweep")
    parser.add_argument("build", nargs="?", default="build/sweep",
                        help="folder with logs/CASE.log and each case's signoff out folder")
    parser.add_argument("--cases", type=_cases, default=list(CASES.values()),
                        help=f"cases that were run, with spaces between them (default: {' '.join(CASES)})")
    parser.add_argument("--betas", type=_betas, default=list(BETAS), help="PNP betas that were run (default 2,10)")
    options = parser.parse_args(argv)
    build = Path(options.build)

    entries = collect(build, options.cases, options.betas)
    found = curves(entries)
    write_csv(entries, found, build / "summary.csv")
    print(markdown(found))

    failures = [entry for entry in entries if entry.failed]
    if failures:
        print(f"\nFailed runs ({len(failures)} of {len(entries)}):")
        for entry in failures:
            print(f"- {entry.case.name} pnp_beta={entry.beta:g} vctrl={entry.control:g}: {entry.reason}")
    lost = sum(bool(curve.reason) for curve in found)
    print(f"\nsweep: {len(entries) - len(failures)} of {len(entries)} runs gave every figure, "
          f"{len(found) - lost} of {len(found)} curves have a line; summary in {build / 'summary.csv'}")
    return 1 if failures or lost else 0


if __name__ == "__main__":
    sys.exit(main())
