"""Production trim tests"""
import importlib.util
import inspect
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from inspilo.trim import (EXIT_BAD_PART, EXIT_BAD_RECORD, EXIT_TRIMMED, HEADER,  # noqa: E402
                          LAG_RANGE_DEG, LPO_LAG_WITH_TESTER_LOAD_DEG, TESTER_LOAD_F, TESTER_LOAD_OHM,
                          TONE_HZ, InvertedChannelError, PartError, Record, RecordError, TrimError,
                          TrimResult, load_lag_deg,
                          percent_per_degree, read_record, search, tone_phase_deg, trim_lag_deg)

CASE_DIR = ROOT / "tests" / "cases" / "trim"
spec = importlib.util.spec_from_file_location("make_trim_cases", ROOT / "tests" / "cases" / "make_trim_cases.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)


def wrapped_difference(first, second):
    return (first - second + 180.0) % 360.0 - 180.0


def tone_record(phase_deg, periods=5, per_period=50, drift_a_per_s=0.0, noise_a=0.0, seed=1):
    rng = np.random.default_rng(seed)
    time = np.arange(periods * per_period) / (TONE_HZ * per_period)
    omega = 2 * math.pi * TONE_HZ
    start = 0.7
    iin = 1e-6 + 1e-6 * np.cos(omega * time + start) + noise_a * rng.standard_normal(time.size)
    lpo = (4e-6 + 0.8e-6 * np.cos(omega * time + start + math.radians(phase_deg))
           + drift_a_per_s * time + noise_a * rng.standard_normal(time.size))
    return Record(time=time, iin=iin, lpo=lpo, source="synthetic")


def run_cli(*args):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    completed = subprocess.run([sys.executable, "-m", "inspilo.trim", *map(str, args)],
                               cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    print(f"trim {' '.join(map(str, args))}: exit {completed.returncode}")
    print(completed.stderr.strip())
    return completed


def run_case_cli(name, *args):
    return run_cli(CASE_DIR / name, "--lag-deg", cases.CASES[name].lag_deg, *args)


def cli_values(completed):
    return dict(line.split(" = ") for line in completed.stdout.splitlines() if " = " in line)


def write_case(folder, case, index=0):
    written = cases.write_case(folder, case, np.random.default_rng([cases.SEED, 100 + index]))
    print(f"{folder.name}: {written} records, known code {case.known_code}")
    return folder


def write_phase_records(folder, phases):
    folder.mkdir()
    for code, phase in phases.items():
        record = tone_record(phase, seed=code)
        rows = [",".join(HEADER)]
        rows += [f"{t:.9e},{i:.9e},{o:.9e}" for t, i, o in zip(record.time, record.iin, record.lpo)]
        (folder / f"code_{code:02d}.csv").write_text("\n".join(rows) + "\n")
    return folder


def case_search(name, **options):
    case = cases.CASES[name]
    folder = CASE_DIR / name
    lines = []

    def phase_of_code(code):
        return tone_phase_deg(read_record(folder / f"code_{code:02d}.csv"))

    result = search(phase_of_code, lag_deg=case.lag_deg, log=lines.append, **options)
    print(f"{name}: code {result.code}, phase {result.phase_deg:.3f} deg, "
          f"residual {result.residual_pct:.3f} %")
    return case, result, lines


def exact_residual_pct(case, code):
    return (cases.f0_hz(case, code) / TONE_HZ - 1) * 100


# Phase fit

@pytest.mark.parametrize("phase", [-179.5, -150.0, -120.0, -91.0, -90.0, -45.0, -5.0,
                                   0.0, 5.0, 45.0, 90.0, 135.0, 179.5])
def test_phase_fit_known_phase(phase):
    record = tone_record(phase, drift_a_per_s=5e4, noise_a=3e-9)
    measured = tone_phase_deg(record)
    print(f"set {phase:+.1f} deg, fitted {measured:+.3f} deg")
    assert -180.0 < measured <= 180.0
    assert abs(wrapped_difference(measured, phase)) < 0.1


def test_phase_fit_rejects_drift():
    # Give 250 nA of ramp over the record, which costs about a degree without the linear term
    record = tone_record(-90.0, drift_a_per_s=5e4)
    assert abs(tone_phase_deg(record) + 90.0) < 0.01


def test_phase_fit_wraps_half_open():
    assert tone_phase_deg(tone_record(180.0)) == pytest.approx(180.0, abs=1e-6)
    assert tone_phase_deg(tone_record(-180.0)) == pytest.approx(180.0, abs=1e-6)


@pytest.mark.parametrize("code", [0, 11, 12, 31])
def test_phase_fit_on_case_records(code):
    case = cases.CASES["crossing_above"]
    record = read_record(CASE_DIR / "crossing_above" / f"code_{code:02d}.csv")
    expected = cases.lp_phase_deg(case, code)
    measured = tone_phase_deg(record)
    print(f"code {code}: expected {expected:.3f} deg, fitted {measured:.3f} deg")
    assert abs(measured - expected) < 0.1


def test_phase_fit_at_twice_the_tone_is_refused():
    record = read_record(CASE_DIR / "crossing_above" / "code_11.csv")
    with pytest.raises(RecordError) as info:
        tone_phase_deg(record, freq=2 * TONE_HZ)
    print(f"2 MHz fit refused: {info.value}")
    assert "no tone at 2 MHz on the input" in str(info.value)


def test_percent_per_degree():
    assert percent_per_degree() == pytest.approx(0.8727, abs=1e-4)
    assert percent_per_degree(2.0) == pytest.approx(0.4363, abs=1e-4)
    with pytest.raises(ValueError):
        percent_per_degree(0.0)


# Search on a phase table

def table_search(phases, **options):
    order = []

    def phase_of_code(code):
        order.append(code)
        return phases[code]

    lines = []
    options.setdefault("lag_deg", 0.0)
    result = search(phase_of_code, log=lines.append, **options)
    return result, order, lines


def linear_table(crossing, slope=2.5, offset=0.0):
    return {code: -90.0 + slope * (code - crossing) + offset for code in range(32)}


def test_search_reads_end_codes_first_and_pair_neighbours_last():
    result, order, lines = table_search(linear_table(11.3))
    assert order[:2] == [0, 31]
    assert order[-1] == 10
    assert len(order) == len(set(order)) <= 9
    assert len(lines) == len(order)
    assert all(f"code {code:2d}" in line for code, line in zip(order, lines))
    assert set(result.readings) == set(order)
    assert {10, 11, 12, 13} <= set(order)


def test_search_lower_nearer():
    phases = linear_table(11.3)
    result, _, _ = table_search(phases)
    assert isinstance(result, TrimResult)
    assert result.code == 11
    assert result.error_deg == pytest.approx(-0.75)
    assert result.residual_pct == pytest.approx(-0.75 * percent_per_degree())


def test_search_upper_nearer():
    result, _, _ = table_search(linear_table(11.7))
    assert result.code == 12
    assert result.error_deg == pytest.approx(0.75)
    assert result.residual_pct == pytest.approx(0.75 * percent_per_degree())


def test_search_gives_the_other_code_of_the_pair():
    lower, _, _ = table_search(linear_table(11.3))
    assert (lower.other_code, lower.other_error_deg) == (12, pytest.approx(1.75))
    upper, _, _ = table_search(linear_table(11.7))
    assert (upper.other_code, upper.other_error_deg) == (11, pytest.approx(-1.75))


def test_search_other_code_near_a_tie():
    # 0.06 deg either side of the tie between codes 22 and 23
    below, _, _ = table_search(linear_table(22.47, slope=1.6))
    above, _, _ = table_search(linear_table(22.53, slope=1.6))
    assert (below.code, below.other_code) == (22, 23)
    assert (above.code, above.other_code) == (23, 22)
    assert abs(below.error_deg) < abs(below.other_error_deg) < abs(below.error_deg) + 0.2


@pytest.mark.parametrize("low_phase, high_phase, expected", [
    (-90.4, -89.0, 7),
    (-91.0, -89.6, 8),
    (-90.6, -89.5, 8),
    (-90.5, -89.4, 7),
])
def test_search_picks_nearer_of_unequal_pair(low_phase, high_phase, expected):
    phases = {code: -120.0 + code for code in range(7)}
    phases.update({7: low_phase, 8: high_phase})
    phases.update({code: -80.0 + code for code in range(9, 32)})
    result, _, _ = table_search(phases)
    assert result.code == expected


def test_search_end_code_when_bracketed():
    result, _, _ = table_search(linear_table(0.2))
    assert result.code == 0
    result, _, _ = table_search(linear_table(30.8))
    assert result.code == 31


def test_search_with_lag_matches_lag_free_search():
    plain, _, _ = table_search(linear_table(11.3))
    lagged, _, _ = table_search(linear_table(11.3, offset=-3.0), lag_deg=3.0)
    assert lagged.code == plain.code == 11
    assert lagged.error_deg == pytest.approx(plain.error_deg)
    assert lagged.residual_pct == pytest.approx(plain.residual_pct)


def test_search_q_scales_residual():
    result, _, _ = table_search(linear_table(11.3), q=2.0)
    assert result.residual_pct == pytest.approx(-0.75 * percent_per_degree(2.0))


@pytest.mark.parametrize("crossing", [-1.0, 33.0])
def test_search_refuses_unbracketed_target(crossing):
    phases = linear_table(crossing)
    order = []

    def phase_of_code(code):
        order.append(code)
        return phases[code]

    with pytest.raises(PartError) as info:
        search(phase_of_code, lag_deg=0.0, log=lambda line: None)
    message = str(info.value)
    print(message)
    assert "no code brackets" in message
    assert "code 0 gives" in message and "code 31 gives" in message
    assert order == [0, 31]


def test_search_refuses_falling_phase():
    phases = {code: -60.0 - 2.0 * code for code in range(32)}
    with pytest.raises(PartError, match="rise"):
        table_search(phases)


def test_search_refuses_non_monotonic_middle():
    phases = linear_table(11.3)
    phases[15] = -150.0
    with pytest.raises(PartError, match="monotonic"):
        table_search(phases)


def test_search_passes_on_record_errors():
    def phase_of_code(code):
        if code == 15:
            raise RecordError("record code_15.csv not found")
        return linear_table(11.3)[code]

    with pytest.raises(RecordError, match="code_15.csv"):
        search(phase_of_code, log=lambda line: None)


@pytest.mark.parametrize("lag", [-0.5, 20.5, math.nan, math.inf])
def test_search_refuses_lag_outside_range(lag):
    with pytest.raises(ValueError, match=f"lag of {lag} deg is outside"):
        table_search(linear_table(11.3), lag_deg=lag)


def test_search_accepts_lag_range_ends():
    low, high = LAG_RANGE_DEG
    for lag in (low, high):
        result, _, _ = table_search(linear_table(11.3, offset=-lag), lag_deg=lag)
        assert result.code == 11


@pytest.mark.parametrize("crossing, pair, neighbours", [
    (0.2, (0, 1), (2,)),
    (30.8, (30, 31), (29,)),
    (16.6, (16, 17), (15, 18)),
])
def test_search_reads_each_existing_pair_neighbour(crossing, pair, neighbours):
    result, order, _ = table_search(linear_table(crossing))
    print(f"crossing {crossing}: read {order}")
    assert set(pair) | set(neighbours) <= set(order)
    assert -1 not in order and 32 not in order


# Swap two codes just outside the final pair, where the bisection never reads
@pytest.mark.parametrize("crossing, reversed_pair", [(17.4, (16, 17)), (16.4, (17, 18))],
                         ids=["below the pair", "above the pair"])
def test_search_refuses_reversal_next_to_pair(crossing, reversed_pair):
    phases = linear_table(crossing)
    lower, upper = reversed_pair
    phases[lower], phases[upper] = phases[upper], phases[lower]
    with pytest.raises(PartError) as info:
        table_search(phases)
    message = str(info.value)
    print(message)
    assert "not monotonic" in message
    expected = f"code {lower} gives {phases[lower]:.2f} deg, code {upper} gives {phases[upper]:.2f} deg"
    assert expected in message


def test_search_refuses_equal_neighbours():
    phases = linear_table(11.3)
    phases[10] = phases[11]
    with pytest.raises(PartError, match="code 10 gives .* code 11 gives"):
        table_search(phases)


def wrapped_table(start=-182.0, slope=3.0):
    return {code: wrapped_difference(start + slope * code, 0.0) for code in range(32)}


def test_search_unwraps_phase_past_minus_180():
    phases = wrapped_table()
    assert phases[0] == pytest.approx(178.0) and phases[1] == pytest.approx(-179.0)
    result, order, lines = table_search(phases, lag_deg=10.0)
    print(lines)
    assert result.code == 27
    assert result.phase_deg == pytest.approx(-101.0)
    assert result.error_deg == pytest.approx(-1.0)
    assert result.readings[0] == pytest.approx(-182.0)
    assert "code  0: phase -182.000 deg" in lines[0]


# Search on the synthetic biquad records

@pytest.mark.parametrize("name, sign", [
    ("crossing_above", -1),
    ("crossing_below", +1),
    ("lag_above", -1),
    ("lag_below", +1),
])
def test_case_returns_known_code(name, sign):
    case, result, lines = case_search(name)
    exact = exact_residual_pct(case, case.known_code)
    assert result.code == case.known_code
    assert math.copysign(1, result.error_deg) == sign
    assert math.copysign(1, result.residual_pct) == sign
    assert abs(result.residual_pct - exact) < 0.1
    assert abs(result.phase_deg - cases.lp_phase_deg(case, case.known_code)) < 0.1
    assert {case.known_code - 1, case.known_code + 1} <= set(result.readings)


@pytest.mark.parametrize("name", ["lag_above", "lag_below"])
def test_case_lag_matters(name):
    # Search the lagged records without the lag, to show that the cases are sensitive to it
    case = cases.CASES[name]
    folder = CASE_DIR / name
    result = search(lambda code: tone_phase_deg(read_record(folder / f"code_{code:02d}.csv")),
                    lag_deg=0.0, log=lambda line: None)
    assert result.code != case.known_code


def test_cli_with_case_lag_returns_known_code():
    completed = run_case_cli("crossing_above")
    print(completed.stdout)
    assert completed.returncode == 0
    values = cli_values(completed)
    case = cases.CASES["crossing_above"]
    assert int(values["code"]) == case.known_code
    assert abs(float(values["residual_pct"]) - exact_residual_pct(case, case.known_code)) < 0.1
    assert float(values["phase_deg"]) < -90.0


def test_cli_with_lag():
    case = cases.CASES["lag_below"]
    completed = run_cli(CASE_DIR / "lag_below", "--lag-deg", case.lag_deg)
    assert completed.returncode == 0
    assert f"code = {case.known_code}\n" in completed.stdout


def test_cli_default_lag_is_the_nominal_lag(tmp_path):
    case = cases.Case(11.3, lag_deg=LPO_LAG_WITH_TESTER_LOAD_DEG)
    folder = write_case(tmp_path / "nominal_lag", case)
    completed = run_cli(folder)
    assert completed.returncode == 0
    assert f"lag {LPO_LAG_WITH_TESTER_LOAD_DEG:.2f})" in completed.stdout
    assert int(cli_values(completed)["code"]) == case.known_code == 11


def test_cli_without_lag_misses_a_lagged_part(tmp_path):
    case = cases.Case(11.3, lag_deg=LPO_LAG_WITH_TESTER_LOAD_DEG)
    folder = write_case(tmp_path / "nominal_lag", case)
    completed = run_cli(folder, "--lag-deg", 0)
    assert completed.returncode == 0
    code = int(cli_values(completed)["code"])
    print(f"trimmed for 0 deg: code {code}")
    assert code >= case.known_code + 2


def test_cli_unwraps_phase_past_minus_180(tmp_path):
    folder = write_phase_records(tmp_path / "wrapped", wrapped_table())
    assert tone_phase_deg(read_record(folder / "code_00.csv")) == pytest.approx(178.0, abs=0.1)
    completed = run_cli(folder, "--lag-deg", 10)
    assert completed.returncode == 0
    values = cli_values(completed)
    assert int(values["code"]) == 27
    assert float(values["phase_deg"]) == pytest.approx(-101.0, abs=0.1)


# DAC glitch next to the crossing

GLITCH = cases.Case(16.3, glitch={17: -1.2}, about="code 17 falls 1.2 LSB below its place")
CLEAN = cases.Case(16.3, about="the same part without the glitch")


def test_glitch_reverses_codes_16_and_17():
    assert cases.f0_hz(GLITCH, 17) < cases.f0_hz(GLITCH, 16) < TONE_HZ < cases.f0_hz(GLITCH, 18)
    assert cases.lp_phase_deg(GLITCH, 17) < cases.lp_phase_deg(GLITCH, 16) < -90.0
    assert GLITCH.known_code == CLEAN.known_code == 16


def test_glitch_part_is_refused(tmp_path):
    folder = write_case(tmp_path / "glitch", GLITCH)
    with pytest.raises(PartError) as info:
        search(lambda code: tone_phase_deg(read_record(folder / f"code_{code:02d}.csv")),
               lag_deg=0.0, log=print)
    message = str(info.value)
    print(message)
    assert "not monotonic" in message
    assert "code 16 gives" in message and "code 17 gives" in message


def test_glitch_part_is_a_bad_part_through_cli(tmp_path):
    folder = write_case(tmp_path / "glitch", GLITCH)
    completed = run_cli(folder, "--lag-deg", 0)
    assert completed.returncode == EXIT_BAD_PART
    assert "part refused" in completed.stderr and "code 16 gives" in completed.stderr
    assert "code = " not in completed.stdout


def test_clean_part_returns_code_16(tmp_path):
    folder = write_case(tmp_path / "clean", CLEAN, index=1)
    completed = run_cli(folder, "--lag-deg", 0)
    assert completed.returncode == 0
    values = cli_values(completed)
    assert int(values["code"]) == 16
    assert float(values["phase_deg"]) == pytest.approx(cases.lp_phase_deg(CLEAN, 16), abs=0.1)
    read = {int(line.split()[1].rstrip(":")) for line in completed.stdout.splitlines()
            if line.startswith("code ") and ":" in line}
    assert {15, 16, 17, 18} <= read


# Refusals

def test_missing_record_fails():
    with pytest.raises(RecordError) as info:
        case_search("missing_record")
    print(info.value)
    assert "code_16.csv" in str(info.value)


def test_missing_record_is_a_bad_record_through_cli():
    completed = run_case_cli("missing_record")
    assert completed.returncode == EXIT_BAD_RECORD
    assert completed.stderr.startswith("trim: error: ")
    assert "code_16.csv" in completed.stderr
    assert "code = " not in completed.stdout


def test_missing_folder_is_a_bad_record_through_cli(tmp_path):
    completed = run_cli(tmp_path / "absent")
    assert completed.returncode == EXIT_BAD_RECORD
    assert "absent" in completed.stderr


def test_garbled_record_fails():
    with pytest.raises(RecordError) as info:
        case_search("garbled_record")
    print(info.value)
    assert "code_09.csv" in str(info.value)
    assert "garbled" in str(info.value)


def test_garbled_record_is_a_bad_record_through_cli():
    completed = run_case_cli("garbled_record")
    assert completed.returncode == EXIT_BAD_RECORD
    assert "code_09.csv" in completed.stderr
    assert "code = " not in completed.stdout


@pytest.mark.parametrize("name", ["f0_too_high", "f0_too_low"])
def test_out_of_range_fails(name):
    with pytest.raises(PartError) as info:
        case_search(name)
    message = str(info.value)
    print(message)
    assert "no code brackets" in message
    assert "code 0 gives" in message and "code 31 gives" in message


@pytest.mark.parametrize("name", ["f0_too_high", "f0_too_low"])
def test_out_of_range_is_a_bad_part_through_cli(name):
    completed = run_case_cli(name)
    assert completed.returncode == EXIT_BAD_PART
    assert "no code brackets" in completed.stderr
    assert "code = " not in completed.stdout


def test_falling_phase_is_a_bad_part_through_cli(tmp_path):
    folder = write_phase_records(tmp_path / "falling", {0: -60.0, 31: -120.0})
    completed = run_cli(folder, "--lag-deg", 0)
    assert completed.returncode == EXIT_BAD_PART
    assert "does not rise" in completed.stderr


def test_dead_output_is_a_bad_part_through_cli(tmp_path):
    folder = write_phase_records(tmp_path / "dead", {0: -120.0, 31: -60.0})
    path = folder / "code_00.csv"
    rows = path.read_text().splitlines()
    rows[1:] = [",".join(row.split(",")[:2] + ["4.0e-06"]) for row in rows[1:]]
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(PartError, match="no tone .* on the LPO"):
        tone_phase_deg(read_record(path))
    completed = run_cli(folder, "--lag-deg", 0)
    assert completed.returncode == EXIT_BAD_PART
    assert "code_00.csv" in completed.stderr


def test_flat_input_is_a_bad_record_through_cli(tmp_path):
    folder = write_phase_records(tmp_path / "no_input", {0: -120.0, 31: -60.0})
    path = folder / "code_31.csv"
    rows = path.read_text().splitlines()
    rows[1:] = [",".join([row.split(",")[0], "1.0e-06", row.split(",")[2]]) for row in rows[1:]]
    path.write_text("\n".join(rows) + "\n")
    completed = run_cli(folder, "--lag-deg", 0)
    assert completed.returncode == EXIT_BAD_RECORD
    assert "code_31.csv" in completed.stderr and "no tone on the input" in completed.stderr


@pytest.mark.parametrize("args", [["--q", "abc"], ["--q", "0"], ["--lag-deg", "nan"], []])
def test_cli_bad_argument(args):
    extra = [] if not args else [CASE_DIR / "crossing_above"]
    completed = run_cli(*extra, *args)
    assert completed.returncode == 2


@pytest.mark.parametrize("value", ["-0.5", "20.5", "90"])
def test_cli_refuses_lag_outside_range(value):
    completed = run_cli(CASE_DIR / "crossing_above", "--lag-deg", value)
    assert completed.returncode == 2
    assert f"lag of {float(value)} deg is outside" in completed.stderr
    assert "code = " not in completed.stdout


def test_each_outcome_has_its_exit_status():
    outcomes = {
        "trimmed": run_case_cli("crossing_above").returncode,
        "bad command line": run_cli(CASE_DIR / "crossing_above", "--q", "0").returncode,
        "bad record": run_case_cli("missing_record").returncode,
        "part refused": run_case_cli("f0_too_high").returncode,
    }
    print(outcomes)
    assert outcomes == {"trimmed": EXIT_TRIMMED, "bad command line": 2, "bad record": EXIT_BAD_RECORD,
                        "part refused": EXIT_BAD_PART}
    assert len(set(outcomes.values())) == 4


# Inverted tester channels

def edit_records(folder, column, edit):
    """Apply edit to one column of every record in the folder, keeping comments and header"""
    index = HEADER.index(column)
    for path in sorted(folder.glob("code_*.csv")):
        lines = path.read_text().splitlines()
        rows = [line.split(",") for line in lines if line and not line.startswith(("#", HEADER[0]))]
        values = np.array([float(row[index]) for row in rows])
        new = iter(edit(values))
        out = []
        for line in lines:
            if line and not line.startswith(("#", HEADER[0])):
                fields = line.split(",")
                fields[index] = f"{next(new):.9e}"
                line = ",".join(fields)
            out.append(line)
        path.write_text("\n".join(out) + "\n")
    return folder


def test_search_refuses_readings_half_a_turn_off():
    phases = {code: wrapped_difference(phase + 180.0, 0.0) for code, phase in linear_table(11.3).items()}
    with pytest.raises(InvertedChannelError, match="about 180 deg off"):
        table_search(phases)


def test_search_keeps_part_refusal_near_zero_phase():
    # f0 far above the tone: LPO leads towards 0 deg but never past it
    phases = {code: -4.0 + 0.01 * code for code in range(32)}
    with pytest.raises(PartError) as info:
        table_search(phases)
    assert not isinstance(info.value, InvertedChannelError)


@pytest.mark.parametrize("column, named, not_named", [
    ("lpo_a", "suspected inverted channel: LPO", "IIN (iin_a"),
    ("iin_a", "suspected inverted channel: IIN", "LPO (lpo_a"),
])
def test_inverted_channel_is_a_bad_record_through_cli(tmp_path, column, named, not_named):
    case = cases.Case(11.3, lag_deg=LPO_LAG_WITH_TESTER_LOAD_DEG)
    folder = edit_records(write_case(tmp_path / "inverted", case), column, lambda values: -values)
    completed = run_cli(folder)
    assert completed.returncode == EXIT_BAD_RECORD
    assert named in completed.stderr and not_named not in completed.stderr
    assert "about 180 deg off" in completed.stderr
    assert "code = " not in completed.stdout


def test_inverted_tone_with_right_dc_names_both_channels(tmp_path):
    case = cases.Case(11.3, lag_deg=LPO_LAG_WITH_TESTER_LOAD_DEG)
    folder = edit_records(write_case(tmp_path / "inverted_tone", case), "lpo_a",
                          lambda values: 2 * np.mean(values) - values)
    completed = run_cli(folder)
    assert completed.returncode == EXIT_BAD_RECORD
    assert "suspected inverted channel: LPO or IIN" in completed.stderr


def test_channel_skew_adds_to_the_lag(tmp_path):
    # LPO sampled 10 ns late reads 3.6 deg more lag, which --lag-deg must carry
    case = cases.Case(11.3, lag_deg=LPO_LAG_WITH_TESTER_LOAD_DEG)
    skew_deg = 360 * TONE_HZ * 10e-9
    folder = write_case(tmp_path / "skewed", cases.Case(11.3, lag_deg=LPO_LAG_WITH_TESTER_LOAD_DEG + skew_deg))
    plain = int(cli_values(run_cli(folder))["code"])
    carried = int(cli_values(run_cli(folder, "--lag-deg", LPO_LAG_WITH_TESTER_LOAD_DEG + skew_deg))["code"])
    print(f"skewed records: code {plain} without the skew, {carried} with it")
    assert carried == case.known_code == 11
    assert plain != carried


# Record reader

GOOD = CASE_DIR / "crossing_above" / "code_11.csv"


def rewrite(tmp_path, edit):
    lines = GOOD.read_text().splitlines()
    path = tmp_path / "code_11.csv"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def replace_row(row, text):
    def edit(lines):
        lines = list(lines)
        lines[3 + row] = text
        return lines
    return edit


def test_read_record_good():
    record = read_record(GOOD)
    assert len(record.time) == cases.PERIODS * cases.SAMPLES_PER_PERIOD
    assert record.source == str(GOOD)
    assert np.mean(record.lpo) == pytest.approx(5e-6, rel=0.01)


@pytest.mark.parametrize("edit", [
    lambda lines: [line for line in lines if not line.startswith("time_s")],
    lambda lines: [line.replace("time_s,iin_a,lpo_a", "time_s,iin_a") for line in lines],
    replace_row(10, "2e-07,1.1e-06"),
    replace_row(10, "2e-07,1.1e-06,5e-06,1e-06"),
    replace_row(10, "2e-07,1.1e-06,five"),
    replace_row(10, "2e-07,nan,5e-06"),
    replace_row(10, "2e-07,1.1e-06,inf"),
    replace_row(10, "1.8e-07,1.1e-06,5e-06"),
    lambda lines: lines[:3 + 63],
    lambda lines: lines[:3 + 70],
    lambda lines: [line if number < 3 else ",".join(line.split(",")[:1] + ["1e-06", "5e-06"])
                   for number, line in enumerate(lines)],
], ids=["no header", "short header", "too few fields", "too many fields", "non-numeric",
        "nan", "inf", "time back", "63 samples", "under two periods", "no input tone"])
def test_read_record_refuses_garbled(tmp_path, edit):
    path = rewrite(tmp_path, edit)
    with pytest.raises(TrimError) as info:
        read_record(path)
    print(info.value)
    assert str(path) in str(info.value)


def test_read_record_missing(tmp_path):
    path = tmp_path / "code_03.csv"
    with pytest.raises(TrimError, match="code_03.csv"):
        read_record(path)


def test_case_folders_say_generated():
    for name, case in cases.CASES.items():
        folder = CASE_DIR / name
        assert "Generated by" in (folder / "README.md").read_text()
        records = sorted(folder.glob("code_*.csv"))
        expected = len(case.codes) - (case.drop is not None)
        assert len(records) == expected
        assert all(path.read_text().startswith("# Generated by") for path in records)


def test_cases_stay_small():
    size = sum(path.stat().st_size for path in CASE_DIR.rglob("*") if path.is_file())
    print(f"trim cases: {size / 1e6:.2f} MB")
    assert size < 1.5e6


def test_load_lag_known_values():
    # 1 kOhm with 2 pF at 1 MHz lags by atan(0.012566) = 0.720 deg
    assert load_lag_deg(1e3, 2e-12) == pytest.approx(0.7200, abs=1e-3)
    assert load_lag_deg(1e3, 4e-12) == pytest.approx(1.4398, abs=1e-3)
    assert load_lag_deg(1e3, 2e-12, freq=2e6) == pytest.approx(1.4398, abs=1e-3)


def test_default_lag_includes_tester_load():
    low, high = LAG_RANGE_DEG
    print(f"default lag {LPO_LAG_WITH_TESTER_LOAD_DEG:.3f} deg")
    assert trim_lag_deg() == LPO_LAG_WITH_TESTER_LOAD_DEG
    assert load_lag_deg(TESTER_LOAD_OHM, TESTER_LOAD_F) < LPO_LAG_WITH_TESTER_LOAD_DEG
    assert low < LPO_LAG_WITH_TESTER_LOAD_DEG < high
    assert inspect.signature(search).parameters["lag_deg"].default == LPO_LAG_WITH_TESTER_LOAD_DEG
