import csv

import pytest

from txmix.crossings import CROSSINGS, FIGURES, collect, main, markdown, planned_entries

TITLES = {
    "ss_cold": "* run at ss, 1.08 V, -40 C, res wcs, cap wcs, hbt wcs",
    "ff_hot_low": "* run at ff, 1.08 V, 85 C, res bcs, cap bcs, hbt bcs",
    "ss_hot_low": "* run at ss, 1.08 V, 85 C, res wcs, cap wcs, hbt wcs",
    "ss_cold_bcs": "* run at ss, 1.08 V, -40 C, res bcs, cap bcs, hbt bcs",
    "ff_hot_low_wcs": "* run at ff, 1.08 V, 85 C, res wcs, cap wcs, hbt wcs",
    "ff_hot_wcs": "* run at ff, 1.32 V, 85 C, res wcs, cap wcs, hbt wcs",
}


def known_value(name, beta, control):
    """A figure that differs with the figure, beta and control voltage, so a swap shows."""
    return round(sorted(sum(FIGURES.values(), ())).index(name) + 0.01 * beta + (control or 0), 6)


def run_where(entry):
    at = dict(entry.crossing.at, pnp_beta=entry.beta)
    if entry.control is not None:
        at["vctrl"] = entry.control
    return " ".join([entry.crossing.corner] + [f"{key}={float(at[key])}" for key in sorted(at)])


def write_runs(build, edit=lambda entry, line: line, titles=TITLES):
    """Logs and deck titles as signoff sim leaves them, one line per run."""
    logs = {}
    for entry in planned_entries():
        where = run_where(entry)
        figures = {"extra_db": 1.5}
        figures.update({name: known_value(name, entry.beta, entry.control) for name in FIGURES[entry.bench]})
        line = f"{entry.bench} {where}: " + ", ".join(f"{name}={value}" for name, value in figures.items())
        line = edit(entry, line)
        if line is not None:
            logs.setdefault(entry.crossing.run, []).append(line)

        folder = build / entry.crossing.run / "spec" / entry.bench / where.replace(" ", "_").replace("=", "_")
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text(titles[entry.crossing.name] + "\n.end\n")

    (build / "logs").mkdir(parents=True, exist_ok=True)
    for run, lines in logs.items():
        footer = ["row s22, met on the schematic: -12.6 dB (at most -10)", "exit status 0"]
        (build / "logs" / f"{run}.log").write_text("\n".join(lines + footer) + "\n")


def failures(entries):
    return [entry for entry in entries if entry.failed]


def test_known_runs_give_every_figure(tmp_path):
    write_runs(tmp_path)
    entries = collect(tmp_path)
    assert len(entries) == len(CROSSINGS) * 14
    assert failures(entries) == []
    for entry in entries:
        assert entry.values == {name: known_value(name, entry.beta, entry.control) for name in FIGURES[entry.bench]}


def test_main_writes_summary_and_passes(tmp_path, capsys):
    write_runs(tmp_path)
    assert main([str(tmp_path)]) == 0
    with open(tmp_path / "summary.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == len(CROSSINGS) * 2 * (2 + 5 + 2 * 1 + 4 + 1 + 1)
    assert {row["status"] for row in rows} == {"ok"}
    well = [row for row in rows if row["crossing"] == "ss_hot_low" and row["figure"] == "well_v"]
    assert [(row["pnp_beta"], float(row["value"])) for row in well] == [
        ("2", known_value("well_v", 2, None)), ("10", known_value("well_v", 10, None))]
    assert "FAIL" not in capsys.readouterr().out


def test_void_run_fails_its_entry_only(tmp_path, capsys):
    def void(entry, line):
        if entry.crossing.name == "ss_cold" and entry.bench == "stab" and entry.control == 0.6:
            return line.split(": ")[0] + ": the measure phase found nothing, and other figures rest on it"
        return line

    write_runs(tmp_path, void)
    assert main([str(tmp_path)]) == 1
    missed = failures(collect(tmp_path))
    assert [(entry.crossing.name, entry.bench, entry.beta) for entry in missed] == [
        ("ss_cold", "stab", 2.0), ("ss_cold", "stab", 10.0)]
    assert all("measure phase found nothing" in entry.reason for entry in missed)

    with open(tmp_path / "summary.csv") as handle:
        rows = [row for row in csv.DictReader(handle) if row["status"] == "fail"]
    assert len(rows) == 2 and all(row["value"] == "" for row in rows)
    assert "| FAIL |" in capsys.readouterr().out


@pytest.mark.parametrize("damage, reason", [
    (lambda line: line.replace("well_v=", "wel_v="), "well_v not printed"),
    (lambda line: line.replace("well_v=", "well_v=nan, x="), "well_v unparsable"),
    (lambda line: line.replace("well_v=", "well_v=0.0.1"), "well_v unparsable"),
    (lambda line: line + "\n" + line, "2 run lines"),
    (lambda line: None, "no run line"),
])
def test_garbled_figure_fails(tmp_path, damage, reason):
    def edit(entry, line):
        if entry.crossing.name == "ff_hot_low_wcs" and entry.bench == "ctrl" and entry.beta == 10:
            return damage(line)
        return line

    write_runs(tmp_path, edit)
    missed = failures(collect(tmp_path))
    assert len(missed) == 1
    assert missed[0].crossing.name == "ff_hot_low_wcs" and missed[0].bench == "ctrl"
    assert reason in missed[0].reason
    assert "| ff_hot_low_wcs | ff, 1.08 V, 85 C, wcs passives | 10 | " in markdown(missed)


def test_missing_log_fails_every_entry_of_its_runs(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "logs" / "passives.log").unlink()
    missed = failures(collect(tmp_path))
    assert {entry.crossing.name for entry in missed} == {"ss_cold_bcs", "ff_hot_low_wcs", "ff_hot_wcs"}
    assert len(missed) == 3 * 14
    assert main([str(tmp_path / "nothing")]) == 1


def test_deck_at_other_conditions_fails(tmp_path):
    # --at temp ignored would leave the cold deck in place
    titles = dict(TITLES, ss_hot_low=TITLES["ss_cold"])
    write_runs(tmp_path, titles=titles)
    missed = failures(collect(tmp_path))
    assert {entry.crossing.name for entry in missed} == {"ss_hot_low"}
    assert len(missed) == 14
    assert "not at ss, 1.08 V, 85 C, wcs passives" in missed[0].reason
