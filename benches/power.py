#!/usr/bin/env python3
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import cycles as cycles_bench  # noqa: E402
import loop  # noqa: E402
from pheasant import cycles, power, spice  # noqa: E402

# Every block of the loop on transistors in the loop's own deck, held open at the DAC code
# nearest 2.5 GHz from DCO runs at the corner. The start holds that code from the load
# through the dividers' release until the modulator takes over at edge START + 5, and the
# supplies are averaged over the two reference cycles before it, when the dividers count
# and the TDC compares every divider edge.
START = loop.TOP_START
FIRST_EDGE = START + 3
LAST_EDGE = START + 5
STOP = loop.edge_time(LAST_EDGE) + 0.5e-9
SUPPLIES = {"vdd": ("vdd_board", "vvdd"), "vcc": ("vcc_board", "vvcc")}


def deck(folder, band, code):
    probes = [node for node, _ in SUPPLIES.values()]
    currents = [source for _, source in SUPPLIES.values()]
    text = loop.loop_deck(folder, loop.closed_writes(band, code), LAST_EDGE + 1, probes=probes,
                          currents=currents, method="trap", shunt=True)
    return cycles.with_time_step(text, cycles_bench.MAX_STEP, cycles_bench.TRTOL, STOP), probes, currents


def main():
    run_dir = spice.run_dir()
    vdd = float(os.environ["SIGNOFF_VDD"])

    # CODE NEAR 2.5 GHZ
    band, dco_code, _, _ = cycles_bench.measure_dco(run_dir)
    code = int(round(dco_code))
    dco_cpu = cycles_bench.cpu_seconds()

    # HELD-OPEN RUN
    folder = run_dir / "held"
    folder.mkdir(parents=True, exist_ok=True)
    text, probes, currents = deck(folder, band, code)
    spice.run(text, "held", folder, timeout_s=3600)
    wave = spice.read_wrdata(folder / "loop_wave.txt", list(loop.WAVE) + probes + currents)
    window = (loop.edge_time(FIRST_EDGE), loop.edge_time(LAST_EDGE))
    loop.held_code(wave, window, code, vdd)
    ghz = loop.window_frequency_ghz(wave["time"], wave["phase0"], window, vdd)

    # SUPPLIES
    figures = {}
    for name, (node, source) in SUPPLIES.items():
        figures[f"{name}_mw"] = power.supply_mw(wave["time"], wave[node], wave[source], *window, loop.REF_PERIOD)
    logic_mw = vdd * loop.LOGIC_CHARGE / loop.REF_PERIOD * 1e3
    total_mw = sum(figures.values())

    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    print(f"logic_mw = {logic_mw:.3f}")
    print(f"total_mw = {total_mw:.3f}")
    print(f"band = {band}")
    print(f"code = {code}")
    print(f"ghz = {ghz:.5f}")
    print(f"dco_cpu_s = {dco_cpu:.0f}")
    print(f"cpu_s = {cycles_bench.cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"power bench failed: {error}", file=sys.stderr)
        sys.exit(1)
