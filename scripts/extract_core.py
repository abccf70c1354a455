#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# extract_core.py  drawn core extracted, fingers merged
# ----------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ng", "ad", "as", "pd", "ps")
FLOAT_OHMS = "1e15"
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*$")
SCRIPT_DIR = Path(__file__).resolve().parent

# ----------------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------------

def value(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise SystemExit(f"extract_core: cannot read the value {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def spice_number(number):
    if number == 0:
        return "0"
    for suffix, scale in (("", 1.0), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9),
                          ("p", 1e-12), ("f", 1e-15), ("a", 1e-18)):
        if abs(number) >= scale * 0.9999995:
            return f"{number / scale:.6g}{suffix}"
    return f"{number:.6g}"

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def joined_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    return lines


def subckt_ports(text, cell):
    for line in joined_lines(text):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            return [word for word in words[2:] if "=" not in word]
    raise SystemExit(f"extract_core: no subcircuit {cell}")


def schematic_nets(text, cell):
    """Every net of the cell's subcircuit, ports and inner nets."""
    nets, inside = set(), False
    for line in joined_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1].lower() == cell.lower()
            if inside:
                nets.update(word for word in words[2:] if "=" not in word)
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] == "x":
            nets.update(read_instance(line)["nets"])
    return nets


def read_instance(line):
    words = line.split()
    params = [word for word in words[1:] if "=" in word]
    plain = [word for word in words[1:] if "=" not in word]
    return {
        "name": words[0],
        "nets": plain[:-1],
        "model": plain[-1],
        "params": dict(word.split("=", 1) for word in params),
    }


def write_instance(device):
    params = " ".join(f"{key}={text}" for key, text in device["params"].items())
    return " ".join([device["name"], *device["nets"], device["model"], params]).rstrip()


def net_name(net):
    # Magic's generated names end in '#'
    return net.rstrip("#")

# ----------------------------------------------------------------------------
# Finger merge
# ----------------------------------------------------------------------------

def merge_fingers(devices):
    """Parallel MOS fingers joined into one device each, with w, ng, areas and
    perimeters summed. Devices with every terminal on one net (MOS and MIM
    dummies) are dropped. MIM units stay apart, each with its own mismatch."""
    merged = []
    groups = {}
    dropped = 0
    # The finger with the lowest name stands for its group, whatever Magic's order.
    for device in sorted(devices, key=lambda device: natural_key(device["name"])):
        if device["model"].lower() not in MOS_MODELS:
            if len(set(device["nets"])) == 1 and device["model"].lower().startswith("cap_"):
                dropped += 1
            else:
                merged.append(device)
            continue
        drain, gate, source, bulk = device["nets"]
        if drain == gate == source == bulk:
            dropped += 1
            continue
        fixed = tuple(sorted((key, text) for key, text in device["params"].items()
                             if key.lower() not in SUMMED))
        key = (device["model"].lower(), gate, bulk, frozenset((drain, source)), fixed)
        params = {key.lower(): text for key, text in device["params"].items()}
        sums = {name: value(params.get(name, "1" if name == "ng" else "0")) for name in SUMMED}
        if key not in groups:
            first = dict(device, params=dict(device["params"]), sums=sums)
            groups[key] = first
            merged.append(first)
            continue
        first = groups[key]
        if drain != first["nets"][0]:
            sums["ad"], sums["as"] = sums["as"], sums["ad"]
            sums["pd"], sums["ps"] = sums["ps"], sums["pd"]
        for name in SUMMED:
            first["sums"][name] += sums[name]

    for device in merged:
        sums = device.pop("sums", None)
        if sums is None:
            continue
        params = {key: text for key, text in device["params"].items()
                  if key.lower() not in SUMMED + ("pre_layout",)}
        params["w"] = spice_number(sums["w"])
        params["ng"] = str(round(sums["ng"]))
        for name in ("ad", "pd", "as", "ps"):
            params[name] = spice_number(sums[name])

        # the extraction holds the fringe that the kit adds before layout
        params["pre_layout"] = "0"
        device["params"] = params
    return merged, dropped


def natural_key(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def joined_capacitors(capacitors):
    """One capacitor a net pair, the sum of Magic's, sorted by the pair."""
    sums = {}
    for _, first, second, text in capacitors:
        pair = tuple(sorted((first, second), key=natural_key))
        sums[pair] = sums.get(pair, 0.0) + value(text)
    return [[f"C{index}", *pair, spice_number(total)]
            for index, (pair, total) in enumerate(sorted(sums.items(), key=lambda item: [natural_key(net) for net in item[0]]))]


def rewrite(text, cell, ports, ground="VSS"):
    """Magic's flat netlist with the given port order, merged fingers and a
    leak to ground on every net that only capacitors touch."""
    extracted = subckt_ports(text, cell)
    missing = [port for port in ports if port not in extracted]
    if missing:
        raise SystemExit(f"extract_core: {cell} has no label for {' '.join(missing)}")
    extra = [port for port in extracted if port not in ports]
    if extra:
        raise SystemExit(f"extract_core: {cell} has ports not in the schematic: {' '.join(extra)}")

    devices, capacitors, inside, zeros = [], [], False, 0
    for line in joined_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1].lower() == cell.lower()
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] == "x":
            device = read_instance(line)
            device["nets"] = [net_name(net) for net in device["nets"]]
            devices.append(device)
        elif inside and keyword[0] == "c":
            # Magic writes couplings below its resolution as 0 F, which add
            # nothing but matrix entries
            if value(words[3]) == 0:
                zeros += 1
                continue
            # a trailing '$' starts Magic's comment (such as **FLOATING)
            if len(words) > 4 and not words[4].startswith("$"):
                raise SystemExit(f"extract_core: unexpected capacitor in {cell}: {line}")
            capacitors.append([words[0], net_name(words[1]), net_name(words[2]), words[3]])
        elif inside:
            raise SystemExit(f"extract_core: unexpected line in {cell}: {line}")

    merged, dropped = merge_fingers(devices)

    # Magic's order of devices and its split of couplings vary from one build
    # to the next, and the order alone moves ngspice's timestep stops, so the
    # netlist is written in one order: devices by name (merge_fingers), and
    # one capacitor a net pair, sorted.
    capacitors = joined_capacitors(capacitors)

    # nets that only capacitors reach get a leak, or the operating point is singular
    touched = set(ports)
    for device in merged:
        touched.update(device["nets"])
    floating = sorted({net for capacitor in capacitors for net in capacitor[1:3]} - touched)

    lines = [f"* {cell}, C-only extraction by Magic, parallel fingers merged",
             f".subckt {cell} {' '.join(ports)}"]
    lines += [write_instance(device) for device in merged]
    lines += [" ".join(capacitor) for capacitor in capacitors]
    lines += [f"Rleak{index} {net} {ground} {FLOAT_OHMS}" for index, net in enumerate(floating)]
    lines += [f".ends {cell}", ""]

    mos_before = sum(device["model"].lower() in MOS_MODELS for device in devices)
    mos_after = sum(device["model"].lower() in MOS_MODELS for device in merged)
    summary = {"mos_fingers": mos_before, "mos_merged": mos_after, "dummies_dropped": dropped,
               "others": len(merged) - mos_after, "capacitors": len(capacitors),
               "zero_capacitors_dropped": zeros, "floating": len(floating)}
    return "\n".join(lines), summary

# ----------------------------------------------------------------------------
# Magic
# ----------------------------------------------------------------------------

def port_labels_only(source, target, ports):
    """A copy of the GDS with every text but the labels of schematic nets
    removed. The PCells label each NWell 'well', and Magic joins equal labels,
    so wells of different nets would be shorted."""
    import pya

    layout = pya.Layout()
    layout.read(str(source))
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            texts = [shape for shape in cell.shapes(index).each() if shape.is_text()]
            for shape in texts:
                if shape.text.string not in ports:
                    cell.shapes(index).erase(shape)
    layout.write(str(target))


def run_magic(cell, gds, folder):
    tech = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.tech"
    environment = dict(os.environ, EXTRACT_CELL=cell, EXTRACT_GDS=str(gds.resolve()),
                       EXTRACT_DIR=str(folder.resolve()))
    log = folder / "magic.log"
    with open(log, "w") as handle:
        subprocess.run(["magic", "-dnull", "-noconsole", "-T", str(tech),
                        str(SCRIPT_DIR / "extract_core.tcl")],
                       stdin=subprocess.DEVNULL, stdout=handle, stderr=subprocess.STDOUT,
                       env=environment, cwd=folder, check=False)
    output = folder / f"{cell}.magic.spice"
    if "EXTRACT DONE" not in log.read_text() or not output.is_file():
        raise SystemExit(f"extract_core: Magic failed on {cell}, see {log}")
    return output.read_text()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cell")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--schematic", required=True)
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args()

    out = Path(arguments.out)
    folder = out.parent / arguments.cell
    folder.mkdir(parents=True, exist_ok=True)
    ports = subckt_ports(Path(arguments.schematic).read_text(), arguments.cell)

    labelled = folder / f"{arguments.cell}.gds"
    nets = schematic_nets(Path(arguments.schematic).read_text(), arguments.cell)
    port_labels_only(Path(arguments.gds), labelled, nets)
    text, summary = rewrite(run_magic(arguments.cell, labelled, folder), arguments.cell, ports)

    out.write_text(text)
    print(f"{arguments.cell}: " + " ".join(f"{key}={number}" for key, number in summary.items()))


if __name__ == "__main__":
    sys.exit(main())
