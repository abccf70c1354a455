#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_bench.py  model bench: block runs, noise estimate, dynamic range
# ----------------------------------------------------------------------------

import math
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

import ladder_design
import model_run
from spice_run import BenchError, compose, environment, figures

ROOT = Path(__file__).resolve().parent.parent

DECKS = {
    "caps": ("benches/model_caps.sp", ["cap_" + name for name in ladder_design.NAMES]),
    "opamp": ("benches/model_opamp.sp",
              [f"{name}_{state}" for state in ("ch1", "ch2")
               for name in ("a0_db", "gbw_hz", "input_total")]),
}
NOISE_FILE = "noise_off.txt"
DIFFERENTIAL_FILE = "output_gain.csv"
CHOPPER_STATES = ("ch1", "ch2")
CTRL_RTL = "rtl/baritone_ctrl.sv"

# ----------------------------------------------------------------------------
# Constants
# ----------------------------------------------------------------------------

BOLTZMANN       = 1.380649e-23
CLOCK_HZ        = ladder_design.CLOCK_HZ
CHOP_HZ         = CLOCK_HZ / 2
BAND_HZ         = (20.0, 4000.0)
SPOT_HZ         = 1e3

# Share of the peak incremental gain that marks the swing limits
GAIN_SHARE      = 0.5

# Output gain table. It ends at the first level where the gain falls below
# LEAST_GAIN, and sweep points closer than LEVEL_MERGE_V count as one.
LEAST_GAIN      = 1.0
LEVEL_MERGE_V   = 1e-3
REPORT_LEVELS_V = (1.0, 2.0, 2.5, 3.0)

# White floor of the op-amp's input noise, read above the flicker tail and
# within the closed-loop bandwidth that each sample freezes
WHITE_BAND_HZ   = (1e6, 1e7)

# Full-scale search on the model, 1 kHz at 1% THD
TONE_HZ         = 1e3
THD_LIMIT_PCT   = 1.0
REFERENCE_VRMS  = 1.0
SETTLE_S        = 0.6e-3
WINDOW_TONES    = 4
SEARCH_RUNS     = 12
LEVEL_TOLERANCE = 0.005

# ----------------------------------------------------------------------------
# Reading the op-amp run
# ----------------------------------------------------------------------------


def sweep(log, name):
    """Rows of the '<name>_op' and '<name>_gain' lines of a run, in order.

    Each row is (level, outp, outn, gain)."""
    operating = {}
    rows = []
    for line in log.split("\n"):
        words = line.split()
        if len(words) < 3 or words[0] not in (f"{name}_op", f"{name}_gain"):
            continue
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise BenchError(f"not a number: '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"not finite: '{line.strip()}'")
        if words[0].endswith("_op"):
            if len(values) != 3:
                raise BenchError(f"garbled line: '{line.strip()}'")
            operating[values[0]] = values[1:]
        else:
            if values[0] not in operating:
                raise BenchError(f"{name} gain at {values[0]} has no operating point")
            rows.append((values[0], *operating[values[0]], values[1]))
    if len(rows) < 5:
        raise BenchError(f"the {name} sweep holds {len(rows)} points")
    return np.array(rows)


def worse_state(found):
    """The op-amp figures of the worse chopper state: the lower gain and
    unity-gain frequency, and the state with the larger input noise."""
    for name in ("a0_db", "gbw_hz", "input_total"):
        if any(f"{name}_{state}" not in found for state in CHOPPER_STATES):
            raise BenchError(f"no {name} in both chopper states")
    noisier = max(CHOPPER_STATES, key=lambda state: found[f"input_total_{state}"])
    return {"a0_db": min(found[f"a0_db_{state}"] for state in CHOPPER_STATES),
            "gbw_hz": min(found[f"gbw_hz_{state}"] for state in CHOPPER_STATES),
            "noise_state": noisier}


def lower_gain(first, second):
    """One swing sweep from two, with the lower gain at each level."""
    if first.shape != second.shape or not np.allclose(first[:, 0], second[:, 0]):
        raise BenchError("the swing sweeps of the two chopper states differ in their levels")
    rows = first.copy()
    rows[:, 3] = np.minimum(first[:, 3], second[:, 3])
    return rows


def nominal_point(log):
    """Outputs, input and VCMB of the nominal operating point."""
    for line in log.split("\n"):
        words = line.split()
        if words[:1] == ["nominal"]:
            try:
                values = [float(word) for word in words[1:]]
            except ValueError:
                raise BenchError(f"not a number: '{line.strip()}'") from None
            if len(values) != 5 or not all(math.isfinite(value) for value in values):
                raise BenchError(f"garbled line: '{line.strip()}'")
            return dict(zip(("outp", "outn", "vid", "vod", "vcmb"), values))
    raise BenchError("no nominal operating point")


def swing_limits(rows, share=GAIN_SHARE):
    """Output levels, low and high, where the gain falls to share of its peak.

    rows hold (level, outp, outn, gain) with both outputs at one level."""
    level = 0.5 * (rows[:, 1] + rows[:, 2])
    gain = rows[:, 3]
    order = np.argsort(level)
    level, gain = level[order], gain[order]
    peak = int(np.argmax(gain))
    threshold = share * gain[peak]
    limits = []
    for side in (range(peak, -1, -1), range(peak, len(gain))):
        side = list(side)
        outer = next((index for index in side if gain[index] < threshold), None)
        if outer is None:
            raise BenchError("the swing sweep does not reach the gain limit on both sides")
        inner = side[side.index(outer) - 1]
        share_of_step = (gain[inner] - threshold) / (gain[inner] - gain[outer])
        limits.append(float(level[inner] + share_of_step * (level[outer] - level[inner])))
    return limits[0], limits[1]


def lower_differential(first, second):
    """One differential sweep from two, as (output, gain) rows.

    At each setting the smaller output and the lower gain of the two
    chopper states are kept."""
    if first.shape != second.shape or not np.allclose(first[:, 0], second[:, 0]):
        raise BenchError("the differential sweeps of the two chopper states differ in their levels")
    outputs = np.stack([first[:, 1] - first[:, 2], second[:, 1] - second[:, 2]])
    smaller = np.take_along_axis(outputs, np.argmin(np.abs(outputs), axis=0)[None, :], axis=0)[0]
    return np.column_stack([smaller, np.minimum(first[:, 3], second[:, 3])])


def output_gain_table(rows, a0, least=LEAST_GAIN):
    """Differential output levels and gain as a share of a0, for the model.

    rows hold (differential output, gain) from the differential sweep. The
    table runs out from zero output on each side and ends at the first level
    where the gain falls below least, or at the end of the sweep. That level
    is kept, because the op-amp in the loop still reaches it, and beyond it
    the output stands against a rail."""
    rows = np.asarray(rows, dtype=float)
    rows = rows[np.argsort(rows[:, 0], kind="stable")]
    merged = []
    for output, gain in rows:
        if merged and output - merged[-1][0] < LEVEL_MERGE_V:
            merged[-1][1] = min(merged[-1][1], gain)
        else:
            merged.append([output, gain])
    merged = np.array(merged)

    centre = int(np.argmin(np.abs(merged[:, 0])))
    if abs(merged[centre, 0]) > 0.05:
        raise BenchError("the differential sweep holds no point near zero output")
    if abs(merged[centre, 1] / a0 - 1) > 0.05:
        raise BenchError(f"the differential sweep reads {merged[centre, 1]:.6g} at zero output, "
                         f"against A0 of {a0:.6g}")
    kept = [centre]
    for side in (range(centre - 1, -1, -1), range(centre + 1, len(merged))):
        for index in side:
            if merged[index, 1] > 0:
                kept.append(index)
            if merged[index, 1] < least:
                break
    table = merged[sorted(kept)]
    held = table[table[:, 1] >= least, 0]
    if held[0] >= 0 or held[-1] <= 0:
        raise BenchError("the differential sweep has no gain on one side of zero output")
    return table[:, 0], table[:, 1] / a0


def share_at(levels, shares, level):
    """Gain share of the table at a differential output, zero outside it."""
    if not levels[0] <= level <= levels[-1]:
        return 0.0
    return float(np.interp(level, levels, shares))


def read_noise(path):
    """Frequency, input-referred and output noise densities (V/rtHz)."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    if data.shape[1] < 4 or data.shape[0] < 20:
        raise BenchError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns")
    return data[:, 0], data[:, 1], data[:, 3]


def check_noise(frequency, density, output):
    """A .noise result that is negative, not finite or out of range fails.

    A fully-on switch can read negative thermal noise, so every point is
    checked, and the floor and the 1/f rise must both be there."""
    if not (np.all(np.isfinite(density)) and np.all(np.isfinite(output))):
        raise BenchError("the noise spectrum holds values that are not finite")
    if np.any(density <= 0) or np.any(output <= 0):
        raise BenchError("the noise spectrum holds values at or below zero")
    if np.any(np.diff(frequency) <= 0) or frequency[0] > 1.0 or frequency[-1] < 1e6:
        raise BenchError("the noise spectrum does not run from 1 Hz to 1 MHz")
    floor = float(np.median(density[(frequency >= 1e5) & (frequency <= 1e6)]))
    if not 1e-9 <= floor <= 300e-9:
        raise BenchError(f"noise floor of {floor:.3g} V/rtHz is implausible")
    spot = float(np.interp(SPOT_HZ, frequency, density))
    if not density[0] > spot > 0.5 * floor:
        raise BenchError("the noise spectrum shows no 1/f rise toward 1 Hz")


def white_floor(frequency, density, band=WHITE_BAND_HZ):
    """Median input noise density over band, V/rtHz."""
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 5:
        raise BenchError(f"the noise spectrum holds too few points from {band[0]:.3g} "
                         f"to {band[1]:.3g} Hz for the white floor")
    return float(np.median(density[inside]))


# ----------------------------------------------------------------------------
# Chopper folding
# ----------------------------------------------------------------------------


def density_at(frequency, density, at):
    """Power density (V^2/Hz) at each of at, log-log interpolated."""
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if np.any(at < frequency[0]):
        raise ValueError("frequency below the noise spectrum")
    power = np.log(np.asarray(density, dtype=float) ** 2)
    return np.exp(np.interp(np.log(at), np.log(frequency), power))


def chopped_density(frequency, density, at, chop_hz=CHOP_HZ):
    """Input power density (V^2/Hz) at each of at with the chopper running.

    A square-wave chopper moves the noise at f +- k f_chop, k odd, to f with
    weight (2 / (k pi))^2 on each side. The harmonics run as far as the
    spectrum does, and the weight left beyond it takes the density at the
    spectrum's top, so a white spectrum comes back unchanged."""
    at = np.atleast_1d(np.asarray(at, dtype=float))
    total = np.zeros_like(at)
    weight_left = 1.0
    k = 1
    while np.all(at + k * chop_hz <= frequency[-1]):
        weight = (2 / (k * math.pi)) ** 2
        total += weight * (density_at(frequency, density, np.abs(at - k * chop_hz))
                           + density_at(frequency, density, at + k * chop_hz))
        weight_left -= 2 * weight
        k += 2
    if k == 1:
        raise ValueError("the noise spectrum stops below the chopper frequency")
    return total + max(weight_left, 0.0) * density[-1] ** 2


# ----------------------------------------------------------------------------
# Noise estimate
# ----------------------------------------------------------------------------


def injection_gains(coefficients, frequency_hz):
    """Output over a unit injection into each integrator's equation.

    Rows are int1, int2 and int3. Injection into int1 is the ladder's own
    input, into int3 the same ladder mirrored end for end, and into int2 follows
    from int1's equation, V1 (1 - (1 + a11) w) - a21 V2 = q1."""
    c = coefficients
    frequency = np.atleast_1d(np.asarray(frequency_hz, dtype=float))
    w = np.exp(-2j * np.pi * frequency / CLOCK_HZ)
    first = ladder_design.node_gains(dict(c, c_in1=1.0), frequency)
    mirrored = dict(c_in1=1.0, c_11=c["c_33"], c_21=c["c_23"], c_12=c["c_32"],
                    c_32=c["c_12"], c_23=c["c_21"], c_33=c["c_11"])
    third = ladder_design.node_gains(mirrored, frequency)[::-1]
    # H M = I read along M's first column: H1 M11 + H2 M21 = e1
    unit = np.zeros_like(first)
    unit[0] = 1.0
    second = (unit - (1 - (1 + c["c_11"]) * w) * first) / (-w * c["c_12"])
    return np.array([first[2], second[2], third[2]])


def branch_sums(caps):
    """Sum of branch capacitance into each integrator over its own."""
    return np.array([sum(caps[name] for name in ladder_design.BRANCHES
                         if ladder_design.TARGET[name] == integrator) / caps[integrator]
                     for integrator in ladder_design.INTEGRATORS])


def band_grid(band=BAND_HZ, points=2000):
    return np.linspace(band[0], band[1], points)


def output_power(caps, injected, band=BAND_HZ):
    """In-band output noise power (V^2) from noise injected into each
    integrator's equation, injected(f) giving one density row each."""
    frequency = band_grid(band)
    gains = injection_gains(ladder_design.coefficients_from_caps(caps), frequency)
    density = np.asarray(injected(frequency), dtype=float)
    return float(np.trapezoid(np.sum(np.abs(gains) ** 2 * density, axis=0), frequency))


def opamp_factors(caps, frequency):
    """|1 + S - w|^2 of each integrator, S its branch sum.

    An op-amp's input noise e reaches its integrator's equation as
    e (1 + S - w), because the branches take charge from a junction at e and
    the output carries e too."""
    w = np.exp(-2j * np.pi * np.asarray(frequency, dtype=float) / CLOCK_HZ)
    return np.array([np.abs(1 + total - w) ** 2 for total in branch_sums(caps)])


def ktc_densities(caps, temperature_k):
    """kT/C density (V^2/Hz) injected into each integrator's equation.

    Each branch capacitor leaves kT/C of charge noise on each half in each
    phase, so the differential charge into its integrator has variance
    4 kT C per period. Sampled once a period, that is white up to half the
    clock and folded into the band. The CMFB's switched capacitors act on the
    common mode alone and add nothing to the differential output."""
    densities = []
    for integrator in ladder_design.INTEGRATORS:
        fed = sum(caps[name] for name in ladder_design.BRANCHES
                  if ladder_design.TARGET[name] == integrator)
        variance = 4 * BOLTZMANN * temperature_k * fed / caps[integrator] ** 2
        densities.append(variance * 2 / CLOCK_HZ)
    return np.array(densities)


def feedback_factors(caps):
    """CI over CI and its branches, each integrator in its integrating phase."""
    return 1 / (1 + branch_sums(caps))


def sampled_factors(caps, gbw_hz, clock_hz=CLOCK_HZ):
    """Rise of a white floor in band once each integrating phase samples it.

    The closed loop passes the op-amp's noise up to beta GBW, a noise
    bandwidth of pi/2 beta GBW, and one sample a clock period folds all of
    it into the first Nyquist band, pi beta GBW / fs times the floor."""
    return math.pi * feedback_factors(caps) * gbw_hz / clock_hz


def sampled_densities(factors, floor):
    """White density (V^2/Hz) that the sampling adds at each integrator.

    The chopped spectrum already carries the floor once in band, so the
    images add factor - 1 times it."""
    return (np.asarray(factors, dtype=float) - 1) * floor ** 2


def noise_powers(caps, opamp_density, temperature_k, sampled=(0.0, 0.0, 0.0), band=BAND_HZ):
    """In-band output noise power (V^2) of the chopped op-amps, of their
    sampled wideband noise and of kT/C.

    opamp_density(f) is the chopped input power density of one op-amp, and
    sampled holds the white input density that sampling adds at each
    integrator. Both reach the output the same way."""
    opamp = output_power(caps, lambda f: opamp_factors(caps, f) * opamp_density(f), band)
    added = np.asarray(sampled, dtype=float)[:, None]
    wideband = output_power(caps, lambda f: opamp_factors(caps, f) * added, band)
    ktc = ktc_densities(caps, temperature_k)
    thermal = output_power(caps, lambda f: np.outer(ktc, np.ones_like(f)), band)
    return opamp, wideband, thermal


# ----------------------------------------------------------------------------
# Netlist and header
# ----------------------------------------------------------------------------


def area_coefficient(caps, sizes):
    """cap_cmim area capacitance (F/m^2) at the corner, from the run.

    The kit scales only the area term at its cap corners, so the perimeter
    term is taken off at its fixed 40 aF/um."""
    values = []
    for name, (width, length) in sizes.items():
        perimeter = ladder_design.PERIMETER_F_PER_M * 2 * (width + length)
        values.append((caps[name] - perimeter) / (width * length))
    return float(np.median(values))


def drawn_sizes(path):
    """Width and length of every ladder capacitor in a ladder_caps file."""
    text = Path(path).read_text()
    sizes = {}
    for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", "\n".join(
            line[6:] for line in text.splitlines() if line.strip().lower().startswith(".param"))):
        sizes[key.lower()] = float(value)
    return {name: (sizes[f"{name}_w"], sizes[f"{name}_l"]) for name in ladder_design.NAMES}


def subcircuit(netlist_text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends", netlist_text)
    if not match:
        raise BenchError(f"no subcircuit {name} in the netlist")
    return match.group(0)


def cmfb_share(netlist_text, area_f_per_m2):
    """Share of the common-mode error that one refresh removes.

    With the loop closed, CMC stays where stage 2 needs it, so a refresh
    shares charge between the refresh capacitor (Cr) and the sense capacitor
    with its coupling to CMC (Cs), and removes Cr / (Cr + Cs) of the error."""
    body = subcircuit(netlist_text, "cmfb")
    sense, refresh, refresh_pairs = [], [], set()
    for line in body.splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        if len(words) >= 4 and words[3].lower() == "cap_cmim":
            values = {key.lower(): value for key, value in
                      (word.split("=", 1) for word in words[4:] if "=" in word)}
            width, length = spice_number(values["w"]), spice_number(values["l"])
            capacitance = (area_f_per_m2 * width * length
                           + ladder_design.PERIMETER_F_PER_M * 2 * (width + length))
            nodes = {words[1].upper(), words[2].upper()}
            if "CMC" in nodes and nodes & {"OUTP", "OUTN"}:
                sense.append(capacitance)
            else:
                refresh.append(capacitance)
                refresh_pairs.add(frozenset(nodes))
        elif words[0][0].upper() == "C" and len(words) >= 4:
            nodes = {words[1].upper(), words[2].upper()}
            if "CMC" in nodes and nodes & {"OUTP", "OUTN"}:
                sense.append(spice_number(words[3]))
    # A drawn capacitor may be split into parallel units.
    if len(refresh_pairs) != 2 or not sense:
        raise BenchError(f"the cmfb holds {len(refresh_pairs)} refresh capacitors, expected 2")
    cs, cr = sum(sense) / 2, sum(refresh) / 2
    return cr / (cr + cs)


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?\w*", text.strip().lower())
    if not match:
        raise BenchError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def header_temperature(header_text):
    match = re.search(r"(?im)^\.temp\s+(\S+)", header_text)
    if not match:
        raise BenchError("the header sets no temperature")
    return float(match.group(1)) + 273.15


def ready_edges(root=ROOT):
    match = re.search(r"parameter\s+int\s+READY_EDGES\s*=\s*(\d+)", (root / CTRL_RTL).read_text())
    if not match:
        raise BenchError(f"no READY_EDGES in {CTRL_RTL}")
    return int(match.group(1))


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------


def run_deck(name, header, netlist, folder):
    """Run one deck under the header and netlist. Its log, its named figures
    and the CPU seconds of ngspice."""
    deck, wanted = DECKS[name]
    path = Path(folder) / f"model_{name}.sp"
    path.write_text(compose(deck, header, netlist, {}))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    # ngspice's notes go to stderr and can break a line of stdout, so the two
    # are kept apart and both are searched for failures.
    with open(Path(folder) / f"model_{name}.log", "w") as log, \
            open(Path(folder) / f"model_{name}.err", "w") as errors:
        code = subprocess.call(["ngspice", "-b", path.name], cwd=folder,
                               stdout=log, stderr=errors)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = (Path(folder) / f"model_{name}.log").read_text(errors="replace")
    notes = (Path(folder) / f"model_{name}.err").read_text(errors="replace")
    if code != 0:
        raise BenchError(f"{name}: ngspice exited with {code}, see model_{name}.log")

    # A failed operating point falls back to a transient one, and KLU breaks
    # .noise, so either voids the run.
    if "transient op started" in (text + notes).lower():
        raise BenchError(f"{name}: an operating point fell back to a transient, see model_{name}.err")
    if "Using KLU" in text + notes:
        raise BenchError(f"{name}: the run used KLU, see model_{name}.log")
    try:
        figures(notes, [])
        return text, figures(text, wanted), cpu
    except BenchError as error:
        raise BenchError(f"{name}: {error}, see model_{name}.log") from None


def write_differential(path, rows, a0):
    """The differential sweep behind the model's output gain."""
    with open(path, "w") as handle:
        handle.write("# generated by python3 scripts/model_bench.py from model_opamp.log "
                     "(lower gain of the two chopper states)\n")
        handle.write("differential_v,gain,share\n")
        for output, gain in sorted(rows.tolist()):
            handle.write(f"{output:.6g},{gain:.6g},{gain / a0:.6g}\n")


def block_runs(header, netlist, folder):
    """Every block figure at the corner, with the run records behind them."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    results = {"cpu": {}}

    _, caps, cpu = run_deck("caps", header, netlist, folder)
    results["cpu"]["caps"] = cpu
    caps = {name: caps["cap_" + name] for name in ladder_design.NAMES}
    if not all(value > 0 for value in caps.values()):
        raise BenchError("a ladder capacitor reads zero or less")
    results["caps"] = caps

    log, found, cpu = run_deck("opamp", header, netlist, folder)
    results["cpu"]["opamp"] = cpu
    found = worse_state(found)
    a0 = 10 ** (found["a0_db"] / 20)
    nominal = nominal_point(log)
    low_half, high_half = swing_limits(lower_gain(sweep(log, "cm"), sweep(log, "cm2")))
    differential = lower_differential(sweep(log, "dm"), sweep(log, "dm2"))
    levels, shares = output_gain_table(differential, a0)
    write_differential(folder / DIFFERENTIAL_FILE, differential, a0)

    # The spectrum of the noisier state stands as the op-amp's noise.
    shutil.copyfile(folder / f"noise_{found['noise_state']}.txt", folder / NOISE_FILE)
    frequency, density, output = read_noise(folder / NOISE_FILE)
    check_noise(frequency, density, output)

    netlist_text = Path(netlist).read_text(errors="replace")
    area = area_coefficient(caps, drawn_sizes(ROOT / ladder_design.CAPS_FILE))
    results.update({
        "a0": a0,
        "a0_db": found["a0_db"],
        "gbw_hz": found["gbw_hz"],
        "vos": nominal["vod"] / a0 - nominal["vid"],
        "vout_half_low": low_half,
        "vout_half_high": high_half,
        "gain_levels": levels,
        "gain_shares": shares,
        "cmfb_share": cmfb_share(netlist_text, area),
        "noise": (frequency, density),
        "temperature_k": header_temperature(Path(header).read_text(errors="replace")),
    })
    return results


def parameters_from(results):
    """Model parameters from the block figures."""
    params = {name.upper(): results["caps"][name] for name in ladder_design.NAMES}
    params.update({
        "A0": results["a0"],
        "GBW_HZ": results["gbw_hz"],
        "OUTPUT_GAIN": model_run.table_text(zip(results["gain_levels"], results["gain_shares"])),
        "VOS": results["vos"],
        "CMFB_SHARE": results["cmfb_share"],
        "READY_EDGES": ready_edges(),
    })
    # CM_RELEASE comes from no block run here and keeps the model's value.
    params["CM_RELEASE"] = model_run.PARAMETERS["CM_RELEASE"][1]
    missing = set(model_run.PARAMETERS) - set(params)
    if missing:
        raise BenchError("no value for " + ", ".join(sorted(missing)))
    return params


def extract_parameters(header, netlist, folder):
    """Model parameters at the corner, from the block runs alone."""
    return parameters_from(block_runs(header, netlist, folder))


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------


def tone_record(params, folder, peak):
    periods = int(math.ceil((SETTLE_S + WINDOW_TONES / TONE_HZ) * CLOCK_HZ))
    record = model_run.run_tones(params, folder, [(TONE_HZ, peak)], periods)
    thd = model_run.thd_pct(record, TONE_HZ, SETTLE_S)
    gain = model_run.tone_gain_db(record, TONE_HZ, peak, SETTLE_S)
    if not (math.isfinite(thd) and math.isfinite(gain)):
        raise BenchError(f"the model run at {peak} V gives no finite THD or gain")
    return thd, peak * 10 ** (gain / 20) / math.sqrt(2)


def full_scale(params, folder, measure=tone_record):
    """Largest differential output (Vrms) at 1 kHz within 1% THD, with its
    differential input peak, its THD and the count of model runs.

    The search bisects the input level in a bounded count of runs, from
    half to twice the nearer end of the output gain table."""
    levels = [level for level, _ in model_run.table_pairs(params["OUTPUT_GAIN"])]
    reach = min(-levels[0], levels[-1])
    low, high = 0.5 * reach, 2.0 * reach
    runs = 0
    thd_low, rms_low = measure(params, folder, low)
    thd_high, _ = measure(params, folder, high)
    runs += 2
    if not thd_low <= THD_LIMIT_PCT < thd_high:
        raise BenchError(f"THD of {thd_low:.3g} % and {thd_high:.3g} % at {low:.3g} and "
                         f"{high:.3g} V do not bracket {THD_LIMIT_PCT} %")
    while high / low > 1 + LEVEL_TOLERANCE:
        if runs >= SEARCH_RUNS:
            raise BenchError(f"the full-scale search did not close in {SEARCH_RUNS} runs")
        middle = math.sqrt(low * high)
        thd, rms = measure(params, folder, middle)
        runs += 1
        if thd <= THD_LIMIT_PCT:
            low, rms_low, thd_low = middle, rms, thd
        else:
            high = middle
    return rms_low, low, thd_low, runs


def reference_level(params, folder, measure=tone_record):
    """THD (%) and output (Vrms) at the input that gives 1.0 Vrms through
    the nominal gain at 1 kHz, as the fullscale deck drives it."""
    peak = math.sqrt(2) * REFERENCE_VRMS / 10 ** (ladder_design.nominal_gain_db(TONE_HZ) / 20)
    return measure(params, folder, peak)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------


def bench(header, netlist, folder):
    """Every figure of the bench, in print order."""
    results = block_runs(header, netlist, folder)
    params = parameters_from(results)
    frequency, density = results["noise"]
    caps = results["caps"]

    off_spot = float(np.interp(SPOT_HZ, frequency, density))
    on_spot = math.sqrt(float(chopped_density(frequency, density, SPOT_HZ)[0]))
    floor = white_floor(frequency, density)
    factors = sampled_factors(caps, results["gbw_hz"])
    baseband_power, sampled_power, ktc_power = noise_powers(
        caps, lambda f: chopped_density(frequency, density, f), results["temperature_k"],
        sampled_densities(factors, floor))
    opamp_power = baseband_power + sampled_power
    noise_rms = math.sqrt(opamp_power + ktc_power)

    model_folder = Path(folder) / "model"
    fullscale_vrms, peak, fullscale_thd, runs = full_scale(params, model_folder)
    thd_reference, rms_reference = reference_level(params, model_folder)
    levels, shares = results["gain_levels"], results["gain_shares"]
    values = {
        "dr_db": 20 * math.log10(fullscale_vrms / noise_rms),
        "chop_gain_db": 20 * math.log10(off_spot / on_spot),
        "a0_db": results["a0_db"],
        "gbw_mhz": results["gbw_hz"] / 1e6,
        "vout_half_low_v": results["vout_half_low"],
        "vout_half_high_v": results["vout_half_high"],
        "gain_table_low_v": levels[0],
        "gain_table_high_v": levels[-1],
        "gain_table_low_share": shares[0],
        "gain_table_high_share": shares[-1],
    }
    # The lower share of the two signs, at each reported output
    for level in REPORT_LEVELS_V:
        name = f"gain_share_{level:.1f}".replace(".", "v")
        values[name] = min(share_at(levels, shares, level), share_at(levels, shares, -level))
    values.update({
        "vos_mv": results["vos"] * 1e3,
        "cmfb_share": results["cmfb_share"],
        "noise_off_1k_nv": off_spot * 1e9,
        "noise_on_1k_nv": on_spot * 1e9,
        "noise_floor_nv": floor * 1e9,
        "noise_factor_int1": factors[0],
        "noise_factor_int2": factors[1],
        "noise_factor_int3": factors[2],
        "noise_out_uv": noise_rms * 1e6,
        "ktc_uv": math.sqrt(ktc_power) * 1e6,
        "opamp_baseband_uv": math.sqrt(baseband_power) * 1e6,
        "opamp_sampled_uv": math.sqrt(sampled_power) * 1e6,
        "opamp_noise_uv": math.sqrt(opamp_power) * 1e6,
        "fullscale_vrms": fullscale_vrms,
        "fullscale_in_peak_v": peak / 2,
        "fullscale_thd_pct": fullscale_thd,
        "thd_1vrms_pct": thd_reference,
        "out_1vrms_vrms": rms_reference,
        "model_runs": runs + 1,
        "caps_cpu_s": results["cpu"]["caps"],
        "opamp_cpu_s": results["cpu"]["opamp"],
    })
    for name, value in values.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
    return values


def main():
    try:
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        folder = Path(environment("SIGNOFF_DIR"))
        values = bench(header, netlist, folder)
    except (BenchError, OSError, RuntimeError, ValueError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    print("The noise figures are an estimate from .noise with chopper folding, the wideband "
          "noise that each phase samples, and kT/C. fullscale_in_peak_v is the peak on either "
          "input.")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
