# ----------------------------------------------------------------------------
# supply_bench.py  supply bench: the macro deck and the ctrl deck, added
# ----------------------------------------------------------------------------
# Runs benches/supply.sp (the macro with the co-simulated ctrl) and
# benches/supply_ctrl.sp (ctrl mapped to kit cells, on its own, from the same
# CLK and PD) in ngspice, each under signoff's header and netlist for the
# corner, and prints the pin currents of the two added:
#
#   idd_ma        active current, 12 T to 20 T
#   ipd_ua        PD current, the worse of the two PD windows
#   ipd_first_ua, ipd_second_ua   each PD window
#
# With --macro-only it runs the macro deck alone and prints its own figures
# with macro_pd_ua, the worse of its two PD windows.
#
# It starts in the project's root and works in $SIGNOFF_DIR. It exits non-zero
# when a simulation fails or a figure is missing. Each deck's own figures are
# printed too.

import sys

from spice_run import BenchError, run, signoff_run

DECKS = {
    "macro": ("benches/supply.sp",
              ["macro_active_ma", "macro_pd_first_ua", "macro_pd_second_ua",
               "macro_pd_vcm_ua", "macro_active_vdd_ma", "pd_ch1_step_v"]),
    "ctrl": ("benches/supply_ctrl.sp",
             ["ctrl_active_ua", "ctrl_pd_first_ua", "ctrl_pd_second_ua"]),
}


# ----------------------------------------------------------------------------
# Adding the decks
# ----------------------------------------------------------------------------

def add(macro, ctrl):
    """The bench's figures from the two decks' figures."""
    first = macro["macro_pd_first_ua"] + ctrl["ctrl_pd_first_ua"]
    second = macro["macro_pd_second_ua"] + ctrl["ctrl_pd_second_ua"]
    return {
        "idd_ma": macro["macro_active_ma"] + 1e-3 * ctrl["ctrl_active_ua"],
        "idd_vdd_ma": macro["macro_active_vdd_ma"],
        "idd_ctrl_ua": ctrl["ctrl_active_ua"],
        "ipd_ua": max(first, second),
        "ipd_first_ua": first,
        "ipd_second_ua": second,
        "ipd_vcm_ua": macro["macro_pd_vcm_ua"],
        "ipd_ctrl_ua": max(ctrl["ctrl_pd_first_ua"], ctrl["ctrl_pd_second_ua"]),
        "pd_ch1_step_v": macro["pd_ch1_step_v"],
    }


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    macro_only = sys.argv[1:] == ["--macro-only"]
    if sys.argv[1:] and not macro_only:
        print(f"supply_bench: unknown arguments {' '.join(sys.argv[1:])}", file=sys.stderr)
        return 2
    try:
        header, netlist, folder, variables = signoff_run()
        results = {}
        for name, (deck, wanted) in DECKS.items():
            if macro_only and name != "macro":
                continue
            values, cpu = run(name, deck, wanted, header, netlist, folder, variables)
            results[name] = values
            # Each deck's own figures go out as it ends, so that a run whose
            # second deck fails still shows the first one's.
            for figure, value in values.items():
                print(f"{figure} = {value:.6g}")
            if cpu is not None:
                print(f"{name}_cpu_s = {cpu:.1f}")
        if macro_only:
            macro = results["macro"]
            worse = max(macro["macro_pd_first_ua"], macro["macro_pd_second_ua"])
            print(f"macro_pd_ua = {worse:.6g}")
            return 0
        for name, value in add(results["macro"], results["ctrl"]).items():
            print(f"{name} = {value:.6g}")
    except (BenchError, OSError) as error:
        print(f"supply_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
