import math
import os
import sys
from pathlib import Path

import numpy

TERMS_FILE = "ip3_terms.txt"
WAVEFORM_FILE = "ip3_out.txt"
TERMS = ("tone1_hz", "tone2_hz", "tone1_emf_v", "tone2_emf_v", "source_ohm", "window_start_s", "window_stop_s")
WAVEFORM_HEADER = ("time", "v(out)")
# a window off whole periods by this many cycles leaks each tone 100 dB down into the bin beside it
WHOLE_PERIOD_CYCLES = 1e-5
EQUAL_TONES_DB = 0.01
LEAST_POINTS_PER_PERIOD = 20
SAMPLES_PER_PERIOD = 32
# bins on each side of the tone pair, in tone spacings, that a tone or IM3 product must stand above
NEIGHBOURHOOD_SPACINGS = 8
TONE_MARGIN_DB = 10.0
IM3_MARGIN_DB = 10.0


class Ip3Error(ValueError):
    pass


def available_dbm(emf_v, source_ohm):
    """Power of a sine of peak EMF emf_v that the source delivers into a matched load."""
    return 10 * math.log10(emf_v**2 / (8 * source_ohm) / 1e-3)


def intercept_dbm(input_dbm, fundamental_db, im3_db):
    return input_dbm + (fundamental_db - im3_db) / 2


def read_terms(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise Ip3Error(f"cannot read the tone terms: {error}") from None

    terms = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 2 or words[0] not in TERMS:
            raise Ip3Error(f"{path}:{number}: expected 'TERM VALUE' with TERM one of {', '.join(TERMS)}, got {line!r}")
        name, value = words
        if name in terms:
            raise Ip3Error(f"{path}:{number}: {name} is given twice")
        try:
            terms[name] = float(value)
        except ValueError:
            raise Ip3Error(f"{path}:{number}: {name} has no number: {value!r}") from None
        if not math.isfinite(terms[name]):
            raise Ip3Error(f"{path}:{number}: {name} is not finite: {value!r}")

    missing = [name for name in TERMS if name not in terms]
    if missing:
        raise Ip3Error(f"{path}: missing {', '.join(missing)}")
    for name in ("tone1_hz", "tone2_hz", "tone1_emf_v", "tone2_emf_v", "source_ohm"):
        if not terms[name] > 0:
            raise Ip3Error(f"{path}: {name} is {terms[name]!r}, not a positive value")
    return terms


def read_waveform(path):
    """Times and values of the output, written by ngspice's wrdata with the vector names."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise Ip3Error(f"cannot read the output waveform: {error}") from None
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise Ip3Error(f"{path}: the output waveform is empty")
    if tuple(lines[0].split()) != WAVEFORM_HEADER:
        raise Ip3Error(f"{path}:1: expected the header {' '.join(WAVEFORM_HEADER)!r}, got {lines[0].strip()!r}")

    times, values = [], []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != 2:
            raise Ip3Error(f"{path}:{number}: expected a time and a value, got {line.strip()!r}")
        try:
            time, value = float(words[0]), float(words[1])
        except ValueError:
            raise Ip3Error(f"{path}:{number}: not a number: {line.strip()!r}") from None
        if not (math.isfinite(time) and math.isfinite(value)):
            raise Ip3Error(f"{path}:{number}: not finite: {line.strip()!r}")
        times.append(time)
        values.append(value)
    if len(times) < 4:
        raise Ip3Error(f"{path}: {len(times)} points, too few for a waveform")
    times, values = numpy.array(times), numpy.array(values)
    steps = numpy.diff(times)
    if not numpy.all(steps > 0):
        number = int(numpy.argmax(steps <= 0)) + 3
        raise Ip3Error(f"{path}:{number}: time does not increase")
    return times, values


def whole_cycles(frequency, window):
    cycles = frequency * window
    whole = round(cycles)
    if whole < 1 or abs(cycles - whole) > WHOLE_PERIOD_CYCLES:
        raise Ip3Error(f"the window of {window:.6g} s holds {cycles:.6f} periods of {frequency:.6g} Hz, "
                       "not a whole number")
    return whole


def resample(times, values, start, stop, count):
    """Values at count even steps from start to stop, by a cubic through the four nearest points."""
    grid = start + (stop - start) * numpy.arange(count) / (count - 1)
    index = numpy.clip(numpy.searchsorted(times, grid, side="right") - 2, 0, len(times) - 4)
    nodes = numpy.stack([times[index + offset] for offset in range(4)])
    weights = numpy.ones_like(nodes)
    for row in range(4):
        for other in range(4):
            if other != row:
                weights[row] *= (grid - nodes[other]) / (nodes[row] - nodes[other])
    return sum(weights[row] * values[index + row] for row in range(4))


def detrended(samples):
    """The first len(samples) - 1 samples less the straight line from the first sample to the last.

    The output's DC block takes tens of ns to settle after the tones start, and the jump that its
    drift leaves between the two ends of the window would leak into every bin as 1/k.
    """
    count = len(samples) - 1
    return samples[:count] - (samples[count] - samples[0]) * numpy.arange(count) / count


def tone_levels(terms, times, values):
    """Output levels in dB of the two fundamentals and the two IM3 products, and the input in dBm."""
    start, stop = terms["window_start_s"], terms["window_stop_s"]
    window = stop - start
    if not window > 0:
        raise Ip3Error(f"the window from {start:.6g} to {stop:.6g} s is empty")
    low, high = sorted((terms["tone1_hz"], terms["tone2_hz"]))
    if low == high:
        raise Ip3Error(f"both tones are at {low:.6g} Hz")
    low_bin, high_bin = whole_cycles(low, window), whole_cycles(high, window)
    spacing = high_bin - low_bin
    if low_bin - spacing < 1:
        raise Ip3Error(f"the IM3 product below {low:.6g} Hz falls at or below zero")

    input_dbm = [available_dbm(terms[f"tone{tone}_emf_v"], terms["source_ohm"]) for tone in (1, 2)]
    if abs(input_dbm[0] - input_dbm[1]) > EQUAL_TONES_DB:
        raise Ip3Error(f"the tones are {input_dbm[0]:.4f} and {input_dbm[1]:.4f} dBm, not equal")

    if times[0] > start or times[-1] < stop:
        raise Ip3Error(f"the waveform runs from {times[0]:.6g} to {times[-1]:.6g} s and does not cover "
                       f"the window from {start:.6g} to {stop:.6g} s")
    inside = times[(times >= start) & (times <= stop)]
    largest_step = numpy.max(numpy.diff(inside)) if len(inside) > 1 else window
    if largest_step > 1 / (LEAST_POINTS_PER_PERIOD * high):
        raise Ip3Error(f"the waveform has steps of up to {largest_step:.3g} s in the window, fewer than "
                       f"{LEAST_POINTS_PER_PERIOD} points a period at {high:.6g} Hz")

    count = 2 * SAMPLES_PER_PERIOD * (high_bin + spacing)
    samples = resample(times, values, start, stop, count + 1)
    spectrum = numpy.abs(numpy.fft.rfft(detrended(samples))) * 2 / count
    with numpy.errstate(divide="ignore"):
        level = 20 * numpy.log10(spectrum)

    bins = {"low": low_bin, "high": high_bin, "im3_low": low_bin - spacing, "im3_high": high_bin + spacing}
    first = max(1, low_bin - NEIGHBOURHOOD_SPACINGS * spacing)
    last = high_bin + NEIGHBOURHOOD_SPACINGS * spacing
    others = [index for index in range(first, last + 1) if index not in bins.values()]
    floor = max(level[others])

    for name in ("low", "high"):
        frequency = bins[name] / window
        rest = max([level[index] for index in range(first, last + 1) if index not in (low_bin, high_bin)])
        if not math.isfinite(level[bins[name]]) or level[bins[name]] < rest + TONE_MARGIN_DB:
            raise Ip3Error(f"the tone at {frequency:.6g} Hz is not found: {level[bins[name]]:.1f} dB against "
                           f"{rest:.1f} dB in the bins near it")
    im3 = max(level[bins["im3_low"]], level[bins["im3_high"]])
    if not math.isfinite(im3) or im3 < floor + IM3_MARGIN_DB:
        raise Ip3Error(f"no IM3 product is found: the stronger is {im3:.1f} dB against {floor:.1f} dB "
                       "of the other products near the tones")
    return {"input_dbm": input_dbm[0], **{name: float(level[index]) for name, index in bins.items()}}


def intercept_from_levels(levels):
    """IIP3 from the mean level of the fundamentals and the stronger IM3 product, the lower intercept."""
    fundamental = (levels["low"] + levels["high"]) / 2
    im3 = max(levels["im3_low"], levels["im3_high"])
    return intercept_dbm(levels["input_dbm"], fundamental, im3)


def folder_intercept_dbm(folder):
    folder = Path(folder)
    terms = read_terms(folder / TERMS_FILE)
    times, values = read_waveform(folder / WAVEFORM_FILE)
    return intercept_from_levels(tone_levels(terms, times, values))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise Ip3Error("give the run folder as an argument or in SIGNOFF_DIR")
        value = folder_intercept_dbm(folder)
    except Ip3Error as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"iip3_dbm = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
