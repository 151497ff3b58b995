"""Decoder of the TDC's decisions with the logic's weights and done rule."""

import pathlib
import re

import numpy as np

WEIGHTS_FILE = pathlib.Path(__file__).resolve().parent.parent / "rtl" / "tdc_weights.svh"
COMPARES = 9
SIGN = 8

_COUNT = re.compile(r"^\s*localparam\s+int\s+TDC_COMPARES\s*=\s*(\d+)\s*;", re.MULTILINE)
_LIST = re.compile(r"^\s*localparam\s+int\s+TDC_WEIGHT\s*\[\s*TDC_COMPARES\s*\]\s*=\s*'\{([^}]*)\}\s*;", re.MULTILINE)
_OFFSET = re.compile(r"^\s*localparam\s+int\s+TDC_OFFSET\s*=\s*([^;]*);", re.MULTILINE)


def read_weights(path=WEIGHTS_FILE):
    """Weights in half steps, indexed by compare (q[0] first)."""
    text = pathlib.Path(path).read_text()
    count = _COUNT.findall(text)
    found = _LIST.findall(text)
    if len(count) != 1 or len(found) != 1:
        raise ValueError(f"{path}: expected one TDC_COMPARES and one TDC_WEIGHT declaration")
    items = [item.strip() for item in found[0].split(",")]
    if not all(re.fullmatch(r"\d+", item) for item in items):
        raise ValueError(f"{path}: TDC_WEIGHT holds something other than whole numbers")
    weights = tuple(int(item) for item in items)
    if int(count[0]) != COMPARES or len(weights) != COMPARES:
        raise ValueError(f"{path}: {len(weights)} weights for {count[0]} compares, expected {COMPARES}")
    if weights[SIGN] < 1:
        raise ValueError(f"{path}: the sign compare has no weight")
    return weights


def read_offset(path=WEIGHTS_FILE):
    """Direction constant in half steps, added to every resolved weighted sum."""
    text = pathlib.Path(path).read_text()
    found = _OFFSET.findall(text)
    if len(found) != 1:
        raise ValueError(f"{path}: expected one TDC_OFFSET declaration, found {len(found)}")
    if not re.fullmatch(r"-?\d+", found[0].strip()):
        raise ValueError(f"{path}: TDC_OFFSET is not a whole number")
    return int(found[0])


def full_scale(weights):
    return int(sum(weights))


def extremes(weights, offset=0):
    """Lowest and highest reading that the weighted sum with the offset can give."""
    return -full_scale(weights) + int(offset), full_scale(weights) + int(offset)


def _decisions(q):
    q = np.asarray(q)
    if q.shape[-1] != COMPARES:
        raise ValueError(f"{q.shape[-1]} decisions for {COMPARES} compares")
    if not np.all((q == 0) | (q == 1)):
        raise ValueError("a decision is neither 0 nor 1")
    return q.astype(int)


def value(q, weights, offset=0):
    """offset plus the sum of +weight where q[k] is 1 and -weight where it is 0; q[..., k] is compare k."""
    q = _decisions(q)
    signs = 2 * q - 1
    return signs @ np.asarray(weights, dtype=int) + int(offset)


def decode(q, done, weights, offset=0):
    """The logic's reading: the weighted sum with the offset, or full scale with the sign
    of q[8] when done is low (the offset is not added to a saturated reading)."""
    q = _decisions(q)
    done = np.asarray(done)
    if not np.all((done == 0) | (done == 1)):
        raise ValueError("done is neither 0 nor 1")
    saturated = np.where(q[..., SIGN] == 1, 1, -1) * full_scale(weights)
    return np.where(done == 1, value(q, weights, offset), saturated)


def from_ports(bits):
    """Decisions indexed by compare from port order (q8 first, q0 last)."""
    bits = np.asarray(bits)
    if bits.shape[-1] != COMPARES:
        raise ValueError(f"{bits.shape[-1]} port bits for {COMPARES} compares")
    return bits[..., ::-1]
