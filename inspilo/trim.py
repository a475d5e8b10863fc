"""Production trim"""
import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

TONE_HZ = 1.0e6
HEADER = ("time_s", "iin_a", "lpo_a")
MIN_SAMPLES = 64
MIN_TONE_A = 1e-9

# tester's LPO input
TESTER_LOAD_OHM = 1.0e3
TESTER_LOAD_F = 2.0e-12


def load_lag_deg(ohm, farad, freq=TONE_HZ):
    """Lag of a current read through a resistor shunted by a capacitance"""
    return math.degrees(math.atan(2 * math.pi * freq * ohm * farad))


# Aim of the search below -90 degrees: the lag of the x1-to-LPO path at 1 MHz into the tester's
# own load, lp_lag_deg of the trim bench at tt on the extracted core.
LPO_LAG_WITH_TESTER_LOAD_DEG = 6.03
LAG_RANGE_DEG = (0.0, 20.0)

# exit status of the command line
EXIT_TRIMMED = 0
EXIT_BAD_RECORD = 3
EXIT_BAD_PART = 4


class TrimError(Exception):
    pass


class RecordError(TrimError):
    """A record or the record folder is missing or unreadable"""


class PartError(TrimError):
    """The records are sound but the part cannot be trimmed"""


class InvertedChannelError(RecordError):
    """The end codes read where no code can put LPO, about 180 deg away: a tester channel is inverted"""


@dataclass
class Record:
    time: np.ndarray
    iin: np.ndarray
    lpo: np.ndarray
    source: str = ""


@dataclass
class TrimResult:
    code: int
    phase_deg: float
    error_deg: float
    residual_pct: float
    readings: dict = field(default_factory=dict)
    other_code: int = -1
    other_error_deg: float = math.nan


def _fit_tone(time, signal, freq):
    # Centre and scale time before the fit to keep the drift column well conditioned.
    centred = time - time[0]
    span = centred[-1]
    omega = 2 * math.pi * freq
    design = np.column_stack([
        np.cos(omega * centred),
        np.sin(omega * centred),
        np.ones_like(centred),
        centred / span,
    ])
    coeffs, *_ = np.linalg.lstsq(design, signal, rcond=None)
    tone = design[:, :2] @ coeffs[:2]
    residual = signal - design @ coeffs
    amplitude = math.hypot(coeffs[0], coeffs[1])
    phase = math.atan2(-coeffs[1], coeffs[0])
    return amplitude, phase, float(np.std(tone)), float(np.std(residual))


def _wrap_deg(angle):
    wrapped = math.fmod(angle, 360.0)
    if wrapped <= -180.0:
        wrapped += 360.0
    elif wrapped > 180.0:
        wrapped -= 360.0
    return wrapped


def _garbled(path, reason):
    return RecordError(f"record {path} is garbled: {reason}")


def read_record(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise RecordError(f"record {path} not found") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise RecordError(f"record {path} cannot be read: {exc}") from None

    # Parse the header and rows
    header = None
    rows = []
    for number, line in enumerate(text.lstrip("\ufeff").splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = [item.strip() for item in line.split(",")]
        if header is None:
            if tuple(fields) != HEADER:
                raise _garbled(path, f"line {number} should be the header {','.join(HEADER)}, "
                                     f"found {line[:60]!r}")
            header = fields
            continue
        if len(fields) != len(HEADER):
            raise _garbled(path, f"line {number} has {len(fields)} fields, expected {len(HEADER)}")
        try:
            values = [float(item) for item in fields]
        except ValueError:
            raise _garbled(path, f"line {number} has a non-numeric field: {line[:60]!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise _garbled(path, f"line {number} has a NaN or inf field: {line[:60]!r}")
        rows.append(values)
    if header is None:
        raise _garbled(path, "no header line")

    # Check length, time base and tone
    if len(rows) < MIN_SAMPLES:
        raise _garbled(path, f"{len(rows)} samples, at least {MIN_SAMPLES} needed")
    data = np.array(rows)
    time, iin, lpo = data[:, 0], data[:, 1], data[:, 2]
    if np.any(np.diff(time) <= 0):
        bad = int(np.argmax(np.diff(time) <= 0)) + 1
        raise _garbled(path, f"time is not strictly increasing at sample {bad}")
    duration = time[-1] - time[0]
    if duration < 2 / TONE_HZ:
        raise _garbled(path, f"{duration * 1e6:.3g} us long, shorter than two tone periods")
    amplitude = _fit_tone(time, iin, TONE_HZ)[0]
    if amplitude < MIN_TONE_A:
        raise _garbled(path, f"no tone on the input (fitted amplitude {amplitude * 1e9:.3g} nA "
                             f"at {TONE_HZ / 1e6:.2f} MHz)")
    return Record(time=time, iin=iin, lpo=lpo, source=str(path))


def tone_phase_deg(record, freq=TONE_HZ):
    name = record.source or "record"
    if not (math.isfinite(freq) and freq > 0):
        raise ValueError(f"{name}: tone frequency {freq} Hz is not positive")
    time = np.asarray(record.time, dtype=float)
    if len(time) < MIN_SAMPLES or time[-1] - time[0] < 2 / freq:
        raise RecordError(f"{name}: too short for a fit at {freq / 1e6:.3g} MHz")

    # Fit input and LPO separately
    phases = []
    for label, signal, error in (("input", record.iin, RecordError), ("LPO", record.lpo, PartError)):
        amplitude, phase, tone_rms, residual_rms = _fit_tone(time, np.asarray(signal, float), freq)

        # Refuse a fit that leaves more than it explains, because its phase is noise.
        # A record without the tone on its input is a tester fault, one without it on LPO a dead part.
        if amplitude < MIN_TONE_A or residual_rms > tone_rms:
            raise error(f"{name}: no tone at {freq / 1e6:.3g} MHz on the {label} "
                        f"(fitted {amplitude * 1e9:.3g} nA, residual {residual_rms * 1e9:.3g} nA rms)")
        phases.append(phase)

    return _wrap_deg(math.degrees(phases[1] - phases[0]))


def trim_lag_deg():
    return LPO_LAG_WITH_TESTER_LOAD_DEG


def check_lag(lag_deg):
    low, high = LAG_RANGE_DEG
    if not (math.isfinite(lag_deg) and low <= lag_deg <= high):
        raise ValueError(f"lag of {lag_deg} deg is outside {low:g} to {high:g} deg")
    return lag_deg


def percent_per_degree(q=1.0):
    if not (math.isfinite(q) and q > 0):
        raise ValueError(f"Q must be positive, got {q}")
    return 100 * (math.pi / 180) / (2 * q)


# a reading this far inside the half plane that no code reaches is taken as an inverted channel
INVERTED_MARGIN_DEG = 10.0


def unreachable(phase_deg, lag_deg):
    """True where the low-pass phase of no biquad can lie: above 0 deg less the lag"""
    return INVERTED_MARGIN_DEG < _wrap_deg(phase_deg + lag_deg) < 180.0 - INVERTED_MARGIN_DEG


def inverted_channel(records):
    """Name the channel whose DC reads against the record format's signs, or both if neither does"""
    names = []
    if any(np.mean(record.lpo) < 0 for record in records):
        names.append("LPO (lpo_a reads negative, while LPO always sources its pedestal)")
    if any(np.mean(record.iin) < 0 for record in records):
        names.append("IIN (iin_a reads negative, while the trim's DC flows into IIN)")
    return " and ".join(names) if names else "LPO or IIN (their DC signs are as the format gives)"


def search(phase_of_code, codes=range(32), target_deg=-90.0, lag_deg=LPO_LAG_WITH_TESTER_LOAD_DEG,
           q=1.0, log=print):
    codes = sorted(codes)
    if len(codes) < 2 or len(set(codes)) != len(codes):
        raise ValueError("the search needs at least two distinct codes")
    check_lag(lag_deg)
    scale = percent_per_degree(q)
    target = target_deg - lag_deg
    readings = {}

    # Bring every reading within 180 deg of the target, so that a phase just past -180 is not
    # read as one near +180.
    def read(index):
        code = codes[index]
        if code in readings:
            return readings[code]
        measured = float(phase_of_code(code))
        if not math.isfinite(measured):
            raise RecordError(f"code {code} gives no finite phase")
        phase = target + _wrap_deg(measured - target)
        readings[code] = phase
        log(f"code {code:2d}: phase {phase:+8.3f} deg")
        return phase

    # Read both end codes first
    low, high = 0, len(codes) - 1
    low_phase = read(low)
    high_phase = read(high)
    if unreachable(low_phase, lag_deg) and unreachable(high_phase, lag_deg):
        raise InvertedChannelError(
            f"code {codes[low]} gives {low_phase:.2f} deg and code {codes[high]} gives "
            f"{high_phase:.2f} deg, where no code can put LPO (between -180 and 0 deg less the "
            f"{lag_deg:.2f} deg lag): about 180 deg off, so a tester channel reads inverted")
    if not min(low_phase, high_phase) <= target <= max(low_phase, high_phase):
        raise PartError(f"no code brackets {target:.2f} deg: code {codes[low]} gives "
                        f"{low_phase:.2f} deg, code {codes[high]} gives {high_phase:.2f} deg")
    if low_phase >= high_phase:
        raise PartError(f"phase does not rise with the code: code {codes[low]} gives "
                        f"{low_phase:.2f} deg, code {codes[high]} gives {high_phase:.2f} deg")

    # Bisect down to two adjacent codes
    while high - low > 1:
        middle = (low + high) // 2
        phase = read(middle)
        if not low_phase <= phase <= high_phase:
            raise PartError(f"phase is not monotonic in the code: codes {codes[low]}, "
                            f"{codes[middle]}, {codes[high]} give {low_phase:.2f}, {phase:.2f}, "
                            f"{high_phase:.2f} deg")
        if phase <= target:
            low, low_phase = middle, phase
        else:
            high, high_phase = middle, phase

    # Read one code beyond each end of the pair, because a DAC step that runs backwards next to
    # the crossing is otherwise never seen and the pair then holds the wrong code.
    for index in (low - 1, high + 1):
        if 0 <= index < len(codes):
            read(index)

    # Refuse any fall between neighbouring readings
    ordered = sorted(readings)
    for below, above in zip(ordered, ordered[1:]):
        if readings[above] <= readings[below]:
            raise PartError(f"phase is not monotonic in the code: code {below} gives "
                            f"{readings[below]:.2f} deg, code {above} gives {readings[above]:.2f} deg")

    # Pick the nearer of the pair
    if abs(high_phase - target) < abs(low_phase - target):
        code, phase = codes[high], high_phase
        other, other_phase = codes[low], low_phase
    else:
        code, phase = codes[low], low_phase
        other, other_phase = codes[high], high_phase
    error = phase - target
    return TrimResult(code=code, phase_deg=phase, error_deg=error,
                      residual_pct=error * scale, readings=readings,
                      other_code=other, other_error_deg=other_phase - target)


def finite(text):
    value = float(text)
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text} is not a finite number")
    return value


def lag_in_range(text):
    try:
        return check_lag(finite(text))
    except ValueError as exc:
        raise argparse.ArgumentTypeError(str(exc)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="trim", description="Inspilo production trim",
        epilog=f"exit status: {EXIT_TRIMMED} trimmed, 2 bad command line, {EXIT_BAD_RECORD} missing "
               "or garbled record or folder, no tone on the input, or a channel read inverted, "
               f"{EXIT_BAD_PART} part refused (no bracket, not monotonic, no tone on LPO)")
    parser.add_argument("record_dir", type=Path, help="folder with code_NN.csv records")
    parser.add_argument("--target-deg", type=finite, default=-90.0)
    parser.add_argument("--lag-deg", type=lag_in_range, default=LPO_LAG_WITH_TESTER_LOAD_DEG,
                        help="lag of x1 to LPO into the tester load "
                             f"(default {LPO_LAG_WITH_TESTER_LOAD_DEG:.2f})")
    parser.add_argument("--q", type=finite, default=1.0)
    args = parser.parse_args(argv)
    if args.q <= 0:
        parser.error("--q must be positive")

    records = {}

    def phase_of_code(code):
        records[code] = read_record(args.record_dir / f"code_{code:02d}.csv")
        return tone_phase_deg(records[code])

    try:
        if not args.record_dir.is_dir():
            raise RecordError(f"record folder {args.record_dir} not found")
        print(f"trim: searching {args.record_dir} for {args.target_deg - args.lag_deg:.2f} deg "
              f"(target {args.target_deg:.2f}, lag {args.lag_deg:.2f})", flush=True)
        result = search(phase_of_code, target_deg=args.target_deg, lag_deg=args.lag_deg, q=args.q,
                        log=lambda line: print(line, flush=True))
    except InvertedChannelError as exc:
        print(f"trim: error: bad record: {exc}; suspected inverted channel: "
              f"{inverted_channel(records.values())}; retest", file=sys.stderr)
        return EXIT_BAD_RECORD
    except RecordError as exc:
        print(f"trim: error: bad record: {exc}", file=sys.stderr)
        return EXIT_BAD_RECORD
    except PartError as exc:
        print(f"trim: error: part refused: {exc}", file=sys.stderr)
        return EXIT_BAD_PART

    print(f"code = {result.code}")
    print(f"phase_deg = {result.phase_deg:.3f}")
    print(f"residual_pct = {result.residual_pct:.3f}")
    return EXIT_TRIMMED


if __name__ == "__main__":
    sys.exit(main())
