import dataclasses
import pathlib

from pheasant import spice

LIBRARY = spice.ROOT / "build/logic/pll_logic_cosim.so"

# REGISTER MAP
CONTROL = 0x0
BAND = 0x1
RATIO = 0x2
INTEGRATOR = 0x3
TRIM = 0x4
LOCK_WINDOW = 0x5
KP_LOW = 0x6
KI_LOW = 0x7
KP_HIGH = 0x8
KI_HIGH = 0x9
TRIM_SPAN = 0xA
STATUS = 0xB
CODES = 0xC
COUNT = 0xD
GAIN = 0xE

WRITABLE = {CONTROL, BAND, RATIO, INTEGRATOR, LOCK_WINDOW, KP_LOW, KI_LOW, KP_HIGH, KI_HIGH,
            TRIM_SPAN}
GAINS = (KP_LOW, KI_LOW, KP_HIGH, KI_HIGH)

# CONTROL BITS
START = 0x1                          # divider restart and closed loop from the preset band and integrator
TRIM_ENABLE = 0x2                    # with START: run the gain trim after the acquisition
CALIBRATE = 0x4                      # whole calibration from the band search
LOW_GEAR = 0x8                       # with START: close the loop in the low gear

# STATUS FIELDS
LOCK_BIT = 0x1
CAL_FAIL_BIT = 0x2
GEAR_BIT = 0x4
STATE_SHIFT = 3
STATES = ("startup", "search", "end_low", "end_high", "interp_div", "interp", "secant_div",
          "high_kp", "high_ki", "restart", "skip", "acquire", "trim", "trim_calc", "track",
          "locked", "fail", "curve", "curve_div", "hold")

# WRAPPER VECTORS
# Bits of pll_logic_cosim from the top bit down, which is the order d_cosim lists them.
INPUT_BITS = (("ref_clk", "div", "rst_n", "reg_we")
              + tuple(f"reg_addr[{bit}]" for bit in range(3, -1, -1))
              + tuple(f"reg_wdata[{bit}]" for bit in range(15, -1, -1))
              + tuple(f"q[{bit}]" for bit in range(8, -1, -1))
              + ("done",))
OUTPUT_BITS = (tuple(f"band_therm[{unit}]" for unit in range(14, -1, -1))
               + tuple(f"dac[{bit}]" for bit in range(7, -1, -1))
               + ("m[1]", "m[0]", "div_rst", "lock", "cal_fail"))
REGISTER_BITS = INPUT_BITS[2:24]     # driven by the d_source


def digital_node(prefix, bit_name):
    return f"{prefix}_" + bit_name.replace("[", "").replace("]", "")


@dataclasses.dataclass(frozen=True)
class Write:
    cycle: int                       # reference rising edge that takes the write
    address: int
    data: int


@dataclasses.dataclass(frozen=True)
class Nodes:
    ref: str = "ref"
    div: str = "div"
    code: tuple = tuple(f"q{bit}" for bit in range(8, -1, -1))
    done: str = "done"
    band: tuple = tuple(f"b{unit}" for unit in range(14, -1, -1))
    dac: tuple = tuple(f"d{bit}" for bit in range(7, -1, -1))
    m: tuple = ("m1", "m0")
    div_rst: str = "div_rst"
    vdd: str = "vdd"
    vss: str = "vss"
    lock: str = None                 # analog lines only when named
    cal_fail: str = None


def integrator_word(code):
    """DAC code with its fraction as the 8.8 word of the INTEGRATOR register."""
    word = round(float(code) * 256)
    if not 0 <= word <= 0xFFFF:
        raise ValueError(f"integrator code {code} is outside 0 to 255.996")
    return word


def preset_writes(first_cycle, band, ratio, integrator, gear=1, start=True, trim=False,
                  gains=None, lock_window=None):
    """Writes that preset ratio, band, integrator and gains, then start the loop.

    The start skips the band search: the divider restarts and the loop closes in the
    high gear (gear=0 for the low gear) from the preset band and integrator, then goes
    on to the trim (trim=True), the low gear and lock. gains maps KP_LOW, KI_LOW,
    KP_HIGH and KI_HIGH to register values; lock_window is in half steps. The ratio is
    written first because a ratio write after the start-up wait restarts the search,
    which the start then overrides.
    """
    if not 0 <= band <= 15:
        raise ValueError(f"band {band} is outside 0 to 15")
    if not 0 <= ratio <= 3:
        raise ValueError(f"ratio select {ratio} is outside 0 to 3")
    writes = [(RATIO, ratio), (BAND, band), (INTEGRATOR, integrator_word(integrator))]
    for address, value in (gains or {}).items():
        if address not in GAINS:
            raise ValueError(f"address {address:#x} is not a gain register")
        if not 0 <= value <= 0xFFFF:
            raise ValueError(f"gain {value} is wider than 16 bits")
        writes.append((address, int(value)))
    if lock_window is not None:
        if not 1 <= lock_window <= 255:
            raise ValueError(f"lock window {lock_window} is outside 1 to 255 half steps")
        writes.append((LOCK_WINDOW, int(lock_window)))
    if start:
        writes.append((CONTROL, START | (TRIM_ENABLE if trim else 0) | (0 if gear else LOW_GEAR)))
    return [Write(first_cycle + index, address, data) for index, (address, data) in enumerate(writes)]


def vector_file_text(writes, ref_period_s, first_edge_s, reset_cycles):
    """d_source rows for rst_n, write enable, address and data, changing on falling edges.

    Row changes sit half a period before the rising edge that samples them, so no
    input moves at a clock edge of the logic.
    """
    if reset_cycles < 1:
        raise ValueError("the reset must last at least one reference cycle")
    if ref_period_s <= 0 or first_edge_s < ref_period_s / 2:
        raise ValueError("the first reference edge must come at least half a period after 0")
    writes = sorted(writes, key=lambda write: write.cycle)
    cycles = [write.cycle for write in writes]
    if len(set(cycles)) != len(cycles):
        raise ValueError("two register writes in one reference cycle")
    for write in writes:
        if write.cycle < reset_cycles:
            raise ValueError(f"write at cycle {write.cycle} falls inside the reset")
        if write.address not in WRITABLE:
            raise ValueError(f"address {write.address:#x} is not a writable register")
        if not 0 <= write.data <= 0xFFFF:
            raise ValueError(f"data {write.data:#x} is wider than 16 bits")

    def row(time_s, rst_n, enable, address, data):
        bits = [rst_n, enable] + [(address >> bit) & 1 for bit in range(3, -1, -1)]
        bits += [(data >> bit) & 1 for bit in range(15, -1, -1)]
        return f"{time_s:.6e} " + " ".join(f"{bit}s" for bit in bits)

    def before_edge(cycle):
        return first_edge_s + (cycle - 0.5) * ref_period_s

    rows = [row(0.0, 0, 0, 0, 0), row(before_edge(reset_cycles), 1, 0, 0, 0)]
    for index, write in enumerate(writes):
        rows.append(row(before_edge(write.cycle), 1, 1, write.address, write.data))
        following = writes[index + 1].cycle if index + 1 < len(writes) else None
        if following != write.cycle + 1:
            rows.append(row(before_edge(write.cycle + 1), 1, 0, 0, 0))
    return "\n".join(rows) + "\n"


def logic_deck(run_dir, writes=(), nodes=Nodes(), ref_period_s=8e-9, first_edge_s=4e-9,
               reset_cycles=2, library=LIBRARY, logic_delay_s=100e-12, bridge_delay_s=30e-12,
               edge_s=30e-12, prefix="logic", include_cells=True):
    """SPICE text for the logic: d_cosim, bridges, kit cells and the register source.

    The register vector file is written into run_dir. Times are those of the
    reference edges at the logic's threshold.
    """
    library = pathlib.Path(library).resolve()
    if not library.is_file():
        raise spice.SimulationError(f"no logic library at {library}; run make -C rtl")
    run_dir = pathlib.Path(run_dir).resolve()
    if not run_dir.is_dir():
        raise spice.SimulationError(f"run folder {run_dir} does not exist")
    for name, lines, width in (("code", nodes.code, 9), ("band", nodes.band, 15),
                               ("dac", nodes.dac, 8), ("m", nodes.m, 2)):
        if len(lines) != width:
            raise ValueError(f"{name} needs {width} node names, got {len(lines)}")

    vectors = run_dir / f"{prefix}_registers.txt"
    vectors.write_text(vector_file_text(writes, ref_period_s, first_edge_s, reset_cycles))

    p = prefix
    vdd, vss = nodes.vdd, nodes.vss
    lines = []
    if include_cells:
        lines.append(f".include {spice.stdcell_netlist()}")

    # MODELS
    # The output bridge stands for the logic's last inverting stage, so each line leaves
    # through one kit inverter with its level restored.
    lines += [
        f".model {p}_core d_cosim simulation=\"{library}\" delay={logic_delay_s:g}",
        f".model {p}_in adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} "
        f"rise_delay={bridge_delay_s:g} fall_delay={bridge_delay_s:g}",
        f".model {p}_out dac_bridge out_low={{vdd}} out_high=0 out_undef={{vdd/2}} "
        f"input_load=1e-15 t_rise={edge_s:g} t_fall={edge_s:g}",
        f".model {p}_registers d_source input_file=\"{vectors}\"",
    ]

    # ANALOG INPUTS
    analog_in = {"ref_clk": nodes.ref, "div": nodes.div}
    analog_in.update({f"q[{8 - index}]": node for index, node in enumerate(nodes.code)})
    analog_in["done"] = nodes.done
    for index, node in enumerate(analog_in.values()):
        lines.append(f"x{p}_load{index} {p}_load{index}_y {node} {vdd} {vss} sg13g2_inv_1")
    lines.append(f"a{p}_in [{' '.join(analog_in.values())}] "
                 f"[{' '.join(digital_node(p, bit) for bit in analog_in)}] {p}_in")

    # REGISTER SOURCE
    lines.append(f"a{p}_registers [{' '.join(digital_node(p, bit) for bit in REGISTER_BITS)}] "
                 f"{p}_registers")

    # LOGIC
    lines.append(f"a{p}_core [{' '.join(digital_node(p, bit) for bit in INPUT_BITS)}] "
                 f"[{' '.join(digital_node(p, bit) for bit in OUTPUT_BITS)}] {p}_core")

    # ANALOG OUTPUTS
    analog_out = {f"band_therm[{14 - index}]": node for index, node in enumerate(nodes.band)}
    analog_out.update({f"dac[{7 - index}]": node for index, node in enumerate(nodes.dac)})
    analog_out.update({"m[1]": nodes.m[0], "m[0]": nodes.m[1], "div_rst": nodes.div_rst})
    for bit in ("lock", "cal_fail"):
        if getattr(nodes, bit):
            analog_out[bit] = getattr(nodes, bit)
    # dac_bridge drives its node against node 0, so each level is copied onto the die's
    # ground by a unity VCVS. Driven straight from the bridge, the kit cells' gates tied
    # the die to the board through about 0.17 pF, which rang with the package inductance
    # near 21 GHz after every output edge (doc/failures/loop-die-ground-bridges.md).
    bridged = [f"{p}_drive{index}_a" for index in range(len(analog_out))]
    lines.append(f"a{p}_out [{' '.join(digital_node(p, bit) for bit in analog_out)}] "
                 f"[{' '.join(bridged)}] {p}_out")
    for index, (source, node) in enumerate(zip(bridged, analog_out.values())):
        lines.append(f"e{p}_drive{index} {p}_drive{index}_b {vss} {source} 0 1")
        lines.append(f"x{p}_drive{index} {node} {p}_drive{index}_b {vdd} {vss} sg13g2_inv_2")

    return "\n".join(lines) + "\n"
