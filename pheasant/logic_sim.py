"""The RTL in Icarus, through cocotb, closed around the model's blocks.

The model bench calls cold_start() for each ratio and corner and trim_alone() for the
trim; the logic bench runs run_case() on its own cases. Every run has its own folder
and one vvp process, and all of them share one Icarus build made by build().
"""

import dataclasses
import json
import os
import pathlib
import subprocess
import sys

from pheasant import blocks as model
from pheasant import logic_deck

ROOT = model.ROOT
ICARUS_SOURCE = ROOT / "build/logic/pll_logic_icarus.v"
BUILD_DIR = ROOT / "build/logic/icarus_sim"
TEST_MODULE = "loop_cocotb"
STATES = logic_deck.STATES
LOCK_LIMIT_CYCLES = 1875         # 15 us of reference cycles


class LogicSimError(RuntimeError):
    pass


def build(build_dir=BUILD_DIR, source=None):
    """Elaborate the RTL for Icarus (rtl/Makefile) and compile it; returns the build folder.

    source replaces the RTL by another Verilog file with the same top and ports.
    """
    from cocotb_tools.runner import get_runner

    if source is None:
        done = subprocess.run(["make", "-s", "-C", str(ROOT / "rtl"), "icarus"], capture_output=True, text=True)
        if done.returncode != 0 or not ICARUS_SOURCE.is_file():
            raise LogicSimError(f"Icarus source not made: {done.stderr.strip()[-2000:]}")
        source = ICARUS_SOURCE
    build_dir = pathlib.Path(build_dir)
    runner = get_runner("icarus")
    runner.build(sources=[source], hdl_toplevel="pll_logic", build_dir=build_dir,
                 timescale=("1ps", "1ps"), always=True, log_file=build_dir / "build.log")
    return build_dir


# BLOCKS IN A CASE FILE

def blocks_to_dict(blocks):
    return {"name": blocks.name, "dco": dataclasses.asdict(blocks.dco),
            "tdc": {**dataclasses.asdict(blocks.tdc), "weights": list(blocks.tdc.weights)},
            "divider_latency_ps": blocks.divider_latency_ps, "note": blocks.note}


def dco_from_dict(data):
    """A Dco, or a MeasuredDco when the table holds measured bands."""
    if "bands" in data:
        return model.MeasuredDco(**data)
    return model.Dco(**data)


def blocks_from_dict(data):
    tdc = dict(data["tdc"])
    tdc["weights"] = tuple(tdc["weights"])
    if "rows" in tdc:
        tdc["rows"] = tuple(tuple(row) for row in tdc["rows"])
        tdc = model.MeasuredTransferTdc(**tdc)
    else:
        tdc = model.Tdc(**tdc)
    return model.Blocks(data["name"], dco_from_dict(data["dco"]), tdc,
                        data["divider_latency_ps"], data.get("note", ""))


# RUNS

def run_case(case, folder, build_dir=BUILD_DIR, test="closed_loop", timeout_s=900):
    """Run one case file in folder and return the result that the cocotb test wrote.

    case holds blocks (blocks_to_dict), ratio (0 to 3 for N = 16 to 22), cycles, and
    optionally writes [[cycle, address, data]], scale_points [[cycle, DCO scale]],
    count_slips [[+1 or -1, tolerance]], stop_after_lock and stop_on_fail.
    """
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    case_file = folder / "case.json"
    case_file.write_text(json.dumps(case))
    result_file = folder / "result.json"
    result_file.unlink(missing_ok=True)
    build_dir = pathlib.Path(build_dir).resolve()
    vvp = build_dir / "sim.vvp"
    if not vvp.is_file():
        raise LogicSimError(f"no Icarus build at {build_dir}; call logic_sim.build() first")

    from cocotb_tools.runner import get_runner

    # The runner hands sys.path to the simulator's Python as its PYTHONPATH.
    for path in (str(ROOT), str(ROOT / "tests/logic")):
        if path not in sys.path:
            sys.path.insert(0, path)
    env = {"PHEASANT_LOGIC_CASE": str(case_file)}
    runner = get_runner("icarus")
    try:
        runner.test(test_module=TEST_MODULE, hdl_toplevel="pll_logic", hdl_toplevel_lang="verilog", testcase=test,
                    build_dir=build_dir, test_dir=folder, extra_env=env,
                    results_xml=str(folder / "results.xml"), log_file=folder / "sim.log",
                    timescale=("1ps", "1ps"))
    except SystemExit as stop:
        raise LogicSimError(f"{folder.name}: the cocotb run stopped ({stop})") from None
    if not result_file.is_file():
        raise LogicSimError(f"{folder.name}: the cocotb test left no result (see {folder / 'sim.log'})")
    return json.loads(result_file.read_text())


@dataclasses.dataclass
class Outcome:
    """What a closed-loop run shows; cycles count reference edges from the first one."""
    lock_cycle: int | None           # first cycle with lock asserted
    cal_fail_cycle: int | None
    trim_gain: float | None          # G, half steps a cycle for one DAC code
    kp_low: int
    ki_low: int
    kp_high: int
    ki_high: int
    lock_window: int                 # half steps
    band: int | None
    code: int | None
    registers: dict
    trace: dict

    @property
    def lock_time_us(self):
        return None if self.lock_cycle is None else self.lock_cycle * model.REF_PS * 1e-6


def first_cycle(values, level=1):
    for cycle, value in enumerate(values):
        if value == level:
            return cycle
    return None


def outcome(result):
    registers = {int(address): value for address, value in result["registers"].items()}
    trace = result["trace"]
    gain = registers.get(logic_deck.TRIM)
    return Outcome(
        lock_cycle=first_cycle(trace["lock"]),
        cal_fail_cycle=first_cycle(trace["cal_fail"]),
        trim_gain=gain * model.TRIM_SCALE if gain else None,
        kp_low=registers.get(logic_deck.KP_LOW), ki_low=registers.get(logic_deck.KI_LOW),
        kp_high=registers.get(logic_deck.KP_HIGH), ki_high=registers.get(logic_deck.KI_HIGH),
        lock_window=registers.get(logic_deck.LOCK_WINDOW),
        band=registers.get(logic_deck.BAND),
        code=trace["dac"][-1] if trace["dac"] else None,
        registers=registers, trace=trace)


def ratio_write(cycle, ratio):
    return [cycle, logic_deck.RATIO, ratio]


def cold_start(blocks, ratio, folder, build_dir=BUILD_DIR, cycles=2500, after_lock=80):
    """The RTL's whole sequence from reset around blocks at divide ratio 16 + 2 * ratio.

    Returns an Outcome: lock_cycle (None if lock never asserted), cal_fail_cycle, the
    trimmed G and the gains that the sequence left, and the per-cycle trace (state, dac,
    band, lock, cal_fail, lag_ps, error). The run stops after_lock cycles after lock, at
    cal_fail, or after cycles.
    """
    case = {"blocks": blocks_to_dict(blocks), "ratio": ratio, "cycles": cycles,
            "writes": [ratio_write(3, ratio)], "stop_after_lock": after_lock, "stop_on_fail": True}
    return outcome(run_case(case, folder, build_dir))


def trim_alone(blocks, ratio, folder, band=None, code=None, build_dir=BUILD_DIR, cycles=600):
    """The preset path with the trim: loop closed at band and code, trimmed, then locked.

    band and code default to the model's own choice for the target (the band whose code
    lies nearest mid-code). Returns an Outcome whose trim_gain, kp_low and ki_low are
    the trim's result.
    """
    target = 2 * (8 + ratio) * model.REF_HZ
    if band is None:
        choices = [(abs(found - 128), candidate, found) for candidate in range(model.BANDS)
                   if (found := blocks.dco.code_for(candidate, target)) is not None]
        if not choices:
            raise ValueError(f"no band of {blocks.name} reaches {target / 1e9:.3f} GHz")
        _, band, code = min(choices)
    writes = logic_deck.preset_writes(3, band=band, ratio=ratio, integrator=code, trim=True)
    case = {"blocks": blocks_to_dict(blocks), "ratio": ratio, "cycles": cycles,
            "writes": [[write.cycle, write.address, write.data] for write in writes],
            "stop_after_lock": 16, "stop_on_fail": True}
    return outcome(run_case(case, folder, build_dir))


def reset_test(folder, build_dir=BUILD_DIR, cycles=200):
    """List of [cycle, output, bit, level] for every output bit not 0 or 1 after reset."""
    return run_case({"cycles": cycles}, folder, build_dir, test="reset_outputs")["unknown"]
