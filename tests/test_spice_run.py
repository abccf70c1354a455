# ----------------------------------------------------------------------------
# test_spice_run.py  composing and reading ngspice runs
# ----------------------------------------------------------------------------

import pytest

import spice_run
from spice_run import BenchError

CTRL = {"ctrl_active_ua": 0.2, "ctrl_pd_first_ua": 0.08, "ctrl_pd_second_ua": 0.07}


def log_of(values, extra=""):
    lines = ["Circuit: * supply", "on_vdd              =  4.313182e-04 from=  4.6875e-05 to=  7.8125e-05"]
    lines += [f"{name} = {value:.10e}" for name, value in values.items()]
    return "\n".join(lines) + "\n" + extra


# ----------------------------------------------------------------------------
# Reading a run
# ----------------------------------------------------------------------------

def test_reads_the_named_figures():
    wanted = list(CTRL)
    assert spice_run.figures(log_of(CTRL), wanted) == pytest.approx(CTRL)


def test_a_missing_figure_fails():
    partial = dict(CTRL)
    del partial["ctrl_pd_second_ua"]
    with pytest.raises(BenchError, match="ctrl_pd_second_ua"):
        spice_run.figures(log_of(partial), list(CTRL))


def test_a_garbled_figure_fails():
    log = log_of(CTRL).replace("ctrl_active_ua = 2.0000000000e-01", "ctrl_active_ua = 2.0e-0x")
    with pytest.raises(BenchError, match="not a number"):
        spice_run.figures(log, list(CTRL))


def test_a_stopped_run_fails_even_with_its_figures():
    log = log_of(CTRL, "doAnalyses: TRAN:  Timestep too small; time = 6.64e-05\n")
    with pytest.raises(BenchError, match="timestep too small"):
        spice_run.figures(log, list(CTRL))


def test_a_failed_measure_fails():
    log = log_of(CTRL, " meas tran ch1_first find v(xdut.ch1) at=79.0u failed!\n")
    with pytest.raises(BenchError):
        spice_run.figures(log, list(CTRL))


def test_nan_fails():
    log = log_of(CTRL).replace("8.0000000000e-02", "nan")
    with pytest.raises(BenchError, match="not finite"):
        spice_run.figures(log, list(CTRL))


# ----------------------------------------------------------------------------
# Composing a deck
# ----------------------------------------------------------------------------

def test_compose_puts_the_paths_into_included_files(tmp_path):
    (tmp_path / "cosim.spice").write_text('a1 [x] [y] m\n.model m d_cosim (sim_args=["$ROOT/ctrl.vvp"])\n')
    (tmp_path / "plain.spice").write_text("R1 a b 1k\n")
    deck = tmp_path / "deck.sp"
    deck.write_text(f"* title\n.include {tmp_path}/cosim.spice\n.include {tmp_path}/plain.spice\n.end\n")
    text = spice_run.compose(deck, "/h.spice", "/n.spice", {"ROOT": "/project"})
    lines = text.split("\n")
    assert lines[:3] == ["* title", ".include /h.spice", ".include /n.spice"]
    assert 'sim_args=["/project/ctrl.vvp"]' in text
    assert f".include {tmp_path}/plain.spice" in lines


def test_compose_fails_on_a_name_without_a_value(tmp_path):
    deck = tmp_path / "deck.sp"
    (tmp_path / "x.spice").write_text("R1 a b 1k\n")
    deck.write_text(f"* title\n.include $KIT/x.spice\n.end\n")
    with pytest.raises(BenchError, match=r"\$KIT"):
        spice_run.compose(deck, "/h", "/n", {"ROOT": "/project"})


def test_compose_fails_on_a_missing_include(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(f"* title\n.include {tmp_path}/none.spice\n.end\n")
    with pytest.raises(BenchError, match="no file"):
        spice_run.compose(deck, "/h", "/n", {"ROOT": "/project"})


def test_a_run_without_the_compiled_ctrl_fails():
    log = log_of(CTRL, "/tmp/ci.ab/build/ctrl/baritone_ctrl.vvp: Unable to open input file.\n")
    with pytest.raises(BenchError, match="unable to open"):
        spice_run.figures(log, list(CTRL))


def test_the_project_link_has_a_lower_case_name(tmp_path):
    root = tmp_path / "Clone.AbC"
    (root / "build" / "ctrl").mkdir(parents=True)
    (root / "build" / "ctrl" / "baritone_ctrl.vvp").write_text("x")
    folder = tmp_path / "Run"
    folder.mkdir()
    name = spice_run.project_link(folder, root)
    assert name == name.lower()
    assert (folder / name / "build" / "ctrl" / "baritone_ctrl.vvp").read_text() == "x"
    assert spice_run.project_link(folder, root) == name
