#!/usr/bin/env python3
"""Datasheet plots on the extracted core"""
import csv
import math
import re
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from macro_ac import PDK, ROOT, write_spiceinit  # noqa: E402

sys.path.insert(0, str(ROOT))
from inspilo import measure, model_runs  # noqa: E402

RUNS = ROOT / "build" / "datasheet"
DOC = ROOT / "doc"
SUMMARY = DOC / "datasheet_plots.csv"
NETLISTS = [ROOT / "build/extracted" / f"{cell}.spice" for cell in ("exccii", "tdac", "cfilt")]
NETLISTS += [ROOT / "build" / f"{cell}.spice" for cell in ("vmid", "iout")]
VIEW = "extracted exccii, tdac and cfilt with schematic vmid and iout"

WORKERS = 3
DECK_TIMEOUT = 1800
TRIM_DC = 0.5e-6
THD_DC = 1e-6
THD_HZ = 100e3
THD_AMPLITUDES = (0.5e-6, 1e-6, 2e-6, 3e-6, 4e-6)
THD_CORNERS = ("tt", "ss_cold", "ff_hot")
PSR_TONE = 0.01
COLORS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}

# the fallback for a deck that finds no operating point, shared with the benches
SLOW_FALLBACK = model_runs.SLOW_FALLBACK

print_lock = threading.Lock()


def say(text):
    with print_lock:
        print(text, flush=True)


class DeckFailed(Exception):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    code: int | None = None
    response: tuple | None = None
    f0: float | None = None
    q: float | None = None
    thd: dict = field(default_factory=dict)
    supply: tuple | None = None
    noise: tuple | None = None
    noise_rms: float | None = None
    peak_gain: float | None = None
    notes: list = field(default_factory=list)
    failures: list = field(default_factory=list)

    @property
    def folder(self):
        return RUNS / self.name


def read_corners():
    limits = tomllib.loads((ROOT / "signoff/inspilo.limits.toml").read_text())
    return [Corner(entry["name"], entry["process"], entry["vdd"], entry["temp"],
                   entry.get("res", "typ"), entry.get("cap", "typ"))
            for entry in limits["corner"]]


def deck(corner, title, code, source, control, params=""):
    models = PDK / "libs.tech/ngspice/models"
    includes = "\n".join(f".include {path}" for path in NETLISTS)
    return f"""{title} at {corner.name}, code {code}
.lib {models / 'cornerMOShv.lib'} mos_{corner.process}
.lib {models / 'cornerRES.lib'} res_{corner.res}
.lib {models / 'cornerCAP.lib'} cap_{corner.cap}
.temp {corner.temp}
.param vdd={corner.vdd}
{includes}
.include {ROOT / 'spice/inspilo.spice'}
.include {ROOT / 'benches/env.sp'}
.param code={code} vac=0 vstart={{vdd}} tramp=1n iref27=1u {params}
{source}
.option method=gear reltol=1e-4 pivrel=1e-2
.control
set noaskquit
{control}
.endc
.end
"""


def run_once(corner, name, text):
    for stale in corner.folder.glob(f"{name}.*.dat"):
        stale.unlink()
    path = corner.folder / f"{name}.sp"
    path.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=corner.folder, capture_output=True,
                              text=True, timeout=DECK_TIMEOUT)
    except subprocess.TimeoutExpired:
        (corner.folder / f"{name}.log").write_text("timed out\n")
        return None, f"timed out after {DECK_TIMEOUT} s"
    log = done.stdout + done.stderr
    (corner.folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        return log, f"ngspice exit status {done.returncode}"
    for marker in ("simulation interrupted", "aborted", "timestep too small"):
        if marker in log.lower():
            return log, f"ngspice reported '{marker}'"
    if "error" in done.stderr.lower():
        return log, "ngspice printed an error"
    return log, None


def load(path, columns):
    if not path.exists():
        raise DeckFailed(f"{path.name} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 5 or data.shape[1] != columns:
        raise DeckFailed(f"{path.name} has shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise DeckFailed(f"{path.name} holds NaN or inf")
    return data


def simulate(corner, name, text, read):
    """Run a deck, and once more with the slow fallback if it fails; return what read() gives"""
    log, problem = run_once(corner, name, text)
    if problem is None:
        try:
            return read(name, log)
        except DeckFailed as error:
            problem = str(error)
    say(f"  {corner.name} {name}: {problem}, rerun with the 5 ns fallback operating point")
    slow_name = f"{name}_slow"
    slow_text = text.replace("set noaskquit\n", f"{SLOW_FALLBACK}\nset noaskquit\n", 1)
    slow_text = slow_text.replace(f"wrdata {name}.", f"wrdata {slow_name}.")
    started = time.monotonic()
    log, problem = run_once(corner, slow_name, slow_text)
    if problem is None:
        try:
            result = read(slow_name, log)
        except DeckFailed as error:
            problem = str(error)
        else:
            corner.notes.append(f"{name} needed the slow rerun")
            say(f"  {corner.name} {name}: slow rerun converged in {time.monotonic() - started:.0f} s")
            return result
    raise DeckFailed(f"{name} failed twice ({problem}), see {slow_name}.log")


# AC sweep at one code
def sweep(corner, code):
    source = f"iin cath IIN dc {TRIM_DC} ac 1"
    control = "ac dec 200 200k 5meg\nwrdata {name}.ac.dat i(vbpo) i(vlpo)"

    def read(name, log):
        data = load(corner.folder / f"{name}.ac.dat", 6)
        return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 4] + 1j * data[:, 5]

    name = f"ac_code{code:02d}"
    return simulate(corner, name, deck(corner, "Inspilo AC", code, source,
                                       control.format(name=name)), read)


def trim(corner):
    """Bisect on the BPO peak, which rises with the code, and keep the code nearest 1.00 MHz"""
    sweeps = {}
    peaks = {}

    def peak(code):
        if code not in peaks:
            say(f"  {corner.name}: AC at code {code}")
            try:
                sweeps[code] = sweep(corner, code)
                peaks[code] = measure.peak_khz(sweeps[code][0], sweeps[code][1]) * 1e3
                say(f"  {corner.name}: code {code}, BPO peak at {peaks[code] / 1e3:.1f} kHz")
            except (DeckFailed, measure.MeasureError) as error:
                corner.failures.append(f"trim AC at code {code}: {error}")
                say(f"  {corner.name}: code {code} failed: {error}")
                peaks[code] = None
        return peaks[code]

    low, high = 0, 31
    while high - low > 1:
        middle = (low + high) // 2
        # step past a failed pivot to its neighbours
        for pivot in (middle, middle + 1, middle - 1):
            if low < pivot < high and peak(pivot) is not None:
                break
        else:
            raise DeckFailed(f"no pivot converged between codes {low} and {high}")
        if peaks[pivot] < 1e6:
            low = pivot
        else:
            high = pivot

    # keep the nearer end in log frequency
    ends = [code for code in (low, high) if peak(code) is not None]
    if not ends:
        raise DeckFailed(f"neither code {low} nor {high} converged")
    if len(ends) == 1:
        corner.notes.append(f"only code {ends[0]} of the final pair converged")
    corner.code = min(ends, key=lambda code: abs(math.log(peaks[code] / 1e6)))
    corner.response = sweeps[corner.code]
    corner.f0, corner.q, _ = measure.bandpass_f0_q(*corner.response)
    say(f"{corner.name}: trimmed code {corner.code}, f0 {corner.f0 / 1e3:.1f} kHz, Q {corner.q:.3f}")


# input gain, noise and supply tone at the trimmed code
def small_signal(corner):
    source = (f"iin cath IIN dc {TRIM_DC} ac {{iinac}}\n"
              "* load current as a voltage, so the load's own noise is left out\n"
              "hsense nsense 0 vbpo 1")
    name = "small_signal"
    control = f"""ac dec 100 10k 10meg
wrdata {{name}}.gain.dat i(vbpo)
noise v(nsense) iin dec 50 10k 3meg 1
setplot noise1
wrdata {{name}}.noise.dat onoise_spectrum
setplot noise2
echo "onoise_total = $&onoise_total"
alterparam vac={PSR_TONE}
alterparam iinac=0
reset
ac dec 100 100k 10meg
wrdata {{name}}.supply.dat i(vbpo)"""

    def read(name, log):
        gain = load(corner.folder / f"{name}.gain.dat", 3)
        noise = load(corner.folder / f"{name}.noise.dat", 2)
        supply = load(corner.folder / f"{name}.supply.dat", 3)
        total = re.search(r"^onoise_total = (\S+)$", log, re.MULTILINE)
        if total is None:
            raise DeckFailed("no onoise_total in the log")
        return gain, noise, supply, float(total.group(1))

    gain, noise, supply, total = simulate(
        corner, name, deck(corner, "Inspilo small signal", corner.code, source,
                           control.format(name=name), "iinac=1"), read)

    # refer BPO to the input by the peak gain, as the psr and noise benches do
    freq = gain[:, 0]
    magnitude = np.hypot(gain[:, 1], gain[:, 2])
    band = freq >= 100e3 * (1 - 1e-9)
    corner.peak_gain = magnitude[band].max()
    ripple = np.hypot(supply[:, 1], supply[:, 2])
    corner.supply = supply[:, 0], ripple / corner.peak_gain
    corner.noise_rms = total / corner.peak_gain

    # input-referred density by the gain at each frequency
    gain_there = np.exp(np.interp(np.log(noise[:, 0]), np.log(freq), np.log(magnitude)))
    corner.noise = noise[:, 0], noise[:, 1] / gain_there
    say(f"{corner.name}: PSR peak {corner.supply[1].max() * 1e9:.1f} nA, "
        f"noise {corner.noise_rms * 1e9:.2f} nA rms")


# LPO transient and its harmonics, as benches/thd.sp
def thd(corner, amplitude):
    source = f"iin cath IIN dc {THD_DC} sin({THD_DC} {amplitude} {THD_HZ:g} 0 0 0)"
    name = f"thd_{amplitude * 1e9:.0f}n"
    control = f"tran 20n 120u\nwrdata {name}.tran.dat i(vlpo)"

    def read(name, log):
        data = load(corner.folder / f"{name}.tran.dat", 2)
        if data[-1, 0] < 120e-6 * (1 - 1e-6):
            raise DeckFailed(f"transient stopped at {data[-1, 0] * 1e6:.1f} us")
        return data

    data = simulate(corner, name, deck(corner, "Inspilo THD", corner.code, source, control), read)

    # project the last ten cycles onto the first five harmonics
    times = np.linspace(20e-6, 120e-6, 20001)
    current = np.interp(times, data[:, 0], data[:, 1])
    harmonics = []
    for k in range(1, 6):
        phase = 2 * np.pi * k * THD_HZ * times
        harmonics.append(math.hypot(np.trapezoid(current * np.cos(phase), times),
                                    np.trapezoid(current * np.sin(phase), times)))
    percent = 100 * math.sqrt(sum(h ** 2 for h in harmonics[1:])) / harmonics[0]
    corner.thd[amplitude] = percent
    say(f"{corner.name}: LP THD {percent:.3f} % at {amplitude * 1e6:g} uA peak")


def guarded(corner, what, task, *args):
    try:
        task(corner, *args)
    except DeckFailed as error:
        corner.failures.append(f"{what}: {error}")
        say(f"{corner.name}: {what} failed: {error}")


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def frequency_axis(axis, ticks):
    import matplotlib.ticker as ticker
    axis.set_xscale("log")
    axis.set_xlim(ticks[0], ticks[-1])
    axis.set_xticks(ticks, [f"{tick:g}" for tick in ticks])
    axis.xaxis.set_minor_formatter(ticker.NullFormatter())
    axis.set_xlabel("frequency (MHz)")


def footer(plot_figure, failed):
    text = f"{VIEW}, ngspice"
    if failed:
        text += "\nfailed, not plotted: " + ", ".join(failed)
    plot_figure.text(0.01, 0.01, text, fontsize=7, color="dimgray", va="bottom")


def save(plot_figure, name):
    path = DOC / name
    plot_figure.savefig(path, dpi=100)
    say(f"wrote {path.relative_to(ROOT)} ({path.stat().st_size / 1024:.0f} kB)")


def plot_response(corners):
    plt = pyplot()
    plot_figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(8, 5))
    failed = []
    for corner in corners:
        if corner.response is None:
            failed.append(f"{corner.name} (no trimmed code)")
            continue
        freq, bpo, lpo = corner.response
        color = COLORS[corner.name]
        label = f"{corner.name}, code {corner.code}"
        magnitude.plot(freq / 1e6, 20 * np.log10(np.abs(bpo)), color=color, label=f"BPO {label}")
        magnitude.plot(freq / 1e6, 20 * np.log10(np.abs(lpo)), color=color, ls="--", label=f"LPO {label}")
        phase.plot(freq / 1e6, np.degrees(np.unwrap(np.angle(bpo))), color=color)
        phase.plot(freq / 1e6, np.degrees(np.unwrap(np.angle(lpo))), color=color, ls="--")
    magnitude.set_title(f"BPO and LPO over IIN at the trimmed code, {TRIM_DC * 1e6:g} uA DC")
    magnitude.set_ylabel("gain (dB)")
    magnitude.set_ylim(-25, 3)
    magnitude.legend(fontsize=7, ncol=3, loc="lower center")
    phase.set_ylabel("phase (deg)")
    phase.set_yticks(range(-180, 91, 45))
    for axis in (magnitude, phase):
        frequency_axis(axis, (0.2, 0.3, 0.5, 1, 2, 3, 5))
        axis.grid(True, which="both", alpha=0.3)
    magnitude.set_xlabel("")
    footer(plot_figure, failed)
    plot_figure.tight_layout(rect=(0, 0.05, 1, 1))
    save(plot_figure, "plot_response.png")


def plot_thd(corners):
    plt = pyplot()
    plot_figure, axis = plt.subplots(figsize=(8, 5))
    failed = []
    for corner in corners:
        if corner.name not in THD_CORNERS:
            continue
        done = [amplitude for amplitude in THD_AMPLITUDES if amplitude in corner.thd]
        failed += [f"{corner.name} {amplitude * 1e6:g} uA" for amplitude in THD_AMPLITUDES
                   if amplitude not in corner.thd]
        if done:
            axis.plot([amplitude * 1e6 for amplitude in done], [corner.thd[amplitude] for amplitude in done],
                      "o-", color=COLORS[corner.name], label=f"{corner.name}, code {corner.code}")
    axis.set_title(f"LP THD at {THD_HZ / 1e3:g} kHz on {THD_DC * 1e6:g} uA DC, trimmed code")
    axis.set_xlabel("input amplitude (uA peak)")
    axis.set_ylabel("LPO THD (%)")
    axis.set_ylim(bottom=0)
    axis.grid(True, alpha=0.3)
    axis.legend()
    footer(plot_figure, failed)
    plot_figure.tight_layout(rect=(0, 0.05, 1, 1))
    save(plot_figure, "plot_thd.png")


def plot_psr(corners):
    plt = pyplot()
    plot_figure, axis = plt.subplots(figsize=(8, 5))
    failed = []
    for corner in corners:
        if corner.supply is None:
            failed.append(corner.name)
            continue
        freq, referred = corner.supply
        axis.plot(freq / 1e6, referred * 1e9, color=COLORS[corner.name], label=f"{corner.name}, code {corner.code}")
    axis.set_title(f"Input-referred BPO for a {PSR_TONE * 1e3:g} mV peak tone on VDD, trimmed code")
    axis.set_ylabel("input-referred current (nA peak)")
    axis.set_ylim(bottom=0)
    frequency_axis(axis, (0.1, 0.2, 0.5, 1, 2, 5, 10))
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    footer(plot_figure, failed)
    plot_figure.tight_layout(rect=(0, 0.05, 1, 1))
    save(plot_figure, "plot_psr.png")


def plot_noise(corners):
    import matplotlib.ticker as ticker
    plt = pyplot()
    plot_figure, axis = plt.subplots(figsize=(8, 5))
    failed = []
    for corner in corners:
        if corner.noise is None:
            failed.append(corner.name)
            continue
        freq, density = corner.noise
        axis.plot(freq / 1e6, density * 1e12, color=COLORS[corner.name],
                    label=f"{corner.name}, code {corner.code}, {corner.noise_rms * 1e9:.1f} nA rms")
    axis.set_title("BPO noise over the BPO gain at each frequency, trimmed code")
    axis.set_ylabel("input-referred noise (pA/sqrt(Hz))")
    axis.set_yscale("log")
    axis.yaxis.set_major_formatter(ticker.FuncFormatter(lambda value, _: f"{value:g}"))
    frequency_axis(axis, (0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1, 2, 3))
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    footer(plot_figure, failed)
    plot_figure.tight_layout(rect=(0, 0.05, 1, 1))
    save(plot_figure, "plot_noise.png")


def write_summary(corners):
    rows = []
    for corner in corners:
        def row(figure_name, value, unit="", note="", digits=3):
            text = "" if value is None else (f"{value}" if isinstance(value, int) else f"{value:.{digits}f}")
            rows.append([corner.name, figure_name, text, unit, note])

        row("trimmed_code", corner.code, note="" if corner.code is not None else "failed")
        row("f0", None if corner.f0 is None else corner.f0 / 1e3, "kHz", f"BPO peak at {TRIM_DC * 1e6:g} uA DC", 1)
        row("q", corner.q, "", "f0 over the -3 dB width of BPO")
        if corner.name in THD_CORNERS:
            for amplitude in THD_AMPLITUDES:
                value = corner.thd.get(amplitude)
                row(f"lp_thd_{amplitude * 1e6:g}ua", value, "%",
                    "failed" if value is None else f"{THD_HZ / 1e3:g} kHz on {THD_DC * 1e6:g} uA DC")
        if corner.supply is not None:
            freq, referred = corner.supply
            worst = int(np.argmax(referred))
            row("psr_peak", referred[worst] * 1e9, "nA",
                f"{PSR_TONE * 1e3:g} mV tone at {freq[worst] / 1e6:.2f} MHz", 1)
            row("noise_rms", corner.noise_rms * 1e9, "nA", "10 kHz to 3 MHz over the peak gain", 2)
            row("bp_peak_gain", corner.peak_gain)
        else:
            row("psr_peak", None, "nA", "failed")
            row("noise_rms", None, "nA", "failed")
        rows += [[corner.name, "note", "", "", note] for note in corner.notes]
        rows += [[corner.name, "failure", "", "", failure] for failure in corner.failures]

    with open(SUMMARY, "w", newline="") as out:
        out.write(f"# generated by scripts/datasheet_plots.py on the {VIEW}\n")
        writer = csv.writer(out, lineterminator="\n")
        writer.writerow(["corner", "figure", "value", "unit", "note"])
        writer.writerows(rows)
    say(f"wrote {SUMMARY.relative_to(ROOT)}")


def main():
    missing = [path for path in NETLISTS if not path.exists()]
    if missing:
        print("datasheet plots: missing " + ", ".join(str(path.relative_to(ROOT)) for path in missing)
              + " (run make extracted)", file=sys.stderr)
        return 1
    started = time.monotonic()
    corners = read_corners()
    for corner in corners:
        corner.folder.mkdir(parents=True, exist_ok=True)
        write_spiceinit(corner.folder, ["set norefvalue"])

    # trim every corner
    say(f"trimming {', '.join(corner.name for corner in corners)} on the {VIEW}")
    with ThreadPoolExecutor(WORKERS) as pool:
        list(pool.map(lambda corner: guarded(corner, "trim", trim), corners))

    # small signal and THD at each trimmed code
    say("small signal and THD at the trimmed codes")
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = []
        for corner in corners:
            if corner.code is None:
                continue
            jobs.append(pool.submit(guarded, corner, "small signal", small_signal))
            if corner.name in THD_CORNERS:
                for amplitude in THD_AMPLITUDES:
                    jobs.append(pool.submit(guarded, corner, f"THD at {amplitude * 1e6:g} uA", thd, amplitude))
        for job in jobs:
            job.result()

    plot_response(corners)
    plot_thd(corners)
    plot_psr(corners)
    plot_noise(corners)
    write_summary(corners)

    failures = [f"{corner.name} {failure}" for corner in corners for failure in corner.failures]
    for failure in failures:
        say(f"failed: {failure}")
    say(f"done in {(time.monotonic() - started) / 60:.1f} min, {len(failures)} failed points")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
