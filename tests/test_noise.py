import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import noise  # noqa: E402

CASES = ROOT / "tests" / "cases" / "noise"
KT_27C = 1.380649e-23 * 300.15
WINDOW = 55e-9


def white_current_on_load(density, c_diff, g_diff):
    """Output voltage density of a white current density (A/rtHz) into C || G."""
    freq = np.geomspace(100, 1e11, 361)
    onoise = density / np.abs(2j * np.pi * freq * c_diff + g_diff)
    return freq, onoise


# SINC WINDOW

def test_white_current_integrates_to_s_t_over_2():
    # A one-sided white density S into C gives S T / (2 C^2) after T.
    density, c_diff = 1e-12, 1e-12
    freq, onoise = white_current_on_load(density, c_diff, 0.0)
    expected = density ** 2 * WINDOW / (2 * c_diff ** 2)
    assert noise.held_noise_variance(freq, onoise, WINDOW, 0.0) == pytest.approx(expected, rel=0.01)


def test_load_conductance_drops_out():
    # The load pole at 1 MHz shapes onoise, and the weighting must undo it.
    density, c_diff = 1e-12, 1e-12
    omega_load = 2 * np.pi * 1e6
    freq, onoise = white_current_on_load(density, c_diff, omega_load * c_diff)
    expected = density ** 2 * WINDOW / (2 * c_diff ** 2)
    assert noise.held_noise_variance(freq, onoise, WINDOW, omega_load) == pytest.approx(expected, rel=0.01)
    assert noise.held_noise_variance(freq, onoise, WINDOW, 0.0) < 0.9 * expected


def test_window_length_scales_white_noise():
    freq, onoise = white_current_on_load(1e-12, 1e-12, 0.0)
    short = noise.held_noise_variance(freq, onoise, 25e-9, 0.0)
    long = noise.held_noise_variance(freq, onoise, 50e-9, 0.0)
    assert long / short == pytest.approx(2, rel=0.02)


def test_flicker_grows_by_decades_below_the_window():
    # 1/f current noise adds the same held variance for every decade well below 1 / T.
    freq = np.geomspace(100, 1e11, 361)
    c_diff = 1e-12
    onoise = np.sqrt(1e-20 / freq) / (2 * np.pi * freq * c_diff)
    from_100 = noise.held_noise_variance(freq, onoise, WINDOW, 0.0)
    from_1k = noise.held_noise_variance(freq[40:], onoise[40:], WINDOW, 0.0)
    per_decade = 1e-20 * math.log(10) * WINDOW ** 2 / c_diff ** 2
    assert from_100 - from_1k == pytest.approx(per_decade, rel=0.02)


def test_weight_at_low_and_high_frequency():
    assert noise.window_weight([1.0], WINDOW, 0.0)[0] == pytest.approx((2 * np.pi) ** 2 * WINDOW ** 2, rel=1e-6)
    assert noise.window_weight([1 / WINDOW], WINDOW, 0.0)[0] == pytest.approx(0, abs=1e-12)
    assert noise.window_weight([0.5 / WINDOW], WINDOW, 0.0)[0] == pytest.approx(4)


# KT/C, COMPARATOR AND QUANTIZATION

def test_ktc_terms_by_hand():
    terms = noise.ktc_terms(27.0, c_int=2e-12, c_dac=1e-12, c_top=0.5e-12, attenuation=0.8)
    assert math.sqrt(terms["reset"]) * 1e6 == pytest.approx(42.92, rel=1e-3)
    assert math.sqrt(terms["dac_reset"]) * 1e6 == pytest.approx(30.35, rel=1e-3)
    assert math.sqrt(terms["top_plate"]) * 1e6 == pytest.approx(160.9, rel=1e-3)
    assert terms["reset"] + terms["dac_reset"] == pytest.approx(2 * KT_27C / 3e-12)


def test_ktc_terms_swap_integrator_and_dac():
    first = noise.ktc_terms(27.0, c_int=2e-12, c_dac=1e-12, c_top=0.5e-12, attenuation=0.8)
    second = noise.ktc_terms(27.0, c_int=1e-12, c_dac=2e-12, c_top=0.5e-12, attenuation=0.8)
    assert first["reset"] == pytest.approx(second["dac_reset"])
    assert first["dac_reset"] == pytest.approx(second["reset"])


def test_comparator_by_hand():
    variance = noise.comparator_variance(10e-9, 250e-12, 0.8)
    assert math.sqrt(variance) * 1e6 == pytest.approx(559.0, rel=1e-3)


def test_quantization():
    assert math.sqrt(noise.quantization_variance()) * 1e6 == pytest.approx(451.05, rel=1e-4)


def test_dynamic_range_by_hand():
    assert noise.dynamic_range_db({"only": 3e-3 ** 2}) == pytest.approx(40.0)
    assert noise.dynamic_range_db({"a": 1.8e-3 ** 2, "b": 2.4e-3 ** 2}) == pytest.approx(40.0)
    assert noise.dynamic_range_db({"a": 2.4e-3 ** 2, "b": 1.8e-3 ** 2}) == pytest.approx(40.0)


# MEASURED CAPACITANCE

def test_capacitance_from_differential_impedance():
    # 1 pF across the pair is 2 pF a side.
    omega = 2 * np.pi * 1e6
    impedance = 1 / complex(1e-6, omega * 1e-12)
    capacitance, omega_load = noise.capacitance_a_side(np.array([[1e6, impedance.real, impedance.imag]]))
    assert capacitance == pytest.approx(2e-12)
    assert omega_load == pytest.approx(1e-6 / 1e-12)


def test_inductive_load_fails():
    with pytest.raises(ValueError):
        noise.capacitance_a_side(np.array([[1e6, 10.0, 100.0]]))


# BAD INPUT

def test_good_files_read():
    assert noise.read_columns(CASES / "two_columns.txt", 2).shape == (2, 2)
    figures = noise.read_figures((CASES / "log_good.txt").read_text(), ["comp_t_int_ps", "comp_density_nv"])
    assert figures == {"comp_t_int_ps": 270.426, "comp_density_nv": 4.25}


@pytest.mark.parametrize("name", ["missing.txt", "not_a_number.txt", "garbled.txt", "ragged.txt"])
def test_bad_spectrum_files_fail(name):
    with pytest.raises(ValueError):
        noise.read_columns(CASES / name, 2)


def test_missing_or_empty_figure_fails():
    with pytest.raises(ValueError):
        noise.read_figures((CASES / "log_missing_value.txt").read_text(), ["comp_t_int_ps", "comp_density_nv"])
    with pytest.raises(ValueError):
        noise.read_figures("comp_t_int_ps = 270\n", ["comp_t_int_ps", "comp_density_nv"])
    with pytest.raises(ValueError):
        noise.read_figures("comp_t_int_ps = nan\n", ["comp_t_int_ps"])


def test_bad_spectra_fail():
    freq, onoise = white_current_on_load(1e-12, 1e-12, 0.0)
    with pytest.raises(ValueError):
        noise.held_noise_variance(freq[::-1], onoise, WINDOW, 0.0)
    with pytest.raises(ValueError):
        noise.held_noise_variance(freq, onoise[:-1], WINDOW, 0.0)
    bad = onoise.copy()
    bad[5] = np.nan
    with pytest.raises(ValueError):
        noise.held_noise_variance(freq, bad, WINDOW, 0.0)
    with pytest.raises(ValueError):
        noise.held_noise_variance(freq, -onoise, WINDOW, 0.0)


@pytest.mark.parametrize("values", [
    dict(c_int=0.0, c_dac=1e-12, c_top=0.5e-12, attenuation=0.8),
    dict(c_int=2e-12, c_dac=-1e-12, c_top=0.5e-12, attenuation=0.8),
    dict(c_int=2e-12, c_dac=1e-12, c_top=float("nan"), attenuation=0.8),
    dict(c_int=2e-12, c_dac=1e-12, c_top=0.5e-12, attenuation=0.0),
])
def test_bad_capacitances_fail(values):
    with pytest.raises(ValueError):
        noise.ktc_terms(27.0, **values)


def test_bad_totals_fail():
    with pytest.raises(ValueError):
        noise.dynamic_range_db({})
    with pytest.raises(ValueError):
        noise.dynamic_range_db({"a": float("nan")})
    with pytest.raises(ValueError):
        noise.comparator_variance(0.0, 250e-12, 0.8)
