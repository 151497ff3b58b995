"""cocotb test of the RTL closed around the model's blocks; pheasant.logic_sim runs it."""

import json
import os
import pathlib

import cocotb
from cocotb.triggers import Timer
from cocotb.types import LogicArray

from pheasant import blocks as model
from pheasant import logic_sim

REF_PS = int(model.REF_PS)
HALF_PS = REF_PS // 2
DECISION_PS = 3500             # decisions settle before the falling-edge capture
DIV_WIDTH_PS = 200


def resolved(signal):
    text = str(signal.value)
    if any(level not in "01" for level in text):
        return False, None
    return True, int(text, 2)


def band_from_lines(lines):
    return 15 - bin(lines).count("1")


class Loop:
    def __init__(self, dut, case):
        self.dut = dut
        self.case = case
        self.blocks = logic_sim.blocks_from_dict(case["blocks"])
        self.ratio_select = case["ratio"]
        self.divider = model.Divider(2 * (8 + self.ratio_select), self.blocks.divider_latency_ps)
        self.writes = {write[0]: write[1:] for write in case.get("writes", [])}
        self.scale_points = case.get("scale_points", [[0, 1.0]])
        self.slips = list(case.get("count_slips", []))
        self.edges = []
        self.div_rst = 1
        self.trace = {key: [] for key in ("state", "dac", "band", "lock", "cal_fail", "lag_ps", "error", "m")}
        self.unknown = []
        self.slipped = []
        self.drop_next = False
        self.carried = []

    def scale(self, cycle):
        points = self.scale_points
        if cycle <= points[0][0]:
            return points[0][1]
        for (c0, s0), (c1, s1) in zip(points, points[1:]):
            if cycle <= c1:
                return s0 + (s1 - s0) * (cycle - c0) / (c1 - c0)
        return points[-1][1]

    def read_outputs(self):
        values = {}
        for name in ("band_therm", "dac", "m", "div_rst", "lock", "cal_fail", "reg_rdata"):
            known, value = resolved(getattr(self.dut, name))
            if not known:
                self.unknown.append(name)
            values[name] = value
        known, values["state"] = resolved(self.dut.state)
        return values

    async def run(self):
        dut = self.dut
        for name in ("ref_clk", "div", "done", "reg_we"):
            getattr(dut, name).value = 0
        dut.rst_n.value = 0
        dut.q.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        await Timer(HALF_PS, "ps")

        reset_cycles = self.case.get("reset_cycles", 2)
        stop_after_lock = self.case.get("stop_after_lock")
        cycles = self.case["cycles"]
        stop_after_relock = self.case.get("stop_after_relock")
        lock_seen = lock_lost = relock = None
        now = HALF_PS
        for cycle in range(cycles):
            dut.ref_clk.value = 1
            await Timer(1, "ps")
            now += 1
            edge = now - 1
            out = self.read_outputs()
            if cycle < reset_cycles + 1:
                out_valid = False
            else:
                out_valid = None not in (out["band_therm"], out["dac"], out["m"], out["div_rst"])
            if not out_valid:
                band, code, ratio_select, div_rst = 8, 128, self.ratio_select, 1
            else:
                band, code, div_rst = band_from_lines(out["band_therm"]), out["dac"], out["div_rst"]
                ratio_select = out["m"]

            # divider and DCO over this cycle
            self.divider.ratio = 2 * (8 + ratio_select)
            if div_rst:
                self.divider.hold(edge)
            elif self.div_rst:
                self.divider.release(edge)
            self.div_rst = div_rst
            frequency = float(self.blocks.dco.with_scale(self.scale(cycle)).frequency(band, code))
            released = not div_rst and self.divider.phase == 0.0
            new_edges = self.divider.advance(edge + REF_PS, frequency)
            if released and self.slips:
                direction, tolerance = self.slips[0]
                if abs(frequency / (self.divider.ratio * model.REF_HZ) - 1) < tolerance:
                    # a count one off near the boundary: an extra pulse just after the
                    # release, or the first divider edge lost
                    self.slips.pop(0)
                    self.slipped.append(cycle)
                    if direction > 0:
                        new_edges.insert(0, edge + 300.0)
                    else:
                        self.drop_next = True
            if self.drop_next and new_edges:
                new_edges.pop(0)
                self.drop_next = False
            self.edges = [t for t in self.edges if t > edge - HALF_PS] + new_edges

            # TDC decisions for this reference edge
            near = [t - edge for t in self.edges if edge - HALF_PS < t <= edge + HALF_PS]
            lag = min(near, key=abs) if near else None
            q, done = self.blocks.tdc.decisions(lag)

            for key, value in (("state", out["state"]), ("dac", code if out_valid else None),
                               ("band", band if out_valid else None), ("lock", out["lock"]),
                               ("cal_fail", out["cal_fail"]), ("lag_ps", lag),
                               ("error", self.blocks.tdc.estimate(q, done)), ("m", out["m"])):
                self.trace[key].append(value)

            # events of this cycle
            events = []
            pulses, self.carried = self.carried + new_edges, []
            for t in pulses:
                if t < edge + REF_PS - DIV_WIDTH_PS - 2:
                    events.append((int(round(t)), "div", 1))
                    events.append((int(round(t)) + DIV_WIDTH_PS, "div", 0))
                else:
                    self.carried.append(t)
            events.append((edge + DECISION_PS, "tdc", (q, done)))
            events.append((edge + HALF_PS, "ref", 0))
            if cycle + 1 == reset_cycles:
                events.append((edge + HALF_PS + 1, "rst", 1))
            write = self.writes.get(cycle + 1)
            events.append((edge + HALF_PS + 2, "write", write))
            events.sort(key=lambda event: event[0])
            for time, kind, value in events:
                time = max(time, now + 1)
                if time >= edge + REF_PS:
                    continue
                await Timer(time - now, "ps")
                now = time
                if kind == "div":
                    dut.div.value = value
                elif kind == "ref":
                    dut.ref_clk.value = 0
                elif kind == "rst":
                    dut.rst_n.value = 1
                elif kind == "tdc":
                    bits, resolved_bit = value
                    dut.q.value = sum(bit << k for k, bit in enumerate(bits))
                    dut.done.value = resolved_bit
                elif kind == "write":
                    if value is None:
                        dut.reg_we.value = 0
                    else:
                        dut.reg_we.value = 1
                        dut.reg_addr.value = value[0]
                        dut.reg_wdata.value = value[1]
            await Timer(edge + REF_PS - now, "ps")
            now = edge + REF_PS
            dut.div.value = 0

            if out["lock"] == 1 and lock_seen is None:
                lock_seen = cycle
            if out["lock"] != 1 and lock_seen is not None and lock_lost is None:
                lock_lost = cycle
            if out["lock"] == 1 and lock_lost is not None and relock is None:
                relock = cycle
            if stop_after_lock is not None and lock_seen is not None and cycle >= lock_seen + stop_after_lock:
                break
            if stop_after_relock is not None and relock is not None and cycle >= relock + stop_after_relock:
                break
            if self.case.get("stop_on_fail") and out["cal_fail"] == 1:
                break

        # register read-back, one address a cycle
        registers = {}
        dut.reg_we.value = 0
        for address in range(16):
            dut.reg_addr.value = address
            dut.ref_clk.value = 1
            await Timer(HALF_PS, "ps")
            dut.ref_clk.value = 0
            await Timer(HALF_PS, "ps")
            dut.ref_clk.value = 1
            await Timer(1, "ps")
            known, value = resolved(dut.reg_rdata)
            registers[address] = value
            dut.ref_clk.value = 0
            await Timer(HALF_PS - 1, "ps")
        return registers


@cocotb.test()
async def closed_loop(dut):
    """One case of the logic bench: the case file names blocks, ratio, writes and disturbances."""
    case_file = pathlib.Path(os.environ["PHEASANT_LOGIC_CASE"])
    case = json.loads(case_file.read_text())
    loop = Loop(dut, case)
    registers = await loop.run()
    result = {"trace": loop.trace, "registers": registers, "unknown_outputs": sorted(set(loop.unknown)),
              "slipped": loop.slipped}
    case_file.with_name("result.json").write_text(json.dumps(result))


@cocotb.test()
async def reset_outputs(dut):
    """Every output known after two reset cycles, through start-up and the first search steps."""
    case_file = pathlib.Path(os.environ["PHEASANT_LOGIC_CASE"])
    case = json.loads(case_file.read_text())
    unknown = []
    dut.ref_clk.value = 0
    dut.rst_n.value = 0
    # every other input unknown while the reset is held
    for name in ("div", "q", "done", "reg_we", "reg_addr", "reg_wdata"):
        signal = getattr(dut, name)
        signal.value = LogicArray("X" * len(signal))
    await Timer(HALF_PS, "ps")
    outputs = ("reg_rdata", "band_therm", "dac", "m", "div_rst", "lock", "cal_fail")
    for cycle in range(case["cycles"]):
        dut.ref_clk.value = 1
        await Timer(1, "ps")
        if cycle >= 1:
            for name in outputs:
                value = getattr(dut, name).value
                for bit, level in enumerate(reversed(str(value))):
                    if level not in "01":
                        unknown.append([cycle, name, bit, level])
        await Timer(HALF_PS - 1, "ps")
        dut.ref_clk.value = 0
        if cycle == 1:
            dut.rst_n.value = 1
        # inputs wander after the reset: decisions, done and a divider toggling
        dut.div.value = cycle % 2
        dut.q.value = (cycle * 37) % 512
        dut.done.value = cycle % 3 != 0
        dut.reg_addr.value = cycle % 16
        dut.reg_we.value = 0
        dut.reg_wdata.value = 0
        await Timer(HALF_PS, "ps")
    case_file.with_name("result.json").write_text(json.dumps({"unknown": unknown}))
