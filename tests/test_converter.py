import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import converter  # noqa: E402

LSB = 0.4 / 256
IDEAL = list(converter.IDEAL_WEIGHTS)


def with_errors(**errors):
    weights = list(IDEAL)
    for name, error in errors.items():
        bit = int(name[1:])
        weights[7 - bit] += error
    return weights


# IDEAL WEIGHTS

def test_ideal_codes_follow_floor():
    rng = np.random.default_rng(7)
    for held in rng.uniform(0, 256 * LSB, 400):
        assert converter.code(held, IDEAL, 0.0) == math.floor(held / LSB)


def test_ideal_code_edges_and_clamps():
    assert converter.code(64 * LSB, IDEAL, 0.0) == 64
    assert converter.code(64 * LSB - 1e-9, IDEAL, 0.0) == 63
    assert converter.code(-0.05, IDEAL, 0.0) == 0
    assert converter.code(0.5, IDEAL, 0.0) == 255
    assert converter.code(192 * LSB + 1e-6, IDEAL, 0.0) == 192


def test_ideal_transitions_and_dnl():
    edges = converter.transitions(IDEAL, 0.0, 0.4)
    assert edges.shape == (255,)
    assert np.allclose(edges, np.arange(1, 256) * LSB)
    assert np.allclose(converter.dnl(IDEAL, 0.0, 0.4), 0.0, atol=1e-9)
    assert converter.worst_dnl(IDEAL, 0.0) < 1e-9


# SIGN AND SCALE

def test_offset_sign():
    held = 10.2 * LSB
    assert converter.code(held, IDEAL, +LSB) == 11
    assert converter.code(held, IDEAL, -LSB) == 9
    edges = converter.transitions(IDEAL, 2 * LSB, 0.4)
    assert edges[0] == pytest.approx(-LSB)


def test_span_scales_the_lsb():
    assert converter.code(0.1, IDEAL, 0.0, span_v=0.4) == 64
    assert converter.code(0.1, IDEAL, 0.0, span_v=0.8) == 32
    assert converter.code(0.1, IDEAL, 0.0, span_v=0.2) == 128


def test_weights_are_msb_first():
    # A one-unit error in the LSB moves every odd edge, not the middle one.
    assert converter.code(128.5 * LSB, with_errors(b7=1), 0.0) == 127
    assert converter.code(128.5 * LSB, with_errors(b0=1), 0.0) == 128


# HAND-CALCULATED DNL

def test_msb_one_unit_high():
    # Edges at k LSB below 128 and k + 1 above, so code 127 is 2 LSB wide and the mean
    # step between edges 1 and 255 is 255 / 254 LSB.
    values = converter.dnl(with_errors(b7=1), 0.0)
    mean = 255 / 254
    assert values[126] == pytest.approx(2 / mean - 1)
    assert np.allclose(np.delete(values, 126), 1 / mean - 1)
    assert converter.worst_dnl(with_errors(b7=1), 0.0) == pytest.approx(2 * 254 / 255 - 1)


def test_msb_one_unit_low_misses_code_127():
    values = converter.dnl(with_errors(b7=-1), 0.0)
    assert values[126] == pytest.approx(-1)
    assert converter.code(127.5 * LSB, with_errors(b7=-1), 0.0) == 128


def test_offset_leaves_dnl_alone():
    weights = with_errors(b7=0.4, b5=-0.3)
    assert np.allclose(converter.dnl(weights, 0.0), converter.dnl(weights, 3 * LSB))


# WORST OF UNEQUAL VALUES, BOTH ORDERS

def test_worst_picks_largest_magnitude_either_sign_and_place():
    # Bit 6 sets codes 63 and 191 to 1 + e6 wide, and code 127 is 1 + e7 - e6 wide.
    first = with_errors(b6=0.5, b7=-0.2)
    mean = 254.3 / 254
    assert converter.worst_dnl(first, 0.0) == pytest.approx(1 - 0.3 / mean)
    values = converter.dnl(first, 0.0)
    assert values[126] == pytest.approx(0.3 / mean - 1)
    assert values[62] == pytest.approx(1.5 / mean - 1)

    second = with_errors(b6=-0.7, b7=-0.2)
    mean = 253.1 / 254
    assert converter.worst_dnl(second, 0.0) == pytest.approx(1 - 0.3 / mean)
    values = converter.dnl(second, 0.0)
    assert values[62] == pytest.approx(0.3 / mean - 1)
    assert values[126] == pytest.approx(1.5 / mean - 1)


# BAD INPUT

@pytest.mark.parametrize("weights", [
    IDEAL[:7],
    IDEAL + [1.0],
    IDEAL[:7] + [float("nan")],
    IDEAL[:7] + [-1.0],
    IDEAL[:7] + [0.0],
    ["128"] * 7 + ["x"],
    [],
])
def test_garbled_weights_fail(weights):
    with pytest.raises(ValueError):
        converter.code(0.1, weights, 0.0)
    with pytest.raises(ValueError):
        converter.dnl(weights, 0.0)


@pytest.mark.parametrize("held, offset, span", [
    (float("nan"), 0.0, 0.4),
    (0.1, float("inf"), 0.4),
    (0.1, 0.0, 0.0),
    (0.1, 0.0, -0.4),
    (0.1, None, 0.4),
])
def test_garbled_scalars_fail(held, offset, span):
    with pytest.raises((ValueError, TypeError)):
        converter.code(held, IDEAL, offset, span)


def test_edges_agree_with_conversion():
    weights = with_errors(b7=-1.3, b4=0.6, b1=-0.2)
    offset = 2.7 * LSB
    edges = converter.transitions(weights, offset)
    assert np.all(np.diff(edges) >= 0)
    step = 1e-4 * LSB
    for k, edge in enumerate(edges, start=1):
        assert converter.code(edge + step, weights, offset) >= k
        assert converter.code(edge - step, weights, offset) < k
