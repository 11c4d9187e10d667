"""Coherent spectra of ngspice transient records."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

LO_HZ = 900e6
BASEBAND_HZ = 5e6
WINDOW_S = 200e-9
LOAD_OHMS = 50.0
STEP_TOLERANCE = 1e-3
CYCLE_TOLERANCE = 1e-3


class WaveformError(Exception):
    pass


@dataclass(frozen=True)
class Record:
    source: str
    time: np.ndarray
    values: np.ndarray
    step: float


@dataclass(frozen=True)
class Spur:
    frequency_hz: float
    dbc: float


@dataclass(frozen=True)
class Sidebands:
    wanted_dbm: float
    image_dbm: float
    lo_dbm: float
    lo2_dbm: float

    @property
    def image_rejection_db(self):
        return self.wanted_dbm - self.image_dbm

    @property
    def lo_rejection_db(self):
        return self.wanted_dbm - self.lo_dbm

    @property
    def lo2_dbc(self):
        return self.lo2_dbm - self.wanted_dbm


def _numbers(fields):
    try:
        return [float(field) for field in fields]
    except ValueError:
        return None


def read_waveform(path, column="v(rfout)", stop=None):
    """Read one column of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise WaveformError(f"{path}: cannot read ({error.strerror or error})") from error
    except UnicodeDecodeError as error:
        raise WaveformError(f"{path}: not a text file") from error

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty file")

    # header
    names = [name.lower() for name in lines[0][1]]
    if _numbers(names) is not None:
        raise WaveformError(f"{path}: no header line of column names (wr_vecnames not set)")
    if names[0] != "time":
        raise WaveformError(f"{path}: first column is {lines[0][1][0]}, not time")
    if names.count(column.lower()) != 1:
        state = "missing" if column.lower() not in names else "given twice"
        raise WaveformError(f"{path}: column {column} {state}, header has {' '.join(lines[0][1])}")
    index = names.index(column.lower())

    # rows
    rows = lines[1:]
    if len(rows) < 2:
        raise WaveformError(f"{path}: {len(rows)} data rows, too few for a record")
    data = np.empty((len(rows), len(names)))
    for row, (number, fields) in enumerate(rows):
        values = _numbers(fields)
        if values is None or len(values) != len(names):
            raise WaveformError(f"{path}:{number}: unreadable line: {' '.join(fields)}")
        data[row] = values
    finite = np.isfinite(data).all(axis=1)
    if not finite.all():
        number = rows[int(np.argmin(finite))][0]
        raise WaveformError(f"{path}:{number}: value is not finite")

    # time axis
    time = data[:, 0]
    steps = np.diff(time)
    if (steps <= 0).any():
        number = rows[int(np.argmax(steps <= 0)) + 1][0]
        raise WaveformError(f"{path}:{number}: time does not increase")
    step = (time[-1] - time[0]) / (len(time) - 1)
    deviation = np.abs(steps - step) / step
    if deviation.max() > STEP_TOLERANCE:
        number = rows[int(np.argmax(deviation)) + 1][0]
        raise WaveformError(f"{path}:{number}: time step is not uniform (linearize missing)")
    if stop is not None and time[-1] < stop - 0.5 * step:
        raise WaveformError(f"{path}: record ends at {time[-1]:.6g} s before the stop time {stop:.6g} s (truncated run)")

    return Record(str(path), time, data[:, index].copy(), step)


def last_window(record, span=WINDOW_S):
    count = round(span / record.step)
    if count > len(record.values):
        covered = len(record.values) * record.step
        raise WaveformError(
            f"{record.source}: record covers {covered * 1e9:.4g} ns, shorter than the "
            f"{span * 1e9:.4g} ns window (truncated run)")
    return record.values[-count:]


def window_ending(record, end, span=WINDOW_S):
    """Samples of the span that ends at time end, the end sample included."""
    count = round(span / record.step)
    last = round((end - record.time[0]) / record.step)
    if not 0 <= last < len(record.values):
        raise WaveformError(
            f"{record.source}: no sample at {end * 1e9:.6g} ns, the record covers "
            f"{record.time[0] * 1e9:.6g} to {record.time[-1] * 1e9:.6g} ns")
    if last + 1 < count:
        raise WaveformError(
            f"{record.source}: a {span * 1e9:.4g} ns window ending at {end * 1e9:.6g} ns starts before the record")
    return record.values[last + 1 - count:last + 1]


def amplitude(samples, step, frequency):
    """Complex peak amplitude of a tone with a whole number of cycles in the samples."""
    count = len(samples)
    cycles = frequency * count * step
    bin_index = round(cycles)
    if abs(cycles - bin_index) > CYCLE_TOLERANCE:
        raise WaveformError(f"{frequency:.6g} Hz runs {cycles:.6g} cycles in the window, not a whole number")
    if not 0 < bin_index < count / 2:
        raise WaveformError(f"{frequency:.6g} Hz is outside the band of a {step:.4g} s step")
    phase = np.exp(-2j * np.pi * bin_index * np.arange(count) / count)
    return complex(2.0 * np.dot(samples, phase) / count)


def power_dbm(peak, load=LOAD_OHMS):
    watts = abs(peak) ** 2 / (2.0 * load)
    return 10.0 * math.log10(watts / 1e-3) if watts > 0 else -math.inf


def available_dbm(open_peak, resistance=LOAD_OHMS):
    watts = open_peak ** 2 / (8.0 * resistance)
    return 10.0 * math.log10(watts / 1e-3) if watts > 0 else -math.inf


def gain_db(pout_dbm, pav_dbm):
    return pout_dbm - pav_dbm


def sidebands(record, lo_hz=LO_HZ, baseband_hz=BASEBAND_HZ, load=LOAD_OHMS, end=None):
    """Upper sideband wanted, lower sideband image, LO feedthrough and 2 x LO, in the window ending at end (default the last)."""
    samples = last_window(record) if end is None else window_ending(record, end)

    def level(frequency):
        return power_dbm(amplitude(samples, record.step, frequency), load)

    return Sidebands(
        wanted_dbm=level(lo_hz + baseband_hz),
        image_dbm=level(lo_hz - baseband_hz),
        lo_dbm=level(lo_hz),
        lo2_dbm=level(2 * lo_hz))


def largest_spur(record, lo_hz=LO_HZ, baseband_hz=BASEBAND_HZ, band=(0.1e9, 2.0e9),
                 products=5, harmonics=2):
    """Strongest tone in the band that is not a product of the LO and the baseband, against the wanted sideband.

    The known tones (n LO + k f_bb for every n below Nyquist and |k| up to products)
    fall exactly on bins of the coherent window. They are taken out bin by bin to
    find the strongest other tone under a Hann window, and that tone's frequency
    and amplitude then come from a least-squares fit of the record to it and all
    known tones together, so a product beside it neither adds to it nor takes
    from it. A spur within half a bin of a known tone is lost with it.
    """
    samples = last_window(record)
    count = len(samples)
    resolution = 1.0 / (count * record.step)
    if resolution > baseband_hz:
        raise WaveformError(f"{record.source}: {resolution:.4g} Hz bins cannot resolve the {baseband_hz:.4g} Hz baseband")
    frequencies = np.fft.rfftfreq(count, record.step)
    # Every LO harmonic below the Nyquist frequency goes into the fit: the quad's
    # square-wave switching leaves odd ones, and an unfitted one leaks into the fit.
    known_bins = set()
    known_hz = set()
    orders = max(harmonics, int(frequencies[-1] // lo_hz))
    for order in range(orders + 1):
        for offset in range(-products, products + 1):
            known = order * lo_hz + offset * baseband_hz
            if 0 <= known <= frequencies[-1]:
                known_bins.add(int(round(known / resolution)))
                known_hz.add(known)
    known_bins = sorted(known_bins)

    # Under a Hann window a coherent product also fills the bins beside its own,
    # where a -35 dBc third-order product once read as a spur, so the products
    # leave the record before the window is applied.
    coherent = np.fft.rfft(samples)
    coherent[known_bins] = 0.0
    residual = np.fft.irfft(coherent, n=count)

    # periodic Hann: coherent gain 1/2, and three bins hold the power of a tone
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    power = np.abs(np.fft.rfft(residual * window)) ** 2

    allowed = (frequencies >= band[0]) & (frequencies <= band[1])
    allowed[known_bins] = False
    if not allowed.any():
        raise WaveformError(f"{record.source}: no free bin in the spur band")

    candidates = np.where(allowed)[0]
    peak = candidates[int(np.argmax(power[candidates]))]
    wanted = abs(amplitude(samples, record.step, lo_hz + baseband_hz))
    # a dead output has no sideband to refer to: nan, which the caller refuses
    if wanted <= 0:
        return Spur(float(frequencies[peak]), math.nan)
    if power[peak] <= 0:
        return Spur(float(frequencies[peak]), -math.inf)
    # the fit takes the tones' exact frequencies, not the centres of their bins
    frequency, spur_volts = _fit_tone(samples, record.step, sorted(known_hz), frequencies[peak], resolution)
    dbc = 20.0 * math.log10(spur_volts / wanted) if spur_volts > 0 else -math.inf
    return Spur(frequency, dbc)


def _fit_tone(samples, step, known_hz, guess_hz, resolution, points=101):
    """Frequency and peak amplitude of one tone near guess_hz, fitted with the known tones, a DC term and a slope."""
    time = np.arange(len(samples)) * step
    columns = [np.ones_like(time), time / time[-1]]
    for frequency in known_hz:
        if frequency > 0:
            columns += [np.cos(2 * np.pi * frequency * time), np.sin(2 * np.pi * frequency * time)]
    # the known tones once, by an orthonormal basis of their columns
    basis, _ = np.linalg.qr(np.column_stack(columns))
    left = samples - basis @ (basis.T @ samples)
    best = None
    for frequency in np.linspace(guess_hz - resolution, guess_hz + resolution, points):
        tone = np.column_stack([np.cos(2 * np.pi * frequency * time), np.sin(2 * np.pi * frequency * time)])
        tone -= basis @ (basis.T @ tone)
        coefficients, _, _, _ = np.linalg.lstsq(tone, left, rcond=None)
        rest = left - tone @ coefficients
        error = float(rest @ rest)
        if best is None or error < best[0]:
            best = (error, float(frequency), float(np.hypot(coefficients[0], coefficients[1])))
    return best[1], best[2]
