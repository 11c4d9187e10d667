import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from test_spectrum import STEP, TOLERANCE_DB, mixer_waveform, write_mixer, write_record
from txmix.measure import MeasureError, conversion, main, mid_shift, output_p1db

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^(\w+) = (-?\d+\.\d+)$")


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        assert match, f"not a figure line: {line!r}"
        found[match.group(1)] = float(match.group(2))
    return found


def run(capsys, *arguments):
    code = main(list(arguments))
    output = capsys.readouterr()
    return code, figures(output.out), output.err


def run_command(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    return subprocess.run(
        [sys.executable, "-m", "txmix.measure", *arguments],
        cwd=folder, env=environment, capture_output=True, text=True, timeout=60)


# conv

def test_conv_command_end_to_end(tmp_path):
    write_mixer(tmp_path / "conv.dat", wanted_dbm=-22.0, image_dbm=-52.0, lo_dbm=-47.0, lo2_dbm=-9.0)
    result = run_command(tmp_path, "conv")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert list(found) == ["gain_db", "image_db", "lo2_dbc", "lo_rej_db", "pout_dbm", "offset_mv", "spur_dbc", "spur_mhz"]
    assert found["gain_db"] == pytest.approx(8.0, abs=TOLERANCE_DB)
    assert found["image_db"] == pytest.approx(30.0, abs=TOLERANCE_DB)
    assert found["lo2_dbc"] == pytest.approx(13.0, abs=TOLERANCE_DB)
    assert found["lo_rej_db"] == pytest.approx(25.0, abs=TOLERANCE_DB)
    assert found["pout_dbm"] == pytest.approx(-22.0, abs=TOLERANCE_DB)
    # 25 dB of LO rejection is 10 mV * 10^(-25/20) = 0.562 mV at the input
    assert found["offset_mv"] == pytest.approx(0.5623, abs=0.005)
    # the record holds mixer products only
    assert found["spur_dbc"] < -100


def test_conv_drive_option(tmp_path, capsys):
    write_mixer(tmp_path / "conv.dat", wanted_dbm=-22.0)
    code, found, _ = run(capsys, "conv", "--dir", str(tmp_path), "--pav-dbm", "-20")
    assert code == 0
    assert found["gain_db"] == pytest.approx(-2.0, abs=TOLERANCE_DB)


def test_conv_swapped_sideband_reads_as_image(tmp_path, capsys):
    write_mixer(tmp_path / "conv.dat", -22.0, -52.0, -47.0, wanted_hz=895e6, image_hz=905e6)
    code, found, _ = run(capsys, "conv", "--dir", str(tmp_path))
    assert code == 0
    assert found["gain_db"] == pytest.approx(-22.0, abs=TOLERANCE_DB)
    assert found["image_db"] == pytest.approx(-30.0, abs=TOLERANCE_DB)
    assert found["lo2_dbc"] == pytest.approx(12.0, abs=TOLERANCE_DB)


# sweep

def sweep_record(path, early_dbm, late_dbm, stop=600e-9):
    """A record whose wanted sideband steps from early_dbm to late_dbm at 400 ns."""
    time, values = mixer_waveform(late_dbm, -60.0, -50.0, stop=stop, lo2_dbm=-8.0)
    time, early = mixer_waveform(early_dbm, -60.0, -50.0, stop=stop, lo2_dbm=-8.0)
    values[time < 400e-9 - STEP / 2] = early[time < 400e-9 - STEP / 2]
    return write_record(path, (time, values))


def test_sweep_reads_last_window_and_its_change(tmp_path, capsys):
    sweep_record(tmp_path / "sweep.dat", early_dbm=-40.5, late_dbm=-40.0)
    code, found, _ = run(capsys, "sweep", "--dir", str(tmp_path), "--tstop", "600e-9")
    assert code == 0
    assert list(found) == ["gain_db", "image_db", "lo2_dbc", "drift_db"]
    assert found["gain_db"] == pytest.approx(-10.0, abs=TOLERANCE_DB)
    assert found["image_db"] == pytest.approx(20.0, abs=TOLERANCE_DB)
    assert found["lo2_dbc"] == pytest.approx(32.0, abs=TOLERANCE_DB)
    assert found["drift_db"] == pytest.approx(0.5, abs=0.01)


def test_sweep_needs_stop_time(tmp_path, capsys):
    sweep_record(tmp_path / "sweep.dat", -40.0, -40.0)
    code, found, error = run(capsys, "sweep", "--dir", str(tmp_path))
    assert code == 1
    assert found == {}
    assert "--tstop" in error


def test_sweep_short_record_fails(tmp_path, capsys):
    sweep_record(tmp_path / "sweep.dat", -40.0, -40.0, stop=500e-9)
    code, found, error = run(capsys, "sweep", "--dir", str(tmp_path), "--tstop", "600e-9")
    assert code == 1
    assert found == {}
    assert "truncated run" in error


def test_function_gain(tmp_path, capsys):
    write_mixer(tmp_path / "function.dat", wanted_dbm=-41.5)
    code, found, _ = run(capsys, "function", "--dir", str(tmp_path))
    assert code == 0
    assert list(found) == ["gain_db"]
    assert found["gain_db"] == pytest.approx(-11.5, abs=TOLERANCE_DB)


# range and tempco

@pytest.mark.parametrize("low, high", [(-25.0, 8.0), (8.0, -25.0)])
def test_range_is_high_minus_low(tmp_path, capsys, low, high):
    write_mixer(tmp_path / "range_lo.dat", wanted_dbm=-30.0 + low)
    write_mixer(tmp_path / "range_hi.dat", wanted_dbm=-30.0 + high)
    code, found, _ = run(capsys, "range", "--dir", str(tmp_path))
    assert code == 0
    assert found["gain_lo_db"] == pytest.approx(low, abs=TOLERANCE_DB)
    assert found["gain_hi_db"] == pytest.approx(high, abs=TOLERANCE_DB)
    assert found["range_db"] == pytest.approx(high - low, abs=TOLERANCE_DB)


@pytest.mark.parametrize("cold, hot, worst", [
    (-3.2, 1.0, 3.2),
    (1.0, -3.2, 3.2),
    (3.5, -1.0, 3.5),
    (-1.0, 2.7, 2.7),
])
def test_mid_shift_picks_worst_side(cold, hot, worst):
    assert mid_shift(-6.0 + cold, -6.0, -6.0 + hot) == pytest.approx(worst)


@pytest.mark.parametrize("cold, hot, worst", [(-4.4, 1.5, 4.4), (1.5, -4.4, 4.4), (0.5, 3.0, 3.0)])
def test_tempco_bench(tmp_path, capsys, cold, hot, worst):
    room = -5.0
    for label, gain in (("m40", room + cold), ("p27", room), ("p85", room + hot)):
        write_mixer(tmp_path / f"tempco_{label}.dat", wanted_dbm=-30.0 + gain)
    code, found, _ = run(capsys, "tempco", "--dir", str(tmp_path))
    assert code == 0
    assert found["gain_m40_db"] == pytest.approx(room + cold, abs=TOLERANCE_DB)
    assert found["gain_p27_db"] == pytest.approx(room, abs=TOLERANCE_DB)
    assert found["gain_p85_db"] == pytest.approx(room + hot, abs=TOLERANCE_DB)
    assert found["mid_shift_db"] == pytest.approx(worst, abs=TOLERANCE_DB)


# p1db

DRIVE = [-30.0, -20.0, -15.0, -10.0, -5.0]


def test_p1db_interpolates_between_bracketing_steps():
    gains = [18.0, 18.0, 17.8, 17.4, 16.0]
    result = output_p1db(DRIVE, [pav + gain for pav, gain in zip(DRIVE, gains)])
    # crossing between -10 dBm (0.6 dB down, 7.4 dBm out) and -5 dBm (2.0 dB down, 11 dBm out)
    assert not result.lower_bound
    assert result.op1db_dbm == pytest.approx(7.4 + (0.4 / 1.4) * 3.6, abs=1e-9)


def test_p1db_never_compressing_is_lower_bound():
    gains = [18.0, 18.0, 17.9, 17.7, 17.5]
    result = output_p1db(DRIVE, [pav + gain for pav, gain in zip(DRIVE, gains)])
    assert result.lower_bound
    assert result.op1db_dbm == pytest.approx(12.5)


def test_p1db_expanding_is_lower_bound():
    gains = [18.0, 18.3, 18.8, 19.5, 20.0]
    result = output_p1db(DRIVE, [pav + gain for pav, gain in zip(DRIVE, gains)])
    assert result.lower_bound
    assert result.op1db_dbm == pytest.approx(15.0)


def test_p1db_refuses_unordered_drive():
    with pytest.raises(MeasureError, match="rise"):
        output_p1db([-30.0, -10.0, -20.0], [-12.0, 8.0, -2.0])


def write_sweep(folder, gains, drive=DRIVE):
    for step, (pav, gain) in enumerate(zip(drive, gains)):
        write_mixer(folder / f"p1db_{step}.dat", wanted_dbm=pav + gain)


def test_p1db_bench(tmp_path, capsys):
    write_sweep(tmp_path, [8.0, 8.0, 7.8, 7.4, 6.0])
    code, found, error = run(capsys, "p1db", "--dir", str(tmp_path), "--pav-dbm", ",".join(map(str, DRIVE)))
    assert code == 0
    assert found["op1db_dbm"] == pytest.approx(-2.6 + (0.4 / 1.4) * 3.6, abs=TOLERANCE_DB)
    assert "lower bound" not in error


def test_p1db_bench_lower_bound(tmp_path, capsys):
    write_sweep(tmp_path, [8.0, 8.0, 7.9, 7.7, 7.5])
    code, found, error = run(capsys, "p1db", "--dir", str(tmp_path), "--pav-dbm", ",".join(map(str, DRIVE)))
    assert code == 0
    assert found["op1db_dbm"] == pytest.approx(2.5, abs=TOLERANCE_DB)
    assert "lower bound" in error


@pytest.mark.parametrize("powers, message", [
    (None, "needs --pav-dbm"),
    ("-30,-20,-15,-10", "p1db_4.dat has no drive power"),
    ("-30,-20,-15,-10,-5,0", "p1db_5.dat: cannot read"),
    ("-30,-20,x,-10,-5", "not a list of numbers"),
])
def test_p1db_bench_mismatch_fails(tmp_path, capsys, powers, message):
    write_sweep(tmp_path, [8.0, 8.0, 7.8, 7.4, 6.0])
    arguments = ["p1db", "--dir", str(tmp_path)] + ([] if powers is None else ["--pav-dbm", powers])
    code, found, error = run(capsys, *arguments)
    assert code == 1
    assert found == {}
    assert message in error


# runs that cannot be measured

def test_conv_without_record_exits_nonzero(tmp_path):
    result = run_command(tmp_path, "conv")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "conv.dat: cannot read" in result.stderr


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:2001], "truncated run"),
    (lambda lines: lines[:1200] + [" 5.99500000e-08 -1.2x4e-03 "] + lines[1201:], "conv.dat:1201: unreadable"),
    (lambda lines: lines[:1200] + [" 5.99500000e-08 nan "] + lines[1201:], "conv.dat:1201: value is not finite"),
    (lambda lines: [lines[0].replace("v(rfout)", "v(rfoutp)")] + lines[1:], r"column v(rfout) missing"),
])
def test_conv_broken_record_exits_nonzero(tmp_path, capsys, change, message):
    path = write_mixer(tmp_path / "conv.dat", wanted_dbm=-22.0)
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    code, found, error = run(capsys, "conv", "--dir", str(tmp_path))
    assert code == 1
    assert found == {}
    assert message in error


def test_dead_output_exits_nonzero(tmp_path, capsys):
    time = [step * 50e-12 for step in range(8001)]
    write_record(tmp_path / "conv.dat", (time, [0.0] * len(time)))
    code, found, error = run(capsys, "conv", "--dir", str(tmp_path))
    assert code == 1
    assert found == {}
    assert "no finite value for gain_db" in error


def test_tempco_missing_corner_exits_nonzero(tmp_path, capsys):
    write_mixer(tmp_path / "tempco_m40.dat", wanted_dbm=-35.0)
    write_mixer(tmp_path / "tempco_p27.dat", wanted_dbm=-35.0)
    code, found, error = run(capsys, "tempco", "--dir", str(tmp_path))
    assert code == 1
    assert found == {}
    assert "tempco_p85.dat: cannot read" in error


def test_tempco_identical_records_fail(tmp_path, capsys):
    # three equal records are a deck that never changed temperature, not a perfect 0 dB
    for label in ("m40", "p27", "p85"):
        write_mixer(tmp_path / f"tempco_{label}.dat", wanted_dbm=-31.3421)
    code, found, error = run(capsys, "tempco", "--dir", str(tmp_path))
    assert code == 1
    assert found == {}
    assert "temperature did not change" in error


def test_stop_time_catches_early_end(tmp_path, capsys):
    write_mixer(tmp_path / "conv.dat", wanted_dbm=-22.0, stop=300e-9)
    code, found, error = run(capsys, "conv", "--dir", str(tmp_path), "--tstop", "400e-9")
    assert code == 1
    assert found == {}
    assert "truncated run" in error


def test_no_run_folder_exits_nonzero(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, found, error = run(capsys, "conv")
    assert code == 1
    assert found == {}
    assert "no run folder" in error


def test_single_bench_refuses_power_list(tmp_path, capsys):
    write_mixer(tmp_path / "conv.dat", wanted_dbm=-22.0)
    code, found, error = run(capsys, "conv", "--dir", str(tmp_path), "--pav-dbm", "-30,-20")
    assert code == 1
    assert "one power" in error


def test_conversion_gain_sign(tmp_path):
    path = write_mixer(tmp_path / "conv.dat", wanted_dbm=-22.0)
    assert conversion(path, -30.0).gain_db == pytest.approx(8.0, abs=TOLERANCE_DB)
    assert conversion(path, -10.0).gain_db == pytest.approx(-12.0, abs=TOLERANCE_DB)


def test_input_offset_from_lo_rejection():
    from txmix.measure import input_offset_mv

    # 22 dB of LO rejection at 20 mV of baseband is 0.79 mV of offset
    assert abs(input_offset_mv(22.0) - 0.7943) < 1e-3
    # a stronger LO tone means a larger offset, never the reverse
    assert input_offset_mv(16.0) > 2 * input_offset_mv(22.0) * 0.99
