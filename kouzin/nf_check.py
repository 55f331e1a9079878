import argparse
import math
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kouzin import noise_figure, output, spice
from kouzin.kits import kit as find_kit
from kouzin.spice import SpiceError

root = Path(__file__).resolve().parent.parent
KIT = "sky130"
CORNER = "tt"
SEED = 1
DECK = root / "benches" / "sky130" / "nf_check.sp"
RF_DECK = root / "benches" / "sky130" / "rf.sp"
BOARD = root / "benches" / "sky130" / "board.spice"
SIZES = root / "sizes" / "sky130.spice"
NETLIST = root / "build" / "netlist" / "lna_sky130.spice"
CENTRE_HZ = 2.4e9
BAND_HZ = (2.0e9, 2.8e9)
SWEEP_POINTS = 161
TONE_SPACING_HZ = 25e6
TONE_EMF = 0.3e-3
GUARD_BINS = 2
GRID_PER_STEP = 4.3
TOLERANCE_DB = 0.3
SOURCES_FILE = "nf_check_sources.spice"
DEVICES_FILE = "nf_check_devices.txt"
TRANSFERS_FILE = "nf_check_transfers.txt"
GAIN_FILE = "nf_check_gain.txt"
NOISE_FILE = "nf_check_noise.txt"
TERMS_FILE = "nf_check_terms.txt"
OUTPUT_FILE = "nf_check_output.txt"
TERMS = ("noise_step", "settle", "window")
_printed = re.compile(r"^(\S+)\s*=\s*(\S+)\s*$")
_noise_name = re.compile(r"^onoise[._](?:[a-z]\.)?(.+)$")


class NfCheckError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    path: str
    plus: str
    minus: str
    output_noise: float

    @property
    def source(self):
        return "inoise_" + self.path.replace(".", "_")


# netlist reading

def card_lines(text):
    """Cards of a spice text in lower case, continuation lines joined and comments dropped."""
    cards = []
    for line in text.lower().splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and cards:
            cards[-1] += " " + stripped[1:].strip()
        else:
            cards.append(stripped)
    return cards


def read_circuit(texts):
    """The top-level cards and the subcircuits, by name, of several spice texts."""
    top, subcircuits, current = [], {}, None
    for text in texts:
        for card in card_lines(text):
            words = card.split()
            if words[0] == ".subckt":
                current = words[1]
                ports = [word for word in words[2:] if "=" not in word]
                subcircuits[current] = (ports, [])
            elif words[0] == ".ends":
                current = None
            elif current is not None:
                subcircuits[current][1].append(card)
            elif words[0] == ".control":
                break
            else:
                top.append(card)
    return top, subcircuits


def card_nodes(card):
    """Name, nodes and subcircuit (None for a primitive) of an instance card."""
    words = [word for word in card.split() if "=" not in word]
    if words[0].startswith("x"):
        return words[0], words[1:-1], words[-1]
    count = 3 if words[0][0] in "mq" else 2
    return words[0], words[1:1 + count], None


def terminals(card):
    """The two nodes across which a device's noise is injected: drain and source of a transistor."""
    name, nodes, model = card_nodes(card)
    if len(nodes) < 2:
        raise NfCheckError(f"{name} has fewer than two nodes: {card!r}")
    if name[0] == "m" or (model and "fet" in model):
        if len(nodes) < 3:
            raise NfCheckError(f"{name} has no source node: {card!r}")
        return nodes[0], nodes[2]
    return nodes[0], nodes[1]


def locate(path, top, subcircuits):
    """The device that holds a noise generator of flattened name `path`, with its two nodes by their
    flattened names. The walk stops at the first instance of a subcircuit that is not in the bench's files."""
    parts = path.split(".")
    cards, mapping, prefix = top, {}, ""
    for depth, part in enumerate(parts):
        card = next((card for card in cards if card.split()[0] == part), None)
        if card is None:
            raise NfCheckError(f"no card {part!r} in the circuit for the noise source {path!r}")
        name, nodes, model = card_nodes(card)
        flat = [node if node == "0" else mapping.get(node, prefix + node) for node in nodes]
        if model in subcircuits and depth < len(parts) - 1:
            ports, body = subcircuits[model]
            if len(ports) != len(flat):
                raise NfCheckError(f"{name} connects {len(flat)} nodes to {model} of {len(ports)} ports")
            mapping, cards, prefix = dict(zip(ports, flat)), body, prefix + name + "."
            continue
        plus, minus = terminals(card)
        nodes_flat = dict(zip(nodes, flat))
        return prefix + name, nodes_flat[plus], nodes_flat[minus]
    raise NfCheckError(f"the noise source {path!r} ends inside a subcircuit of the bench")


# frequency-domain runs

def split_deck(path):
    if not Path(path).is_file():
        raise NfCheckError(f"the nf_check bench is missing: {path}")
    text = Path(path).read_text()
    lines = text.splitlines()
    if ".control" not in lines or ".endc" not in lines:
        raise NfCheckError(f"{path} has no .control block")
    begin = lines.index(".control")
    return lines[0], lines[1:begin], lines[begin:lines.index(".endc") + 1]


def rf_noise_lines():
    """The rf bench's own lines for the noise figure terms."""
    text = RF_DECK.read_text()
    begin = text.index("* noise figure terms")
    return text[begin:text.index(".endc", begin)].splitlines()


def header(netlist):
    kit = find_kit(KIT)
    corner = next((row for row in kit.corners() if row[0] == CORNER), None)
    if corner is None:
        raise NfCheckError(f"corner {CORNER} is not in {kit.limits}")
    _, process, vdd, celsius, res, cap = corner
    return [*kit.models(process, res, cap), f".option seed={SEED}", f".temp {celsius}", f".param vdd={vdd}",
            f".include {SIZES}", f".include {BOARD}", f".include {netlist}"]


def tones():
    low, high = BAND_HZ
    count = round((high - low) / TONE_SPACING_HZ) + 1
    return [low + index * TONE_SPACING_HZ for index in range(count)]


def tone_lines():
    """Tones in series from source_noise to src, each of TONE_EMF."""
    frequencies = tones()
    nodes = ["source_noise"] + [f"tone_{index}" for index in range(1, len(frequencies))] + ["src"]
    return [f"vtone_{index} {nodes[index + 1]} {nodes[index]} dc 0 sin(0 {TONE_EMF!r} {frequency!r})"
            for index, frequency in enumerate(frequencies)]


def source_lines(devices=(), densities=None):
    lines = ["* tones", *tone_lines()]
    if devices:
        lines.append("* device noise")
    for device in devices:
        if densities is None:
            lines.append(f"{device.source} {device.plus} {device.minus} dc 0 ac 0")
        else:
            lines.append(f"* {device.path}, {device.output_noise:.4e} V/rtHz at the output")
            lines.append(f"{device.source} {device.plus} {device.minus} dc 0 ac 0 "
                         f"trnoise({{noise_rms({densities[device.path]!r})}} {{noise_step}} 0 0)")
    return lines


def run_stage(folder, title, circuit, control, sources, netlist):
    output.write_text(Path(folder) / SOURCES_FILE, "\n".join(sources) + "\n")
    deck = "\n".join([title, *header(netlist), *circuit, *control, ".end"]) + "\n"
    try:
        return spice.run(deck, folder, KIT, timeout=900)
    except SpiceError as error:
        raise NfCheckError(str(error)) from None


def noise_control():
    low, high = BAND_HZ
    # the sweep goes first, so that its density curves are the plot noise1
    return [".control", "set num_threads=1", "set numdgt=15",
            f"ac lin {SWEEP_POINTS} {low!r} {high!r}",
            "let gain_from_emf = mag(v(out)) / @vp1[acmag]",
            f"wrdata {GAIN_FILE} gain_from_emf",
            f"noise v(out) vp1 lin {SWEEP_POINTS} {low!r} {high!r}",
            "setplot noise1",
            "let output_noise = onoise_spectrum^2",
            f"wrdata {NOISE_FILE} output_noise",
            *rf_noise_lines(),
            f"noise v(out) vp1 lin 1 {CENTRE_HZ!r} {CENTRE_HZ!r} 1",
            f"print all > {DEVICES_FILE}",
            ".endc"]


def transfer_control(devices):
    # the port's own ac 1 is put out, so that each run is driven by one device's current alone
    lines = [".control", "set num_threads=1", "set numdgt=15", "alter @vp1[acmag] = 0", f"echo > {TRANSFERS_FILE}"]
    for device in devices:
        lines += [f"alter @{device.source}[acmag] = 1",
                  f"ac lin 1 {CENTRE_HZ!r} {CENTRE_HZ!r}",
                  "let transfer = mag(v(out))",
                  f"echo \"{device.source} $&transfer\" >> {TRANSFERS_FILE}",
                  f"alter @{device.source}[acmag] = 0"]
    return lines + [".endc"]


# reports of the runs

def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise NfCheckError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise NfCheckError(f"cannot read {path}: not text") from None


def finite(text, where):
    try:
        value = float(text)
    except ValueError:
        raise NfCheckError(f"{where} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise NfCheckError(f"{where} is not finite: {text!r}")
    return value


def read_printed(path):
    """'name = value' lines as ngspice prints them, each name once."""
    values = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        match = _printed.match(line.strip())
        if not match:
            raise NfCheckError(f"{path}:{number}: expected 'name = value', got {line!r}")
        name, value = match.groups()
        if name in values:
            raise NfCheckError(f"{path}:{number}: {name} is given twice")
        values[name] = finite(value, f"{path}:{number}: {name}")
    if not values:
        raise NfCheckError(f"{path} is empty")
    return values


def read_pairs(path):
    """'NAME VALUE' lines as the decks echo them, each name once."""
    values = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise NfCheckError(f"{path}:{number}: expected 'NAME VALUE', got {line!r}")
        if words[0] in values:
            raise NfCheckError(f"{path}:{number}: {words[0]} is given twice")
        values[words[0]] = finite(words[1], f"{path}:{number}: {words[0]}")
    return values


def device_noise(report):
    """Output noise of each device, V/rtHz, from the per-generator report of .noise. A device's total is the
    entry that other entries extend; the totals must add up, in power, to the whole output noise."""
    if "onoise_spectrum" not in report:
        raise NfCheckError("the noise report has no onoise_spectrum")
    names = [name for name in report if name.startswith("onoise") and name != "onoise_spectrum"]
    totals = {name: report[name] for name in names
              if any(other.startswith(name + ".") or other.startswith(name + "_") for other in names)}
    whole = report["onoise_spectrum"] ** 2
    summed = sum(value**2 for value in totals.values())
    if not whole > 0 or abs(summed - whole) > 1e-6 * whole:
        raise NfCheckError(f"the devices' output noise adds up to {summed:.6e} V^2/Hz, not to the whole "
                           f"{whole:.6e} V^2/Hz")
    found = {}
    for name, value in totals.items():
        match = _noise_name.match(name)
        if not match:
            raise NfCheckError(f"cannot read the device of noise entry {name!r}")
        found[match.group(1)] = value
    return found


def noise_devices(report, top, subcircuits):
    devices = {}
    for path, value in device_noise(report).items():
        if value == 0:
            continue
        holder, plus, minus = locate(path, top, subcircuits)
        if plus == minus:
            raise NfCheckError(f"{holder} has both terminals on node {plus}")
        if holder in devices:
            previous = devices[holder]
            value = math.hypot(previous.output_noise, value)
        devices[holder] = Device(holder, plus, minus, value)
    return sorted(devices.values(), key=lambda device: -device.output_noise)


def read_transfers(path, devices):
    """Density of each device's injected current, A^2/Hz, from its output noise and the transfer, in ohm,
    from 1 A between its terminals to the output."""
    transfers = read_pairs(path)
    densities = {}
    for device in devices:
        transfer = transfers.get(device.source)
        if transfer is None:
            raise NfCheckError(f"{path}: no transfer for {device.source}")
        if not transfer > 0:
            raise NfCheckError(f"{device.path}: its noise cannot be injected, the transfer is {transfer!r} ohm")
        densities[device.path] = device.output_noise**2 / transfer**2
    return densities


def read_columns(path, columns=2):
    """Rows of numbers as written by wrdata: the scale and one value for each vector."""
    rows = []
    for number, line in enumerate(read_text(path).splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != columns:
            raise NfCheckError(f"{path}:{number}: expected {columns} numbers, got {line!r}")
        rows.append([finite(word, f"{path}:{number}") for word in words])
    if len(rows) < 2:
        raise NfCheckError(f"{path}: holds {len(rows)} rows")
    table = np.array(rows)
    if not np.all(np.diff(table[:, 0]) > 0):
        raise NfCheckError(f"{path}: the first column does not rise")
    return table


def read_terms(path):
    values = read_pairs(path)
    for name in TERMS:
        if name not in values:
            raise NfCheckError(f"{path}: missing {name}")
        if not values[name] > 0:
            raise NfCheckError(f"{path}: {name} is not positive")
    unknown = sorted(set(values) - set(TERMS))
    if unknown:
        raise NfCheckError(f"{path}: unknown {', '.join(unknown)}")
    return values


# noise figure of the transient

def band_bins(window):
    frequencies = tones()
    tone_bins = []
    for frequency in frequencies:
        place = frequency * window
        if abs(place - round(place)) > 1e-6:
            raise NfCheckError(f"the tone at {frequency:g} Hz is not a whole number of periods in {window:g} s")
        tone_bins.append(round(place))
    taken = np.zeros(tone_bins[-1] + 1, dtype=bool)
    for place in tone_bins:
        taken[max(place - GUARD_BINS, 0):place + GUARD_BINS + 1] = True
    noise = np.array([place for place in range(tone_bins[0], tone_bins[-1] + 1) if not taken[place]])
    return np.array(tone_bins), noise


def hermite(times, values, grid):
    """Cubic Hermite interpolation, slopes from the three-point formula on uneven steps. Straight lines
    between ngspice's time points lose 1.2 % of a 2.4 GHz tone at this bench's mean step of 14 ps."""
    keep = np.concatenate(([True], np.diff(times) > 1e-15))
    times, values = times[keep], values[keep]
    steps = np.diff(times)
    slopes = np.diff(values) / steps
    derivative = np.empty_like(values)
    derivative[1:-1] = (steps[:-1] * slopes[1:] + steps[1:] * slopes[:-1]) / (steps[:-1] + steps[1:])
    derivative[0], derivative[-1] = slopes[0], slopes[-1]
    place = np.clip(np.searchsorted(times, grid, side="right") - 1, 0, len(steps) - 1)
    step = steps[place]
    s = (grid - times[place]) / step
    return ((2 * s**3 - 3 * s**2 + 1) * values[place] + (s**3 - 2 * s**2 + s) * step * derivative[place]
            + (-2 * s**3 + 3 * s**2) * values[place + 1] + (s**3 - s**2) * step * derivative[place + 1])


def transient_factor(table, terms, source_ohm):
    """Noise factor at each noise bin of the band, and the gain at each tone, from the transient output."""
    # a grid locked to the trnoise corners would fold the images of sinc^4 back in phase with the band
    count = round(terms["window"] * GRID_PER_STEP / terms["noise_step"])
    step = terms["window"] / count
    grid = terms["settle"] + step * np.arange(count)
    times, values = table[:, 0], table[:, 1]
    if times[0] > grid[0] or times[-1] < grid[-1]:
        raise NfCheckError(f"the transient runs from {times[0]:.6g} to {times[-1]:.6g} s and does not cover "
                           f"the window from {grid[0]:.6g} to {grid[-1]:.6g} s")
    samples = hermite(times, values, grid)
    spectrum = np.fft.rfft(samples - samples.mean())
    window = terms["window"]
    tone_bins, noise_bins = band_bins(window)
    if noise_bins[-1] >= len(spectrum):
        raise NfCheckError("the band lies above the sampled spectrum")
    power = np.abs(spectrum) ** 2
    if np.min(power[tone_bins]) < 1e3 * np.median(power[noise_bins]):
        raise NfCheckError("a tone is missing from the output")
    gains = 2 * np.abs(spectrum[tone_bins]) / count / TONE_EMF
    frequencies = noise_bins / window
    density = 2 * power[noise_bins] * step / count
    gain_squared = np.exp(np.interp(frequencies, tone_bins / window, np.log(gains**2)))
    # the interpolated trnoise rolls off as sinc^4, the same for the source and for every device
    shape = np.sinc(frequencies * terms["noise_step"]) ** 4
    source = 4 * noise_figure.BOLTZMANN * noise_figure.REFERENCE_KELVIN * source_ohm
    return frequencies, density / (gain_squared * source * shape), tone_bins / window, gains


def band_noise_factor(gain_table, noise_table, source_ohm, frequencies):
    """The rf bench's arithmetic at each point of the .noise sweep, taken to the transient's bins."""
    if gain_table.shape != noise_table.shape or not np.allclose(gain_table[:, 0], noise_table[:, 0]):
        raise NfCheckError("the gain and the noise sweeps are not on the same frequencies")
    factor = [10 ** (noise_figure.noise_figure_db(noise, gain, source_ohm) / 10)
              for (_, gain), (_, noise) in zip(gain_table, noise_table)]
    if frequencies[0] < gain_table[0, 0] or frequencies[-1] > gain_table[-1, 0]:
        raise NfCheckError("the .noise sweep does not cover the band")
    return np.interp(frequencies, gain_table[:, 0], factor)


def db(value):
    return 10 * math.log10(value)


def figures(folder):
    """The noise figures of one finished nf_check run folder."""
    folder = Path(folder)
    try:
        terms = noise_figure.read_terms(folder / noise_figure.TERMS_FILE)
        spot = noise_figure.terms_noise_figure_db(terms)
    except noise_figure.NoiseTermsError as error:
        raise NfCheckError(str(error)) from None
    source_ohm = terms["source_ohm"]
    frequencies, factor, tone_frequencies, gains = transient_factor(
        read_columns(folder / OUTPUT_FILE), read_terms(folder / TERMS_FILE), source_ohm)
    reference = band_noise_factor(read_columns(folder / GAIN_FILE), read_columns(folder / NOISE_FILE),
                                  source_ohm, frequencies)
    transient = float(np.mean(factor))
    spread = float(np.std(factor, ddof=1) / math.sqrt(len(factor)))
    centre = tone_frequencies.tolist().index(CENTRE_HZ) if CENTRE_HZ in tone_frequencies else None
    return {
        "nf_db": spot,
        "nf_noise_band_db": db(float(np.mean(reference))),
        "nf_transient_band_db": db(transient),
        "nf_difference_db": db(transient) - db(float(np.mean(reference))),
        "nf_sigma_db": 10 / math.log(10) * spread / transient,
        "bins": len(factor),
        "gain_centre_transient": None if centre is None else float(gains[centre]),
        "gain_centre_noise": terms["gain_from_emf"],
    }


def agrees(result, tolerance=TOLERANCE_DB):
    return abs(result["nf_difference_db"]) <= tolerance


# whole run

def run(folder, deck=DECK, netlist=NETLIST):
    folder = Path(folder)
    if not Path(netlist).is_file():
        raise NfCheckError(f"no netlist at {netlist}; run make netlist")
    title, circuit, control = split_deck(deck)
    top, subcircuits = read_circuit([Path(netlist).read_text(), BOARD.read_text(), "\n".join(circuit)])

    run_stage(folder / "noise", title, circuit, noise_control(), source_lines(), netlist)
    devices = noise_devices(read_printed(folder / "noise" / DEVICES_FILE), top, subcircuits)
    run_stage(folder / "transfer", title, circuit, transfer_control(devices), source_lines(devices), netlist)
    densities = read_transfers(folder / "transfer" / TRANSFERS_FILE, devices)
    run_stage(folder, title, circuit, control, source_lines(devices, densities), netlist)
    for name in (noise_figure.TERMS_FILE, GAIN_FILE, NOISE_FILE):
        (folder / name).write_bytes((folder / "noise" / name).read_bytes())
    return figures(folder), devices


def report(result):
    lines = [f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}"
             for name, value in result.items() if value is not None]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kouzin.nf_check",
                                     description="NF of the rf bench's .noise against a transient with trnoise "
                                                 "sources, lna_sky130 at tt and 27 C")
    parser.add_argument("folder", type=Path, help="run folder")
    parser.add_argument("--deck", type=Path, default=DECK)
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--read", action="store_true", help="read a finished run folder, run nothing")
    arguments = parser.parse_args(argv)
    started = time.monotonic()
    try:
        if arguments.read:
            result = figures(arguments.folder)
        else:
            result, devices = run(arguments.folder, arguments.deck, arguments.netlist)
            print(f"devices = {len(devices)}")
    except NfCheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(report(result))
    print(f"seconds = {time.monotonic() - started:.1f}")
    if not agrees(result):
        print(f"error: the two noise figures differ by {result['nf_difference_db']:+.3f} dB, more than "
              f"{TOLERANCE_DB} dB", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
