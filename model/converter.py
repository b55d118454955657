import math

import numpy as np

BITS = 8
CODES = 1 << BITS
IDEAL_WEIGHTS = tuple(float(1 << bit) for bit in range(BITS - 1, -1, -1))


def check_weights(weights):
    values = np.asarray(weights, dtype=float)
    if values.shape != (BITS,):
        raise ValueError(f"expected {BITS} bit weights, MSB first, got shape {values.shape}")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError(f"bit weights must be finite and positive: {values.tolist()}")
    return values


def check_scalar(name, value, positive=False):
    value = float(value)
    if not math.isfinite(value) or (positive and value <= 0):
        raise ValueError(f"{name} must be finite{' and positive' if positive else ''}: {value}")
    return value


# WEIGHTS
# A weight is a bit's bottom-plate capacitance in units of 1/256 of the side's whole
# bottom-plate total, dummy unit included, so ideal is 128, 64, ..., 1. The held input
# reaches the top plates through that same total, so the top-plate parasitics scale the
# input and the trial alike and drop out. offset_v is the comparator's offset referred to
# the held input: the SAR converts held_v + offset_v.
def dac_levels(weights, span_v=0.4):
    """Differential DAC voltage of every code 0..255, referred to the held input."""
    values = check_weights(weights)
    span_v = check_scalar("span_v", span_v, positive=True)
    codes = np.arange(CODES)
    bits = (codes[:, None] >> np.arange(BITS - 1, -1, -1)[None, :]) & 1
    return bits @ values * span_v / CODES


def convert(held_v, levels, offset_v):
    # The trial bit is dropped when the trial level is above the input (cmp high), so
    # a level exactly equal to the input keeps its bit, as floor() does.
    code = 0
    for bit in range(BITS - 1, -1, -1):
        trial = code | (1 << bit)
        if not levels[trial] > held_v + offset_v:
            code = trial
    return code


def code(held_v, weights, offset_v, span_v=0.4):
    """The SAR's 8-bit code for one held differential voltage."""
    held_v = check_scalar("held_v", held_v)
    offset_v = check_scalar("offset_v", offset_v)
    return convert(held_v, dac_levels(weights, span_v), offset_v)


def transitions(weights, offset_v, span_v=0.4):
    """Held voltage of each code edge k-1 -> k, for k = 1..255 (255 values).

    The SAR output only moves where the input crosses a trial level, and it is monotonic
    in the input whatever the weights, so edge k is the lowest trial threshold whose
    conversion reaches k. A missing code gets the same edge as the code above it.
    """
    offset_v = check_scalar("offset_v", offset_v)
    levels = dac_levels(weights, span_v)

    # Search on the offset-free input and shift at the end. Adding and removing the
    # offset around a threshold rounds, and an edge hit exactly decides the bit.
    thresholds = np.unique(levels[1:])
    reached = np.array([convert(threshold, levels, 0.0) for threshold in thresholds])
    edges = np.empty(CODES - 1)
    for k in range(1, CODES):
        edges[k - 1] = thresholds[np.argmax(reached >= k)]
    return edges - offset_v


def dnl(weights, offset_v, span_v=0.4):
    """DNL of codes 1..254 in LSB, against the mean step between the first and last edges.

    Codes 0 and 255 are open-ended and have no width.
    """
    edges = transitions(weights, offset_v, span_v)
    widths = np.diff(edges)
    mean_step = (edges[-1] - edges[0]) / (CODES - 2)
    if not mean_step > 0:
        raise ValueError("the code edges do not span a range, so the DNL is undefined")
    return widths / mean_step - 1


def worst_dnl(weights, offset_v, span_v=0.4):
    return float(np.max(np.abs(dnl(weights, offset_v, span_v))))
