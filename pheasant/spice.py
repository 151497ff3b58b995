"""Running ngspice decks for the benches."""

import os
import pathlib
import re
import subprocess

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent


class SimulationError(RuntimeError):
    pass


def kit_root():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set")
    kit = pathlib.Path(pdk_root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise SimulationError(f"no ihp-sg13g2 kit under {pdk_root}")
    return kit


def stdcell_netlist():
    return kit_root() / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def write_spiceinit(run_dir):
    """ngspice reads .spiceinit from the working folder: OSDI models, one thread."""
    osdi = kit_root() / "libs.tech/ngspice/osdi"
    lines = [f"osdi '{osdi / name}'" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    lines += ["set num_threads=1", "set ngbehavior=hsa", "set noinit"]
    path = pathlib.Path(run_dir) / ".spiceinit"
    path.write_text("\n".join(lines) + "\n")
    return path


def signoff_includes():
    """The corner's models and the listed cells, as signoff hands them to a command bench."""
    lines = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(name)
        if not value or not pathlib.Path(value).is_file():
            raise SimulationError(f"{name} is not set to a file; run the bench through signoff")
        lines.append(f".include {value}")
    return "\n".join(lines)


def run_dir():
    value = os.environ.get("SIGNOFF_DIR")
    if not value:
        raise SimulationError("SIGNOFF_DIR is not set; run the bench through signoff")
    return pathlib.Path(value)


# SUPPLIES

def ramped(name, plus, minus, level, ramp_s):
    """A supply source that rises from 0 V to level along a half cosine over ramp_s.

    The transient's DC solve then sees every supply at zero, where it always converges.
    The voltage source `name` stays in the path, so its current reads as before.
    """
    fields = [str(field) for field in (name, plus, minus, level)]
    if any(not field or any(char.isspace() for char in field) for field in fields):
        raise ValueError(f"a ramped source needs a name, two nodes and a level: {fields}")
    ramp_s = float(ramp_s)
    if not np.isfinite(ramp_s) or ramp_s <= 0:
        raise ValueError(f"the supply ramp must be a positive time, not {ramp_s}")
    name, plus, minus, level = fields
    # A PWL ramp's corner stalled the time step on div2's HBTs; the half cosine has no corner and no breakpoint.
    return (f"b{name}_ramp {name}_ramp {minus} v = {level} * 0.5 * (1 - cos(pi * min(time / {ramp_s:g}, 1)))\n"
            f"{name} {plus} {name}_ramp 0")


# LOG CHECKS

# ngspice's own failure lines; a node that happens to be named "error" must not match
FAILURE = re.compile(r"^\s*error\b\s*(:|\*\*|on line)|fatal|simulation\(s\) aborted|timestep too small"
                     r"|^\s*warning: can't find|could not find a valid modelname", re.IGNORECASE)

# the final verdicts of the DC solve; gmin or source stepping may fail on the way and still end well
NO_OPERATING_POINT = re.compile(r"operating point could not be simulated|transient op failed"
                                r"|initial timepoint|iteration limit reached", re.IGNORECASE)


def check_log(text, returncode, deck):
    """Raise SimulationError for a failed DC solve or any other ngspice failure in a log."""
    lines = text.splitlines()
    # The message leaves out ngspice's "timestep too small", so that no bench takes it for a stall and retries.
    if any(NO_OPERATING_POINT.search(line) for line in lines):
        trouble = re.findall(r"trouble with (node \S+|\S+)", text)
        where = f" (trouble with {trouble[0].rstrip(':')})" if trouble else ""
        raise SimulationError(f"no DC operating point: the transient's DC solve failed on {deck}{where}")
    bad = [line for line in lines if FAILURE.search(line)]
    if returncode != 0 or bad:
        tail = "\n".join(bad[:5]) or text[-2000:]
        # signoff shows a failed bench's last line, and ngspice's follow-on errors would hide the cause
        first = f"\nfirst failure: {bad[0].strip()}" if bad else ""
        raise SimulationError(f"ngspice failed on {deck} (exit {returncode}):\n{tail}{first}")


def run(deck_text, name, folder, timeout_s=3600):
    """Write and run one deck in batch mode; fail on any ngspice error."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                              stderr=subprocess.STDOUT, timeout=timeout_s)
    check_log(log.read_text(errors="replace"), proc.returncode, deck)
    return log


def read_wrdata(path, names):
    """Read a wrdata file whose columns are (x, y) pairs, one pair a vector."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"missing simulation output {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names):
        raise SimulationError(f"{path}: {data.shape[1]} columns for {len(names)} vectors")
    result = {"time": data[:, 0]}
    for index, name in enumerate(names):
        result[name] = data[:, 2 * index + 1]
    return result


# NETLIST WALK

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Every .subckt of a netlist: name -> (ports, instance lines), names in lower case."""
    cells, current = {}, None
    for line in _logical_lines(text.lower()):
        words = line.split()
        if words[0] == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = words[1]
            cells[current] = (ports, [])
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            cells[current][1].append(words)
    return cells


def devices_below(cells, top_line, models):
    """(name, terminal nets, cell that holds it) of every instance of the given models below
    one instance line, as ngspice names them after flattening."""
    models = tuple(model.lower() for model in models)
    devices = []

    def walk(words, path, mapping, parent):
        nodes = [word for word in words[1:] if "=" not in word]
        model, nodes = nodes[-1], nodes[:-1]
        nets = [mapping.get(node, node if not path else f"{path}.{node}") for node in nodes]
        nets = ["0" if net in ("0", "gnd") else net for net in nets]
        name = words[0] if not path else f"{path}.{words[0]}"
        if model in models:
            devices.append((name, nets, parent))
        elif model in cells:
            ports, body = cells[model]
            if len(ports) != len(nets):
                raise ValueError(f"{name}: {len(nets)} nets for the {len(ports)} ports of {model}")
            inner = dict(zip(ports, nets))
            for line in body:
                walk(line, name, inner, model)

    words = top_line.lower().split()
    if [word for word in words if "=" not in word][-1] not in cells:
        raise ValueError(f"no subcircuit for '{top_line}'")
    walk(words, "", {}, None)
    if not devices:
        raise ValueError(f"no {' or '.join(models)} below '{top_line}'")
    return devices
