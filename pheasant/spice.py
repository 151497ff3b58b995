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


# ngspice's own failure lines; a node that happens to be named "error" must not match
FAILURE = re.compile(r"^\s*error\b\s*(:|\*\*|on line)|fatal|simulation\(s\) aborted|timestep too small"
                     r"|^\s*warning: can't find|could not find a valid modelname", re.IGNORECASE)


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
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines() if FAILURE.search(line)]
    if proc.returncode != 0 or bad:
        tail = "\n".join(bad[:5]) or text[-2000:]
        raise SimulationError(f"ngspice failed on {deck} (exit {proc.returncode}):\n{tail}")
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
