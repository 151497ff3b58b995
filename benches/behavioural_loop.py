#!/usr/bin/env python3
import argparse
import pathlib
import resource
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from pheasant import logic_deck, measure, spice  # noqa: E402

REF_PERIOD = 8e-9
FIRST_EDGE = 4e-9                    # first reference edge at the logic's threshold
REF_EDGE = 50e-12
RATIO = 2                            # N = 20
DIVIDE = 16 + 2 * RATIO
KDCO = 3.1e6                         # Hz a DAC code
BAND_STEP = 1.094                    # frequency ratio of adjacent bands
BAND8_CODE128 = 2.51e9               # 2.5 GHz at code 119.67 of band 8, between two codes
TDC_STEP_PS = 1.7
DIV_EDGE = 0.025                     # divider edge as a share of its period
MAX_STEP = 50e-12

PRESET_BAND = 8
PRESET_CODE = 118.0                  # about 800 ppm slow
FIRST_WRITE = 3
START_CYCLE = FIRST_WRITE + 4        # band, ratio, integrator and gear go first
RESET_CYCLES = 2
RESTART_CYCLES = 4                   # from the start write to the divider release
LOCK_CYCLES = 16

# CORNERS
# Only the standard cells around the logic see the corner; the behavioural blocks keep
# their typical gains.
CORNERS = {"typ": ("mos_tt", 1.2, 27), "slow": ("mos_ss", 1.14, 125), "fast": ("mos_ff", 1.26, -40)}


def model_lines(corner):
    section, vdd, temp = CORNERS[corner]
    models = spice.kit_root() / "libs.tech/ngspice/models/cornerMOSlv.lib"
    return f".lib {models} {section}\n.param vdd={vdd:g}\n.temp {temp:g}"


def deck_text(run_dir, cycles, corner, preset_code):
    writes = logic_deck.preset_writes(FIRST_WRITE, band=PRESET_BAND, ratio=RATIO,
                                      integrator=preset_code, gear=1, start=True)
    if writes[-1].cycle != START_CYCLE:
        raise RuntimeError(f"start write at cycle {writes[-1].cycle}, expected {START_CYCLE}")
    logic = logic_deck.logic_deck(run_dir, writes, ref_period_s=REF_PERIOD,
                                  first_edge_s=FIRST_EDGE, reset_cycles=RESET_CYCLES)
    stop = FIRST_EDGE + (cycles + 0.25) * REF_PERIOD
    band_units = " + ".join(f"v(b{unit})" for unit in range(15))
    dac_code = " + ".join(f"{2 ** bit}*v(d{bit})" for bit in range(8))
    tdc_bits = "\n".join(
        f"Btdc{bit} tdc_bit{bit} 0 V = {{vdd}} * (floor(v(tdc_code)/{2 ** bit}) "
        f"- 2*floor(v(tdc_code)/{2 ** (bit + 1)}))\n"
        f"xtdc{bit} code{bit} tdc_bit{bit} vdd vss sg13g2_buf_1"
        for bit in range(8))
    return f"""behavioural loop with the logic in d_cosim
{model_lines(corner)}

* SUPPLIES
Vdd vdd 0 {{vdd}}
Vss vss 0 0

* REFERENCE
* The ideal phase ramp is the reference timing that the behavioural TDC compares against.
Vref ref_source 0 PULSE(0 {{vdd}} {FIRST_EDGE - REF_EDGE / 2:.6e} {REF_EDGE:g} {REF_EDGE:g} {REF_PERIOD / 2 - REF_EDGE:.6e} {REF_PERIOD:g})
Rref ref_source ref 50
Bref_phase ref_phase 0 V = (time - {FIRST_EDGE:.6e}) / {REF_PERIOD:g}

* OSCILLATOR
* Band from the count of thermometer units that are on, fine tuning from the DAC lines.
Bfreq freq 0 V = ({BAND8_CODE128:g} * pow({BAND_STEP}, 7 - ({band_units})/{{vdd}})
+ + {KDCO:g} * (({dac_code})/{{vdd}} - 128)) * 1e-9

* DIVIDER
* The count node integrates the oscillator frequency in divider cycles. div_rst holds it
* at zero through a switch that is fully off below 0.3 VDD, because a few microvolts on
* the line would otherwise bleed the count. The leak only sets the operating point.
Cdiv count 0 1p
Rdiv_leak count 0 1e15
Bdiv_switch div_switch 0 V = min(max((v(div_rst)/{{vdd}} - 0.3)/0.4, 0), 1)
Bdiv_count 0 count I = (time > 0) * (1 - v(div_switch)) * 1p * v(freq) * 1e9 / {DIVIDE}
+ - v(div_switch) * v(count) * 0.1
Bdiv div_source 0 V = {{vdd}} * (v(count) > 0.5) * max(0, min(1, min(0.5 + (v(count) - floor(v(count) + 0.5))/{DIV_EDGE},
+ 0.5 + (0.25 - v(count) + floor(v(count) + 0.5))/{DIV_EDGE})))
Rdiv div_source div 100

* TDC
* The edge error comes from the two phases, is held once a cycle in a window 0.8 ns
* after the reference edge, and is coded as offset binary with a 4 ps step.
Berror edge_error 0 V = {REF_PERIOD * 1e12:g} * (v(ref_phase) - v(count) - floor(v(ref_phase) - v(count) + 0.5))
Chold held 0 1p
Rhold_leak held 0 1e15
Bhold 0 held I = ((v(ref_phase) - floor(v(ref_phase))) > 0.10) * ((v(ref_phase) - floor(v(ref_phase))) < 0.14)
+ * (v(edge_error) - v(held)) * 0.1
Bcode tdc_code 0 V = min(255, max(0, floor(v(held)/{TDC_STEP_PS:g} + 128)))
{tdc_bits}

* LOGIC
{logic}
.options method=trap
.control
save v(ref) v(div) v(held) v(freq)
tran 5p {stop:.6e} 0 {MAX_STEP:g}
wrdata behavioural_loop.txt v(ref) v(div) v(held) v(freq)
.endc
.end
"""


def lock_result(data, cycles, vdd):
    ref_edges = measure.rising_edges(data["time"], data["v(ref)"], vdd / 2)
    div_edges = measure.rising_edges(data["time"], data["v(div)"], vdd / 2)

    # The first divider edge after the release meets the next reference edge.
    first = START_CYCLE + RESTART_CYCLES + 1
    ref_edges = ref_edges[first:cycles + 1]
    _, errors = measure.phase_errors_ps(ref_edges, div_edges)
    lock_error, freq_error = measure.lock_figures(errors, REF_PERIOD, LOCK_CYCLES)
    return errors, lock_error, freq_error


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/dev/behavioural_loop")
    parser.add_argument("--cycles", type=int, default=200)
    parser.add_argument("--corner", choices=sorted(CORNERS), default="typ")
    parser.add_argument("--preset-code", type=float, default=PRESET_CODE)
    args = parser.parse_args()
    run_dir = pathlib.Path(args.out).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(deck_text(run_dir, args.cycles, args.corner, args.preset_code), "behavioural_loop",
              run_dir)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    data = spice.read_wrdata(run_dir / "behavioural_loop.txt",
                             ["v(ref)", "v(div)", "v(held)", "v(freq)"])
    errors, lock_error, freq_error = lock_result(data, args.cycles, CORNERS[args.corner][1])
    with open(run_dir / "errors_ps.txt", "w") as out:
        out.write("\n".join(f"{index} {error:.3f}" for index, error in enumerate(errors)) + "\n")

    print(f"start_error_ps = {errors[0]:.2f}")
    print(f"lock_error_ps = {lock_error:.2f}")
    print(f"freq_error_ppm = {freq_error:.2f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"cpu_s_per_ns = {cpu / (args.cycles * REF_PERIOD * 1e9):.3f}")


if __name__ == "__main__":
    main()
