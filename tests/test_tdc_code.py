import numpy as np
import pytest

from pheasant import tdc_code

WEIGHTS = (1, 2, 4, 6, 12, 21, 38, 68, 122)


def weights_file(tmp_path, body):
    path = tmp_path / "tdc_weights.svh"
    path.write_text(body)
    return path


# WEIGHTS FILE

def test_committed_weights_parse():
    weights = tdc_code.read_weights()
    assert len(weights) == tdc_code.COMPARES
    assert weights[tdc_code.SIGN] >= 1


def test_weights_are_read_in_compare_order(tmp_path):
    path = weights_file(tmp_path, "localparam int TDC_COMPARES = 9;\n"
                        "localparam int TDC_WEIGHT [TDC_COMPARES] = '{1, 2, 4, 6, 12, 21, 38, 68, 122};\n")
    assert tdc_code.read_weights(path) == WEIGHTS


@pytest.mark.parametrize("body", [
    "localparam int TDC_COMPARES = 9;\n",
    "localparam int TDC_COMPARES = 9;\nlocalparam int TDC_WEIGHT [TDC_COMPARES] = '{1, 2, 4, 6, 12, 21, 38, 68};\n",
    "localparam int TDC_COMPARES = 8;\nlocalparam int TDC_WEIGHT [TDC_COMPARES] = '{1, 2, 4, 6, 12, 21, 38, 68};\n",
    "localparam int TDC_COMPARES = 9;\nlocalparam int TDC_WEIGHT [TDC_COMPARES] = '{1, 2, 4, 6, 1x, 21, 38, 68, 122};\n",
    "localparam int TDC_COMPARES = 9;\nlocalparam int TDC_WEIGHT [TDC_COMPARES] = '{1, 2, 4, 6, 12, 21, 38, 68, 0};\n",
    "localparam int TDC_COMPARES = 9;\nlocalparam int TDC_WEIGHT [TDC_COMPARES] = '{1, 2, 4, 6, -12, 21, 38, 68, 122};\n",
])
def test_garbled_weights_fail(tmp_path, body):
    with pytest.raises(ValueError):
        tdc_code.read_weights(weights_file(tmp_path, body))


def test_an_unused_compare_may_have_no_weight(tmp_path):
    path = weights_file(tmp_path, "localparam int TDC_COMPARES = 9;\n"
                        "localparam int TDC_WEIGHT [TDC_COMPARES] = '{0, 1, 2, 4, 8, 16, 32, 64, 128};\n")
    weights = tdc_code.read_weights(path)
    assert tdc_code.value([0, 1, 1, 1, 1, 1, 1, 1, 1], weights) == 255
    assert tdc_code.value([1, 0, 0, 0, 0, 0, 0, 0, 0], weights) == -255


def test_missing_weights_file_fails(tmp_path):
    with pytest.raises(OSError):
        tdc_code.read_weights(tmp_path / "none.svh")


# VALUE

def test_value_known_answers():
    ones = np.ones(9, int)
    assert tdc_code.value(ones, WEIGHTS) == 274
    assert tdc_code.value(0 * ones, WEIGHTS) == -274
    sign_only = np.zeros(9, int)
    sign_only[8] = 1
    assert tdc_code.value(sign_only, WEIGHTS) == 122 - 152
    last_only = np.zeros(9, int)
    last_only[0] = 1
    assert tdc_code.value(last_only, WEIGHTS) == 1 - 273


def test_value_of_unequal_weights_depends_on_the_order():
    q = np.zeros(9, int)
    q[7] = 1
    assert tdc_code.value(q, WEIGHTS) == 2 * 68 - 274
    assert tdc_code.value(q, WEIGHTS[::-1]) == 2 * 2 - 274


def test_ports_are_reversed_into_compare_order():
    ports = [1, 0, 0, 0, 0, 0, 0, 0, 0]
    assert tdc_code.from_ports(ports)[8] == 1
    assert tdc_code.value(tdc_code.from_ports(ports), WEIGHTS) == 122 - 152


def test_value_rejects_a_missing_or_garbled_decision():
    with pytest.raises(ValueError):
        tdc_code.value(np.ones(8, int), WEIGHTS)
    with pytest.raises(ValueError):
        tdc_code.value([1, 0, 2, 0, 0, 0, 0, 0, 0], WEIGHTS)


# DONE RULE

def test_missing_done_takes_full_scale_with_the_sign_compare():
    positive = np.zeros(9, int)
    positive[8] = 1
    negative = np.ones(9, int)
    negative[8] = 0
    assert tdc_code.decode(positive, 0, WEIGHTS) == 274
    assert tdc_code.decode(negative, 0, WEIGHTS) == -274
    assert tdc_code.decode(positive, 1, WEIGHTS) == -30
    assert tdc_code.decode(negative, 1, WEIGHTS) == 274 - 244


def test_decode_works_on_rows():
    rows = np.array([[1] * 9, [0] * 9])
    assert list(tdc_code.decode(rows, [0, 1], WEIGHTS)) == [274, -274]


def test_decode_rejects_a_garbled_done():
    with pytest.raises(ValueError):
        tdc_code.decode(np.ones(9, int), 0.5, WEIGHTS)


# DIRECTION CONSTANT

def test_committed_offset_parses():
    assert isinstance(tdc_code.read_offset(), int)


@pytest.mark.parametrize("text, expected", [("localparam int TDC_OFFSET = 3;\n", 3),
                                            ("localparam int TDC_OFFSET = -4;\n", -4)])
def test_offset_is_read_with_its_sign(tmp_path, text, expected):
    assert tdc_code.read_offset(weights_file(tmp_path, text)) == expected


@pytest.mark.parametrize("text", ["", "localparam int TDC_OFFSET = 1.5;\n",
                                  "localparam int TDC_OFFSET = 2;\nlocalparam int TDC_OFFSET = 2;\n"])
def test_garbled_offset_fails(tmp_path, text):
    with pytest.raises(ValueError):
        tdc_code.read_offset(weights_file(tmp_path, text))


def test_offset_moves_every_reading_and_the_saturated_ones():
    q = np.array([[1, 1, 0, 0, 0, 0, 0, 0, 1], [0, 0, 0, 0, 0, 0, 0, 0, 0]])
    plain = tdc_code.decode(q, [1, 0], WEIGHTS)
    moved = tdc_code.decode(q, [1, 0], WEIGHTS, -3)
    assert list(moved - plain) == [-3, -3]
    assert moved[1] == tdc_code.extremes(WEIGHTS, -3)[0] == -sum(WEIGHTS) - 3
    assert tdc_code.extremes(WEIGHTS, 5)[1] == sum(WEIGHTS) + 5
