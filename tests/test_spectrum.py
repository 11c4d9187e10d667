import cmath
import math

import numpy as np
import pytest

from txmix.spectrum import (
    Record, WaveformError, amplitude, available_dbm, gain_db, largest_spur, last_window, power_dbm, read_waveform,
    sidebands, window_ending)

STEP = 50e-12
STOP = 400e-9
WANTED_HZ = 905e6
IMAGE_HZ = 895e6
LO_HZ = 900e6
TOLERANCE_DB = 0.05


def peak_volts(dbm, load=50.0):
    return math.sqrt(2.0 * load * 1e-3 * 10.0 ** (dbm / 10.0))


def mixer_waveform(wanted_dbm, image_dbm, lo_dbm, stop=STOP, step=STEP, wanted_hz=WANTED_HZ, image_hz=IMAGE_HZ,
                   lo2_dbm=-40.0):
    """Sidebands, LO tone and 2 x LO at the given powers, with DC, baseband and harmonic spurs that must not leak."""
    time = np.arange(round(stop / step) + 1) * step
    values = 0.013 + 0.002 * np.cos(2 * np.pi * 5e6 * time)
    values += 0.004 * np.cos(2 * np.pi * 3 * LO_HZ * time + 1.1)
    tones = ((wanted_hz, wanted_dbm, 0.4), (image_hz, image_dbm, -2.0), (LO_HZ, lo_dbm, 2.9), (2 * LO_HZ, lo2_dbm, -0.6))
    for frequency, dbm, phase in tones:
        values += peak_volts(dbm) * np.cos(2 * np.pi * frequency * time + phase)
    return time, values


def write_record(path, columns, names=("time", "v(rfout)")):
    """Write columns as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    lines = ["".join(f" {name:<15}" for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_mixer(path, wanted_dbm, image_dbm=-60.0, lo_dbm=-50.0, **options):
    return write_record(path, mixer_waveform(wanted_dbm, image_dbm, lo_dbm, **options))


# spectrum arithmetic

def test_amplitude_returns_peak_phasor():
    count = 4000
    time = np.arange(count) * STEP
    samples = 0.2 * np.cos(2 * np.pi * WANTED_HZ * time + 0.7) + 0.05 * np.cos(2 * np.pi * LO_HZ * time)
    value = amplitude(samples, STEP, WANTED_HZ)
    assert abs(value - cmath.rect(0.2, 0.7)) < 1e-9
    assert abs(amplitude(samples, STEP, LO_HZ) - 0.05) < 1e-9


def test_amplitude_refuses_incoherent_frequency():
    samples = np.zeros(4000)
    with pytest.raises(WaveformError, match="not a whole number"):
        amplitude(samples, STEP, 903.7e6)
    with pytest.raises(WaveformError, match="outside the band"):
        amplitude(samples, STEP, 15e9)


def test_power_into_fifty_ohms():
    assert power_dbm(1.0) == pytest.approx(10.0, abs=1e-9)
    assert power_dbm(math.sqrt(0.1)) == pytest.approx(0.0, abs=1e-9)
    assert power_dbm(2.0) - power_dbm(1.0) == pytest.approx(6.0206, abs=1e-4)
    assert power_dbm(0.0) == -math.inf


def test_available_power_of_source():
    assert available_dbm(0.02) == pytest.approx(-30.0, abs=1e-9)
    assert available_dbm(0.632455532) == pytest.approx(0.0, abs=1e-6)


def test_gain_sign():
    assert gain_db(-22.0, -30.0) == 8.0
    assert gain_db(-35.0, -30.0) == -5.0


# sidebands

def test_two_tone_measured_back(tmp_path):
    path = write_mixer(tmp_path / "conv.dat", wanted_dbm=-22.0, image_dbm=-52.0, lo_dbm=-47.0)
    levels = sidebands(read_waveform(path))
    assert levels.wanted_dbm == pytest.approx(-22.0, abs=TOLERANCE_DB)
    assert levels.image_dbm == pytest.approx(-52.0, abs=TOLERANCE_DB)
    assert levels.lo_dbm == pytest.approx(-47.0, abs=TOLERANCE_DB)
    assert levels.image_rejection_db == pytest.approx(30.0, abs=TOLERANCE_DB)
    assert levels.lo_rejection_db == pytest.approx(25.0, abs=TOLERANCE_DB)


def test_swapped_sideband_is_image(tmp_path):
    path = write_mixer(tmp_path / "conv.dat", -22.0, -52.0, -47.0, wanted_hz=IMAGE_HZ, image_hz=WANTED_HZ)
    levels = sidebands(read_waveform(path))
    assert levels.wanted_dbm == pytest.approx(-52.0, abs=TOLERANCE_DB)
    assert levels.image_dbm == pytest.approx(-22.0, abs=TOLERANCE_DB)
    assert levels.image_rejection_db == pytest.approx(-30.0, abs=TOLERANCE_DB)


def test_lo_above_sideband_gives_negative_rejection(tmp_path):
    path = write_mixer(tmp_path / "conv.dat", wanted_dbm=-30.0, lo_dbm=-20.0)
    levels = sidebands(read_waveform(path))
    assert levels.lo_rejection_db == pytest.approx(-10.0, abs=TOLERANCE_DB)


def test_second_lo_harmonic_against_wanted_sideband(tmp_path):
    path = write_mixer(tmp_path / "conv.dat", -22.0, -52.0, -47.0, lo2_dbm=-10.0)
    levels = sidebands(read_waveform(path))
    assert levels.lo2_dbm == pytest.approx(-10.0, abs=TOLERANCE_DB)
    assert levels.lo2_dbc == pytest.approx(12.0, abs=TOLERANCE_DB)


def test_second_lo_harmonic_follows_swapped_sideband(tmp_path):
    # with the sidebands swapped the reference is the weak tone, so 2 x LO reads 30 dB higher
    path = write_mixer(tmp_path / "conv.dat", -22.0, -52.0, -47.0, lo2_dbm=-10.0,
                       wanted_hz=IMAGE_HZ, image_hz=WANTED_HZ)
    levels = sidebands(read_waveform(path))
    assert levels.lo2_dbm == pytest.approx(-10.0, abs=TOLERANCE_DB)
    assert levels.lo2_dbc == pytest.approx(42.0, abs=TOLERANCE_DB)


def test_second_lo_harmonic_is_not_lo_or_third(tmp_path):
    path = write_mixer(tmp_path / "conv.dat", -22.0, -52.0, lo_dbm=-5.0, lo2_dbm=-70.0)
    assert sidebands(read_waveform(path)).lo2_dbm == pytest.approx(-70.0, abs=TOLERANCE_DB)


def test_window_is_last_200_ns(tmp_path):
    time, values = mixer_waveform(-22.0, -60.0, -50.0)
    values[: len(values) // 2] *= 10.0
    record = read_waveform(write_record(tmp_path / "conv.dat", (time, values)))
    assert len(last_window(record)) == 4000
    assert sidebands(record).wanted_dbm == pytest.approx(-22.0, abs=TOLERANCE_DB)


def test_window_ending_at_a_given_time(tmp_path):
    time, values = mixer_waveform(-22.0, -60.0, -50.0)
    values[: len(values) // 2] *= 10.0
    record = read_waveform(write_record(tmp_path / "conv.dat", (time, values)))
    early = window_ending(record, 200e-9)
    assert len(early) == 4000
    assert early[-1] == record.values[4000]
    assert np.array_equal(window_ending(record, STOP), last_window(record))
    assert sidebands(record, end=200e-9).wanted_dbm == pytest.approx(-2.0, abs=TOLERANCE_DB)
    assert sidebands(record, end=STOP).wanted_dbm == pytest.approx(-22.0, abs=TOLERANCE_DB)


@pytest.mark.parametrize("end, message", [(150e-9, "starts before the record"), (500e-9, "no sample at 500 ns")])
def test_window_outside_record_fails(tmp_path, end, message):
    record = read_waveform(write_mixer(tmp_path / "conv.dat", -22.0))
    with pytest.raises(WaveformError, match=message):
        sidebands(record, end=end)


def test_column_picked_by_name(tmp_path):
    time, values = mixer_waveform(-22.0, -60.0, -50.0)
    names = ("time", "v(lo_p)", "V(RFOUT)")
    path = write_record(tmp_path / "conv.dat", (time, 3.0 * values, values), names)
    assert sidebands(read_waveform(path)).wanted_dbm == pytest.approx(-22.0, abs=TOLERANCE_DB)


# broken records

def broken_record(tmp_path, change):
    time, values = mixer_waveform(-22.0, -60.0, -50.0)
    path = write_record(tmp_path / "conv.dat", (time, values))
    lines = path.read_text().splitlines()
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def replace_line(number, text):
    return lambda lines: lines[:number] + [text] + lines[number + 1:]


BROKEN = {
    "empty": (lambda lines: [], "empty file"),
    "headerless": (lambda lines: lines[1:], "no header"),
    "no time": (lambda lines: [lines[0].replace("time", "freq")] + lines[1:], "not time"),
    "garbled": (replace_line(500, " 2.49500000e-08 -1.2x4e-03 "), r"conv.dat:501: unreadable"),
    "cut line": (replace_line(700, " 3.49500000e-08 "), r"conv.dat:701: unreadable"),
    "nan": (replace_line(900, " 4.49500000e-08 nan "), r"conv.dat:901: value is not finite"),
    "inf": (replace_line(900, " 4.49500000e-08 -inf "), r"conv.dat:901: value is not finite"),
    "time back": (replace_line(300, " 1.00000000e-09 0.0 "), r"conv.dat:301: time does not increase"),
    "uneven": (replace_line(300, " 1.49550000e-08 0.0 "), "not uniform"),
    "truncated": (lambda lines: lines[:3001], "shorter than the 200 ns window"),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_record_fails(tmp_path, case):
    change, message = BROKEN[case]
    path = broken_record(tmp_path, change)
    with pytest.raises(WaveformError, match=message):
        sidebands(read_waveform(path))


def test_missing_column_fails(tmp_path):
    path = write_mixer(tmp_path / "conv.dat", -22.0)
    with pytest.raises(WaveformError, match=r"column v\(out\) missing"):
        read_waveform(path, "v(out)")


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        read_waveform(tmp_path / "conv.dat")


def test_run_stopped_early_fails(tmp_path):
    path = write_mixer(tmp_path / "conv.dat", -22.0, stop=300e-9)
    with pytest.raises(WaveformError, match="truncated run"):
        read_waveform(path, stop=400e-9)
    assert read_waveform(path, stop=300e-9).time[-1] == pytest.approx(300e-9)


# pump spurs

def spur_record(spur_volts, spur_hz, stop=STOP, step=25e-12):
    time = np.arange(round(stop / step) + 1) * step
    values = 0.1 * np.cos(2 * np.pi * WANTED_HZ * time + 0.3) + 0.1 * np.cos(2 * np.pi * IMAGE_HZ * time)
    values += 0.01 * np.cos(2 * np.pi * LO_HZ * time) + 0.003 * np.cos(2 * np.pi * (LO_HZ + 15e6) * time)
    values += 0.02 * np.cos(2 * np.pi * 2 * WANTED_HZ * time)
    values += spur_volts * np.cos(2 * np.pi * spur_hz * time + 1.0)
    return Record("synthetic", time, values, step)


@pytest.mark.parametrize("spur_hz", [1.3e9, 1.3025e9, 497.3e6])
def test_spur_read_on_and_between_bins(spur_hz):
    spur = largest_spur(spur_record(1e-3, spur_hz))
    assert spur.dbc == pytest.approx(-40.0, abs=0.2)
    assert spur.frequency_hz == pytest.approx(spur_hz, abs=5e6)


def test_spur_above_the_sideband_is_positive():
    assert largest_spur(spur_record(0.2, 1.31e9)).dbc == pytest.approx(6.02, abs=0.2)


def test_mixer_products_are_not_spurs():
    # sideband, image, LO, a baseband product and the second harmonic only
    assert largest_spur(spur_record(0.0, 1.3e9)).dbc < -150


@pytest.mark.parametrize("spur_hz", [928.3e6, 872.5e6])
def test_spur_beside_strong_baseband_products(spur_hz):
    # third- and fifth-order products of the baseband at -20 and -30 dBc
    record = spur_record(1e-3, spur_hz)
    time = record.time
    values = record.values + 0.01 * np.cos(2 * np.pi * (LO_HZ + 15e6) * time + 0.7)
    values += 0.01 * np.cos(2 * np.pi * (LO_HZ - 15e6) * time - 0.2)
    values += 0.00316 * np.cos(2 * np.pi * (LO_HZ + 25e6) * time + 2.0)
    values += 0.00316 * np.cos(2 * np.pi * (LO_HZ - 25e6) * time)
    spur = largest_spur(Record("synthetic", time, values, record.step))
    assert spur.dbc == pytest.approx(-40.0, abs=0.3)
    assert spur.frequency_hz == pytest.approx(spur_hz, abs=5e6)


def test_spur_record_too_short_fails():
    with pytest.raises(WaveformError):
        largest_spur(spur_record(1e-3, 1.3e9, stop=150e-9))
