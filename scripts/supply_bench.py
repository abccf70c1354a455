# ----------------------------------------------------------------------------
# supply_bench.py  supply bench: the macro deck and the ctrl decks, added
# ----------------------------------------------------------------------------
# The macro deck (benches/supply.sp) holds the co-simulated ctrl, whose own
# current comes from a copy mapped to kit cells: active (benches/supply_ctrl.sp)
# and held in PD (benches/supply_ctrl_pd.sp).

import argparse
import os
import re
import sys

from spice_run import BenchError, run, signoff_run

DECKS = {
    "macro": ("benches/supply.sp",
              ["macro_active_ma", "macro_pd_first_ua", "macro_pd_second_ua",
               "macro_pd_vcm_ua", "macro_active_vdd_ma", "pd_ch1_step_v"]),
    "ctrl": ("benches/supply_ctrl.sp", ["ctrl_active_ua"]),
    "ctrl_pd": ("benches/supply_ctrl_pd.sp", ["ctrl_pd_ua"]),
}

# A deck's own check prints a line that starts with this.
DECK_ERROR = re.compile(r"^\s*Error:.*$", re.MULTILINE)


# ----------------------------------------------------------------------------
# Adding the decks
# ----------------------------------------------------------------------------

def add(macro, ctrl, ctrl_pd):
    """The bench's figures from the three decks' figures. Without the active
    ctrl deck (ctrl None) the active current is left out."""
    first = macro["macro_pd_first_ua"] + ctrl_pd["ctrl_pd_ua"]
    second = macro["macro_pd_second_ua"] + ctrl_pd["ctrl_pd_ua"]
    active = {}
    if ctrl is not None:
        active = {"idd_ma": macro["macro_active_ma"] + 1e-3 * ctrl["ctrl_active_ua"],
                  "idd_ctrl_ua": ctrl["ctrl_active_ua"]}
    return {
        **active,
        "idd_vdd_ma": macro["macro_active_vdd_ma"],
        "ipd_ua": max(first, second),
        "ipd_first_ua": first,
        "ipd_second_ua": second,
        "ipd_vcm_ua": macro["macro_pd_vcm_ua"],
        "ipd_ctrl_ua": ctrl_pd["ctrl_pd_ua"],
        "macro_pd_ua": max(macro["macro_pd_first_ua"], macro["macro_pd_second_ua"]),
        "pd_ch1_step_v": macro["pd_ch1_step_v"],
    }


def deck_errors(folder, name):
    """Error lines that a deck's own checks printed."""
    text = (folder / f"{name}.log").read_text(errors="replace")
    return DECK_ERROR.findall(text)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def active_deck_runs(temperature, wanted):
    """Whether the active ctrl deck runs at this temperature (C)."""
    return wanted is None or abs(temperature - wanted) < 0.5


def main():
    parser = argparse.ArgumentParser(description="supply bench")
    parser.add_argument("--active-temp", type=float,
                        help="run the active ctrl deck only at this temperature (C)")
    arguments = parser.parse_args()
    try:
        header, netlist, folder, variables = signoff_run()
        temperature = float(os.environ.get("SIGNOFF_TEMP", "nan"))
        decks = dict(DECKS)
        if not active_deck_runs(temperature, arguments.active_temp):
            del decks["ctrl"]
            print(f"supply_bench: active ctrl deck not run at {temperature:g} C, "
                  f"idd_ma is given at {arguments.active_temp:g} C only")

        results = {}
        for name, (deck, wanted) in decks.items():
            values, cpu = run(name, deck, wanted, header, netlist, folder, variables)
            errors = deck_errors(folder, name)
            if errors:
                raise BenchError(f"{name}: {errors[0].strip()}")
            results[name] = values

            # Each deck's own figures go out as it ends, so that a run whose
            # later deck fails still shows the earlier ones.
            for figure, value in values.items():
                print(f"{figure} = {value:.6g}")
            if cpu is not None:
                print(f"{name}_cpu_s = {cpu:.1f}")

        for name, value in add(results["macro"], results.get("ctrl"), results["ctrl_pd"]).items():
            print(f"{name} = {value:.6g}")
    except (BenchError, OSError) as error:
        print(f"supply_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
