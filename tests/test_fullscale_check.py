# ----------------------------------------------------------------------------
# test_fullscale_check.py  runs, parsing and record of the full-scale check
# ----------------------------------------------------------------------------

import subprocess
from pathlib import Path

import pytest

import fullscale_check
from fullscale_check import CheckError

ROOT = Path(__file__).resolve().parents[1]
CHECK_BENCH = fullscale_check.check_bench
NOTE = "Not a sign-off. Schematic of tgate, lshift, nonoverlap, bias; runs in {folder}/spec"

MODEL = {"tt": {"fullscale_in_peak_v": 1.68129, "fullscale_vrms": 2.34905,
                "fullscale_thd_pct": 0.9871, "thd_1vrms_pct": 0.00263},
         "ss_cold": {"fullscale_in_peak_v": 1.52214, "fullscale_vrms": 2.1287,
                     "fullscale_thd_pct": 0.9934, "thd_1vrms_pct": 0.00262}}
TRANSISTORS = {"tt": {"thd_pct": 0.031, "fundamental_vrms": 2.341, "h2_pct": 0.011, "h3_pct": 0.024,
                      "image_max_pct": 0.2, "chopper_ripple_pct": 0.05},
               "ss_cold": {"thd_pct": 0.052, "fundamental_vrms": 2.118, "h2_pct": 0.012,
                           "h3_pct": 0.047, "image_max_pct": 0.3, "chopper_ripple_pct": 0.06}}


class FakeSignoff:
    """Stands in for signoff sim: writes the files that a run leaves, from
    the figures given, or fails the runs named in failures."""

    def __init__(self, model=MODEL, transistors=TRANSISTORS, failures=(), parameter_last=True,
                 post_errors=()):
        self.model = model
        self.transistors = transistors
        self.failures = set(failures)
        self.parameter_last = parameter_last
        self.post_errors = set(post_errors)
        self.commands = []

    def __call__(self, command, capture_output, text):
        config = {"model": "signoff/baritone.toml", "fullscale_long": "signoff/extra/fullscale_check.toml"}
        assert command[:2] == ["signoff", "sim"] and command[2] == config[command[3]]
        assert capture_output and text
        self.commands.append(command)
        bench, corner = command[3], command[command.index("--corner") + 1]
        folder = Path(command[command.index("--out") + 1])
        if (bench, corner) in self.failures:
            return subprocess.CompletedProcess(
                command, 1, f"{bench} {corner}: ngspice stopped: timestep too small\n"
                            + NOTE.format(folder=folder) + "\n", "")
        if bench == "model":
            run = folder / "spec" / "model" / corner
            run.mkdir(parents=True)
            lines = ["The noise figures are an estimate."]
            lines += [f"{name} = {value:.6g}" for name, value in self.model[corner].items()]
            (run / "command.log").write_text("\n".join(lines) + "\n")
        else:
            amplitude = command[command.index("--at") + 1].partition("=")[2]
            run = folder / "spec" / "fullscale_long" / f"{corner}_amplitude_{amplitude}"
            run.mkdir(parents=True)
            deck = [f".param amplitude={amplitude}", ".param amplitude = 0.712",
                    "Vtonep srcp common sin(0 {amplitude} 1k)"]
            if self.parameter_last:
                deck.append(f".param amplitude={amplitude}")
            (run / "run.sp").write_text("* fullscale\n" + "\n".join(deck) + "\n.end\n")
            lines = [f"{name} = {value:.6g}" for name, value in self.transistors[corner].items()]
            if corner in self.post_errors:
                lines.append("Error: the decaying-mode fit fails its check with the poles moved by 0.5%")
            (run / "post.log").write_text("\n".join(lines) + "\n")
        return subprocess.CompletedProcess(command, 0, f"{bench} {corner}: done\n"
                                           + NOTE.format(folder=folder) + "\n", "")


@pytest.fixture(autouse=True)
def long_deck_in_tmp(tmp_path, monkeypatch):
    """The check writes its deck where its configuration reads it; the tests
    keep it out of the build folder."""
    bench = dict(fullscale_check.check_bench(), deck=str(tmp_path / "fullscale_long.sp"))
    monkeypatch.setattr(fullscale_check, "check_bench", lambda: bench)


def run_check(tmp_path, signoff, corners=("tt", "ss_cold")):
    doc = tmp_path / "fullscale_check.rst"
    arguments = [item for corner in corners for item in ("--corner", corner)]
    arguments += ["--out", str(tmp_path / "runs"), "--doc", str(doc), "--run", "a scratch run",
                  "--jobs", "2"]
    return fullscale_check.main(arguments, runner=signoff), doc.read_text()


def table_row(record, corner):
    lines = record.splitlines()
    start = lines.index(f"   * - {corner}")
    return [line.strip()[2:] for line in lines[start + 1:start + 10]]


# ----------------------------------------------------------------------------
# Whole check
# ----------------------------------------------------------------------------

def test_both_corners_confirmed(tmp_path):
    signoff = FakeSignoff()
    code, record = run_check(tmp_path, signoff)
    assert code == 0
    assert record.startswith(".. generated by python3 scripts/fullscale_check.py")
    assert table_row(record, "tt") == ["1.681", "2.349", "0.9871", "0.00263", "2.341", "0.031",
                                       "0.011", "0.024", "confirmed"]
    assert table_row(record, "ss_cold")[0] == "1.522"
    assert table_row(record, "ss_cold")[-1] == "confirmed"
    assert "a scratch run" in record and "failed" not in record
    assert "Schematic of tgate, lshift, nonoverlap, bias." in record


def test_model_runs_come_first_and_set_the_amplitude(tmp_path):
    signoff = FakeSignoff()
    run_check(tmp_path, signoff)
    benches = [command[3] for command in signoff.commands]
    assert benches == ["model", "model", "fullscale_long", "fullscale_long"]
    amplitudes = {command[command.index("--corner") + 1]: command[command.index("--at") + 1]
                  for command in signoff.commands if command[3] == "fullscale_long"}
    assert amplitudes == {"tt": "amplitude=1.681", "ss_cold": "amplitude=1.522"}
    assert (tmp_path / "runs" / "fullscale_tt.out").read_text().startswith("signoff sim")


def test_a_failed_transistor_run_is_recorded_and_fails(tmp_path):
    signoff = FakeSignoff(failures=[("fullscale_long", "ss_cold")])
    code, record = run_check(tmp_path, signoff)
    assert code == 1
    assert table_row(record, "tt")[-1] == "confirmed"
    row = table_row(record, "ss_cold")
    assert row[:2] == ["1.522", "2.129"] and row[4:] == ["none"] * 4 + ["run failed"]
    assert "- ss_cold: fullscale_long at ss_cold: fullscale_long ss_cold: ngspice stopped" in record


def test_a_failed_model_run_skips_its_transistor_run(tmp_path):
    model = {"tt": MODEL["tt"], "ss_cold": {"fullscale_vrms": 2.1287}}
    signoff = FakeSignoff(model=model)
    code, record = run_check(tmp_path, signoff)
    assert code == 1
    assert [command[3] for command in signoff.commands].count("fullscale_long") == 1
    assert table_row(record, "ss_cold") == ["none"] * 8 + ["run failed"]
    assert "no fullscale_in_peak_v, fullscale_thd_pct, thd_1vrms_pct" in record


def test_an_amplitude_that_did_not_reach_the_deck_fails(tmp_path):
    code, record = run_check(tmp_path, FakeSignoff(parameter_last=False))
    assert code == 1
    assert table_row(record, "tt")[-1] == "run failed"
    assert "the deck ran at an amplitude of 0.712 V, not 1.681 V" in record


def test_a_post_script_that_fails_its_fit_check_is_a_failed_run(tmp_path):
    code, record = run_check(tmp_path, FakeSignoff(post_errors=["tt"]))
    assert code == 1
    assert table_row(record, "tt")[4:] == ["none"] * 4 + ["run failed"]
    assert "post script: Error: the decaying-mode fit fails its check" in record
    assert table_row(record, "ss_cold")[-1] == "confirmed"


def test_transistor_thd_above_one_percent_fails(tmp_path):
    transistors = dict(TRANSISTORS, tt=dict(TRANSISTORS["tt"], thd_pct=1.4))
    code, record = run_check(tmp_path, FakeSignoff(transistors=transistors))
    assert code == 1
    assert table_row(record, "tt")[-1] == "above 1% THD"
    assert table_row(record, "ss_cold")[-1] == "confirmed"


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

def test_read_figures(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("Note: a line\nthd_pct = 0.031\nh2_pct=1e-2\nother = x\n")
    assert fullscale_check.read_figures(log, ["thd_pct", "h2_pct"]) == {"thd_pct": 0.031,
                                                                        "h2_pct": 0.01}
    with pytest.raises(CheckError, match="no h3_pct"):
        fullscale_check.read_figures(log, ["thd_pct", "h3_pct"])
    log.write_text("thd_pct = 0.03x\n")
    with pytest.raises(CheckError, match="unparsed"):
        fullscale_check.read_figures(log, ["thd_pct"])
    log.write_text("thd_pct = nan\n")
    with pytest.raises(CheckError, match="nan"):
        fullscale_check.read_figures(log, ["thd_pct"])
    with pytest.raises(CheckError, match="no "):
        fullscale_check.read_figures(tmp_path / "missing.log", ["thd_pct"])


@pytest.mark.parametrize("peak, text", [(1.68129, "1.681"), (0.7129999, "0.712"), (1.0, "1.000"),
                                        (0.712, "0.712")])
def test_amplitude_is_rounded_down_to_the_millivolt(peak, text):
    assert fullscale_check.amplitude_text(peak) == text


@pytest.mark.parametrize("peak", [0.0, -1.0, float("nan")])
def test_amplitude_must_be_positive(peak):
    with pytest.raises(CheckError):
        fullscale_check.amplitude_text(peak)


def test_summary_and_netlist_note():
    output = "model tt: the command of bench model exited with 1\nrow x\n" + NOTE.format(folder="b")
    assert fullscale_check.summary(output, "model").startswith("model tt: the command")
    assert fullscale_check.summary("", "model") == "signoff printed nothing"
    assert fullscale_check.netlist_note(output) == "Schematic of tgate, lshift, nonoverlap, bias"
    assert fullscale_check.netlist_note("nothing\n") == ""


def test_check_bench_comes_from_its_configuration():
    bench = CHECK_BENCH()
    assert bench["deck"].endswith("fullscale_long.sp")
    assert "scripts/fullscale_post.py" in bench["post"]
    stop = float(bench["post"].split("--stop")[1].split()[0])
    assert stop <= 2.134e-3 < stop + 3.90625e-6


def test_long_deck_extends_only_the_record(tmp_path):
    source = ROOT / "benches" / "fullscale.sp"
    deck = fullscale_check.write_long_deck(tmp_path / "long.sp", source=source)
    text = source.read_text()
    assert deck.read_text() == text.replace("tran 100n 1.134m uic", "tran 100n 2.134m uic")
    bad = tmp_path / "bad.sp"
    bad.write_text(text.replace("tran 100n 1.134m uic", "tran 100n 1.2m uic"))
    with pytest.raises(CheckError, match="no single"):
        fullscale_check.write_long_deck(tmp_path / "other.sp", source=bad)
