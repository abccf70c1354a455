#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_run.py  filter model runs, tone gain and THD
# ----------------------------------------------------------------------------

import argparse
import math
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("model/baritone_model.sv", "model/tb_model_tones.sv", "rtl/baritone_ctrl.sv")
TOP = "tb_model_tones"
PARAMETER_FILE = "model_params.svh"
RECORD_FILE = "tones.txt"
IVERILOG = "iverilog"
VVP = "vvp"
HARMONICS = range(2, 11)
CLOCK_PERIOD_S = 1 / 256e3

# ----------------------------------------------------------------------------
# Model parameters
# ----------------------------------------------------------------------------

# name: (unit, default). The capacitors are the drawn sizes of the ladder
# netlist at nominal cap_cmim, and the rest are the architecture's budgets,
# except VOS, which is a placeholder until a block run supplies it.
# OUTPUT_GAIN lists differential output (V) and gain as a share of A0 in
# pairs, and its default holds A0 flat over 0.5 to 2.5 V on each output.
PARAMETERS = {
    "CI1":         ("F",   5.647865e-12),
    "CI2":         ("F",   9.236272e-12),
    "CI3":         ("F",   5.939383e-12),
    "C_IN1":       ("F",   6.066484e-13),
    "C_11":        ("F",   4.499998e-13),
    "C_21":        ("F",   4.521805e-13),
    "C_12":        ("F",   6.787519e-13),
    "C_32":        ("F",   4.499998e-13),
    "C_23":        ("F",   6.599964e-13),
    "C_33":        ("F",   4.499998e-13),
    "A0":          ("V/V", 3162.3),
    "GBW_HZ":      ("Hz",  5.0e6),
    "OUTPUT_GAIN": ("V, share of A0", "-2.0 1.0 2.0 1.0"),
    "VOS":         ("V",   1.0e-3),
    "CMFB_SHARE":  ("",    0.4),
    "CM_RELEASE":  ("V",   75.0e-3),
    "READY_EDGES": ("",    10),
}


def table_text(pairs):
    """A table parameter's string from (level, value) pairs."""
    return " ".join(f"{level:.6g} {value:.6g}" for level, value in pairs)


def table_pairs(text):
    """(level, value) pairs of a table parameter's string."""
    try:
        words = [float(word) for word in text.split()]
    except ValueError:
        raise ValueError(f"'{text[:60]}' is not a list of numbers") from None
    if len(words) % 2 or not all(math.isfinite(word) for word in words):
        raise ValueError(f"'{text[:60]}' is not a list of finite pairs")
    return list(zip(words[0::2], words[1::2]))


def write_parameters(params, folder):
    """folder/model_params.svh with one .NAME(value) override per entry."""
    entries = []
    for name, value in params.items():
        if name not in PARAMETERS:
            raise ValueError(f"{name} is not a model parameter")
        if isinstance(PARAMETERS[name][1], str):
            entries.append(f'.{name}("{table_text(table_pairs(value))}")')
            continue
        if name == "READY_EDGES":
            if int(value) != value or value < 3:
                raise ValueError(f"READY_EDGES = {value} is not an edge count above 2")
            entries.append(f".{name}({int(value)})")
            continue
        value = float(value)
        if not math.isfinite(value):
            raise ValueError(f"{name} = {value} is not finite")
        entries.append(f".{name}({value!r})")
    path = Path(folder) / PARAMETER_FILE
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(",\n".join(entries) + "\n")
    return path


def read_parameters(path):
    """The overrides of a model_params.svh, as write_parameters wrote them."""
    params = {}
    for entry in Path(path).read_text().replace("\n", "").split(","):
        entry = entry.strip()
        if not entry:
            continue
        match = re.fullmatch(r'\.(\w+)\(("[-+0-9.eE ]*"|[^\s"]+)\)', entry)
        if not match or match.group(1) not in PARAMETERS:
            raise ValueError(f"{path}: '{entry}' is not a model parameter override")
        name, value = match.groups()
        if isinstance(PARAMETERS[name][1], str) != value.startswith('"'):
            raise ValueError(f"{path}: '{entry}' has the wrong kind of value")
        params[name] = value.strip('"') if value.startswith('"') else float(value)
    return params


# ----------------------------------------------------------------------------
# Model run
# ----------------------------------------------------------------------------

def _call(command, folder, what):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise RuntimeError(f"{what}: {error}") from error
    if result.returncode != 0:
        raise RuntimeError(f"{what} exited with {result.returncode}:\n"
                           f"{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result


def run_tones(params, folder, tones, periods):
    """Record of one model run, one sample a CLK period, with the tone
    frequencies under "tones".

    Each tone is (frequency in Hz, differential peak in V), at most two.
    A folder holds one run at a time.
    """
    if not 1 <= len(tones) <= 2:
        raise ValueError("the testbench takes one or two tones")
    periods = int(periods)
    if periods < 1:
        raise ValueError("periods must be at least 1")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    write_parameters(params, folder)
    record_path = folder / RECORD_FILE
    record_path.unlink(missing_ok=True)

    executable = folder / f"{TOP}.vvp"
    _call([IVERILOG, "-g2012", "-I", str(folder), "-o", str(executable), "-s", TOP]
          + [str(ROOT / source) for source in SOURCES], folder, "iverilog")

    arguments = [f"+periods={periods}", f"+out={RECORD_FILE}"]
    for index, (frequency, peak) in enumerate(list(tones) + [(0.0, 0.0)] * (2 - len(tones)), 1):
        arguments += [f"+f{index}={float(frequency)!r}", f"+a{index}={float(peak)!r}"]
    result = _call([VVP, "-n", str(executable)] + arguments, folder, "vvp")
    if "FATAL" in result.stdout or "ERROR" in result.stdout:
        raise RuntimeError(f"vvp reported an error:\n{result.stdout[-2000:]}")

    if not record_path.exists():
        raise RuntimeError(f"{record_path} was not written")
    try:
        data = np.loadtxt(record_path, ndmin=2)
    except ValueError as error:
        raise RuntimeError(f"{record_path}: {error}") from error
    if data.shape != (periods, 3):
        raise RuntimeError(f"{record_path} holds {data.shape[0]} rows of {data.shape[1]}, "
                           f"expected {periods} of 3")
    if not np.all(np.isfinite(data)):
        raise RuntimeError(f"{record_path} holds values that are not finite")
    if periods > 1 and np.max(np.abs(np.diff(data[:, 0]) - CLOCK_PERIOD_S)) > 0.5e-12:
        raise RuntimeError(f"{record_path} is not one line a CLK period")
    return {"time": data[:, 0], "outp": data[:, 1], "outn": data[:, 2],
            "tones": np.array([float(frequency) for frequency, _ in tones])}


# ----------------------------------------------------------------------------
# Tone fit
# ----------------------------------------------------------------------------

def _window(record, freq_hz, start_s):
    """Time and differential output over the most whole tone periods after
    start_s."""
    time_s = np.asarray(record["time"], dtype=float)
    differential = np.asarray(record["outp"], dtype=float) - np.asarray(record["outn"], dtype=float)
    if len(time_s) < 3:
        raise ValueError("the record is too short")
    sample = float(np.median(np.diff(time_s)))
    first = int(np.searchsorted(time_s, start_s - 1e-3 * sample))
    per_tone = 1.0 / (freq_hz * sample)
    whole = int(np.floor((len(time_s) - first) / per_tone + 1e-9))
    if whole < 1:
        raise ValueError(f"no whole period of {freq_hz} Hz after {start_s} s")
    count = int(round(whole * per_tone))
    count = min(count, len(time_s) - first)
    return time_s[first:first + count], differential[first:first + count], sample


def _fit(record, time_s, values, frequencies):
    """Amplitudes of the given frequencies in a least-squares fit with DC
    and the chopper ripple, which alternates from one sample to the next.

    The record's other tones join the fit, because the window holds whole
    periods of the first frequency only.
    """
    wanted = list(frequencies)
    others = [frequency for frequency in record.get("tones", [])
              if not any(abs(frequency - each) < 1e-6 * each for each in wanted)]
    sample = np.median(np.diff(time_s))
    columns = [np.cos(np.pi * np.round((time_s - time_s[0]) / sample)), np.ones_like(time_s)]
    for frequency in wanted + others:
        phase = 2 * np.pi * frequency * time_s
        columns += [np.cos(phase), np.sin(phase)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return np.hypot(solution[2::2], solution[3::2])[:len(wanted)]


def tone_gain_db(record, freq_hz, diff_peak_v, start_s):
    """Gain of the differential output at one tone, dB."""
    time_s, differential, _ = _window(record, freq_hz, start_s)
    amplitude = _fit(record, time_s, differential, [freq_hz])[0]
    return float(20 * np.log10(amplitude / diff_peak_v))


def thd_pct(record, freq_hz, start_s):
    """RSS of harmonics 2 to 10 over the fundamental, percent."""
    time_s, differential, sample = _window(record, freq_hz, start_s)
    highest = max(HARMONICS) * freq_hz
    if highest >= 0.5 / sample:
        raise ValueError(f"harmonic {max(HARMONICS)} of {freq_hz} Hz lies at or above "
                         f"half the record's sample rate")
    for tone in record.get("tones", []):
        if any(abs(tone - k * freq_hz) < 1e-6 * tone for k in HARMONICS):
            raise ValueError(f"the record's tone at {tone} Hz lies on a harmonic of {freq_hz} Hz")
    amplitudes = _fit(record, time_s, differential,
                      [freq_hz] + [k * freq_hz for k in HARMONICS])
    return float(100 * np.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0])


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def _assignment(text):
    name, _, value = text.partition("=")
    if name not in PARAMETERS or not value:
        raise argparse.ArgumentTypeError(f"{text} is not NAME=value with a model parameter")
    return name, value if isinstance(PARAMETERS[name][1], str) else float(value)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path)
    parser.add_argument("--tone", nargs=2, type=float, action="append", metavar=("HZ", "PEAK_V"),
                        required=True)
    parser.add_argument("--periods", type=int, default=600)
    parser.add_argument("--start", type=float, default=1e-3, help="window start, s")
    parser.add_argument("--set", type=_assignment, action="append", default=[],
                        metavar="NAME=VALUE")
    arguments = parser.parse_args(argv)

    started = time.perf_counter()
    record = run_tones(dict(arguments.set), arguments.folder, arguments.tone, arguments.periods)
    elapsed = time.perf_counter() - started
    print(f"run_s = {elapsed:.3f}")
    for frequency, peak in arguments.tone:
        gain = tone_gain_db(record, frequency, peak, arguments.start)
        print(f"gain_{frequency:.0f}_db = {gain:.4f}")
        if len(arguments.tone) == 1:
            print(f"thd_{frequency:.0f}_pct = {thd_pct(record, frequency, arguments.start):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
