#!/usr/bin/env python3
import concurrent.futures
import dataclasses
import os
import pathlib
import resource
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from pheasant import blocks as model  # noqa: E402
from pheasant import logic_deck, logic_sim, settle  # noqa: E402

ROOT = model.ROOT
BLOCK_FILE = ROOT / "tests/cases/logic_blocks.toml"
WORKERS = 2
RATIOS = (0, 1, 2, 3)                 # N = 16, 18, 20, 22
COLD_SETS = ("typ", "slow", "fast", "target_typ", "target_slow", "target_fast", "target_narrow",
             "measured_typ", "measured_slow", "measured_fast")
MEASURED_SETS = ("measured_typ", "measured_slow", "measured_fast")
LOCK_LIMIT_CYCLES = 1875              # 15 us
SETTLED_PS = 20.0
BANDWIDTH_MHZ = (3.0, 6.0)
PEAKING_DB = 1.5
HIGH_PEAKING_DB = 3.0
TRIM_TOLERANCE = 0.10
LOCK_WINDOW_PS = 10.0
GAIN_COUNT_TOLERANCE = 0.10           # oscillator gain from the counts
DISTURB_CYCLE = 1400
UNRESOLVED_RESPONSE = 4               # cycles from an edge through the two-cycle delay and beyond
CENTRED_CODES = (64, 192)             # room for drift either way after a cold start

# SLOW DRIFT
# A preset start at code 245 locks, and the ring then slows by 2% over 24000 cycles
# (192 us). The integrator has to climb 7.4e-4 codes a cycle, which the low gear's
# integral path (KI 320, 3.05e-4 codes a half step) follows 2.4 half steps behind, inside
# the lock window, until the code reaches 255 near 0.9% with lock still asserted.
DRIFT_START_CODE = 245
DRIFT_CYCLES = 24000
DRIFT_SCALE = 0.98

# NO LOCK
# The measured typical transfer with every row within 20 ps of zero replaced by the row
# at 20 ps of the same sign, so the loop cycles between readings of about 15 half steps
# either side. The acquisition's hand-over is written wide enough to pass them, the lock
# window is 10 ps, and lock cannot assert.
JUMP_PS = 20.0
JUMP_HANDOVER = 40
TRACK_LIMIT = 256
CLOSED_TAIL = 64                      # cycles after cal_fail that must still track
CLOSED_LAG_PS = 150.0

# HAND-OVER AND LOCK COUNTS
HANDOVER = 0xF                        # register address
HANDOVER_RESET = 10                   # half steps
ACQUIRE_CYCLES = 16
LOCK_CYCLES = 64
LOCK_OUTLIERS = 2
READING_DELAY = 2                     # the reading of edge j moves the state at edge j + 2


def ratio_n(ratio):
    return 2 * (8 + ratio)


# CASES

@dataclasses.dataclass
class Case:
    name: str
    blocks: model.Blocks
    ratio: int
    case: dict
    checks: tuple                     # names of the check functions below
    test: str = "closed_loop"


def cold_case(name, blocks, ratio, checks, cycles=2400, after_lock=80, **extra):
    case = {"blocks": logic_sim.blocks_to_dict(blocks), "ratio": ratio, "cycles": cycles,
            "writes": [logic_sim.ratio_write(3, ratio)], "stop_after_lock": after_lock,
            "stop_on_fail": True}
    case.update(extra)
    return Case(name, blocks, ratio, case, checks)


def preset_case(name, blocks, ratio, checks, cycles=800, trim=False, lock_window=None, point=None, **extra):
    """A preset start at point (band, code), by default the band nearest mid-code; lock_window
    is written on the cycle after the start."""
    band, code = point or preset_point(blocks, ratio)
    writes = logic_deck.preset_writes(3, band=band, ratio=ratio, integrator=code, trim=trim)
    rows = [[write.cycle, write.address, write.data] for write in writes]
    if lock_window is not None:
        rows.append([writes[-1].cycle + 1, logic_deck.LOCK_WINDOW, lock_window])
    case = {"blocks": logic_sim.blocks_to_dict(blocks), "ratio": ratio, "cycles": cycles,
            "writes": rows,
            "stop_after_lock": 16, "stop_on_fail": True}
    case.update(extra)
    return Case(name, blocks, ratio, case, checks)


def preset_point(blocks, ratio):
    """The band whose code for the target lies nearest mid-code, and that code."""
    target = ratio_n(ratio) * model.REF_HZ
    choices = [(abs(code - 128), band, code) for band in range(model.BANDS)
               if (code := blocks.dco.code_for(band, target)) is not None]
    if not choices:
        raise ValueError(f"no band of {blocks.name} reaches {target / 1e9:.3f} GHz")
    _, band, code = min(choices)
    return band, code


def with_dco(blocks, name, **changes):
    return dataclasses.replace(blocks, name=name, dco=dataclasses.replace(blocks.dco, **changes))


def with_tdc(blocks, name, **changes):
    return dataclasses.replace(blocks, name=name, tdc=dataclasses.replace(blocks.tdc, **changes))


def jump_transfer(tdc, half_width_ps):
    """A measured transfer whose rows within half_width_ps of zero take the decisions of
    the row nearest to +-half_width_ps on their own side."""
    if not 0 < half_width_ps < min(-tdc.lags_ps[0], tdc.lags_ps[-1]):
        raise ValueError(f"half width {half_width_ps} ps is outside the table")
    lags = tdc.lags_ps
    low = tdc.rows[int(np.argmin(np.abs(lags + half_width_ps)))]
    high = tdc.rows[int(np.argmin(np.abs(lags - half_width_ps)))]
    rows = tuple(row if abs(row[0]) >= half_width_ps else (row[0],) + (high if row[0] >= 0 else low)[1:]
                 for row in tdc.rows)
    run = f"{tdc.run}; rows within {half_width_ps:g} ps of zero replaced by those at +-{half_width_ps:g} ps"
    return dataclasses.replace(tdc, rows=rows, run=run)


def boundary_blocks(blocks, ratio, offset_counts):
    """Blocks whose band 8 at mid-code sits offset_counts of a 64-cycle window off the target."""
    target = ratio_n(ratio) * model.REF_HZ
    f_mid = target * (1 + offset_counts / 64) / blocks.dco.band_ratio ** 8
    return with_dco(blocks, f"{blocks.name}_boundary", f_mid_hz=f_mid)


def code_blocks(blocks, ratio, band, code):
    """Blocks whose band holds the target at this code."""
    target = ratio_n(ratio) * model.REF_HZ
    f_mid = target / float(np.exp(blocks.dco.code_offset(code))) / blocks.dco.band_ratio ** band
    return with_dco(blocks, f"{blocks.name}_code{code}", f_mid_hz=f_mid)


def cases(sets):
    found = []
    cold_checks = ("locked", "lock_time", "no_cal_fail", "no_false_retry", "settled",
                   "trim_gain", "trim_loop", "high_gear", "lock_window", "code_centred")
    for name in COLD_SETS:
        for ratio in RATIOS:
            found.append(cold_case(f"cold_{name}_n{ratio_n(ratio)}", sets[name], ratio, cold_checks))

    typ = sets["target_typ"]

    # no band reaches the target: a ring too slow for N = 22, and bands with gaps
    slow_ring = with_dco(typ, "slow_ring", f_mid_hz=typ.dco.f_mid_hz * 0.45)
    found.append(cold_case("unreachable_top", slow_ring, 3, ("cal_fail", "never_locked")))
    gapped = with_dco(typ, "gapped", band_ratio=1.30, gain=0.0003)
    gap_target = 0.5 * (gapped.dco.frequency(5, 255) + gapped.dco.frequency(6, 0))
    gapped = with_dco(gapped, "gapped", f_mid_hz=gapped.dco.f_mid_hz * 2.5e9 / gap_target)
    found.append(cold_case("band_gap", gapped, 2, ("cal_fail", "never_locked")))

    # disturbances after lock: a slow drift that rails the integrator, a frequency jump,
    # a ratio write
    disturbed = ("locked", "no_cal_fail", "lost_lock", "relocked")
    high = code_blocks(typ, 2, 8, DRIFT_START_CODE)
    found.append(preset_case("drift_rails_dac", high, 2, disturbed + ("railed_locked",),
                             cycles=DISTURB_CYCLE + DRIFT_CYCLES + 2400, point=(8, DRIFT_START_CODE), stop_after_lock=None,
                             scale_points=[[DISTURB_CYCLE, 1.0], [DISTURB_CYCLE + DRIFT_CYCLES, DRIFT_SCALE]],
                             stop_after_relock=80))
    found.append(cold_case("frequency_jump", typ, 2, disturbed, cycles=4000, after_lock=None,
                           scale_points=[[DISTURB_CYCLE, 1.0], [DISTURB_CYCLE + 1, 1.05]],
                           stop_after_relock=80))
    found.append(cold_case("ratio_write", typ, 2, disturbed + ("new_ratio",), cycles=4000, after_lock=None,
                           writes=[logic_sim.ratio_write(3, 2), logic_sim.ratio_write(DISTURB_CYCLE, 3)],
                           stop_after_relock=80))

    # trim over oscillator gain and TDC step
    for gain in (0.5, 1.0, 2.0):
        for step in (2.0, 4.0, 6.0):
            blocks = with_tdc(with_dco(typ, "", gain=typ.dco.gain * gain), f"trim_g{gain:g}_s{step:g}",
                              step_ps=step, range_ps=137 * step)
            found.append(cold_case(f"trim_gain{gain:g}x_step{step:g}ps", blocks, 2,
                                   ("locked", "no_cal_fail", "trim_gain", "trim_loop")))

    # a count one off at a band boundary, either way
    for direction, offset in ((1, -0.4), (-1, 0.4)):
        blocks = boundary_blocks(typ, 2, offset)
        found.append(cold_case(f"boundary_count_{'plus' if direction > 0 else 'minus'}", blocks, 2,
                               ("locked", "lock_time", "no_cal_fail", "slip_applied"),
                               count_slips=[[direction, 1.0 / 64]]))

    # an unresolved code with a large lag: the first corrections must raise the code
    late = dataclasses.replace(typ, name="late_divider", divider_latency_ps=3000.0)
    found.append(preset_case("unresolved_late", late, 2, ("raises_code_while_unresolved", "locked"),
                             cycles=900))

    # a preset start with the window converted for the TDC's own step: the hand-over
    # stays at its reset value, and lock counts inside the written window
    first = sets["typ"]
    window = settle.lock_window_half_steps(first.tdc.step_ps, LOCK_WINDOW_PS)
    preset_checks = ("locked", "no_cal_fail", "preset_registers", "handover", "lock_count")
    found.append(preset_case("preset_window", first, 2, preset_checks, lock_window=window))
    found.append(preset_case("preset_window_trim", first, 2, preset_checks + ("trim_gain",),
                             trim=True, lock_window=window))

    # the measured transfers: a preset start with the window converted for the table's
    # own step, which must lock
    for name in MEASURED_SETS:
        blocks = sets[name]
        window = settle.lock_window_half_steps(blocks.tdc.step_ps, LOCK_WINDOW_PS)
        found.append(preset_case(f"preset_{name}", blocks, 2, ("locked", "no_cal_fail", "lock_count"),
                                 lock_window=window))

    # a transfer on which lock cannot assert: the time from the hand-over to lock runs
    # out twice, and cal_fail leaves the loop closed and tracking
    measured = sets["measured_typ"]
    jumped = dataclasses.replace(measured, name="jump_at_zero", tdc=jump_transfer(measured.tdc, JUMP_PS))
    window = settle.lock_window_half_steps(measured.tdc.step_ps, LOCK_WINDOW_PS)
    case = preset_case("no_lock_kept_closed", jumped, 2, ("never_locked", "lock_retried", "cal_fail", "kept_closed"),
                       cycles=1400, lock_window=window, stop_on_fail=False)
    start = max(write[0] for write in case.case["writes"])
    case.case["writes"].append([start + 1, HANDOVER, JUMP_HANDOVER])
    found.append(case)

    # the trim fits the vernier range only, with a coarse range half as steep
    coarse = with_tdc(with_dco(typ, "", gain=typ.dco.gain * 2), "coarse_slope", coarse_slope=0.5)
    found.append(cold_case("trim_vernier_only", coarse, 2, ("locked", "no_cal_fail", "trim_gain")))
    return found


# CHECKS
# Each takes the case and its logic_sim.Outcome and returns (passed, detail).

def true_gain(case, result):
    band, code = result.registers[logic_deck.BAND], result.code
    return model.loop_gain(case.blocks.dco, case.blocks.tdc, band, code)


def check_locked(case, result):
    return result.lock_cycle is not None, f"lock at cycle {result.lock_cycle}"


def check_lock_time(case, result):
    cycle = result.lock_cycle
    return cycle is not None and cycle <= LOCK_LIMIT_CYCLES, \
        f"{'none' if cycle is None else f'{cycle * model.REF_PS * 1e-6:.2f} us'}"


def check_no_cal_fail(case, result):
    return result.cal_fail_cycle is None, f"cal_fail at {result.cal_fail_cycle}"


def check_cal_fail(case, result):
    return result.cal_fail_cycle is not None, f"cal_fail at {result.cal_fail_cycle}"


def check_never_locked(case, result):
    return result.lock_cycle is None, f"lock at {result.lock_cycle}"


def retry_band(trace):
    """Band searched first and whether the sequence moved to another band for its end codes."""
    states = trace["state"]
    end_low = logic_deck.STATES.index("end_low")
    first = next((cycle for cycle, state in enumerate(states) if state == end_low), None)
    if first is None:
        return None, False
    band = trace["band"][first]
    moved = any(state == end_low and trace["band"][cycle] != band
                for cycle, state in enumerate(states[first:], first))
    return band, moved


def check_no_false_retry(case, result):
    band, moved = retry_band(result.trace)
    if band is None:
        return False, "no end-code count"
    target = ratio_n(case.ratio) * model.REF_HZ
    code = case.blocks.dco.code_for(band, target)
    inside = code is not None and 8 <= code <= 247
    return not (moved and inside), f"band {band}, code {code and round(code)}, moved {moved}"


def check_settled(case, result):
    lags = [lag for lag in result.trace["lag_ps"][-64:] if lag is not None]
    worst = max((abs(lag) for lag in lags), default=None)
    return worst is not None and len(lags) == 64 and worst <= SETTLED_PS, f"last 64 within {worst and round(worst, 1)} ps"


def check_trim_gain(case, result):
    if result.trim_gain is None:
        return False, "no trim result"
    gain = true_gain(case, result)
    error = result.trim_gain / gain - 1
    return abs(error) <= TRIM_TOLERANCE, f"G {result.trim_gain:.2f} against {gain:.2f} ({100 * error:+.0f}%)"


def check_trim_loop(case, result):
    gain = true_gain(case, result)
    bandwidth, peaking = model.trimmed_response(result.kp_low, result.ki_low, gain)
    mhz = bandwidth and bandwidth / 1e6
    good = mhz is not None and BANDWIDTH_MHZ[0] <= mhz <= BANDWIDTH_MHZ[1] and peaking < PEAKING_DB
    return good, f"{mhz and round(mhz, 2)} MHz, {peaking:.2f} dB"


def check_high_gear(case, result):
    gain = true_gain(case, result)
    _, peaking = model.trimmed_response(result.kp_high, result.ki_high, gain)
    return peaking < HIGH_PEAKING_DB, f"high gear {peaking:.2f} dB"


def check_lock_window(case, result):
    """10 ps in half steps of the true step, within one half step or the trim's tolerance."""
    expected = 2 * LOCK_WINDOW_PS / case.blocks.tdc.step_ps
    slack = max(1.0, (TRIM_TOLERANCE + GAIN_COUNT_TOLERANCE) * expected)
    window = result.lock_window
    return abs(window - expected) <= slack, f"{window} half steps for {expected:.1f}"


def lock_edges(trace):
    """Cycles where lock rose and where it fell."""
    rises, falls = [], []
    previous = 0
    for cycle, level in enumerate(trace["lock"]):
        if level == 1 and previous != 1:
            rises.append(cycle)
        if level != 1 and previous == 1:
            falls.append(cycle)
        previous = level
    return rises, falls


def check_lost_lock(case, result):
    rises, falls = lock_edges(result.trace)
    return bool(falls) and falls[0] >= DISTURB_CYCLE, f"lock fell at {falls}"


def check_relocked(case, result):
    rises, falls = lock_edges(result.trace)
    good = bool(falls) and any(rise > falls[0] for rise in rises) and result.trace["lock"][-1] == 1
    return good, f"lock rose at {rises}"


def check_new_ratio(case, result):
    band, code = result.registers[logic_deck.BAND], result.code
    frequency = case.blocks.dco.frequency(band, code)
    error = frequency / (22 * model.REF_HZ) - 1
    return abs(error) < 0.005, f"{frequency / 1e9:.4f} GHz at band {band} code {code}"


def check_railed_locked(case, result):
    """The drift takes the DAC to a rail while lock is still asserted."""
    trace = result.trace
    railed = [cycle for cycle in range(DISTURB_CYCLE, len(trace["dac"]))
              if trace["lock"][cycle] == 1 and trace["dac"][cycle] in (0, 255)]
    locked_codes = [code for code, level in zip(trace["dac"][DISTURB_CYCLE:], trace["lock"][DISTURB_CYCLE:]) if level == 1]
    span = f"{min(locked_codes)} to {max(locked_codes)}" if locked_codes else "none"
    return bool(railed), f"codes {span} while locked after the drift began, first rail at {railed[0] if railed else None}"


def check_code_centred(case, result):
    """The cold start leaves the integrator between codes 64 and 192."""
    word = result.registers.get(logic_deck.INTEGRATOR)
    if word is None:
        return False, "no integrator read back"
    code = word / 256
    return CENTRED_CODES[0] <= code <= CENTRED_CODES[1], f"integrator {code:.1f} at band {result.band}"


def check_lock_retried(case, result):
    """The low gear ran out of time once, restarted from the divider and ran out again."""
    states = result.trace["state"]
    track, restart = logic_deck.STATES.index("track"), logic_deck.STATES.index("restart")
    runs, length, restarted = [], 0, False
    for previous, state in zip([None] + states[:-1], states):
        if state == track:
            length += 1
        elif previous == track:
            runs.append(length)
            length = 0
            restarted = restarted or state == restart
    if length:
        runs.append(length)
    good = len(runs) == 2 and restarted and all(run >= TRACK_LIMIT for run in runs)
    return good, f"low-gear runs of {runs} cycles, restart between {restarted}"


def check_kept_closed(case, result):
    """After cal_fail the divider runs and the loop tracks in the hold state."""
    trace = result.trace
    fail = result.cal_fail_cycle
    if fail is None:
        return False, "no cal_fail"
    tail = range(fail + 2, len(trace["state"]))
    hold = logic_deck.STATES.index("hold")
    lags = [trace["lag_ps"][cycle] for cycle in tail]
    if len(lags) < CLOSED_TAIL:
        return False, f"{len(lags)} cycles after cal_fail"
    held = all(trace["state"][cycle] == hold for cycle in tail)
    known = all(lag is not None for lag in lags)
    worst = max(abs(lag) for lag in lags) if known else None
    moving = len(set(trace["dac"][fail + 2:])) > 1
    good = held and known and worst <= CLOSED_LAG_PS and moving
    return good, f"hold {held}, lag within {worst and round(worst, 1)} ps, DAC moving {moving} over {len(lags)} cycles"


def check_slip_applied(case, result):
    return bool(result.slipped), f"slipped at {result.slipped}"


def check_raises_code_while_unresolved(case, result):
    """The first corrections of a late, unresolved code raise the DAC code."""
    trace = result.trace
    acquire = logic_deck.STATES.index("acquire")
    late_ps = 1e3 * (case.blocks.tdc.capture_ns - case.blocks.tdc.resolve_ns)
    cycles = [cycle for cycle, state in enumerate(trace["state"])
              if state == acquire and trace["lag_ps"][cycle] is not None and trace["lag_ps"][cycle] > late_ps]
    if len(cycles) < 2:
        return False, f"{len(cycles)} unresolved cycles"
    first = cycles[0]
    after = min(first + UNRESOLVED_RESPONSE, len(trace["dac"]) - 1)
    rise = trace["dac"][after] - trace["dac"][first]
    return rise > 0, f"{len(cycles)} unresolved cycles, code moved {rise:+d} in the first {after - first}"


def written(case, address):
    values = [data for _, where, data in case.case["writes"] if where == address]
    return values[-1] if values else None


def first_state(trace, name, after=0):
    index = logic_deck.STATES.index(name)
    return next((cycle for cycle, state in enumerate(trace["state"]) if cycle >= after and state == index), None)


def counted_edge(readings, first, threshold, cycles, mean_limit=None, outliers=0):
    """Edge at which a count of readings within threshold reaches cycles.

    Readings are taken from index first on, and the reading of edge j counts at edge
    j + 2. With mean_limit the count must also end with the summed size of its earlier
    readings plus the size of the last one within mean_limit, or it starts again. With
    outliers, up to that many readings beyond the threshold count too, and the next one
    beyond starts the count again after itself. Returns None when the count never
    completes.
    """
    if outliers:
        if mean_limit is not None or outliers < 0:
            raise ValueError("outliers are counted without a mean limit")
        if threshold < 0 or cycles < 1 or first < 0:
            raise ValueError(f"threshold {threshold}, {cycles} cycles from reading {first}")
        count, outside = 0, 0
        for edge, reading in enumerate(readings[first:], first):
            if reading is None:
                raise ValueError(f"no reading at edge {edge}")
            if abs(reading) > threshold:
                outside += 1
                if outside > outliers:
                    count, outside = 0, 0
                    continue
            count += 1
            if count == cycles:
                return edge + READING_DELAY
        return None
    if threshold < 0 or cycles < 1 or first < 0:
        raise ValueError(f"threshold {threshold}, {cycles} cycles from reading {first}")
    count, total = 0, 0
    for edge, reading in enumerate(readings[first:], first):
        if reading is None:
            raise ValueError(f"no reading at edge {edge}")
        near = abs(reading) <= threshold
        if near and count == cycles - 1:
            if mean_limit is None or abs(total) + abs(reading) <= mean_limit:
                return edge + READING_DELAY
            count, total = 0, 0
            continue
        count, total = (count + 1, total + reading) if near else (0, 0)
    return None


def check_preset_registers(case, result):
    window, handover = result.registers.get(logic_deck.LOCK_WINDOW), result.registers.get(HANDOVER)
    expected = written(case, logic_deck.LOCK_WINDOW)
    good = expected is not None and window == expected and handover == HANDOVER_RESET
    return good, f"window {window} for {expected}, hand-over {handover} for {HANDOVER_RESET}"


def check_handover(case, result):
    """The acquisition hands over at the first 16 readings within the reset hand-over."""
    trace = result.trace
    acquire = first_state(trace, "acquire")
    if acquire is None:
        return False, "no acquisition"
    after = next((cycle for cycle in range(acquire, len(trace["state"]))
                  if trace["state"][cycle] != logic_deck.STATES.index("acquire")), None)
    trimmed = bool(written(case, logic_deck.CONTROL) & logic_deck.TRIM_ENABLE)
    expected = counted_edge(trace["error"], acquire - 1, HANDOVER_RESET, ACQUIRE_CYCLES,
                            4 * HANDOVER_RESET if trimmed else None)
    return after is not None and after == expected, f"hand-over at cycle {after}, expected {expected}"


def state_runs(trace, name):
    """(first, end) of every run of cycles in one state, end the first cycle after it."""
    index = logic_deck.STATES.index(name)
    runs, start = [], None
    for cycle, state in enumerate(trace["state"] + [None]):
        if state == index and start is None:
            start = cycle
        elif state != index and start is not None:
            runs.append((start, cycle))
            start = None
    return runs


def check_lock_count(case, result):
    """Lock rises at the first 64 readings of a low-gear run with at most two outside the
    written window, or never when no run completes such a count before it ends."""
    runs = state_runs(result.trace, "track")
    if not runs:
        return False, "never tracked"
    expected = None
    for first, end in runs:
        # the reading of edge j counts at edge j + 2, and the run's last count is at edge end
        found = counted_edge(result.trace["error"][:end - 1], first - 1, written(case, logic_deck.LOCK_WINDOW),
                             LOCK_CYCLES, outliers=LOCK_OUTLIERS)
        if found is not None:
            expected = found
            break
    return result.lock_cycle == expected, f"lock at cycle {result.lock_cycle}, expected {expected}"


CHECKS = {name[len("check_"):]: function for name, function in globals().items() if name.startswith("check_")}


# RUNS

def run_one(job):
    case, folder, build_dir = job
    started = time.time()
    try:
        result = logic_sim.run_case(case.case, folder, build_dir, test=case.test)
        return case.name, result, None, time.time() - started
    except Exception as problem:          # reported as a failed case
        return case.name, None, str(problem), time.time() - started


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic/bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    workers = max(1, min(WORKERS, int(os.environ.get("PHEASANT_WORKERS", WORKERS))))
    build_dir = logic_sim.build(folder / "icarus")
    sets = model.load_blocks(BLOCK_FILE)
    found = cases(sets)

    jobs = [(case, folder / case.name, build_dir) for case in found]
    reset_folder = folder / "reset"
    with concurrent.futures.ProcessPoolExecutor(workers) as pool:
        reset_future = pool.submit(logic_sim.reset_test, reset_folder, build_dir)
        outcomes = {name: (result, problem) for name, result, problem, _ in pool.map(run_one, jobs)}
        try:
            unknown = reset_future.result()
            reset_problem = None
        except Exception as problem:
            unknown, reset_problem = None, str(problem)

    failures = 0
    crashed = 0
    lock_times = {}
    for case in found:
        result, problem = outcomes[case.name]
        if result is None:
            failures += len(case.checks)
            crashed += 1
            print(f"{case.name}: no result, {problem}")
            continue
        run = logic_sim.outcome(result)
        run.slipped = result.get("slipped", [])
        verdicts = []
        for check in case.checks:
            try:
                passed, detail = CHECKS[check](case, run)
            except (ArithmeticError, IndexError, KeyError, TypeError, ValueError) as problem:
                passed, detail = False, f"check could not run: {problem!r}"
            failures += 0 if passed else 1
            verdicts.append(f"{check} {'ok' if passed else 'FAIL'} ({detail})")
        if result.get("unknown_outputs"):
            failures += 1
            verdicts.append(f"unknown outputs {result['unknown_outputs']}")
        if case.name.startswith("cold_"):
            lock_times[case.name] = run.lock_time_us
        print(f"{case.name}: " + "; ".join(verdicts))

    print("lock times (us):")
    for name, value in lock_times.items():
        print(f"  {name}: {'none' if value is None else f'{value:.2f}'}")

    if unknown is None:
        print(f"reset test: no result, {reset_problem}")
        reset_unknowns = 1
        crashed += 1
    else:
        reset_unknowns = len(unknown)
        for cycle, name, bit, level in unknown[:10]:
            print(f"reset test: {name}[{bit}] is {level} at cycle {cycle}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"failures = {failures}")
    print(f"reset_unknowns = {reset_unknowns}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime:.1f}")
    return 1 if crashed else 0


if __name__ == "__main__":
    sys.exit(main())
