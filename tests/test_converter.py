import importlib.util
import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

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


# ADC_DNL MEASUREMENT

def load_bench():
    spec = importlib.util.spec_from_file_location("adc_dnl", ROOT / "benches" / "adc_dnl.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def synthetic_levels(bench, weights, attenuation, start=3e-3):
    lsb = bench.SPAN_V / 256
    levels = {}
    for code in bench.CODE_SEQUENCE:
        bits = [(code >> bit) & 1 for bit in range(7, -1, -1)]
        levels[code] = start + attenuation * lsb * sum(w * b for w, b in zip(weights, bits))
    return attenuation * bench.INPUT_STEP_V, levels


def test_weights_recovered_from_levels():
    bench = load_bench()
    weights = [128.9, 63.6, 32.2, 15.9, 8.05, 3.98, 2.01, 0.97]
    total, levels = synthetic_levels(bench, weights, 0.85)
    measured, attenuation = bench.weights_from_levels(total, levels)
    assert attenuation == pytest.approx(0.85)
    assert measured == pytest.approx(weights, rel=1e-9)


def test_weights_follow_attenuation_and_span():
    bench = load_bench()
    total, levels = synthetic_levels(bench, IDEAL, 0.85)
    measured, _ = bench.weights_from_levels(2 * total, levels)
    assert measured == pytest.approx([w / 2 for w in IDEAL])
    measured, _ = bench.weights_from_levels(total, levels, span_v=0.8)
    assert measured == pytest.approx([w / 2 for w in IDEAL])


def test_bad_levels_fail():
    bench = load_bench()
    total, levels = synthetic_levels(bench, IDEAL, 0.85)
    with pytest.raises(ValueError):
        bench.weights_from_levels(-total, levels)
    with pytest.raises(ValueError):
        bench.weights_from_levels(float("nan"), levels)
    del levels[127]
    with pytest.raises(ValueError):
        bench.weights_from_levels(total, levels)
    _, levels = synthetic_levels(bench, IDEAL, 0.85)
    levels[128] = levels[127] - 0.2
    with pytest.raises(ValueError):
        bench.weights_from_levels(total, levels)


def test_switches_follow_codes_without_overlap():
    bench = load_bench()
    ref, zer = bench.switch_changes(bench.CODE_SEQUENCE)

    def active(changes, time_ns):
        state = False
        for when, wanted in changes:
            if when <= time_ns:
                state = wanted
        return state

    for index, code in enumerate(bench.CODE_SEQUENCE):
        read = bench.state_time_ns(index) + bench.SETTLE_NS
        for bit in range(8):
            assert active(ref[bit], read) == bool(code >> bit & 1)
            assert active(zer[bit], read) != bool(code >> bit & 1)
        for bit in range(8):
            for time_ns in np.arange(0, bench.state_time_ns(len(bench.CODE_SEQUENCE)), 0.25):
                assert not (active(ref[bit], time_ns) and active(zer[bit], time_ns))


def staircase_outputs(bench, levels, up_threshold, down_threshold, vdd=1.2):
    # outp settles 1 ns after the edge that decides level k, at (k + 1) clocks.
    half = len(levels) // 2
    highs = [level > up_threshold for level in levels[:half]] + [level > down_threshold for level in levels[half:]]
    time = [0.0]
    outp = [0.0]
    for index, high in enumerate(highs):
        settle = ((index + 1) * bench.CLOCK_NS + 1) * 1e-9
        time += [settle, settle + 1e-12]
        outp += [outp[-1], vdd if high else 0.0]
    time.append(((len(levels) + 2) * bench.CLOCK_NS) * 1e-9)
    outp.append(outp[-1])
    return np.array(time), np.array(outp), highs


def test_comparator_offset_from_staircase():
    bench = load_bench()
    levels = bench.staircase()
    step = levels[1] - levels[0]
    time, outp, highs = staircase_outputs(bench, levels, 1.3e-3, 0.6e-3)
    read = bench.decisions(time, outp, 1.2, len(levels))
    assert read == highs
    offset, hysteresis = bench.comparator_offset(levels, read)
    assert offset == pytest.approx(0.95e-3, abs=step / 2)
    assert hysteresis == pytest.approx(0.7e-3, abs=step)


def test_comparator_offset_sign():
    bench = load_bench()
    levels = bench.staircase()
    _, _, highs = staircase_outputs(bench, levels, -2.1e-3, -2.1e-3)
    offset, _ = bench.comparator_offset(levels, highs)
    assert offset == pytest.approx(-2.1e-3, abs=(levels[1] - levels[0]) / 2)


def test_comparator_outside_ramp_or_chattering_fails():
    bench = load_bench()
    levels = bench.staircase()
    _, _, highs = staircase_outputs(bench, levels, 20e-3, 20e-3)
    with pytest.raises(ValueError):
        bench.comparator_offset(levels, highs)
    _, _, highs = staircase_outputs(bench, levels, 0.0, 0.0)
    highs[5] = not highs[5]
    with pytest.raises(ValueError):
        bench.comparator_offset(levels, highs)


def test_waveform_must_cover_the_reads():
    bench = load_bench()
    with pytest.raises(ValueError):
        bench.value_at(np.array([0.0, 1e-9]), np.array([0.0, 0.1]), 2e-9)


def sample_header(seed):
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    return "\n".join([
        f"* tt sample {seed}",
        f".lib {models}/cornerMOSlv.lib mos_tt_mismatch",
        f".lib {models}/cornerCAP.lib cap_typ_mismatch",
        f".option seed={seed} method=gear reltol=1e-4",
        ".temp 27",
        ".param vdd=1.2",
    ]) + "\n"


def test_two_seeds_give_two_arrays(tmp_path):
    # The netlist holds nominal units, so a sample's weights exist only in a run under
    # its seed. Two seeds must give two different arrays, each close to binary.
    bench = load_bench()
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "ip" / "zardi_dac.spice").read_text() + (ROOT / "ip" / "zardi_comp.spice").read_text())
    measured = []
    for seed in (1, 2):
        directory = tmp_path / f"seed{seed}"
        directory.mkdir()
        (directory / "header.spice").write_text(sample_header(seed))
        bench.spiceinit(directory)
        bench.run_deck(directory, "dac_weights", bench.dac_deck("header.spice", str(netlist)), needs_op=False)
        total, levels = bench.dac_levels(*bench.read_time_series(directory / "top.txt"))
        measured.append(bench.weights_from_levels(total, levels)[0])
    first, second = np.array(measured)
    assert np.max(np.abs(first - second)) > 0.02
    for weights in (first, second):
        assert np.allclose(weights, IDEAL, rtol=0.02, atol=0.05)
