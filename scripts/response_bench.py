# ----------------------------------------------------------------------------
# response_bench.py  transistor tones, then the model at the same tones
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import model_bench
import model_run
from spice_run import BenchError, figures, run, signoff_run

DECK = "benches/response.sp"
POST = ["python3", "scripts/response_post.py", "--start", "46.875e-6", "--stop", "546.875e-6"]
POST_FIGURES = ["gain_2k_db", "gain_8k_db", "nominal_2k_db", "gain_2k_err_db",
                "atten_8k_db", "gain_2k_fit_spread_db", "atten_8k_fit_spread_db",
                "fit_residual_uv"]

# Each tone is 0.212 V on either input, as in the transistor deck.
TONES = [(2e3, 0.424), (8e3, 0.424)]

# The model is cheap, so it settles for 1 ms (ten times the slowest time
# constant of the ladder) and is read over 2 ms, whole periods of both tones.
MODEL_PERIODS = 768
MODEL_START_S = 1e-3


# ----------------------------------------------------------------------------
# Transistor record
# ----------------------------------------------------------------------------

def transistor_figures(header, netlist, folder, variables):
    _, cpu = run("response", DECK, [], header, netlist, folder, variables)
    if cpu is not None:
        print(f"transistor_cpu_s = {cpu:.1f}", flush=True)
    post = subprocess.run(POST, capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    (folder / "post.log").write_text(post.stdout + post.stderr)
    if post.returncode != 0:
        reasons = [line for line in post.stdout.split("\n") if line.startswith("Error:")]
        raise BenchError(f"response_post.py exited with {post.returncode}, see post.log"
                         + "".join(f"\n{line}" for line in reasons))
    return figures(post.stdout, POST_FIGURES)


# ----------------------------------------------------------------------------
# Model at the same corner
# ----------------------------------------------------------------------------

def model_figures(header, netlist, folder):
    params = model_bench.extract_parameters(header, netlist, folder)
    model_folder = folder / "model"
    model_folder.mkdir(exist_ok=True)
    try:
        record = model_run.run_tones(params, model_folder, TONES, MODEL_PERIODS)
    except RuntimeError as error:
        raise BenchError(f"model: {error}") from None
    gain_2k = model_run.tone_gain_db(record, 2e3, 0.424, MODEL_START_S)
    gain_8k = model_run.tone_gain_db(record, 8e3, 0.424, MODEL_START_S)
    return {"model_gain_2k_db": gain_2k, "model_atten_8k_db": gain_2k - gain_8k}


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    try:
        header, netlist, folder, variables = signoff_run()

        # The transistor figures go out first, so that a run whose model part
        # fails still shows them.
        transistor = transistor_figures(header, netlist, folder, variables)
        for name, value in transistor.items():
            print(f"{name} = {value:.6g}", flush=True)

        model = model_figures(header, netlist, folder)
        for name, value in model.items():
            print(f"{name} = {value:.6g}")
        error = abs(model["model_gain_2k_db"] - transistor["gain_2k_db"])
        print(f"model_err_db = {error:.6g}")

        # The model figure has no fit, so its spread is the transistor gain's.
        print(f"model_err_fit_spread_db = {transistor['gain_2k_fit_spread_db']:.6g}")
    except (BenchError, OSError) as error:
        print(f"response_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
