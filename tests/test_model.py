import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from model import characterise
from model import zardi_model as model

CASES = Path(__file__).resolve().parent / "cases" / "model"
LSB = model.LSB_V


def ideal(**changes):
    return dataclasses.replace(model.ideal_parameters(), **changes)


def constant(volts):
    return lambda t: np.full((1, len(t)), volts)


def held(parameters, source, until_s=None):
    return float(model.held_voltage(parameters, source, until_s)[0])


# KNOWN ANSWER

def test_ideal_code_is_floor_of_held():
    parameters = ideal()
    for held_lsb in (0.0, 0.4, 1.0, 23.99, 24.0, 127.5, 191.2, 254.9):
        assert model.code(held_lsb * LSB, parameters) == math.floor(held_lsb)
    assert model.code(300.01e-3, parameters) == 192


def test_ideal_full_scale():
    assert model.dc_equivalent_v(8) == pytest.approx(30e-3)
    held_v, codes = model.window_codes(ideal(), [1, 4, 8])
    assert held_v == pytest.approx([37.5e-3, 150e-3, 300e-3], rel=2e-4)
    assert codes == [24, 96, 192]


def test_pulse_train_phase_and_charge():
    times = np.arange(0.0, model.WINDOW_S, 1e-12)
    train = model.pulse_train(times, 8)
    # The window starts in the middle of a pulse and ends in the middle of a gap.
    assert train[0] == pytest.approx(60e-3)
    assert model.pulse_train(np.array([model.WINDOW_S]), 8)[0] == pytest.approx(0.0)
    assert np.sum(train) * 1e-12 == pytest.approx(60e-3 * 25e-9, rel=1e-3)
    moved = model.pulse_train(np.array([0.0, model.WINDOW_S]), 8, phase_s=model.PULSE_PERIOD_S / 2)
    assert moved == pytest.approx([0.0, 60e-3])
    assert model.pulse_train(times, np.array([2, 8])).shape == (2, len(times))


# EACH TERM

def test_gm_current_terms():
    assert model.gm_current(30e-3, 1e-3, 0, 0, 0) == pytest.approx(30e-6)
    assert model.gm_current(60e-3, 1e-3, 0.01, 0, 0) == pytest.approx(60e-6 * 0.99)
    assert model.gm_current(-60e-3, 1e-3, 0.01, 0, 0) == pytest.approx(-60e-6 * 0.99)
    assert model.gm_current(60e-3, 1e-3, 0, 0.02, 0) == pytest.approx(60e-6 * 1.02)
    assert model.gm_current(-60e-3, 1e-3, 0, 0.02, 0) == pytest.approx(-60e-6 * 0.98)
    assert model.gm_current(0.0, 1e-3, 0.01, 0.02, 2e-9) == pytest.approx(2e-9)


def test_gm_and_capacitance_set_full_scale():
    assert held(ideal(gm_s=1.2e-3), constant(30e-3)) == pytest.approx(0.6, rel=1e-3)
    assert held(ideal(c_before_f=4.8e-12, c_dac_f=1.2e-12), constant(30e-3)) == pytest.approx(0.15, rel=1e-3)
    assert held(ideal(), constant(-30e-3)) == pytest.approx(-0.3, rel=1e-3)


def test_offset_current():
    # The offset current flows for the whole 55 ns, on C_before up to the rejoin.
    shift = 1e-9 * (40e-9 / 2.4e-12 * 2.4 / 3.0 + 15e-9 / 3.0e-12)
    assert held(ideal(offset_current_a=1e-9), constant(0.0)) == pytest.approx(shift, rel=1e-3)


def test_droop_against_exponential():
    # One capacitance throughout: v = (I / g) (1 - exp(-g t / C)).
    conductance = 2e-6
    parameters = ideal(output_conductance_s=conductance, c_before_f=3e-12, c_dac_f=1e-20)
    current = 0.6e-3 * 30e-3
    expected = current / conductance * (1 - math.exp(-conductance * 50e-9 / 3e-12))
    assert held(parameters, constant(30e-3), until_s=50e-9) == pytest.approx(expected, rel=1e-4)
    assert model.droop_current(0.3, 1e-7) == pytest.approx(3e-8)


def test_capacitance_slope():
    # C0 v + C1 v^2 / 2 = I t
    parameters = ideal(c_before_f=3e-12, c_dac_f=1e-20, c_slope_f_per_v=-0.3e-12)
    charge = 0.6e-3 * 30e-3 * 50e-9
    a, b, c = -0.15e-12, 3e-12, -charge
    expected = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    assert held(parameters, constant(30e-3), until_s=50e-9) == pytest.approx(expected, rel=1e-4)
    assert model.capacitance(0.2, 3e-12, -0.3e-12) == pytest.approx(2.94e-12)


def test_rejoin_sharing():
    assert model.rejoin(0.3, 2e-12, 1e-12, 0.0, 0.0) == pytest.approx(0.2)
    assert model.rejoin(0.3, 2e-12, 1e-12, 0.03, 0.0) == pytest.approx(0.21)
    assert model.rejoin(0.3, 2e-12, 1e-12, -0.03, 0.0) == pytest.approx(0.19)
    assert model.rejoin(0.3, 2e-12, 1e-12, 0.0, 0.01) == pytest.approx(0.202)
    assert model.rejoin(0.3, 2e-12, 1e-12, 0.0, -0.01) == pytest.approx(0.198)
    # Charge is kept, so the window's held voltage does not depend on when the DAC joins.
    early = held(ideal(rejoin_s=10e-9), constant(30e-3))
    assert early == pytest.approx(held(ideal(), constant(30e-3)), rel=1e-4)
    assert held(ideal(dac_reset_v=0.03), constant(0.0)) == pytest.approx(0.006)


def test_release_and_hold_steps():
    # The release step is shared with the DAC at the rejoin, the hold step is not.
    assert held(ideal(release_step_v=0.01), constant(0.0)) == pytest.approx(0.008)
    assert held(ideal(hold_step_v=0.01), constant(0.0)) == pytest.approx(0.01)
    assert held(ideal(hold_step_v=-0.01), constant(0.0)) == pytest.approx(-0.01)


def test_input_pole_and_short():
    tau = 1e-9
    lost = held(ideal(input_tau_s=tau), constant(30e-3))
    expected = 0.2e9 * 30e-3 * (50e-9 - tau * (1 - math.exp(-50)))
    assert lost == pytest.approx(expected, rel=1e-3)

    # The closed short leaves 5 % of the input for the last 5 ns.
    kept = held(ideal(input_short_ratio=0.05), constant(30e-3))
    assert kept == pytest.approx(0.2e9 * 30e-3 * (50e-9 + 0.05 * 5e-9), rel=1e-3)


def test_window_instants():
    # A window that opens 1 ns late misses 1 ns of the first pulse, at 60 mV.
    late = held(ideal(window_open_s=1e-9), lambda t: model.pulse_train(t, 8))
    assert late == pytest.approx(0.3 * 24 / 25, rel=2e-3)
    # Closing 1 ns late, in the gap, adds nothing.
    assert held(ideal(window_close_s=51e-9), lambda t: model.pulse_train(t, 8)) == pytest.approx(0.3, rel=2e-3)
    # With a DC input, the held voltage follows the window's length.
    assert held(ideal(window_close_s=45e-9), constant(30e-3)) == pytest.approx(0.27, rel=1e-3)


def test_gm_delay():
    # A lag moves the current later: all of it is in by 55 ns, and 1 ns of it is missing at 50 ns.
    parameters = ideal(gm_delay_s=1e-9)
    assert held(parameters, constant(30e-3)) == pytest.approx(0.3, rel=1e-3)
    assert held(parameters, constant(30e-3), until_s=50e-9) == pytest.approx(0.3 * 49 / 50, rel=1e-3)
    # A lead moves it earlier, and the short cuts off its last 1 ns.
    assert held(ideal(gm_delay_s=-1e-9), constant(30e-3)) == pytest.approx(0.3 * 49 / 50, rel=1e-3)


def test_converter_offset_terms():
    assert model.converter_offset(0.8, 0.0, 0.8e-3, 0.0) == pytest.approx(1e-3)
    assert model.converter_offset(0.8, 0.8e-3, 0.0, 0.0) == pytest.approx(-1e-3)
    assert model.converter_offset(0.5, 0.0, 0.8e-3, 0.0) == pytest.approx(1.6e-3)
    assert model.converter_offset(1.0, 0.0, 0.0, -1e4) == pytest.approx(-1e4 * 75e-9)

    # A comparator that turns high 1 LSB late at the top plates keeps one more code.
    assert model.code(100.5 * LSB, ideal(comparator_offset_v=LSB)) == 101
    assert model.code(100.5 * LSB, ideal(comparator_offset_v=-LSB)) == 99
    assert model.code(100.5 * LSB, ideal(comparator_offset_v=LSB, attenuation=0.5)) == 102


def test_dac_weights_move_codes():
    heavy = ideal(dac_weights=(130.0, 64.0, 32.0, 16.0, 8.0, 4.0, 2.0, 1.0))
    assert model.code(129.5 * LSB, heavy) == 127
    assert model.code(130.5 * LSB, heavy) == 128
    assert model.code_edges(ideal())[127] == pytest.approx(128 * LSB)


def test_noise_term():
    rng = np.random.default_rng(1)
    assert np.all(model.held_noise(0.0, rng, 10) == 0)
    samples = model.held_noise(1e-3, rng, 20000)
    assert np.std(samples) == pytest.approx(1e-3, rel=0.03)


# WORST OF THE SWEEP

def test_agreement_picks_the_largest_difference_in_either_order():
    assert model.agreement_lsb([10, 20, 30], [12, 20, 30]) == 2
    assert model.agreement_lsb([10, 20, 30], [10, 20, 27]) == 3
    assert model.agreement_lsb([12, 20, 30], [10, 20, 30]) == 2
    assert model.agreement_lsb([10, 20, 27], [10, 20, 30]) == 3
    with pytest.raises(ValueError):
        model.agreement_lsb([10, 20], [10])
    with pytest.raises(ValueError):
        model.agreement_lsb([], [])


# PARAMETER FILE

def test_parameter_file_round_trip(tmp_path):
    assert model.load_parameters(CASES / "ideal.json") == model.ideal_parameters()
    changed = ideal(gm_s=0.7e-3, dac_weights=(127.5, 64.0, 32.0, 16.0, 8.0, 4.0, 2.0, 1.0))
    model.save_parameters(changed, tmp_path / "p.json")
    assert model.load_parameters(tmp_path / "p.json") == changed


@pytest.mark.parametrize("name", ["garbled.json", "missing.json", "wrong_type.json", "absent.json"])
def test_bad_parameter_file_fails(name):
    with pytest.raises(model.ParameterError):
        model.load_parameters(CASES / name)


def test_bad_parameter_values_fail():
    values = dataclasses.asdict(model.ideal_parameters())
    for name, value in (("gm_s", -1e-3), ("c_dac_f", 0.0), ("hold_step_v", float("nan")),
                        ("dac_weights", [128.0, 64.0]), ("surplus", 1.0), ("input_tau_s", -1e-9),
                        ("rejoin_s", 51e-9), ("window_open_s", -1e-9)):
        with pytest.raises(model.ParameterError):
            model.check_parameters({**values, name: value})


# FITS FROM THE BLOCK RUNS

def test_fit_gm_known_cubic():
    vid = np.arange(-0.064, 0.0641, 0.002)
    current = 3e-9 + 0.7e-3 * vid * (1 - 0.01 * (vid / 0.06) ** 2 + 0.002 * vid / 0.06)
    fitted = characterise.fit_gm(vid, current)
    assert fitted["gm_s"] == pytest.approx(0.7e-3, rel=1e-6)
    assert fitted["gm_drop_60mv"] == pytest.approx(0.01, rel=1e-4)
    assert fitted["gm_skew_60mv"] == pytest.approx(0.002, rel=1e-4)
    assert fitted["offset_current_a"] == pytest.approx(3e-9, rel=1e-4)
    with pytest.raises(characterise.CharacterisationError):
        characterise.fit_gm(vid, -current)


def test_fit_output_conductance_sign():
    vod = np.arange(-0.1, 0.401, 0.02)
    assert characterise.fit_output_conductance(vod, 1e-9 - 8e-8 * vod) == pytest.approx(8e-8)
    assert characterise.fit_output_conductance(vod, 1e-9 + 8e-8 * vod) == pytest.approx(-8e-8)


def test_fit_input_tau_single_pole():
    frequency = np.logspace(7, 9.5, 26)
    response = 1 / (1 + 2j * np.pi * frequency * 1.2e-9)
    assert characterise.fit_input_tau(frequency, response.real, response.imag) == pytest.approx(1.2e-9)
    with pytest.raises(characterise.CharacterisationError):
        characterise.fit_input_tau(frequency, response.real, -response.imag)


def test_fit_capacitance_known_slope():
    # C0 v + C1 v^2 / 2 = I t, sampled on an uneven time grid
    c0, c1, current = 2.4e-12, -0.3e-12, 20e-6
    vod = np.linspace(0.0, 0.3, 400) ** 1.0
    time = (c0 * vod + c1 * vod ** 2 / 2) / current
    fitted_c0, fitted_c1 = characterise.fit_capacitance(time, vod, current, 0.0, time[5], time[-5])
    assert fitted_c0 == pytest.approx(c0, rel=1e-3)
    assert fitted_c1 == pytest.approx(c1, rel=1e-2)
    with pytest.raises(characterise.CharacterisationError):
        characterise.fit_capacitance(time, -vod, current, 0.0, time[5], time[-5])


def converter_figures(weights, attenuation, top_offset_v, held_v, drift_v=0.0):
    figures = {"conv_held": held_v, "conv_open_delay": 0.3e-9, "conv_close_delay": 0.2e-9,
               "conv_rejoin_delay": 0.6e-9, "conv_sample_delay": 0.9e-9}
    for k, trial in enumerate(characterise.CONVERTER_TRIALS):
        bits = [(trial >> bit) & 1 for bit in range(7, -1, -1)]
        level = 0.4 / 256 * sum(bit * weight for bit, weight in zip(bits, weights))
        kick = 0.0 if k == 0 else -0.3e-3
        drift = drift_v if k == len(characterise.CONVERTER_TRIALS) - 1 else 0.0
        figures[f"conv_diff_{k}"] = attenuation * (level - held_v) + top_offset_v + kick + drift
    return figures


def test_fit_converter_known_array():
    weights = (127.0, 64.5, 32.0, 16.0, 8.0, 4.0, 2.0, 1.0)
    scale = 256 / (sum(weights) + weights[-1])
    weights = tuple(weight * scale for weight in weights)
    fitted = characterise.fit_converter(converter_figures(weights, 0.84, 0.2e-3, 0.1, drift_v=-0.1e-3))
    assert fitted["dac_weights"] == pytest.approx(weights, rel=1e-9)
    assert fitted["attenuation"] == pytest.approx(0.84)
    # The kickback step of every later decision counts in the offset.
    assert fitted["top_offset_v"] == pytest.approx(-0.1e-3)
    seconds = characterise.CONVERTER_READ_S[-1] - characterise.CONVERTER_READ_S[1]
    assert fitted["hold_leak_v_per_s"] == pytest.approx(0.1e-3 / 0.84 / seconds)
    assert fitted["window_open_s"] == pytest.approx(0.42e-9)
    assert fitted["window_close_s"] == pytest.approx(50.32e-9)
    assert fitted["rejoin_s"] == pytest.approx(40.72e-9)
    assert fitted["sample_s"] == pytest.approx(56.02e-9)


def comparator_figures(highs):
    figures = {}
    for k, high in enumerate(highs):
        figures[f"comp_dif_{k}"] = -2e-3 + 0.1e-3 * k
        figures[f"comp_high_{k}"] = high
    return figures


def test_fit_comparator_threshold():
    assert characterise.fit_comparator(comparator_figures([0] * 25 + [1] * 15)) == pytest.approx(0.45e-3)
    assert characterise.fit_comparator(comparator_figures([0] * 12 + [1] * 28)) == pytest.approx(-0.85e-3)
    for highs in ([1] * 40, [0] * 40, [0] * 20 + [1, 0] + [1] * 18, [0] * 20 + [0.5] + [1] * 19):
        with pytest.raises(characterise.CharacterisationError):
            characterise.fit_comparator(comparator_figures(highs))


def test_fit_integrator_recovers_steps():
    # Transistor records made by the model itself, with every term set, are fitted back.
    truth = ideal(input_tau_s=1.2e-9, gm_delay_s=0.4e-9, c_slope_f_per_v=-0.2e-12, release_step_v=0.1e-3,
                  dac_reset_v=-2e-3, rejoin_gain=-0.004, hold_step_v=0.5e-3, output_conductance_s=8e-8)
    times = np.arange(0.0, 56e-9, 200e-12)

    def record(source):
        return (times + characterise.INTEGRATOR_START_S,
                np.array([held(truth, source, t) if t > 0 else truth.release_step_v for t in times]))

    dc, pulsed = record(characterise.integrator_source), record(characterise.pulsed_source)
    start = ideal(input_tau_s=1.2e-9, output_conductance_s=8e-8)
    fitted = characterise.fit_integrator(dc, pulsed, start)
    assert fitted.c_before_f == pytest.approx(truth.c_before_f, rel=3e-3)
    assert fitted.c_dac_f == pytest.approx(truth.c_dac_f, rel=2e-2)
    assert fitted.gm_delay_s == pytest.approx(0.4e-9, abs=0.05e-9)
    assert fitted.release_step_v == pytest.approx(0.1e-3, abs=1e-6)
    assert fitted.rejoin_gain == pytest.approx(-0.004, abs=0.002)
    assert fitted.dac_reset_v == pytest.approx(-2e-3, abs=0.7e-3)
    assert fitted.hold_step_v == pytest.approx(0.5e-3, abs=0.4e-3)
    for source, data in ((characterise.integrator_source, dc), (characterise.pulsed_source, pulsed)):
        for seconds in (20e-9, 45e-9, 55e-9):
            assert held(fitted, source, seconds) == pytest.approx(
                np.interp(seconds + characterise.INTEGRATOR_START_S, *data), abs=0.3e-3)
    assert abs(characterise.pulsed_error(pulsed, fitted)) < 0.3e-3


def test_read_table_rejects_garbled(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" v-sweep idiff\n 0.0 1e-6\n 0.1 2e-6\n 0.2 3e-6\n")
    assert characterise.read_table(good, 2)[1] == pytest.approx([1e-6, 2e-6, 3e-6])
    bad = tmp_path / "bad.txt"
    bad.write_text(" v-sweep idiff\n 0.0 1e-6\n 0.1 nan\n 0.2 x\n")
    with pytest.raises(characterise.CharacterisationError):
        characterise.read_table(bad, 2)
    with pytest.raises(characterise.CharacterisationError):
        characterise.read_table(good, 3)
    with pytest.raises(characterise.CharacterisationError):
        characterise.read_table(tmp_path / "absent.txt", 2)


def test_flatten_drops_cells_the_netlist_holds():
    lines = characterise.flatten(CASES / "deck.sp", {"zardi_core"}, skip_title=True)
    text = "\n".join(lines)
    assert "ZARDI model test deck" not in text
    assert "xouter" in text and "xinner" in text
    assert ".subckt zardi_core" not in text
    assert ".subckt zardi_top" in text
    assert "$ROOT" not in text and str(characterise.ROOT) in text
    assert ".end\n" not in text + "\n"
