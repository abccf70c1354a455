#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# fullscale_check.py  transistor THD at the model's 1% level
# ----------------------------------------------------------------------------

import argparse
import math
import re
import shlex
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

COMMAND = "python3 scripts/fullscale_check.py (make fullscale-check)"
CONFIG = "signoff/baritone.toml"
CHECK_CONFIG = "signoff/extra/fullscale_check.toml"
CHECK_BENCH = "fullscale_long"
SOURCE_DECK = "benches/fullscale.sp"
THD_LIMIT_PCT = 1.0

# The sign-off record holds one period of the tone after its lead-in, where
# the decaying modes and the harmonics of a large output cannot be told
# apart, so the check runs the same deck for one more period.
SIGNOFF_TRAN = "tran 100n 1.134m uic"
CHECK_TRAN = "tran 100n 2.134m uic"

MODEL_FIGURES = ("fullscale_in_peak_v", "fullscale_vrms", "fullscale_thd_pct", "thd_1vrms_pct")
TRANSISTOR_FIGURES = ("thd_pct", "fundamental_vrms", "h2_pct", "h3_pct")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class CheckError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading the runs
# ----------------------------------------------------------------------------

def read_figures(path, wanted):
    """The wanted 'name = number' figures of a log, every one of them."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no {path}")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in wanted:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise CheckError(f"unparsed line '{line.strip()}' in {path}") from None
        if not math.isfinite(value):
            raise CheckError(f"{match.group(1)} is {value} in {path}")
        found[match.group(1)] = value
    missing = [name for name in wanted if name not in found]
    if missing:
        raise CheckError(f"no {', '.join(missing)} in {path}")
    return found


def summary(output, bench):
    """signoff's first line about the bench, or else its first line."""
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    named = [line for line in lines if line.startswith(f"{bench} ")]
    return (named or lines or ["signoff printed nothing"])[0]


def netlist_note(output):
    """signoff's note on which blocks ran as schematics, if it gave one."""
    match = re.search(r"Not a sign-off\. (.*?)(?:; runs in .*)?$", output, re.MULTILINE)
    return match.group(1).strip().rstrip(".") if match else ""


def check_bench(config=CHECK_CONFIG):
    """The check's bench, with its deck and post script."""
    with open(config, "rb") as handle:
        benches = tomllib.load(handle).get("bench", [])
    for bench in benches:
        if bench.get("name") == CHECK_BENCH and "post" in bench and "deck" in bench:
            return bench
    raise CheckError(f"{config} holds no {CHECK_BENCH} bench with a deck and a post script")


def write_long_deck(target, source=SOURCE_DECK):
    """The fullscale deck with its record extended, written where the
    check's configuration reads it."""
    text = Path(source).read_text()
    lines = [line.strip() for line in text.splitlines()]
    if lines.count(SIGNOFF_TRAN) != 1:
        raise CheckError(f"{source} holds no single '{SIGNOFF_TRAN}' line to extend")
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text.replace(SIGNOFF_TRAN, CHECK_TRAN, 1))
    return target


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def simulate(bench, corner, folder, extra, runner, config=CONFIG):
    """One signoff sim of one bench at one corner, its output kept beside
    its folder."""
    folder = Path(folder)
    folder.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", config, bench, "--corner", corner, "--out", str(folder)] + extra
    result = runner(command, capture_output=True, text=True)
    output = (result.stdout or "") + (result.stderr or "")
    (folder.parent / f"{folder.name}.out").write_text(shlex.join(command) + "\n" + output)
    return output


def model_level(corner, out, runner=subprocess.run):
    folder = Path(out) / f"model_{corner}"
    output = simulate("model", corner, folder, [], runner)
    try:
        return read_figures(folder / "spec" / "model" / corner / "command.log", MODEL_FIGURES)
    except CheckError as error:
        raise CheckError(f"model bench at {corner}: {summary(output, 'model')} ({error})") from None


def deck_amplitude(path):
    """The amplitude that ngspice takes from a deck, its last definition."""
    values = re.findall(r"(?im)^\.param\s+amplitude\s*=\s*(\S+)", Path(path).read_text(errors="replace"))
    if not values:
        raise CheckError(f"{path} defines no amplitude")
    try:
        return float(values[-1])
    except ValueError:
        raise CheckError(f"unparsed amplitude '{values[-1]}' in {path}") from None


def transistor_thd(corner, amplitude, out, runner=subprocess.run):
    """The post script's figures of the fullscale deck at one amplitude, and
    signoff's note on the netlists."""
    folder = Path(out) / f"fullscale_{corner}"
    output = simulate(CHECK_BENCH, corner, folder, ["--at", f"amplitude={amplitude}"], runner,
                      config=CHECK_CONFIG)
    failed = f"{CHECK_BENCH} at {corner}: {summary(output, CHECK_BENCH)}"
    runs = sorted((folder / "spec" / CHECK_BENCH).glob(f"{corner}*"))
    if len(runs) != 1:
        raise CheckError(f"{failed} ({len(runs)} run folders)")

    # signoff writes the --at value after the deck's own .param, and ngspice
    # takes the last definition. The run's deck is read back, because the
    # deck's 0.712 V would otherwise pass unseen.
    try:
        used = deck_amplitude(runs[0] / "run.sp")
        if abs(used - float(amplitude)) > 1e-9:
            raise CheckError(f"the deck ran at an amplitude of {used} V, not {amplitude} V")

        # A post script that fails its own fit check still prints its
        # figures, which then mean nothing.
        post_log = runs[0] / "post.log"
        errors = [line.strip() for line in post_log.read_text(errors="replace").splitlines()
                  if line.startswith("Error:")] if post_log.is_file() else []
        if errors:
            raise CheckError(f"post script: {errors[0]}")
        return read_figures(post_log, TRANSISTOR_FIGURES), netlist_note(output)
    except CheckError as error:
        raise CheckError(f"{failed} ({error})") from None


def amplitude_text(peak):
    """The deck's amplitude, rounded down to the millivolt so that the
    transistors never run above the model's level."""
    if not (math.isfinite(peak) and peak > 0):
        raise CheckError(f"input peak of {peak} V")
    return f"{math.floor(peak * 1000 + 1e-9) / 1000:.3f}"


def check(corners, out, jobs, runner=subprocess.run):
    """Per corner, the model's figures, the amplitude and the transistor
    figures, or the error that stopped it."""
    results = {corner: {} for corner in corners}

    def model(corner):
        try:
            results[corner]["model"] = model_level(corner, out, runner)
            results[corner]["amplitude"] = amplitude_text(results[corner]["model"]["fullscale_in_peak_v"])
        except CheckError as error:
            results[corner]["error"] = str(error)

    def transistors(corner):
        if "error" in results[corner]:
            return
        try:
            results[corner]["transistors"], results[corner]["netlists"] = transistor_thd(
                corner, results[corner]["amplitude"], out, runner)
        except CheckError as error:
            results[corner]["error"] = str(error)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(model, corners))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(transistors, corners))
    return results


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def verdict(result):
    if "error" in result:
        return "run failed"
    if result["transistors"]["thd_pct"] > THD_LIMIT_PCT:
        return f"above {THD_LIMIT_PCT:g}% THD"
    return "confirmed"


def render(results, run, post):
    """The record in reStructuredText, failures included."""
    lines = [f".. generated by {COMMAND}, do not edit", "",
             "==========================", "Full scale on transistors", "==========================", "",
             "The model bench searches the model's full scale at each corner, the",
             "largest 1 kHz output within 1% THD (harmonics 2 to 10). The fullscale deck",
             "then runs on transistors with the same input and its record extended to",
             "2.134 ms, and its post script fits the decaying modes with the tone and",
             f"its harmonics over two periods of the tone ({post}).",
             "Over the one period of the sign-off record the fit cannot tell the modes",
             "from the harmonics of an output this large (failure note \"Full-scale",
             "check read from one tone period\").",
             f"Every figure below comes from {run}. The model figures come from the model",
             "with its parameters from block runs at the corner, and the transistor",
             "figures from the whole filter as signoff simulates it.", "",
             "The table gives both results at each corner. The input peak is the",
             "amplitude of the tone on either input, as the deck's amplitude parameter",
             "takes it.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Input peak (V)", "     - Model output (Vrms)",
             "     - Model THD (%)", "     - Model THD at 1.0 Vrms (%)",
             "     - Transistor output (Vrms)", "     - Transistor THD (%)",
             "     - Transistor H2 (%)", "     - Transistor H3 (%)", "     - Result"]
    for corner, result in results.items():
        model = result.get("model", {})
        transistors = result.get("transistors", {})
        cells = [result.get("amplitude", "none"),
                 f"{model['fullscale_vrms']:.4g}" if model else "none",
                 f"{model['fullscale_thd_pct']:.4g}" if model else "none",
                 f"{model['thd_1vrms_pct']:.4g}" if model else "none"]
        cells += [f"{transistors[name]:.4g}" if transistors else "none"
                  for name in ("fundamental_vrms", "thd_pct", "h2_pct", "h3_pct")]
        lines += [f"   * - {corner}"] + [f"     - {cell}" for cell in cells + [verdict(result)]]
    notes = sorted({result["netlists"] for result in results.values() if result.get("netlists")})
    if notes:
        lines += ["", "signoff's note on the netlists of the transistor runs: " + " / ".join(notes) + "."]
    failures = [(corner, result["error"]) for corner, result in results.items() if "error" in result]
    if failures:
        lines += ["", "The runs below failed, and their logs are in build/fullscale_check.", ""]
        lines += [f"- {corner}: {error}" for corner, error in failures]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None, runner=subprocess.run):
    parser = argparse.ArgumentParser(description="fullscale deck at the model's 1% level")
    parser.add_argument("--corner", action="append", required=True)
    parser.add_argument("--out", required=True, help="folder for the signoff runs")
    parser.add_argument("--doc", required=True, help="reStructuredText record to write")
    parser.add_argument("--run", required=True, help="name of the run for the record")
    parser.add_argument("--jobs", type=int, default=2, help="signoff runs at once")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be 1 or more")

    bench = check_bench()
    post = bench["post"]
    write_long_deck(bench["deck"])
    results = check(args.corner, Path(args.out), args.jobs, runner)
    Path(args.doc).write_text(render(results, args.run, post))
    failed = [corner for corner, result in results.items() if verdict(result) != "confirmed"]
    for corner, result in results.items():
        print(f"{corner}: {verdict(result)}{': ' + result['error'] if 'error' in result else ''}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
