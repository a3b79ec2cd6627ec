"""BEARF read-margin model"""
import math
from dataclasses import dataclass

DRAWN_ROWS = 16
ROWS = (16, 64, 256, 1024)
VREF_BELOW_VDD = 0.25
STEPS = 400


@dataclass
class Prediction:
    rows: int
    vdd: float
    rbl_high: float         # RBL at SAE on a stored 0
    rbl_low: float          # RBL at SAE on a stored 1
    latch_low: float        # latch input on a stored 1, RBL or the clamp level
    d_high: float           # RBL above VREF on a stored 0
    d_low: float            # VREF above the latch input on a stored 1
    offset: float
    margin_high: float
    margin_low: float
    margin: float
    margin_3sigma: float    # smaller distance less the mean offset's share and 3 sigma, None for one amplifier
    error_rate_log10: float  # None for one amplifier

    @property
    def binding(self):
        return "high" if self.margin_high <= self.margin_low else "low"


def table(xs, ys, x):
    """Linear interpolation in a table, held at its ends."""
    if x <= xs[0]:
        return ys[0]
    if x >= xs[-1]:
        return ys[-1]
    for index in range(1, len(xs)):
        if x <= xs[index]:
            fraction = (x - xs[index - 1]) / (xs[index] - xs[index - 1])
            return ys[index - 1] + fraction * (ys[index] - ys[index - 1])
    return ys[-1]


def vref_nominal(vdd):
    return vdd - VREF_BELOW_VDD


# RBL capacitance and leakage against rows

def rbl_capacitance(blocks, volts, rows):
    """The periphery's share stays, and each row adds the drawn column's share of one row."""
    column = table(blocks.cap_volts, blocks.column_cap, volts)
    periphery = table(blocks.cap_volts, blocks.periphery_cap, volts)
    per_row = (column - periphery) / DRAWN_ROWS
    return periphery + rows * per_row


def row_leakage(blocks, volts, stored):
    currents = blocks.leak_one if stored else blocks.leak_zero
    return table(blocks.rbl_volts, currents, volts)


def leakage(blocks, volts, rows):
    """Every unselected row leaks the same for either stored value, so the stored-1 curve stands for both."""
    return (rows - 1) * row_leakage(blocks, volts, 1)


def leakage_data_ratio(blocks, floor=1e-15):
    """Largest ratio of the two stored values' row leakage over the swept RBL range."""
    worst = 1.0
    for one, zero in zip(blocks.leak_one, blocks.leak_zero):
        if max(abs(one), abs(zero)) < floor:
            continue
        low, high = sorted((abs(one), abs(zero)))
        worst = max(worst, high / max(low, floor))
    return worst


# Coupling from PRE_N, RWL and SAE

def kicks(blocks, rows):
    """Each edge's lift of the floating RBL, as the drawn column's charge over the capacitance at rows."""
    top = blocks.vdd
    scale = rbl_capacitance(blocks, top, DRAWN_ROWS) / rbl_capacitance(blocks, top, rows)
    return (blocks.kick_precharge * scale, blocks.kick_read_line * scale, blocks.kick_sense_enable * scale)


# RBL during the read

def develop(blocks, start, rows, selected_one, duration=None):
    """RBL after the RWL-to-SAE delay, from C(V) dV/dt = -(I_cell(V) + I_leak(V))."""
    duration = blocks.delay if duration is None else duration

    def slope(volts):
        current = leakage(blocks, volts, rows)
        if selected_one:
            current += table(blocks.rbl_volts, blocks.cell_current, volts)
        return -current / rbl_capacitance(blocks, volts, rows)

    volts = start
    step = duration / STEPS
    for _ in range(STEPS):
        middle = volts + 0.5 * step * slope(volts)
        volts += step * slope(middle)
    return volts


# Error rate from the offset spread

def offset_statistics(offsets):
    if len(offsets) < 2:
        raise ValueError("the offset spread needs at least two amplifiers")
    mean = sum(offsets) / len(offsets)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in offsets) / (len(offsets) - 1))
    if sigma <= 0:
        raise ValueError("the offsets have no spread")
    return mean, sigma


def tail_log10(x):
    """log10 of the Gaussian tail beyond x sigma."""
    if x < 30:
        return math.log10(max(0.5 * math.erfc(x / math.sqrt(2)), 1e-320))
    return (-x * x / 2 - math.log(x * math.sqrt(2 * math.pi))) / math.log(10)


def error_rate_log10(d_high, d_low, mean, sigma):
    """log10 of the error rate per read, with stored 0 and 1 equally likely, over the amplifiers' offsets.

    A stored 0 fails where the offset exceeds d_high, a stored 1 where it falls below -d_low.
    """
    high = tail_log10((d_high - mean) / sigma)
    low = tail_log10((d_low + mean) / sigma)
    larger = max(high, low)
    return larger + math.log10(0.5 * (1 + 10 ** (min(high, low) - larger)))


# Margins

def predict(blocks, rows=DRAWN_ROWS, offset=None):
    """Both sides' margin at SAE with the sample's offset, and the error rate per read from the spread.

    The offset is the RBL level above VREF at which the amplifier reads either value,
    so a positive offset narrows the high side and widens the low side.
    """
    vdd = blocks.vdd
    vref = vref_nominal(vdd)
    offset = blocks.offset if offset is None else offset
    kick_precharge, kick_read_line, kick_sense_enable = kicks(blocks, rows)
    start = vdd + kick_precharge + kick_read_line

    # Stored 0: the read stack is off and only the unselected rows leak
    rbl_high = develop(blocks, start, rows, selected_one=False) + kick_sense_enable
    d_high = rbl_high - vref

    # Stored 1: the latch input follows RBL down to the isolation pfet's clamp level
    rbl_low = develop(blocks, start, rows, selected_one=True) + kick_sense_enable
    latch_low = max(rbl_low, blocks.clamp)
    d_low = vref - latch_low

    margin_high = d_high - offset
    margin_low = d_low + offset

    # Spread only where more than one amplifier was measured
    margin_3sigma = rate = None
    if len(blocks.offsets) > 1:
        mean, sigma = offset_statistics(blocks.offsets)
        margin_3sigma = min(d_high - mean, d_low + mean) - 3 * sigma
        rate = error_rate_log10(d_high, d_low, mean, sigma)
    return Prediction(
        rows=rows, vdd=vdd, rbl_high=rbl_high, rbl_low=rbl_low, latch_low=latch_low,
        d_high=d_high, d_low=d_low, offset=offset,
        margin_high=margin_high, margin_low=margin_low, margin=min(margin_high, margin_low),
        margin_3sigma=margin_3sigma, error_rate_log10=rate,
    )


def agreement_pct(model_margin, transistor_margin):
    if transistor_margin <= 0:
        raise ValueError("the transistor margin must be positive")
    return 100 * abs(model_margin - transistor_margin) / transistor_margin
