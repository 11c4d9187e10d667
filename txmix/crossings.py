"""Summary of the corner crossings that `make crossings` runs outside CI."""

import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

BETAS = (2.0, 10.0)
CONTROLS = (0.2, 0.6)

# figures kept from each bench, in table order
FIGURES = {
    "startup": ("t_on_us", "t_rail_us"),
    "ctrl": ("veb_err_mv", "vmid_v", "well_v", "well_room_v", "sp_v"),
    "stab": ("pm_deg",),
    "conv": ("gain_db", "lo_rej_db", "idd_ma", "isub_ma"),
    "range": ("range_db",),
    "s22": ("s22_db",),
}

# stab is the only bench whose rows sweep the control voltage; ctrl steps it inside the deck
SWEPT_CONTROL = {"stab"}

RUN_LINE = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?P<at>(?: \w+=\S+)*): (?P<text>.*)$")
DECK_TITLE = re.compile(
    r"^\* run at (?P<process>\w+), (?P<vdd>[-\d.]+) V, (?P<temp>[-\d.]+) C"
    r"(?:, res (?P<res>\w+), cap (?P<cap>\w+), hbt (?P<hbt>\w+))?\s*$")


@dataclass(frozen=True)
class Crossing:
    name: str
    run: str
    corner: str
    process: str
    vdd: float
    temp: float
    passives: str
    at: dict = field(default_factory=dict)

    @property
    def conditions(self):
        return f"{self.process}, {self.vdd:g} V, {self.temp:g} C, {self.passives} passives"


# The calls of `make crossings`, which must match the Makefile. Each crossing names its call
# (log and out folder), its corner and the --at values fixed for the whole call.
CROSSINGS = (
    Crossing("ss_cold", "ss_cold", "ss_cold", "ss", 1.08, -40, "wcs"),
    Crossing("ff_hot_low", "ff_hot_low", "ff_hot", "ff", 1.08, 85, "bcs", {"vdd": 1.08}),
    Crossing("ss_hot_low", "ss_hot_low", "ss_cold", "ss", 1.08, 85, "wcs", {"temp": 85, "vdd": 1.08}),
    Crossing("ss_cold_bcs", "passives", "ss_cold_bcs", "ss", 1.08, -40, "bcs"),
    Crossing("ff_hot_low_wcs", "passives", "ff_hot_low_wcs", "ff", 1.08, 85, "wcs"),
    Crossing("ff_hot_wcs", "passives", "ff_hot_wcs", "ff", 1.32, 85, "wcs"),
)


@dataclass(frozen=True)
class RunLine:
    bench: str
    corner: str
    at: dict
    text: str

    @property
    def folder(self):
        # signoff names a run's folder after its corner and sorted --at values
        parts = [self.corner] + [f"{key}_{value}" for key, value in self.at.items()]
        return "_".join(parts)


@dataclass
class Entry:
    crossing: Crossing
    bench: str
    beta: float
    control: float = None
    values: dict = field(default_factory=dict)
    reason: str = ""

    @property
    def failed(self):
        return bool(self.reason)


def read_run_lines(path, benches=FIGURES):
    """Lines that signoff sim prints for each run: figures, or the reason that the run was void."""
    found = []
    for line in path.read_text(errors="replace").splitlines():
        match = RUN_LINE.match(line.rstrip())
        if not match or match.group("bench") not in benches:
            continue
        at = {}
        for pair in match.group("at").split():
            key, _, value = pair.partition("=")
            at[key] = value
        found.append(RunLine(match.group("bench"), match.group("corner"), at, match.group("text")))
    return found


def parse_figures(text):
    """Figures of a run line as name to text; None when the line is no figure list."""
    figures = {}
    for piece in text.split(", "):
        name, equals, value = piece.partition("=")
        if not equals or not re.fullmatch(r"\w+", name) or not value or " " in value:
            return None
        figures[name] = value
    return figures


def wanted_figures(figures, names):
    """The named figures as numbers, and what was wrong with those that are missing or no finite number."""
    values = {}
    problems = []
    for name in names:
        if name not in figures:
            problems.append(f"{name} not printed")
            continue
        try:
            value = float(figures[name])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            problems.append(f"{name} unparsable ({figures[name]!r})")
            continue
        values[name] = value
    return values, problems


def _same(text, number):
    try:
        return math.isclose(float(text), number, rel_tol=1e-9, abs_tol=1e-12)
    except ValueError:
        return False


def run_matches(line, crossing, wanted):
    if line.corner != crossing.corner or set(line.at) != set(wanted):
        return False
    return all(_same(line.at[key], value) for key, value in wanted.items())


def check_deck(folder, crossing):
    """Reason why the run's deck was not at the crossing's conditions, or '' when it was."""
    deck = folder / "run.sp"
    if not deck.is_file():
        return f"no deck {deck}"
    title = deck.read_text(errors="replace").splitlines()[:1]
    match = DECK_TITLE.match(title[0]) if title else None
    if not match:
        return f"deck {deck} has no corner title line"
    seen = (match.group("process"), float(match.group("vdd")), float(match.group("temp")),
            match.group("res"), match.group("cap"))
    wanted = (crossing.process, crossing.vdd, crossing.temp, crossing.passives, crossing.passives)
    if seen[0] != wanted[0] or not math.isclose(seen[1], wanted[1]) or not math.isclose(seen[2], wanted[2]) \
            or seen[3:] != wanted[3:]:
        return f"deck ran at '{title[0][2:].strip()}', not at {crossing.conditions}"
    return ""


def planned_entries(crossings=CROSSINGS):
    entries = []
    for crossing in crossings:
        for bench in FIGURES:
            for beta in BETAS:
                controls = CONTROLS if bench in SWEPT_CONTROL else (None,)
                for control in controls:
                    entries.append(Entry(crossing, bench, beta, control))
    return entries


def collect(build, crossings=CROSSINGS):
    build = Path(build)
    lines = {}
    entries = planned_entries(crossings)
    for entry in entries:
        crossing = entry.crossing
        log = build / "logs" / f"{crossing.run}.log"
        if crossing.run not in lines:
            lines[crossing.run] = read_run_lines(log) if log.is_file() else None
        if lines[crossing.run] is None:
            entry.reason = f"no log {log}"
            continue

        wanted = dict(crossing.at, pnp_beta=entry.beta)
        if entry.control is not None:
            wanted["vctrl"] = entry.control
        found = [line for line in lines[crossing.run]
                 if line.bench == entry.bench and run_matches(line, crossing, wanted)]
        where = f"of {entry.bench} at {crossing.corner} {wanted}"
        fill_entry(entry, found, lambda count: f"{log} has {count or 'no'} run line{'s' if count else ''} {where}",
                   build / crossing.run / "spec" / entry.bench, crossing, FIGURES[entry.bench])
    return entries


def fill_entry(entry, found, missing, folder, conditions, names):
    """Take an entry's figures from its one run line, or say in entry.reason why not.

    missing makes the reason from the count of lines found; folder holds the
    bench's run folders, whose decks must show the conditions.
    """
    if len(found) != 1:
        entry.reason = missing(len(found))
        return
    line = found[0]
    figures = parse_figures(line.text)
    if figures is None:
        entry.reason = f"run void: {line.text}"
        return
    entry.values, problems = wanted_figures(figures, names)
    problems.append(check_deck(folder / line.folder, conditions))
    entry.reason = "; ".join(problem for problem in problems if problem)


def write_csv(entries, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["crossing", "process", "vdd", "temp", "passives", "bench", "pnp_beta", "vctrl",
                         "figure", "value", "status", "reason"])
        for entry in entries:
            crossing = entry.crossing
            control = "" if entry.control is None else f"{entry.control:g}"
            for name in FIGURES[entry.bench]:
                value = entry.values.get(name)
                # a figure of a failed entry is never reported as a plain value
                status = "fail" if entry.failed else "ok"
                writer.writerow([crossing.name, crossing.process, f"{crossing.vdd:g}", f"{crossing.temp:g}",
                                 crossing.passives, entry.bench, f"{entry.beta:g}", control, name,
                                 "" if value is None else f"{value:.6g}", status, entry.reason])


def _column_key(entry, name):
    if entry.control is None:
        return name
    return f"{name} {entry.control:g}"


def markdown(entries):
    columns = []
    for entry in entries:
        for name in FIGURES[entry.bench]:
            key = (entry.bench, _column_key(entry, name))
            if key not in columns:
                columns.append(key)

    rows = {}
    for entry in entries:
        row = rows.setdefault((entry.crossing.name, entry.beta), {})
        for name in FIGURES[entry.bench]:
            value = entry.values.get(name)
            key = (entry.bench, _column_key(entry, name))
            row[key] = "FAIL" if entry.failed or value is None else f"{value:.4g}"

    header = ["Crossing", "Conditions", "beta"] + [f"{bench}.{name}" for bench, name in columns]
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    conditions = {entry.crossing.name: entry.crossing.conditions for entry in entries}
    for (name, beta), row in rows.items():
        cells = [name, conditions[name], f"{beta:g}"] + [row[key] for key in columns]
        text.append("| " + " | ".join(cells) + " |")

    failures = [entry for entry in entries if entry.failed]
    if failures:
        text.append("")
        text.append(f"Failed entries ({len(failures)} of {len(entries)}):")
        for entry in failures:
            control = "" if entry.control is None else f" vctrl={entry.control:g}"
            text.append(f"- {entry.crossing.name} {entry.bench} pnp_beta={entry.beta:g}{control}: {entry.reason}")
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m txmix.crossings")
    parser.add_argument("build", nargs="?", default="build/crossings",
                        help="folder with logs/RUN.log and each run's signoff out folder")
    options = parser.parse_args(argv)
    build = Path(options.build)

    entries = collect(build)
    write_csv(entries, build / "summary.csv")
    print(markdown(entries))
    failed = sum(entry.failed for entry in entries)
    print(f"\ncrossings: {len(entries) - failed} of {len(entries)} entries gave every figure; "
          f"summary in {build / 'summary.csv'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
