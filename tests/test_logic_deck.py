import re

import pytest

from pheasant import logic_deck, spice
from pheasant.logic_deck import Write

WRAPPER = spice.ROOT / "rtl/pll_logic_cosim.v"
RTL = spice.ROOT / "rtl/pll_sequencer.sv"
PERIOD = 8e-9
FIRST_EDGE = 4e-9


def rows(text):
    table = []
    for line in text.splitlines():
        time, *bits = line.split()
        table.append((float(time), [int(bit[0]) for bit in bits]))
    return table


def field(bits, first, width):
    value = 0
    for bit in bits[first:first + width]:
        value = 2 * value + bit
    return value


@pytest.fixture
def library(tmp_path):
    path = tmp_path / "pll_logic_cosim.so"
    path.write_bytes(b"")
    return path


# STATES

def test_states_are_numbered_as_in_the_rtl():
    found = dict((int(number), name.lower()) for name, number in
                 re.findall(r"^\s*localparam\s+logic\s*\[4:0\]\s*S_(\w+)\s*=\s*5'd(\d+)", RTL.read_text(), re.MULTILINE))
    assert len(found) == len(logic_deck.STATES)
    assert [found[number] for number in range(len(found))] == list(logic_deck.STATES)
    assert logic_deck.STATES.index("acquire") == 11


# REGISTER VECTOR FILE

def test_write_lands_half_a_period_before_its_edge():
    text = logic_deck.vector_file_text([Write(5, logic_deck.INTEGRATOR, 0x7A80)], PERIOD,
                                       FIRST_EDGE, reset_cycles=2)
    table = rows(text)
    assert len(table) == 4
    assert all(len(bits) == 22 for _, bits in table)

    # reset, then released before edge 2
    assert table[0] == (0.0, [0] * 22)
    assert table[1][0] == pytest.approx(FIRST_EDGE + 1.5 * PERIOD)
    assert table[1][1][0] == 1

    # write taken by edge 5 and dropped before edge 6
    time, bits = table[2]
    assert time == pytest.approx(FIRST_EDGE + 4.5 * PERIOD)
    assert bits[:2] == [1, 1]
    assert field(bits, 2, 4) == 0x3
    assert field(bits, 6, 16) == 0x7A80
    assert table[3][0] == pytest.approx(FIRST_EDGE + 5.5 * PERIOD)
    assert table[3][1] == [1] + [0] * 21


def test_back_to_back_writes_keep_the_enable_high():
    writes = [Write(4, logic_deck.RATIO, 3), Write(3, logic_deck.BAND, 9)]
    table = rows(logic_deck.vector_file_text(writes, PERIOD, FIRST_EDGE, reset_cycles=2))
    enables = [bits[1] for _, bits in table]
    addresses = [field(bits, 2, 4) for _, bits in table]
    assert enables == [0, 0, 1, 1, 0]
    assert addresses[2:4] == [logic_deck.BAND, logic_deck.RATIO]


def test_preset_writes_end_with_the_start():
    writes = logic_deck.preset_writes(3, band=8, ratio=2, integrator=118.25, gear=1)
    assert [write.cycle for write in writes] == [3, 4, 5, 6]
    assert [write.address for write in writes] == [logic_deck.RATIO, logic_deck.BAND,
                                                   logic_deck.INTEGRATOR, logic_deck.CONTROL]
    assert writes[1].data == 8
    assert writes[2].data == 0x7640
    assert writes[-1].data == logic_deck.START


def test_preset_gains_trim_and_low_gear():
    writes = logic_deck.preset_writes(3, band=5, ratio=0, integrator=100.0, gear=0, trim=True,
                                      gains={logic_deck.KP_HIGH: 3000, logic_deck.KI_HIGH: 700},
                                      lock_window=7)
    assert [write.address for write in writes] == [logic_deck.RATIO, logic_deck.BAND,
                                                   logic_deck.INTEGRATOR, logic_deck.KP_HIGH,
                                                   logic_deck.KI_HIGH, logic_deck.LOCK_WINDOW,
                                                   logic_deck.CONTROL]
    assert [write.data for write in writes[3:6]] == [3000, 700, 7]
    assert writes[-1].data == logic_deck.START | logic_deck.TRIM_ENABLE | logic_deck.LOW_GEAR


@pytest.mark.parametrize("extra", [{"gains": {logic_deck.STATUS: 5}},
                                   {"gains": {logic_deck.KP_LOW: 0x10000}},
                                   {"lock_window": 0}])
def test_preset_bad_gain_or_window_fails(extra):
    with pytest.raises(ValueError):
        logic_deck.preset_writes(3, band=5, ratio=0, integrator=100.0, **extra)


@pytest.mark.parametrize("band, ratio", [(16, 2), (-1, 2), (8, 4)])
def test_preset_out_of_range_fails(band, ratio):
    with pytest.raises(ValueError):
        logic_deck.preset_writes(3, band=band, ratio=ratio, integrator=120.0)


def test_integrator_word_is_eight_dot_eight():
    assert logic_deck.integrator_word(122.5) == 0x7A80
    assert logic_deck.integrator_word(0.00390625) == 0x0001
    with pytest.raises(ValueError):
        logic_deck.integrator_word(256.0)
    with pytest.raises(ValueError):
        logic_deck.integrator_word(-0.5)


@pytest.mark.parametrize("writes", [
    [Write(1, logic_deck.BAND, 3)],                                  # inside the reset
    [Write(3, logic_deck.BAND, 3), Write(3, logic_deck.RATIO, 1)],   # same cycle
    [Write(3, logic_deck.STATUS, 1)],                                # read only
    [Write(3, logic_deck.TRIM_SPAN, 0x10000)],                       # too wide
])
def test_bad_writes_fail(writes):
    with pytest.raises(ValueError):
        logic_deck.vector_file_text(writes, PERIOD, FIRST_EDGE, reset_cycles=2)


def test_first_edge_too_early_fails():
    with pytest.raises(ValueError):
        logic_deck.vector_file_text([], PERIOD, 1e-9, reset_cycles=2)


# DECK TEXT

def test_wrapper_bit_order_matches_the_deck():
    text = WRAPPER.read_text()
    order = {}
    for port, vector, high, low in re.findall(
            r"\.(\w+)\s*\((inputs|outputs)\[(\d+)(?::(\d+))?\]\)", text):
        if not low:
            order[(vector, int(high))] = port
            continue
        for bit in range(int(high), int(low) - 1, -1):
            order[(vector, bit)] = f"{port}[{bit - int(low)}]"
    inputs = [order[("inputs", bit)] for bit in range(33, -1, -1)]
    outputs = [order[("outputs", bit)] for bit in range(27, -1, -1)]
    assert tuple(inputs) == logic_deck.INPUT_BITS
    assert tuple(outputs) == logic_deck.OUTPUT_BITS


def test_deck_connects_every_line(tmp_path, library):
    text = logic_deck.logic_deck(tmp_path, [Write(3, logic_deck.BAND, 5)], library=library,
                                 include_cells=False)
    assert (tmp_path / "logic_registers.txt").is_file()

    # d_cosim lists 34 inputs and 28 outputs, top bit first
    core = re.search(r"^alogic_core \[([^\]]*)\] \[([^\]]*)\]", text, re.M)
    inputs, outputs = core.group(1).split(), core.group(2).split()
    assert len(inputs) == 34 and len(outputs) == 28
    assert inputs[0] == "logic_ref_clk" and inputs[2] == "logic_rst_n"
    assert inputs[-10] == "logic_q8" and inputs[-2] == "logic_q0" and inputs[-1] == "logic_done"
    assert outputs[0] == "logic_band_therm14" and outputs[15] == "logic_dac7"

    # every analog line has its kit cell, none of them twice
    drivers = re.findall(r"^xlogic_drive\d+ (\S+) \S+ vdd vss sg13g2_inv_2$", text, re.M)
    loads = re.findall(r"^xlogic_load\d+ \S+ (\S+) vdd vss sg13g2_inv_1$", text, re.M)
    assert sorted(drivers) == sorted([f"b{unit}" for unit in range(15)]
                                     + [f"d{bit}" for bit in range(8)] + ["m1", "m0", "div_rst"])
    assert sorted(loads) == sorted(["ref", "div", "done"] + [f"q{bit}" for bit in range(9)])

    # the TDC's sign compare reaches the logic's q[8]
    bridge_in = re.search(r"^alogic_in \[([^\]]*)\] \[([^\]]*)\]", text, re.M)
    analog_in, digital_in = bridge_in.group(1).split(), bridge_in.group(2).split()
    assert digital_in[analog_in.index("q8")] == "logic_q8"
    assert digital_in[analog_in.index("done")] == "logic_done"

    # the DAC line of bit 7 is driven from the logic's dac[7]
    bridge = re.search(r"^alogic_out \[([^\]]*)\] \[([^\]]*)\]", text, re.M)
    digital, analog = bridge.group(1).split(), bridge.group(2).split()
    driven = dict(re.findall(r"^xlogic_drive\d+ (\S+) (\S+) vdd vss", text, re.M))
    copied = {control: out for out, control in re.findall(r"^elogic_drive\d+ (\S+) vss (\S+) 0 1$", text, re.M)}
    assert copied[analog[digital.index("logic_dac7")]] == driven["d7"]
    assert copied[analog[digital.index("logic_m0")]] == driven["m0"]


def test_every_drive_sits_on_the_die_ground(tmp_path, library):
    nodes = logic_deck.Nodes(vss="die_ground", lock="lock")
    text = logic_deck.logic_deck(tmp_path, library=library, include_cells=False, nodes=nodes)
    bridge = re.search(r"^alogic_out \[([^\]]*)\] \[([^\]]*)\]", text, re.M)
    analog = bridge.group(2).split()
    copies = re.findall(r"^elogic_drive\d+ (\S+) (\S+) (\S+) (\S+) (\S+)$", text, re.M)
    assert len(copies) == len(analog) == 27
    assert {(negative, control, reference, gain) for _, negative, control, reference, gain in copies} == {
        ("die_ground", line, "0", "1") for line in analog}

    # no kit cell's input hangs on a node that the bridge drives against node 0
    inputs = re.findall(r"^xlogic_drive\d+ \S+ (\S+) vdd die_ground sg13g2_inv_2$", text, re.M)
    assert len(inputs) == 27
    assert not set(inputs) & set(analog)
    assert set(inputs) == {out for out, *_ in copies}


def test_no_bridge_keeps_a_default_delay(tmp_path, library):
    text = logic_deck.logic_deck(tmp_path, library=library, include_cells=False)
    models = {line.split()[1]: line for line in text.splitlines() if line.startswith(".model")}
    assert "delay=1e-10" in models["logic_core"]
    assert "rise_delay=3e-11" in models["logic_in"] and "fall_delay=3e-11" in models["logic_in"]
    assert "t_rise=3e-11" in models["logic_out"] and "t_fall=3e-11" in models["logic_out"]


def test_lock_line_is_buffered_only_when_named(tmp_path, library):
    plain = logic_deck.logic_deck(tmp_path, library=library, include_cells=False)
    named = logic_deck.logic_deck(tmp_path, library=library, include_cells=False,
                                  nodes=logic_deck.Nodes(lock="lock"))
    assert plain.count("sg13g2_inv_2") == 26
    assert named.count("sg13g2_inv_2") == 27


def test_missing_library_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        logic_deck.logic_deck(tmp_path, library=tmp_path / "absent.so", include_cells=False)


def test_wrong_line_count_fails(tmp_path, library):
    nodes = logic_deck.Nodes(dac=("d7", "d6", "d5"))
    with pytest.raises(ValueError):
        logic_deck.logic_deck(tmp_path, library=library, nodes=nodes, include_cells=False)


def test_eight_decision_lines_fail(tmp_path, library):
    nodes = logic_deck.Nodes(code=tuple(f"code{bit}" for bit in range(7, -1, -1)))
    with pytest.raises(ValueError):
        logic_deck.logic_deck(tmp_path, library=library, nodes=nodes, include_cells=False)
