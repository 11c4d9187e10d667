"""LO leakage of the conv bench split among device groups, one group's mismatch at a time.

Each group runs in a scratch copy of the project whose cells carry mm_ok=0 on every
other group's kit devices. ngspice draws its mismatch numbers in netlist order and a
device with mm_ok=0 draws none, which would hand the enabled group other numbers than
it gets with every group on. So each disabled device that is drawn ahead of the
enabled group is followed by an unconnected twin that draws in its place, and the
groups' LO phasors of one seed can be added and held against the all-on phasor.
"""

import argparse
import csv
import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from txmix.measure import BASEBAND_PEAK_V
from txmix.spectrum import LO_HZ, BASEBAND_HZ, WaveformError, amplitude, last_window, read_waveform

ROOT = Path(__file__).resolve().parents[1]
CSV_PATH = Path("doc/data/lo_split.csv")
WORK = Path("build/lo_split")
COPIED = ("cells", "benches", "signoff", "txmix")
# signoff sim writes into OUTPUT inside each copy
OUTPUT = "sim"
CONV_FOLDER = Path(OUTPUT) / "spec" / "conv"
SAMPLES = 10
# signoff takes no single sample; two seeds show that nothing draws
NONE_SAMPLES = 2
JOBS = 3
RUN_LIMIT_S = 4 * 3600
STOP_S = 600e-9

# kit device and its node count
KIT_NODES = {"sg13_lv_pmos": 4, "sg13_lv_nmos": 4, "rsil": 3, "rppd": 3, "rhigh": 3, "cap_cmim": 2}
# kit devices that draw no mismatch and take no mm_ok
UNMATCHED = {"isolbox", "ptap1", "ddnwpsub"}
TOP = "txmix"

# group, what it holds, (cell, instance pattern) pairs
GROUPS = (
    ("i1", "I1 sources, their cascodes and reference", (("txmix_core", r"xiref\d+|xcasd|xi1[pn]\d+|xc1[pn]\d+"),)),
    ("pair", "input pair M1/M2", (("txmix_core", r"xm[pn]\d+"),)),
    ("quad", "Gilbert quad", (("txmix_core", r"xq\d+(u\d+)?"),)),
    ("bleed", "bleed units and sub_pnp's own draws", (("bleed_unit", r"xdev"), ("sub_pnp", r"xdraw\w+"))),
    ("triode", "fixed-bias triode pair", (("txmix_core", r"xt[pn]"),)),
    ("bias", "bias cell", (("txmix_bias", r"x\w+"),)),
    ("ctrl", "control block", (("txmix_ctrl", r"x\w+"),)),
    ("bias_res", "baseband and LO bias resistors", (("txmix_core", r"xr[bl][pn]"),)),
    ("comb_drv", "combiner and driver", (("txmix_comb", r"x\w+"), ("txmix_drv", r"x\w+"))),
    ("rail", "negative rail", (("txmix_rail", r"x\w+"),)),
)
ALL = "all"
NONE = "none"
NOMINAL = "nominal"
COLUMNS = ("group", "sample", "seed", "wanted_mv", "lo_re_mv", "lo_im_mv", "lo_rej_db", "offset_re_mv", "offset_im_mv")
SEED = re.compile(r"^\.option\s.*\bseed=(\d+)", re.IGNORECASE | re.MULTILINE)


class SplitError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    cell: str
    name: str
    model: str
    nodes: tuple
    parameters: tuple


def group_names():
    return [name for name, _, _ in GROUPS]


# netlist patching

@dataclass(frozen=True)
class Line:
    text: str
    cell: str
    device: Device = None
    child: str = None


def _subckt_names(texts):
    names = set()
    for text in texts.values():
        for line in text.splitlines():
            fields = line.split()
            if len(fields) > 1 and fields[0].lower() == ".subckt":
                names.add(fields[1])
    return names


def _parse_instance(cell, line, own_cells):
    """A kit device, or the name of one of our own subcircuits."""
    fields = line.split(";")[0].split()
    name = fields[0]
    for index, field in enumerate(fields[1:], 1):
        if field in UNMATCHED:
            return None, None
        if field in KIT_NODES:
            nodes = tuple(fields[1:index])
            if len(nodes) != KIT_NODES[field]:
                raise SplitError(f"{cell}: {name} has {len(nodes)} nodes, {field} takes {KIT_NODES[field]}")
            return Device(cell, name, field, nodes, tuple(fields[index + 1:])), None
        if field in own_cells:
            return None, field
    raise SplitError(f"{cell}: cannot tell the model of {name}: {line.strip()}")


def parse_cells(cell_texts):
    own_cells = _subckt_names(cell_texts)
    parsed = {}
    for path, text in cell_texts.items():
        cell = None
        lines = []
        for line in text.splitlines():
            fields = line.split()
            if fields and fields[0].startswith("+") and lines and (lines[-1].device or lines[-1].child):
                raise SplitError(f"{path}: continuation line after {lines[-1].text.split()[0]}, which the patch cannot follow")
            if fields and fields[0].lower() == ".subckt":
                cell = fields[1]
            elif fields and fields[0].lower() == ".ends":
                cell = None
            elif fields and fields[0][0] in "xX":
                if cell is None:
                    raise SplitError(f"{path}: instance {fields[0]} outside a subcircuit")
                device, child = _parse_instance(cell, line, own_cells)
                lines.append(Line(line, cell, device, child))
                continue
            lines.append(Line(line, cell))
        parsed[path] = lines
    return parsed


def group_of(device):
    found = [
        name for name, _, members in GROUPS
        for cell, pattern in members
        if cell == device.cell and re.fullmatch(pattern, device.name)]
    if len(found) != 1:
        state = "no group" if not found else f"groups {', '.join(found)}"
        raise SplitError(f"{device.cell}: {device.name} ({device.model}) falls in {state}")
    return found[0]


def draw_order(parsed, top=TOP):
    """Kit devices as (cell, name) in the order that the flattened netlist draws them."""
    bodies = {}
    for lines in parsed.values():
        for line in lines:
            if line.device or line.child:
                bodies.setdefault(line.cell, []).append(line)
    if top not in bodies:
        raise SplitError(f"no subcircuit {top} with devices")

    order = []

    def walk(cell, depth):
        if depth > 20:
            raise SplitError(f"subcircuits nest deeper than 20 levels at {cell}")
        for line in bodies.get(cell, ()):
            if line.device:
                order.append((cell, line.device.name))
            else:
                walk(line.child, depth + 1)

    walk(top, 0)
    return order


def _draws_nothing(device):
    return "mm_ok=0" in (parameter.lower() for parameter in device.parameters)


def _line(name, nodes, model, parameters):
    return " ".join((name, *nodes, model, *parameters))


def patch_cell(cell_texts, enabled, twins=True):
    """Cells with mm_ok=0 on every kit device outside the enabled groups.

    A disabled device that the flattened netlist draws ahead of the last enabled
    one is followed by an unconnected twin, a copy that draws in its place.
    """
    parsed = parse_cells(cell_texts)
    order = draw_order(parsed)
    groups = {(line.cell, line.device.name): group_of(line.device)
              for lines in parsed.values() for line in lines if line.device}
    first = {}
    for index, key in enumerate(order):
        first.setdefault(key, index)
    last_enabled = max((index for index, key in enumerate(order) if groups[key] in enabled), default=-1)

    patched = {}
    for path, lines in parsed.items():
        text = []
        for line in lines:
            device = line.device
            if device is None or groups[(line.cell, device.name)] in enabled or _draws_nothing(device):
                text.append(line.text)
                continue
            parameters = tuple(p for p in device.parameters if not p.lower().startswith("mm_ok="))
            text.append(_line(device.name, device.nodes, device.model, parameters + ("mm_ok=0",)))
            if twins and first.get((line.cell, device.name), len(order)) < last_enabled:
                text.append(_line(f"{device.name}draw", ("0",) * len(device.nodes), device.model, parameters))
        patched[path] = "\n".join(text) + "\n"
    return patched


def read_cells(root):
    return {path.name: path.read_text() for path in sorted((root / "cells").glob("*.sp"))}


def cells_for(run, texts):
    if run == ALL:
        return dict(texts)
    if run == NONE:
        return patch_cell(texts, set(), twins=False)
    return patch_cell(texts, {run})


# runs

def prepare(run, root, work):
    folder = work / run
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name in COPIED:
        shutil.copytree(root / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
    for name, text in cells_for(run, read_cells(root)).items():
        (folder / "cells" / name).write_text(text)
    return folder


def simulate(run, root, work, samples, jobs):
    folder = prepare(run, root, work)
    command = ["signoff", "sim", "-j", str(jobs), "--out", str(folder / OUTPUT), "signoff/txmixer.toml", "conv",
               "--corner", "tt", "--samples", str(samples)]
    print(f"lo_split: {run}: {' '.join(command)} in {folder}", flush=True)
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=RUN_LIMIT_S)
    except FileNotFoundError:
        raise SplitError("signoff is not installed") from None
    except subprocess.TimeoutExpired:
        raise SplitError(f"{run}: signoff sim ran past {RUN_LIMIT_S} s") from None
    (folder / "signoff.log").write_text(result.stdout + result.stderr)

    # The run is judged by its records in collect(), which refuses a missing or
    # truncated waveform, so a non-zero exit (a missed row, say) is only reported.
    if result.returncode != 0:
        print(f"lo_split: {run}: signoff sim ended with exit {result.returncode}, see {folder / 'signoff.log'}", flush=True)


# results

def phasors(folder):
    """Wanted and LO phasors of one conv run, and the input-referred offset that the LO stands for."""
    try:
        record = read_waveform(folder / "conv.dat", stop=STOP_S)
        samples = last_window(record)
        wanted = amplitude(samples, record.step, LO_HZ + BASEBAND_HZ)
        lo = amplitude(samples, record.step, LO_HZ)
    except WaveformError as error:
        raise SplitError(str(error)) from None
    if abs(wanted) == 0 or abs(lo) == 0:
        raise SplitError(f"{folder}: no wanted sideband or no LO tone")
    offset = lo / abs(wanted) * BASEBAND_PEAK_V / 2 * 1000
    return wanted, lo, offset


def _seed(folder):
    try:
        match = SEED.search((folder / "run.sp").read_text())
    except OSError as error:
        raise SplitError(f"{folder}: no run.sp ({error.strerror})") from None
    if not match:
        raise SplitError(f"{folder / 'run.sp'}: no seed option")
    return int(match.group(1))


def _row(group, sample, folder):
    wanted, lo, offset = phasors(folder)
    rejection = 20 * math.log10(abs(wanted) / abs(lo))
    return {
        "group": group, "sample": sample, "seed": _seed(folder),
        "wanted_mv": f"{abs(wanted) * 1000:.6f}",
        "lo_re_mv": f"{lo.real * 1000:.6f}", "lo_im_mv": f"{lo.imag * 1000:.6f}",
        "lo_rej_db": f"{rejection:.4f}",
        "offset_re_mv": f"{offset.real:.6f}", "offset_im_mv": f"{offset.imag:.6f}",
    }


def _stale(run, root, folder):
    expected = {Path("cells") / name: text for name, text in cells_for(run, read_cells(root)).items()}
    for pattern in ("benches/*.sp", "signoff/*.toml"):
        expected.update({path.relative_to(root): path.read_text() for path in sorted(root.glob(pattern))})
    for relative, text in expected.items():
        copied = folder / relative
        if not copied.is_file() or copied.read_text() != text:
            raise SplitError(f"{run}: {copied} is missing or differs from today's project; run it again")


def collect(run, root, work, samples):
    folder = work / run
    _stale(run, root, folder)
    runs = folder / CONV_FOLDER
    rows = [_row(run, sample, runs / f"tt_sample_{sample}") for sample in range(1, samples + 1)]
    extra = runs / f"tt_sample_{samples + 1}"
    if extra.exists():
        raise SplitError(f"{run}: {extra} exists, more samples than the {samples} expected")

    # with every group off nothing draws, so both seeds must give the same record
    if run == NONE:
        first, second = ({key: row[key] for key in COLUMNS[3:]} for row in rows)
        if first != second:
            raise SplitError(f"{run}: seeds {rows[0]['seed']} and {rows[1]['seed']} differ, so some device still draws")
        rows = rows[:1]
    if run == ALL:
        rows.append(_row(NOMINAL, 0, runs / "tt"))
    return rows


def write_csv(rows, path, command, samples):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        stream.write(f"# generated by {command}; conv bench, schematic, tt, {samples} mismatch samples by seed; do not edit\n")
        writer = csv.DictWriter(stream, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def summary(rows):
    """Worst of each run, and each group's rms offset against the run with every group off."""
    none = [row for row in rows if row["group"] == NONE]
    reference = complex(float(none[0]["offset_re_mv"]), float(none[0]["offset_im_mv"])) if none else None
    lines = [f"{'run':<10} {'worst_db':>9} {'sample':>6} {'rms_offset_mv':>14}"]
    for group in dict.fromkeys(row["group"] for row in rows):
        own = [row for row in rows if row["group"] == group]
        worst = min(own, key=lambda row: (float(row["lo_rej_db"]), row["sample"]))
        spread = "-"
        if reference is not None and group not in (NONE, NOMINAL):
            offsets = [complex(float(row["offset_re_mv"]), float(row["offset_im_mv"])) - reference for row in own]
            spread = f"{math.sqrt(sum(abs(value) ** 2 for value in offsets) / len(offsets)):.4f}"
        lines.append(f"{group:<10} {float(worst['lo_rej_db']):9.2f} {worst['sample']:>6} {spread:>14}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m txmix.lo_split")
    parser.add_argument("--runs", help=f"comma list of runs to simulate (default all of: {ALL}, {NONE}, {', '.join(group_names())})")
    parser.add_argument("--collect-only", action="store_true", help="only gather the CSV from the runs in the work folder")
    parser.add_argument("--samples", type=int, default=SAMPLES, help=f"mismatch samples a run (default {SAMPLES})")
    parser.add_argument("-j", "--jobs", type=int, default=JOBS, help=f"simulations at once (default {JOBS})")
    parser.add_argument("--out", default=str(CSV_PATH), help=f"CSV to write (default {CSV_PATH})")
    parser.add_argument("--partial", action="store_true",
                        help="collect only the runs given by --runs, into a CSV other than the default, and print their figures")
    parser.add_argument("--work", default=str(WORK), help=f"folder for the copies and their runs (default {WORK})")
    options = parser.parse_args(argv)

    runs = [ALL, NONE, *group_names()]
    chosen = runs if options.runs is None else options.runs.split(",")
    unknown = [run for run in chosen if run not in runs]
    if unknown:
        print(f"lo_split: unknown run {', '.join(unknown)}", file=sys.stderr)
        return 1

    # make budget reads the default CSV as a full split, so a partial one goes elsewhere
    if options.partial and Path(options.out) == CSV_PATH:
        print(f"lo_split: a partial split may not replace {CSV_PATH}; give --out", file=sys.stderr)
        return 1

    work = ROOT / options.work
    try:
        # every kit device must fall in one group before anything runs
        patch_cell(read_cells(ROOT), set())
        if not options.collect_only:
            for run in chosen:
                simulate(run, ROOT, work, NONE_SAMPLES if run == NONE else options.samples, options.jobs)
        rows = []
        for run in chosen if options.partial else runs:
            rows += collect(run, ROOT, work, NONE_SAMPLES if run == NONE else options.samples)
    except SplitError as error:
        print(f"lo_split: {error}", file=sys.stderr)
        return 1
    if options.partial:
        print(summary(rows))

    command = "make lo-split (python3 -m txmix.lo_split)"
    if options.partial:
        command = " ".join(("python3 -m txmix.lo_split", *(sys.argv[1:] if argv is None else argv)))
    write_csv(rows, ROOT / options.out, command, options.samples)
    print(f"lo_split: wrote {options.out}, {len(rows)} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
