# ----------------------------------------------------------------------------
# spice_run.py  ngspice runs of command benches under signoff
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FAILURES = ("timestep too small", "simulation(s) aborted", "no such vector",
            "out of interval", "failed!", "is not available",
            "unable to open input file", "mismatched xspice/co-simulator")


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def compose(deck, header, netlist, variables):
    """The deck under its title, with signoff's header and netlist, and each
    $NAME of variables put in, also in the files that it includes where one
    holds such a name (d_cosim's path to the compiled ctrl)."""
    lines = Path(deck).read_text().split("\n")
    body = []
    for line in lines[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            path = Path(substitute(words[1], variables)).resolve()
            if not path.is_file():
                raise BenchError(f"{deck}: no file {path} to include")
            text = path.read_text(errors="replace")
            if any("$" + name in text for name in variables):
                body.append(substitute(text, variables))
                continue
            line = f".include {path}"
        body.append(substitute(line, variables))
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def substitute(text, variables):
    for name, value in variables.items():
        text = text.replace("$" + name, value)
    left = re.search(r"\$[A-Z_]+", text)
    if left:
        raise BenchError(f"no value for {left.group(0)}")
    return text


# ----------------------------------------------------------------------------
# Reading a run
# ----------------------------------------------------------------------------

def figures(log, wanted):
    """The named figures that a run printed as 'name = number'."""
    lowered = log.lower()
    for failure in FAILURES:
        if failure in lowered:
            raise BenchError(f"the run reports '{failure}'")
    found = {}
    for line in log.split("\n"):
        match = FIGURE.match(line)
        if match and match.group(1) in wanted:
            try:
                value = float(match.group(2))
            except ValueError:
                raise BenchError(f"not a number: '{line.strip()}'") from None
            if not math.isfinite(value):
                raise BenchError(f"not finite: '{line.strip()}'")
            found[match.group(1)] = value
    missing = [name for name in wanted if name not in found]
    if missing:
        raise BenchError("no figure " + ", ".join(missing))
    return found


def cpu_seconds(log):
    match = re.search(r"Total analysis time \(seconds\)\s*=\s*(\S+)", log)
    return float(match.group(1)) if match else None


def project_link(folder, root):
    """A link in the run folder to the project's root, by a lower-case name.
    ngspice turns a model's string parameters to lower case, so d_cosim's
    path to the compiled ctrl must hold no capital letter; the run folder is
    ngspice's working folder, so the relative name serves."""
    link = Path(folder) / "project"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(Path(root).resolve(), target_is_directory=True)
    return link.name


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set")
    return value


def signoff_run():
    """signoff's header, netlist and run folder for a command bench, and the
    names that its decks may hold."""
    folder = Path(environment("SIGNOFF_DIR"))
    variables = {"ROOT": project_link(folder, Path.cwd()), "PDK_ROOT": environment("PDK_ROOT")}
    return environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), folder, variables


def run(name, deck, wanted, header, netlist, folder, variables):
    text = compose(deck, header, netlist, variables)
    path = folder / f"{name}.sp"
    path.write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        code = subprocess.call(["ngspice", "-b", str(path)], cwd=folder,
                               stdout=log, stderr=subprocess.STDOUT)
    output = (folder / f"{name}.log").read_text(errors="replace")
    if code != 0:
        raise BenchError(f"{name}: ngspice exited with {code}, see {name}.log")
    try:
        return figures(output, wanted), cpu_seconds(output)
    except BenchError as error:
        raise BenchError(f"{name}: {error}, see {name}.log") from None
