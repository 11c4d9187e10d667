import csv

import pytest

from txmix.sweep import CASES, CONTROLS, SweepError, collect, curves, gain_line, main, minimax_line

TITLES = {
    "tt": "* run at tt, 1.2 V, 27 C",
    "ss_cold": "* run at ss, 1.08 V, -40 C, res wcs, cap wcs, hbt wcs",
    "ff_hot": "* run at ff, 1.32 V, 85 C, res bcs, cap bcs, hbt bcs",
    "ff_hot_low": "* run at ff, 1.08 V, 85 C, res bcs, cap bcs, hbt bcs",
}


def straight(control):
    return -24.0 + 110.0 * (control - 0.2)


def curve(shape):
    return {control: shape(control) for control in CONTROLS}


# the line

def test_straight_line_deviates_by_nothing():
    line = gain_line(curve(straight))
    assert line.deviation == pytest.approx(0.0, abs=1e-9)
    assert line.slope == pytest.approx(110.0)
    assert line(0.2) == pytest.approx(-24.0)


def test_one_bent_point_deviates_by_half_its_bend():
    gains = curve(straight)
    gains[0.35] += 1.2
    line = gain_line(gains)
    assert line.deviation == pytest.approx(0.6)
    assert line.slope == pytest.approx(110.0)


def test_symmetric_s_has_chebyshev_deviation():
    # x^3 on -1..1 is best met by 3x/4, off by 1/4 at x = -1, -1/2, 1/2 and 1, all of them control points
    size = 3.0

    def s_curve(control):
        x = (control - 0.4) / 0.2
        return straight(control) + size * x ** 3

    line = gain_line(curve(s_curve))
    assert line.deviation == pytest.approx(size / 4)
    assert line.slope == pytest.approx(110.0 + 0.75 * size / 0.2)


@pytest.mark.parametrize("bottom, top", [(0.4, 1.6), (1.6, 0.4)])
def test_unequal_bends_give_the_worst(bottom, top):
    gains = curve(straight)
    gains[0.3] += bottom
    gains[0.5] += top
    assert gain_line(gains).deviation == pytest.approx(max(bottom, top) / 2)


def test_fit_is_no_worse_than_any_other_line():
    gains = {0.2: -24.0, 0.25: -16.2, 0.3: -9.7, 0.35: -1.9, 0.4: 3.5, 0.45: 9.8, 0.5: 14.6, 0.55: 17.9, 0.6: 20.4}
    line = gain_line(gains)
    worst = max(abs(gain - line(control)) for control, gain in gains.items())
    assert worst == pytest.approx(line.deviation)
    for slope_step in (-0.5, 0.5):
        for shift in (-0.05, 0.0, 0.05):
            other = max(abs(gain - (line(control) + slope_step * (control - 0.4) + shift))
                        for control, gain in gains.items())
            assert other >= line.deviation - 1e-12


def test_missing_control_point_fails():
    gains = curve(straight)
    del gains[0.45]
    with pytest.raises(SweepError, match=r"missing \['0.45'\]"):
        gain_line(gains)


def test_unexpected_control_point_fails():
    gains = curve(straight)
    gains[0.65] = 30.0
    with pytest.raises(SweepError, match=r"unexpected \['0.65'\]"):
        gain_line(gains)


@pytest.mark.parametrize("controls, gains", [
    ([0.4, 0.4], [1.0, 2.0]),
    ([0.2, 0.4], [1.0, float("nan")]),
    ([0.2, 0.4, 0.6], [1.0, 2.0]),
])
def test_degenerate_points_fail(controls, gains):
    with pytest.raises(SweepError):
        minimax_line(controls, gains)


# runs of the sweep

def known_figures(case, beta, control):
    """Figures that differ with the run, with a gain bent at 0.3 V by an amount that names the curve."""
    bend = 0.5 + list(CASES).index(case.name) * 0.1 + (0.02 if beta == 10 else 0.0)
    gain = straight(control) + (bend if control == 0.3 else 0.0)
    return {"gain_db": round(gain, 6), "image_db": 3.0, "lo2_dbc": round(20.0 - gain, 6), "drift_db": -0.05,
            "well_drift_mv": 0.1, "time_points": 52000}


def write_runs(build, cases=tuple(CASES.values()), betas=(2.0, 10.0), edit=lambda case, beta, control, line: line,
               titles=TITLES):
    """Logs and deck titles as signoff sim leaves them, one line per run."""
    (build / "logs").mkdir(parents=True, exist_ok=True)
    for case in cases:
        lines = []
        for beta in betas:
            for control in CONTROLS:
                at = dict(case.at, pnp_beta=beta, vctrl=control)
                where = " ".join([case.corner] + [f"{key}={float(at[key])}" for key in sorted(at)])
                figures = dict(known_figures(case, beta, control), welllast=0.2)
                line = f"sweep {where}: " + ", ".join(f"{name}={value}" for name, value in figures.items())
                line = edit(case, beta, control, line)
                if line is not None:
                    lines.append(line)
                folder = build / case.name / "spec" / "sweep" / where.replace(" ", "_").replace("=", "_")
                folder.mkdir(parents=True, exist_ok=True)
                (folder / "run.sp").write_text(titles[case.name] + "\n.end\n")
        footer = ["Not a sign-off. Schematic of txmix_bias and 6 more", "exit status 0"]
        (build / "logs" / f"{case.name}.log").write_text("\n".join(lines + footer) + "\n")


def test_known_runs_give_each_curve(tmp_path, capsys):
    write_runs(tmp_path)
    assert main([str(tmp_path)]) == 0
    found = curves(collect(tmp_path, CASES.values(), (2.0, 10.0)))
    assert len(found) == 8
    for item in found:
        bend = known_figures(item.case, item.beta, 0.3)["gain_db"] - straight(0.3)
        assert item.line.deviation == pytest.approx(bend / 2)
        assert item.range_db == pytest.approx(44.0)
    output = capsys.readouterr().out
    assert "| ff_hot_low | ff, 1.08 V, 85 C, bcs passives | 10 | 0.41 | 44.00 | 0.41 | -0.05 |" in output

    with open(tmp_path / "summary.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert {row["status"] for row in rows} == {"ok"}
    worst = {(row["case"], row["pnp_beta"]): float(row["value"]) for row in rows if row["figure"] == "worst_deviation_db"}
    assert worst[("ss_cold", "2")] == pytest.approx(0.3)
    assert worst[("tt", "10")] == pytest.approx(0.26)


def test_narrowed_sweep_expects_only_its_runs(tmp_path):
    write_runs(tmp_path, cases=(CASES["tt"],), betas=(2.0,))
    assert main([str(tmp_path), "--cases", "tt", "--betas", "2"]) == 0
    assert main([str(tmp_path), "--cases", "tt", "--betas", "2,10"]) == 1
    assert main([str(tmp_path), "--cases", "tt ff_hot", "--betas", "2"]) == 1


@pytest.mark.parametrize("damage, reason", [
    (lambda line: None, "no run lines"),
    (lambda line: line + "\n" + line, "2 run lines"),
    (lambda line: line.split(": ")[0] + ": post failed: sweep.dat:2001: unreadable line", "run void"),
    (lambda line: line.replace("gain_db=", "gain_db=-1x"), "gain_db unparsable"),
    (lambda line: line.replace("gain_db=", "gain_db=nan, x="), "gain_db unparsable"),
    (lambda line: line.replace("lo2_dbc=", "lo_dbc="), "lo2_dbc not printed"),
])
def test_missing_or_garbled_run_fails(tmp_path, capsys, damage, reason):
    def edit(case, beta, control, line):
        return damage(line) if (case.name, beta, control) == ("ff_hot", 10.0, 0.45) else line

    write_runs(tmp_path, edit=edit)
    assert main([str(tmp_path)]) == 1
    entries = collect(tmp_path, CASES.values(), (2.0, 10.0))
    missed = [entry for entry in entries if entry.failed]
    assert [(entry.case.name, entry.beta, entry.control) for entry in missed] == [("ff_hot", 10.0, 0.45)]
    assert reason in missed[0].reason
    lost = [item for item in curves(entries) if item.reason]
    assert [(item.case.name, item.beta) for item in lost] == [("ff_hot", 10.0)]
    assert "no figure at 0.45 V" in lost[0].reason

    output = capsys.readouterr().out
    assert "| ff_hot | ff, 1.32 V, 85 C, bcs passives | 10 | FAIL |" in output
    with open(tmp_path / "summary.csv") as handle:
        failed = [row for row in csv.DictReader(handle) if row["status"] == "fail"]
    assert {row["case"] for row in failed} == {"ff_hot"}
    assert all(row["value"] == "" for row in failed if row["vctrl"] == "")


def test_missing_log_fails(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "logs" / "ss_cold.log").unlink()
    missed = [entry for entry in collect(tmp_path, CASES.values(), (2.0, 10.0)) if entry.failed]
    assert {entry.case.name for entry in missed} == {"ss_cold"}
    assert len(missed) == 18
    assert main([str(tmp_path / "nothing")]) == 1


def test_deck_at_other_conditions_fails(tmp_path):
    # --at vdd=1.08 left out would run ff_hot_low at the full supply
    write_runs(tmp_path, titles=dict(TITLES, ff_hot_low=TITLES["ff_hot"]))
    missed = [entry for entry in collect(tmp_path, CASES.values(), (2.0, 10.0)) if entry.failed]
    assert {entry.case.name for entry in missed} == {"ff_hot_low"}
    assert "not at ff, 1.08 V, 85 C, bcs passives" in missed[0].reason


def test_unknown_case_is_refused(capsys):
    with pytest.raises(SystemExit):
        main(["build/sweep", "--cases", "tt nokit"])
