"""Figures of the coherent transient testbenches, printed as name = number."""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from txmix.loopgain import LoopGainError, loop_gain
from txmix.spectrum import WINDOW_S, WaveformError, gain_db, largest_spur, read_waveform, sidebands

SMALL_SIGNAL_DBM = -30.0
COMPRESSION_DB = 1.0
IDENTICAL_DB = 1e-6
OUTPUT_COLUMN = "v(rfout)"
# open-circuit differential peak of the -30 dBm baseband tone from 50 ohm
BASEBAND_PEAK_V = 0.02


class MeasureError(Exception):
    pass


@dataclass(frozen=True)
class Conversion:
    gain_db: float
    image_db: float
    lo_rejection_db: float
    pout_dbm: float
    lo2_dbc: float


@dataclass(frozen=True)
class Compression:
    op1db_dbm: float
    lower_bound: bool
    worst_compression_db: float


def conversion(path, pav_dbm=SMALL_SIGNAL_DBM, column=OUTPUT_COLUMN, stop=None):
    return record_conversion(read_waveform(path, column, stop), pav_dbm)


def record_conversion(record, pav_dbm=SMALL_SIGNAL_DBM, end=None):
    levels = sidebands(record, end=end)
    return Conversion(
        gain_db=gain_db(levels.wanted_dbm, pav_dbm),
        image_db=levels.image_rejection_db,
        lo_rejection_db=levels.lo_rejection_db,
        pout_dbm=levels.wanted_dbm,
        lo2_dbc=levels.lo2_dbc)


def input_offset_mv(lo_rejection_db, baseband_peak_v=BASEBAND_PEAK_V):
    """Input-referred offset that would give this LO tone: LO over sideband is 2 V_os / V_bb."""
    return 1000 * baseband_peak_v / 2 * 10 ** (-lo_rejection_db / 20)


def mid_shift(cold_db, room_db, hot_db):
    return max(abs(cold_db - room_db), abs(hot_db - room_db))


def output_p1db(pav_dbm, pout_dbm):
    """Output power 1 dB into compression, the first step being the small-signal reference."""
    if len(pav_dbm) != len(pout_dbm) or len(pav_dbm) < 2:
        raise MeasureError(f"p1db needs two or more steps with one power each, got {len(pav_dbm)} and {len(pout_dbm)}")
    if any(later <= earlier for earlier, later in zip(pav_dbm, pav_dbm[1:])):
        raise MeasureError(f"p1db drive powers must rise step by step: {pav_dbm}")

    reference = gain_db(pout_dbm[0], pav_dbm[0])
    compression = [reference - gain_db(pout, pav) for pav, pout in zip(pav_dbm, pout_dbm)]
    for step in range(1, len(compression)):
        if compression[step] >= COMPRESSION_DB:
            fraction = (COMPRESSION_DB - compression[step - 1]) / (compression[step] - compression[step - 1])
            op1db = pout_dbm[step - 1] + fraction * (pout_dbm[step] - pout_dbm[step - 1])
            return Compression(op1db, False, max(compression))

    # no crossing: the true point lies above the highest output reached
    return Compression(max(pout_dbm), True, max(compression))


# benches

def bench_conv(folder, options):
    record = folder / "conv.dat"
    result = conversion(record, _single(options.pav_dbm), options.column, options.tstop)
    spur = largest_spur(read_waveform(record, options.column, options.tstop))
    figures = {
        "gain_db": result.gain_db,
        "image_db": result.image_db,
        "lo2_dbc": result.lo2_dbc,
        "lo_rej_db": result.lo_rejection_db,
        "pout_dbm": result.pout_dbm,
        "offset_mv": input_offset_mv(result.lo_rejection_db),
        "spur_dbc": spur.dbc,
        "spur_mhz": spur.frequency_hz / 1e6,
    }
    return figures, []


def bench_sweep(folder, options):
    if options.tstop is None:
        raise MeasureError("sweep needs --tstop, the end of the last window")
    record = read_waveform(folder / "sweep.dat", options.column, options.tstop)
    pav = _single(options.pav_dbm)
    # the last window is the reading, the one before it shows how far the loop still moves
    last = record_conversion(record, pav, options.tstop)
    earlier = record_conversion(record, pav, options.tstop - WINDOW_S)
    figures = {
        "gain_db": last.gain_db,
        "image_db": last.image_db,
        "lo2_dbc": last.lo2_dbc,
        "drift_db": last.gain_db - earlier.gain_db,
    }
    return figures, []


def bench_function(folder, options):
    result = conversion(folder / "function.dat", _single(options.pav_dbm), options.column, options.tstop)
    return {"gain_db": result.gain_db}, []


def bench_range(folder, options):
    pav = _single(options.pav_dbm)
    low = conversion(folder / "range_lo.dat", pav, options.column, options.tstop).gain_db
    high = conversion(folder / "range_hi.dat", pav, options.column, options.tstop).gain_db
    return {"gain_lo_db": low, "gain_hi_db": high, "range_db": high - low}, []


def bench_tempco(folder, options):
    pav = _single(options.pav_dbm)
    gains = {
        label: conversion(folder / f"tempco_{label}.dat", pav, options.column, options.tstop).gain_db
        for label in ("m40", "p27", "p85")
    }
    # Three records that agree to the last digit mean the deck never changed its
    # temperature (an ngspice reset restores .temp), which would read as a perfect 0 dB.
    if max(gains.values()) - min(gains.values()) < IDENTICAL_DB:
        raise MeasureError("tempco: the three temperatures give the same gain to 1e-6 dB, so the temperature did not change")
    figures = {f"gain_{label}_db": gain for label, gain in gains.items()}
    figures["mid_shift_db"] = mid_shift(gains["m40"], gains["p27"], gains["p85"])
    return figures, []


def bench_p1db(folder, options):
    if options.pav_dbm is None:
        raise MeasureError("p1db needs --pav-dbm with one power for each p1db_K.dat")
    pav = _power_list(options.pav_dbm)
    extra = folder / f"p1db_{len(pav)}.dat"
    if extra.exists():
        raise MeasureError(f"{extra} has no drive power in --pav-dbm ({len(pav)} given)")

    pout = [
        conversion(folder / f"p1db_{step}.dat", pav[step], options.column, options.tstop).pout_dbm
        for step in range(len(pav))
    ]
    result = output_p1db(pav, pout)
    notes = []
    if result.lower_bound:
        notes.append(
            f"op1db_dbm is a lower bound: no step up to {pav[-1]:g} dBm drive reached {COMPRESSION_DB:g} dB "
            f"of compression (worst {result.worst_compression_db:.3f} dB), so the 1 dB point lies above it")
    return {"op1db_dbm": result.op1db_dbm}, notes


def bench_stab(folder, options):
    if options.tstep is None or options.inject is None:
        raise MeasureError("stab needs --tstep and --inject, the time and size of the current step")
    voltage = folder / "stab_voltage.dat"
    current = folder / "stab_current.dat"
    base = folder / "stab_base.dat"
    driving = read_waveform(voltage, "v(wella)", options.tstop)
    loaded = read_waveform(voltage, "v(wellb)", options.tstop)
    series = read_waveform(current, "i(vprobe)", options.tstop)
    # the run without injection holds what the circuit does by itself (the rail's
    # settling and ripple), and only the difference is the response to the injection
    base_driving = read_waveform(base, "v(wella)", options.tstop)
    base_loaded = read_waveform(base, "v(wellb)", options.tstop)
    base_series = read_waveform(base, "i(vprobe)", options.tstop)
    for record in (driving, loaded, series):
        if len(record.time) != len(base_driving.time) or np.max(np.abs(record.time - base_driving.time)) > 1e-3 * record.step:
            raise MeasureError(f"{record.source}: time grid differs from the run without injection")
    injected = options.inject * np.clip((series.time - options.tstep) / options.ramp, 0.0, 1.0)
    try:
        result = loop_gain((driving.time, driving.values - base_driving.values, loaded.values - base_loaded.values),
                           (series.time, series.values - base_series.values, injected), options.tstep)
    except LoopGainError as error:
        raise MeasureError(str(error)) from None
    figures = {
        "lowgain_db": result.low_gain_db,
        "ugf_mhz": result.crossover_hz / 1e6,
        "pm_deg": result.phase_margin_deg,
    }
    return figures, []


BENCHES = {
    "stab": bench_stab,
    "conv": bench_conv,
    "sweep": bench_sweep,
    "function": bench_function,
    "range": bench_range,
    "tempco": bench_tempco,
    "p1db": bench_p1db,
}


def _power_list(text):
    try:
        return [float(field) for field in text.split(",")]
    except ValueError:
        raise MeasureError(f"--pav-dbm is not a list of numbers: {text}") from None


def _single(text):
    if text is None:
        return SMALL_SIGNAL_DBM
    powers = _power_list(text)
    if len(powers) != 1:
        raise MeasureError(f"--pav-dbm takes one power for this bench, got {text}")
    return powers[0]


def _glue_power_list(argv):
    # argparse reads "-30,-20" as an unknown option, so the list is glued to its flag
    glued = []
    for argument in argv:
        if glued and glued[-1] == "--pav-dbm":
            glued[-1] = f"--pav-dbm={argument}"
        else:
            glued.append(argument)
    return glued


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m txmix.measure")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--pav-dbm", help="available input power in dBm, a comma list for p1db (default -30)")
    parser.add_argument("--column", default=OUTPUT_COLUMN, help="output column (default v(rfout))")
    parser.add_argument("--tstop", type=float, help="stop time of the run in seconds, to catch a truncated run")
    parser.add_argument("--tstep", type=float, help="start of the injected steps in seconds (stab)")
    parser.add_argument("--inject", type=float, help="size of the injected current step in amperes (stab)")
    parser.add_argument("--ramp", type=float, default=10e-9, help="rise time of the injected steps (stab, default 10 ns)")
    options = parser.parse_args(_glue_power_list(sys.argv[1:] if argv is None else argv))
    prefix = f"measure {options.bench}"

    folder = options.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{prefix}: no run folder, give --dir or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    folder = Path(folder)
    if not folder.is_dir():
        print(f"{prefix}: run folder {folder} does not exist", file=sys.stderr)
        return 1

    try:
        figures, notes = BENCHES[options.bench](folder, options)
    except (WaveformError, MeasureError) as error:
        print(f"{prefix}: {error}", file=sys.stderr)
        return 1

    # every figure or none
    broken = [name for name, value in figures.items() if not math.isfinite(value)]
    if broken:
        print(f"{prefix}: no finite value for {', '.join(broken)} (is the output dead?)", file=sys.stderr)
        return 1
    for note in notes:
        print(f"{prefix}: {note}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
