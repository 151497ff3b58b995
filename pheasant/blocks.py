"""The loop's blocks as the model sees them: DCO, divider and TDC, and the loop equations.

Every time is in picoseconds and every frequency in hertz unless a name says otherwise.
Phase error is positive when the divider edge lags the reference edge, which is when
the TDC's sign compare reads 1 and the logic raises the DAC code.
"""

import dataclasses
import math
import pathlib
import tomllib

import numpy as np

from pheasant import tdc_code

ROOT = pathlib.Path(__file__).resolve().parent.parent
REF_HZ = 125e6
REF_PS = 1e12 / REF_HZ
CODES = 256
BANDS = 16

# Fixed point of the logic's gains (rtl/pll_filter.sv and rtl/pll_trim.sv)
KP_SCALE = 2.0 ** -16          # DAC codes per half step for one unit of KP
KI_SCALE = 2.0 ** -20
TRIM_SCALE = 2.0 ** -8         # G register, half steps a cycle for one DAC code
LOOP_DELAY = 3                 # cycles from an edge to the first period its correction moves


# DCO

@dataclasses.dataclass(frozen=True)
class Dco:
    """Ring frequency by band and DAC code.

    Each band is a fixed ratio above the one below it at mid-code. Along the DAC the
    log-frequency gain a code is `gain` at mid-code and `gain_low_end`, `gain_high_end`
    times that at codes 0 and 255, on a parabola between.
    """
    f_mid_hz: float                  # band 0, code 128
    band_ratio: float
    gain: float                      # fractional frequency a code at mid-code
    gain_low_end: float = 0.5
    gain_high_end: float = 1.4
    scale: float = 1.0               # drift or jump applied by a bench

    def code_offset(self, code):
        x = (np.asarray(code, dtype=float) - 128.0) / 128.0
        slope = 0.5 * (self.gain_high_end - self.gain_low_end)
        bend = 0.5 * (self.gain_high_end + self.gain_low_end) - 1.0
        return self.gain * 128.0 * (x + slope * x ** 2 / 2 + bend * x ** 3 / 3)

    def frequency(self, band, code):
        if not 0 <= band < BANDS:
            raise ValueError(f"band {band} is outside 0 to 15")
        return self.scale * self.f_mid_hz * self.band_ratio ** band * np.exp(self.code_offset(code))

    def local_gain(self, band, code):
        """Fractional frequency change a code at this code."""
        x = (float(code) - 128.0) / 128.0
        slope = 0.5 * (self.gain_high_end - self.gain_low_end)
        bend = 0.5 * (self.gain_high_end + self.gain_low_end) - 1.0
        return self.gain * (1 + slope * x + bend * x ** 2)

    def fine_range(self):
        return float(np.exp(self.code_offset(255) - self.code_offset(0)) - 1)

    def code_for(self, band, hz):
        """Fractional DAC code that gives hz in this band, or None outside it."""
        codes = np.linspace(0, 255, 2041)
        curve = self.frequency(band, codes)
        if not curve[0] <= hz <= curve[-1]:
            return None
        return float(np.interp(hz, curve, codes))

    def with_scale(self, scale):
        return dataclasses.replace(self, scale=scale)

    @classmethod
    def from_range(cls, f_low_hz, f_high_hz, fine_range, gain_low_end=0.5, gain_high_end=1.4):
        """From a dco bench's lowest and highest frequency and its fine range."""
        unit = cls(1.0, 1.0, 1.0, gain_low_end, gain_high_end)
        span = unit.code_offset(255) - unit.code_offset(0)
        gain = math.log(1 + fine_range) / span
        shape = cls(1.0, 1.0, gain, gain_low_end, gain_high_end)
        ratio = (f_high_hz / f_low_hz / (1 + fine_range)) ** (1 / 15)
        f_mid = f_low_hz / float(np.exp(shape.code_offset(0)))
        return cls(f_mid, ratio, gain, gain_low_end, gain_high_end)


MEASURED_CODES = (0, 128, 255)


@dataclasses.dataclass(frozen=True)
class MeasuredDco:
    """Ring frequency from bands measured at codes 0, 128 and 255.

    A measured band follows the parabola in log frequency through its three codes. A band
    outside the measured ones takes the curve of the nearest measured band, moved by the
    mean mid-code ratio of adjacent measured bands for each band between them.
    """
    bands: tuple                     # measured bands, rising
    hz: tuple                        # (code 0, code 128, code 255) of each measured band
    scale: float = 1.0

    def __post_init__(self):
        bands = tuple(int(band) for band in self.bands)
        hz = tuple(tuple(float(value) for value in row) for row in self.hz)
        object.__setattr__(self, "bands", bands)
        object.__setattr__(self, "hz", hz)
        if len(bands) < 2 or len(hz) != len(bands):
            raise ValueError("a measured DCO needs two or more bands, each with three frequencies")
        if list(bands) != sorted(set(bands)) or bands[0] < 0 or bands[-1] >= BANDS:
            raise ValueError(f"measured bands must rise inside 0 to 15, got {bands}")
        for band, row in zip(bands, hz):
            if len(row) != len(MEASURED_CODES) or not all(np.isfinite(row)) or min(row) <= 0:
                raise ValueError(f"band {band}: frequencies at codes 0, 128 and 255 needed, got {row}")
            if not row[0] < row[1] < row[2]:
                raise ValueError(f"band {band} does not rise with code: {row}")
        mids = [row[1] for row in hz]
        if any(high <= low for low, high in zip(mids, mids[1:])):
            raise ValueError(f"mid-code frequency does not rise with band: {mids}")

    def _curve(self, band):
        """Coefficients of log frequency in x = (code - 128) / 128, constant first."""
        if not 0 <= band < BANDS:
            raise ValueError(f"band {band} is outside 0 to 15")
        nearest = min(range(len(self.bands)), key=lambda k: abs(self.bands[k] - band))
        x = (np.array(MEASURED_CODES, dtype=float) - 128.0) / 128.0
        curve = np.polyfit(x, np.log(self.hz[nearest]), 2)[::-1]
        span = self.bands[-1] - self.bands[0]
        ratio = math.log(self.hz[-1][1] / self.hz[0][1]) / span
        curve[0] += (band - self.bands[nearest]) * ratio
        return curve

    @property
    def band_ratio(self):
        return float((self.hz[-1][1] / self.hz[0][1]) ** (1 / (self.bands[-1] - self.bands[0])))

    def frequency(self, band, code):
        c = self._curve(band)
        x = (np.asarray(code, dtype=float) - 128.0) / 128.0
        return self.scale * np.exp(c[0] + c[1] * x + c[2] * x ** 2)

    def local_gain(self, band, code):
        """Fractional frequency change a code at this code."""
        c = self._curve(band)
        x = (float(code) - 128.0) / 128.0
        return float((c[1] + 2 * c[2] * x) / 128.0)

    def fine_range(self):
        """The least fine range of the measured bands."""
        return float(min(row[2] / row[0] - 1 for row in self.hz))

    def code_for(self, band, hz):
        codes = np.linspace(0, 255, 2041)
        curve = self.frequency(band, codes)
        if not curve[0] <= hz <= curve[-1]:
            return None
        return float(np.interp(hz, curve, codes))

    def with_scale(self, scale):
        return dataclasses.replace(self, scale=scale)


# TDC

@dataclasses.dataclass(frozen=True)
class Tdc:
    """Semi-vernier binary-search TDC seen through its decisions.

    The lag is first mapped through the transfer (vernier slope inside plus or minus
    vernier_ps, coarse_slope times that beyond, flat beyond range_ps), then resolved by
    a binary search with the nominal weights, so the logic's sum reads the lag in half
    steps. A compare that has not resolved by the capture reads 0; with a lag beyond
    the capture time less resolve_ns only the sign compare is resolved and done is low.
    """
    step_ps: float
    range_ps: float
    resolve_ns: float
    vernier_ps: float = 40.0
    coarse_slope: float = 1.0
    weights: tuple = dataclasses.field(default_factory=tdc_code.read_weights)
    capture_ns: float = 4.0
    sign_resolve_ns: float = 0.3
    offset: int = dataclasses.field(default_factory=tdc_code.read_offset)

    def transfer_ps(self, lag_ps):
        size = abs(lag_ps)
        if size > self.vernier_ps:
            size = self.vernier_ps + (size - self.vernier_ps) * self.coarse_slope
        return math.copysign(min(size, self.range_ps), lag_ps)

    def decisions(self, lag_ps):
        """(q, done) for a divider edge lag_ps after the reference edge; q[k] is compare k.

        lag_ps of None means no divider edge near this reference edge.
        """
        count = len(self.weights)
        if lag_ps is None:
            return (0,) * count, 0
        late_ps = 1e3 * (self.capture_ns - self.resolve_ns)
        if lag_ps > 1e3 * (self.capture_ns - self.sign_resolve_ns):
            return (0,) * count, 0
        residue = 2.0 * self.transfer_ps(lag_ps) / self.step_ps - self.offset
        q = [0] * count
        for k in range(count - 1, -1, -1):
            q[k] = 1 if residue > 0 else 0
            residue += -self.weights[k] if q[k] else self.weights[k]
        if lag_ps > late_ps:
            return tuple([0] * (count - 1) + [q[-1]]), 0
        return tuple(q), 1

    def estimate(self, q, done):
        """The logic's error in half steps, with its done rule."""
        return int(tdc_code.decode(q, done, self.weights, self.offset))


@dataclasses.dataclass(frozen=True)
class MeasuredTransferTdc:
    """A TDC given by the decisions that a sweep measured at each lag.

    rows holds (lag_ps, q8, ..., q0, done) in port order, sorted by lag. A lag takes the
    row nearest to it (the lower one on a tie). Beyond the table the reading is full
    scale with the sign compare of the nearest end, resolved, unless a measured
    resolve_ns leaves too little time before the capture.
    """
    rows: tuple
    run: str = ""                    # the sweep that measured the table
    weights: tuple = dataclasses.field(default_factory=tdc_code.read_weights)
    offset: int = dataclasses.field(default_factory=tdc_code.read_offset)
    capture_ns: float = 4.0
    resolve_ns: float = 0.0          # measured resolve time; 0 leaves every lag to the rows

    def __post_init__(self):
        rows = tuple(tuple(row) for row in self.rows)
        width = tdc_code.COMPARES + 2
        if len(rows) < 2:
            raise ValueError("a measured transfer needs at least two rows")
        for row in rows:
            if len(row) != width or any(bit not in (0, 1) for bit in row[1:]):
                raise ValueError(f"row {row}: expected a lag, {tdc_code.COMPARES} decisions and done, each 0 or 1")
        lags = [float(row[0]) for row in rows]
        if any(later <= earlier for earlier, later in zip(lags, lags[1:])):
            raise ValueError("the lags of a measured transfer must rise")
        object.__setattr__(self, "rows", tuple((float(row[0]),) + tuple(int(bit) for bit in row[1:]) for row in rows))

    @classmethod
    def from_csv(cls, path, **extra):
        """A table file: '#' lines (the first one naming the run), then a column line and rows."""
        lines = pathlib.Path(path).read_text().splitlines()
        notes = [line[1:].strip() for line in lines if line.startswith("#")]
        body = [line for line in lines if line.strip() and not line.startswith("#")]
        columns = ["lag_ps"] + [f"q{k}" for k in range(tdc_code.COMPARES - 1, -1, -1)] + ["done"]
        if not body or [name.strip() for name in body[0].split(",")] != columns:
            raise ValueError(f"{path}: the column line must read {','.join(columns)}")
        rows = []
        for number, line in enumerate(body[1:], 2):
            items = line.split(",")
            try:
                rows.append((float(items[0]),) + tuple(int(item) for item in items[1:]))
            except ValueError:
                raise ValueError(f"{path}: row {number} is not a lag and whole decisions: {line!r}") from None
        try:
            return cls(tuple(rows), run=notes[0] if notes else "", **extra)
        except ValueError as problem:
            raise ValueError(f"{path}: {problem}") from None

    @property
    def lags_ps(self):
        return np.array([row[0] for row in self.rows])

    def readings(self):
        """The logic's reading of each row, in half steps."""
        return np.array([self.estimate(*self._ports(row)) for row in self.rows])

    @property
    def step_ps(self):
        """Least-squares step within plus or minus 40 ps (two half steps a step)."""
        lags = self.lags_ps
        inside = np.abs(lags) <= 40.0
        if inside.sum() < 3:
            raise ValueError("fewer than three rows within 40 ps give no step")
        slope = np.polyfit(self.readings()[inside], lags[inside], 1)[0]
        return float(2.0 * slope)

    @staticmethod
    def _ports(row):
        return tuple(row[1:1 + tdc_code.COMPARES][::-1]), row[-1]

    def decisions(self, lag_ps):
        """(q, done) for a divider edge lag_ps after the reference edge; q[k] is compare k."""
        count = tdc_code.COMPARES
        if lag_ps is None:
            return (0,) * count, 0
        lags = self.lags_ps
        if lag_ps < lags[0] or lag_ps > lags[-1]:
            end = self.rows[0] if lag_ps < lags[0] else self.rows[-1]
            sign = self._ports(end)[0][tdc_code.SIGN]
            # A divider edge later than the resolve time before the capture leaves only
            # the sign compare decided, and done low.
            if self.resolve_ns > 0 and lag_ps > 1e3 * (self.capture_ns - self.resolve_ns):
                return (0,) * (count - 1) + (sign,), 0
            return (sign,) * count, 1
        index = int(np.searchsorted(lags, lag_ps))
        if index > 0 and (index == len(lags) or lag_ps - lags[index - 1] <= lags[index] - lag_ps):
            index -= 1
        return self._ports(self.rows[index])

    def estimate(self, q, done):
        """The logic's error in half steps, with its done rule."""
        return int(tdc_code.decode(q, done, self.weights, self.offset))


# DIVIDER

class Divider:
    """div2 and the counter: one div edge every N DCO periods after a release."""

    def __init__(self, ratio, latency_ps=150.0):
        self.ratio = ratio
        self.latency_ps = latency_ps
        self.running = False
        self.time_ps = 0.0
        self.phase = 0.0             # DCO periods since the release

    def hold(self, time_ps):
        self.running = False
        self.time_ps = time_ps
        self.phase = 0.0

    def release(self, time_ps):
        self.running = True
        self.time_ps = time_ps
        self.phase = 0.0

    def advance(self, until_ps, frequency_hz):
        """div edge times up to until_ps with the DCO at frequency_hz since the last call."""
        if not self.running:
            self.time_ps = until_ps
            return []
        cycles_per_ps = frequency_hz * 1e-12
        end_phase = self.phase + (until_ps - self.time_ps) * cycles_per_ps
        edges = []
        next_edge = (math.floor(self.phase / self.ratio) + 1) * self.ratio
        while next_edge <= end_phase:
            edges.append(self.time_ps + (next_edge - self.phase) / cycles_per_ps + self.latency_ps)
            next_edge += self.ratio
        self.phase = end_phase
        self.time_ps = until_ps
        return edges


# BLOCK SETS

@dataclasses.dataclass(frozen=True)
class Blocks:
    name: str
    dco: Dco
    tdc: Tdc
    divider_latency_ps: float = 150.0
    note: str = ""


def load_blocks(path):
    """Block sets of a TOML file, by name; each table has dco, tdc and an optional note.

    A tdc table with a `table` entry names a measured transfer file beside the TOML file.
    """
    data = tomllib.loads(pathlib.Path(path).read_text())
    sets = {}
    for name, table in data.items():
        try:
            dco_table = dict(table["dco"])
            tdc_table = dict(table["tdc"])
        except (KeyError, TypeError) as missing:
            raise ValueError(f"{path}: block set {name} lacks {missing}") from None
        if "f_low_ghz" in dco_table:
            dco = Dco.from_range(dco_table.pop("f_low_ghz") * 1e9, dco_table.pop("f_high_ghz") * 1e9,
                                 dco_table.pop("fine_range"), **dco_table)
        else:
            dco = Dco(f_mid_hz=dco_table.pop("f_mid_ghz") * 1e9, **dco_table)
        if "table" in tdc_table:
            tdc = MeasuredTransferTdc.from_csv(pathlib.Path(path).parent / tdc_table.pop("table"), **tdc_table)
        else:
            tdc = Tdc(**tdc_table)
        sets[name] = Blocks(name, dco, tdc, table.get("divider_latency_ps", 150.0), table.get("note", ""))
    return sets


# LOOP EQUATIONS

def loop_gain(dco, tdc, band, code):
    """G: half steps of phase a reference cycle for one DAC code at this code."""
    return 2.0 * REF_PS * dco.local_gain(band, code) / tdc.step_ps


def loop_response(alpha, beta, delay=LOOP_DELAY, ref_hz=REF_HZ, points=4000):
    """-3 dB bandwidth (Hz) and peaking (dB) of the closed loop's jitter transfer.

    alpha and beta are the proportional and integral phase corrections a cycle for a
    unit error, delay the cycles from an edge to the first period that its correction
    moves. A bandwidth of None means the response never falls 3 dB below DC.
    """
    if alpha <= 0 or beta < 0:
        raise ValueError("loop gains must be positive")
    f = np.logspace(3, np.log10(0.499 * ref_hz), points)
    inverse = np.exp(-2j * np.pi * f / ref_hz)
    open_loop = (alpha + beta / (1 - inverse)) * inverse ** delay / (1 - inverse)
    closed = np.abs(open_loop / (1 + open_loop))
    db = 20 * np.log10(closed)
    below = np.nonzero(db < -3.0)[0]
    bandwidth = float(f[below[0]]) if below.size else None
    return bandwidth, float(db.max())


def trimmed_response(kp, ki, gain):
    """Bandwidth and peaking for the logic's KP, KI registers at a true loop gain G."""
    return loop_response(kp * KP_SCALE * gain, ki * KI_SCALE * gain)
