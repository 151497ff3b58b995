#!/usr/bin/env python3
import argparse
import concurrent.futures
import pathlib
import resource
import sys
import tomllib

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import tdc  # noqa: E402
from pheasant import spice, tdc_code  # noqa: E402

VDD = 1.2
SEED_BASE = 7100
FIELDS = ["sample", "seed", "flat_ps", "nonmonotonic", "step_ps", "jump_zero_ps"]

# The typical corner as signoff writes it, with the kit's mismatch section for the
# low-voltage devices; .option seed fixes each sample's draw.
CORNER_LIBS = [("cornerMOSlv.lib", "mos_tt_mismatch"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
               ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt")]


def header(seed):
    models = spice.kit_root() / "libs.tech/ngspice/models"
    lines = [f"* typ with mismatch, seed {seed}"]
    lines += [f".lib {models / name} {section}" for name, section in CORNER_LIBS]
    lines += [f".include {models / 'sg13g2_bondpad.lib'}", f".option seed={seed}", ".temp 27",
              f".param vdd={VDD:g}", ".param vcc=1.5"]
    return "\n".join(lines) + "\n"


def bench_cells(config=spice.ROOT / "signoff/pll.toml"):
    """Schematic netlists of the cells that the tdc bench lists."""
    settings = tomllib.loads(pathlib.Path(config).read_text())
    pattern = settings["library"]["schematic"]
    for bench in settings["bench"]:
        if bench["name"] == "tdc":
            paths = [spice.ROOT / pattern.format(cell=cell) for cell in bench["cell"]]
            missing = [str(path) for path in paths if not path.is_file()]
            if missing:
                raise spice.SimulationError(f"missing netlists (make netlists): {', '.join(missing)}")
            return paths
    raise ValueError(f"{config} has no tdc bench")


def sample_plan(seed=tdc.SEED):
    lags = tdc.FINE_PS[np.random.default_rng(seed).permutation(tdc.FINE_PS.size)]
    return np.concatenate([[0.0], lags]), np.concatenate([[tdc.WARM], np.full(lags.size, tdc.FINE)])


def run_sample(sample, folder, cells, nets, weights, offset):
    seed = SEED_BASE + sample
    folder = pathlib.Path(folder) / f"sample{sample:02d}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(seed))
    (folder / "cells.spice").write_text("".join(path.read_text() for path in cells))
    includes = f".include {folder / 'header.spice'}\n.include {folder / 'cells.spice'}"
    lags, kinds = sample_plan()
    waves = tdc.simulate(lags, np.full(lags.size, tdc.DIV_WIDTH_NS), VDD, includes, folder, "sweep", nets,
                         tdc.WINDOW_STEP_PS)
    levels, _, pins_ps, _, _ = tdc.cycle_levels(waves, lags, VDD)
    values = tdc.reading(levels, weights, offset)
    used = kinds == tdc.FINE
    figures = tdc.sweep_figures(pins_ps[used], values[used])
    figures.update(sample=sample, seed=seed)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Mismatch samples of the TDC's 1 ps sweep at typ.")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--out", default="build/tdc_mismatch")
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    cells = bench_cells()
    nets = tdc.stage_nets((spice.ROOT / "spice/tdc.sp").read_text())
    weights, offset = tdc_code.read_weights(), tdc_code.read_offset()
    with concurrent.futures.ThreadPoolExecutor(max_workers=tdc.worker_count()) as pool:
        jobs = [pool.submit(run_sample, sample, out, cells, nets, weights, offset) for sample in range(args.samples)]
        results = [job.result() for job in jobs]
    lines = [",".join(FIELDS)]
    lines += [",".join(f"{result[name]:.4g}" if isinstance(result[name], float) else str(result[name])
                       for name in FIELDS) for result in results]
    (out / "tdc_mismatch.csv").write_text("\n".join(lines) + "\n")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    flats = [result["flat_ps"] for result in results]
    reversed_samples = sum(result["nonmonotonic"] > 0 for result in results)
    print(f"{len(results)} samples at typ: widest flat {max(flats):.2f} ps (median {np.median(flats):.2f}), "
          f"{reversed_samples} with reversals, {cpu_s:.0f} CPU seconds; {out / 'tdc_mismatch.csv'}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"tdc_mismatch: {error}", file=sys.stderr)
        sys.exit(1)
