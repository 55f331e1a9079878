import math
import os
import sys
from pathlib import Path

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
ZERO_CELSIUS_KELVIN = 273.15
PAD_TOLERANCE_DB = 0.05
TERMS_FILE = "nf_terms.txt"
TERMS = ("output_noise_v2_hz", "gain_from_emf", "source_ohm")


class NoiseTermsError(ValueError):
    pass


def noise_figure_db(output_noise, gain_from_emf, source_ohm):
    """NF with the source at 290 K, from the output noise density of every other part."""
    if not output_noise >= 0 or not math.isfinite(output_noise):
        raise NoiseTermsError(f"output noise density {output_noise!r} is not a finite value of zero or more")
    if not gain_from_emf > 0 or not math.isfinite(gain_from_emf):
        raise NoiseTermsError(f"gain from the source emf {gain_from_emf!r} is not a finite positive value")
    if not source_ohm > 0 or not math.isfinite(source_ohm):
        raise NoiseTermsError(f"source resistance {source_ohm!r} is not a finite positive value")
    source_noise = gain_from_emf**2 * 4 * BOLTZMANN * REFERENCE_KELVIN * source_ohm
    return 10 * math.log10(1 + output_noise / source_noise)


def terms_noise_figure_db(terms):
    return noise_figure_db(terms["output_noise_v2_hz"], terms["gain_from_emf"], terms["source_ohm"])


def attenuator_noise_figure_db(loss, celsius):
    """NF of a matched attenuator of power loss `loss` at `celsius`, from a 290 K source."""
    kelvin = celsius + ZERO_CELSIUS_KELVIN
    return 10 * math.log10(1 + (loss - 1) * kelvin / REFERENCE_KELVIN)


def within_tolerance(measured_db, expected_db, tolerance_db=PAD_TOLERANCE_DB):
    return abs(measured_db - expected_db) <= tolerance_db


def read_terms(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NoiseTermsError(f"cannot read the noise terms: {error}") from None

    terms = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) == 1 and words[0] in TERMS:
            raise NoiseTermsError(f"{path}:{number}: {words[0]} has no value")
        if len(words) != 2 or words[0] not in TERMS:
            raise NoiseTermsError(f"{path}:{number}: expected 'TERM VALUE' with TERM one of {', '.join(TERMS)}, got {line!r}")
        name, value = words
        if name in terms:
            raise NoiseTermsError(f"{path}:{number}: {name} is given twice")
        try:
            terms[name] = float(value)
        except ValueError:
            raise NoiseTermsError(f"{path}:{number}: {name} has no number: {value!r}") from None
        if not math.isfinite(terms[name]):
            raise NoiseTermsError(f"{path}:{number}: {name} is not finite: {value!r}")

    missing = [name for name in TERMS if name not in terms]
    if missing:
        raise NoiseTermsError(f"{path}: missing {', '.join(missing)}")
    return terms


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise NoiseTermsError("give the run folder as an argument or in SIGNOFF_DIR")
        terms = read_terms(Path(folder) / TERMS_FILE)
        value = terms_noise_figure_db(terms)
    except NoiseTermsError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"nf_db = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
