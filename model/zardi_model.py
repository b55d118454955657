import dataclasses
import json
import math
from pathlib import Path

import numpy as np

from model import converter

LSB_V = 0.4 / 256
FULL_SCALE_PEAK_V = 60e-3
LEVELS = tuple(range(1, 9))

# BIT PERIOD (s, from the clock edge that starts the window)
WINDOW_S = 50e-9
REJOIN_S = 40e-9
SAMPLE_S = 55e-9
LAST_DECISION_S = 130e-9

# SQUARER PULSE TRAIN
# The channel bench's 150 MHz pulses with 100 ps edges, phased so that the window starts
# in the middle of a pulse and ends in the middle of a gap.
PULSE_PERIOD_S = 20e-9 / 3
PULSE_EDGE_S = 100e-12
PULSE_DELAY_S = 3 * PULSE_PERIOD_S / 4 - PULSE_EDGE_S / 2

STEP_S = 5e-12


class ParameterError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class ChannelParameters:
    # Gm cell
    gm_s: float                     # small-signal gm1: outp - outn current per input volt
    gm_drop_60mv: float             # fall of the odd part of gm at 60 mV, as a fraction
    gm_skew_60mv: float             # even part of the current at +60 mV, as a fraction of gm x 60 mV
    offset_current_a: float         # outp - outn current at zero input
    output_conductance_s: float     # differential output conductance, which gives droop
    input_tau_s: float              # squarer impedance against the Gm cell's input
    input_short_ratio: float        # share of the squarer's output left across the closed input short
    gm_delay_s: float               # output current's lag behind the input, beyond the input pole and
                                    # the switch instants (negative where it leads)

    # Switch instants from the clock edge that starts the window
    window_open_s: float            # input short opens
    window_close_s: float           # input short closes
    rejoin_s: float                 # DAC input switches close
    sample_s: float                 # top plates open

    # Integration capacitance, each side
    c_before_f: float               # before the rejoin, at zero output
    c_slope_f_per_v: float          # change with the differential output
    c_dac_f: float                  # added when the DAC rejoins
    dac_reset_v: float              # differential level that the DAC brings to the rejoin
    rejoin_gain: float              # charge that the rejoin adds, as a share of C_before x vod
    release_step_v: float           # differential step when the integrator reset opens
    hold_step_v: float              # differential step when the input short closes

    # Converter
    dac_weights: tuple              # MSB first, in 1/256 of a side's bottom-plate total
    attenuation: float              # top-plate difference per volt of held input
    top_offset_v: float             # top-plate difference with the held input on the trial level
    comparator_offset_v: float      # top-plate difference at which the decision turns high
    hold_leak_v_per_s: float        # drift of the sampled input after the top plates open

    # Noise, from the .noise estimates (0 where none is given)
    noise_rms_v: float = 0.0


def ideal_parameters():
    """A channel whose held voltage is gm/C x charge and whose SAR is exact.

    gm / C_total is 0.2 per ns, so 30 mV DC-equivalent holds 300 mV after 50 ns.
    """
    return ChannelParameters(
        gm_s=0.6e-3,
        gm_drop_60mv=0.0,
        gm_skew_60mv=0.0,
        offset_current_a=0.0,
        output_conductance_s=0.0,
        input_tau_s=0.0,
        input_short_ratio=0.0,
        gm_delay_s=0.0,
        window_open_s=0.0,
        window_close_s=WINDOW_S,
        rejoin_s=REJOIN_S,
        sample_s=SAMPLE_S,
        c_before_f=2.4e-12,
        c_slope_f_per_v=0.0,
        c_dac_f=0.6e-12,
        dac_reset_v=0.0,
        rejoin_gain=0.0,
        release_step_v=0.0,
        hold_step_v=0.0,
        dac_weights=converter.IDEAL_WEIGHTS,
        attenuation=1.0,
        top_offset_v=0.0,
        comparator_offset_v=0.0,
        hold_leak_v_per_s=0.0,
    )


# PARAMETER FILE

def check_parameters(values):
    if not isinstance(values, dict):
        raise ParameterError("the parameters must be a JSON object")
    names = [field.name for field in dataclasses.fields(ChannelParameters)]
    required = [field.name for field in dataclasses.fields(ChannelParameters)
                if field.default is dataclasses.MISSING]
    unknown = sorted(set(values) - set(names))
    missing = [name for name in required if name not in values]
    if unknown:
        raise ParameterError(f"unknown parameters: {', '.join(unknown)}")
    if missing:
        raise ParameterError(f"missing parameters: {', '.join(missing)}")

    checked = {}
    for name, value in values.items():
        if name == "dac_weights":
            if not isinstance(value, (list, tuple)):
                raise ParameterError("dac_weights must be a list of eight numbers")
            try:
                checked[name] = tuple(float(weight) for weight in converter.check_weights(value))
            except (TypeError, ValueError) as error:
                raise ParameterError(f"dac_weights: {error}") from None
            continue
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{name} must be a finite number, not {value!r}")
        checked[name] = float(value)

    for name in ("gm_s", "c_before_f", "c_dac_f", "attenuation"):
        if checked[name] <= 0:
            raise ParameterError(f"{name} must be positive, not {checked[name]:g}")
    instants = [checked[name] for name in ("window_open_s", "rejoin_s", "window_close_s", "sample_s")]
    if not 0 <= instants[0] < instants[1] < instants[2] < instants[3] < LAST_DECISION_S:
        raise ParameterError("the switch instants must follow the order open, rejoin, close, sample")
    for name in ("input_tau_s", "input_short_ratio", "noise_rms_v", "output_conductance_s"):
        if checked.get(name, 0.0) < 0:
            raise ParameterError(f"{name} must not be negative, not {checked[name]:g}")
    return ChannelParameters(**checked)


def load_parameters(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ParameterError(f"{path}: {error.strerror or error}") from None
    try:
        values = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    return check_parameters(values)


def save_parameters(parameters, path):
    values = dataclasses.asdict(parameters)
    values["dac_weights"] = list(values["dac_weights"])
    check_parameters(values)
    Path(path).write_text(json.dumps(values, indent=2) + "\n")


# INPUT

def pulse_train(t, level, peak_v=FULL_SCALE_PEAK_V, phase_s=0.0):
    """Squarer output (differential, V) at times t from the window start, for level 0..8."""
    t = np.asarray(t, dtype=float)
    # Windows start at whole multiples of 100 ns, which hold exactly 15 pulse periods.
    local = np.mod(t + 100e-9 - PULSE_DELAY_S - phase_s, PULSE_PERIOD_S)
    high = PULSE_PERIOD_S / 2 - PULSE_EDGE_S
    shape = np.clip(np.minimum(local / PULSE_EDGE_S, (high + 2 * PULSE_EDGE_S - local) / PULSE_EDGE_S), 0.0, 1.0)
    amplitude = peak_v * np.asarray(level, dtype=float) / 8
    return amplitude[..., None] * shape if amplitude.ndim else amplitude * shape


def dc_equivalent_v(level, peak_v=FULL_SCALE_PEAK_V):
    """DC input that carries the same charge as the pulse train over a window."""
    return peak_v * level / 8 / 2


# GM CELL

def gm_current(vid, gm_s, gm_drop_60mv, gm_skew_60mv, offset_current_a):
    """outp - outn current for a differential input vid."""
    x = np.asarray(vid) / FULL_SCALE_PEAK_V
    return offset_current_a + gm_s * np.asarray(vid) * (1 - gm_drop_60mv * x * x + gm_skew_60mv * x)


def droop_current(vod, output_conductance_s):
    """Current that the output resistance takes from the integration capacitance."""
    return output_conductance_s * vod


def capacitance(vod, c_f, c_slope_f_per_v):
    return c_f + c_slope_f_per_v * vod


# REJOIN AND HOLD

def rejoin(vod, c_before_f, c_dac_f, dac_reset_v, rejoin_gain):
    """Charge sharing when the DAC, reset to common mode, joins the integrator.

    The DAC brings its own differential level, and its switches add charge in
    proportion to the output.
    """
    return (c_before_f * vod * (1 + rejoin_gain) + c_dac_f * dac_reset_v) / (c_before_f + c_dac_f)


def hold_drift(hold_leak_v_per_s, seconds):
    return hold_leak_v_per_s * seconds


# CONVERTER

def converter_offset(attenuation, top_offset_v, comparator_offset_v, hold_leak_v_per_s):
    """Input-referred offset that the SAR adds to the held voltage at its last decision.

    A trial bit is dropped when the top-plate difference, attenuation x (trial - held)
    plus the top-plate offset, is above the comparator's threshold.
    """
    return ((comparator_offset_v - top_offset_v) / attenuation
            + hold_drift(hold_leak_v_per_s, LAST_DECISION_S - SAMPLE_S))


def code(held_v, parameters):
    offset_v = converter_offset(parameters.attenuation, parameters.top_offset_v,
                                parameters.comparator_offset_v, parameters.hold_leak_v_per_s)
    return converter.code(held_v, parameters.dac_weights, offset_v)


def code_edges(parameters):
    """Held voltage of every code edge k-1 -> k, k = 1..255."""
    offset_v = converter_offset(parameters.attenuation, parameters.top_offset_v,
                                parameters.comparator_offset_v, parameters.hold_leak_v_per_s)
    return converter.transitions(parameters.dac_weights, offset_v)


# NOISE

def held_noise(noise_rms_v, rng, count):
    """Samples of the held noise. ngspice's transient is noiseless, so a comparison with
    the transistors uses none."""
    return rng.normal(0.0, noise_rms_v, count) if noise_rms_v > 0 else np.zeros(count)


# WINDOW

def input_voltage(parameters, drive, times):
    """Differential Gm input for squarer waveforms drive (one row a waveform) at times."""
    p = parameters
    step_s = times[1] - times[0]
    decay = math.exp(-step_s / p.input_tau_s) if p.input_tau_s > 0 else 0.0
    shorted_tau_s = p.input_tau_s * p.input_short_ratio
    shorted_decay = math.exp(-step_s / shorted_tau_s) if shorted_tau_s > 0 else 0.0
    vid = np.zeros_like(drive)
    previous = np.zeros(drive.shape[0])
    # The closed input short leaves a small share of the squarer's output across the
    # inputs, and the Gm cell goes on integrating it until the sampling instant.
    for index, t in enumerate(times):
        if p.window_open_s <= t < p.window_close_s:
            target = drive[:, index]
            following = target + (previous - target) * decay
        else:
            target = drive[:, index] * p.input_short_ratio
            following = target + (previous - target) * shorted_decay
        vid[:, index] = 0.5 * (previous + following)
        previous = following
    return vid


def held_voltage(parameters, source, until_s=None, step_s=STEP_S):
    """Differential output at the sampling instant, or at until_s, for squarer waveforms
    source(t), one row a waveform.

    Times count from the clock edge that starts the window. The integrator reset has
    opened by then, so the output starts at the release step.
    """
    p = parameters
    times = np.arange(0.0, p.sample_s if until_s is None else until_s, step_s)
    drive = np.atleast_2d(source(times))
    vid = input_voltage(p, drive, times)
    shift = int(round(p.gm_delay_s / step_s))
    if shift > 0:
        vid = np.concatenate([np.zeros((vid.shape[0], shift)), vid[:, :-shift]], axis=1)
    elif shift < 0:
        vid = np.concatenate([vid[:, -shift:], np.repeat(vid[:, -1:], -shift, axis=1)], axis=1)
    currents = gm_current(vid, p.gm_s, p.gm_drop_60mv, p.gm_skew_60mv, p.offset_current_a)

    vod = np.full(drive.shape[0], p.release_step_v)
    c_f = p.c_before_f
    rejoined = False
    held = False
    for index, t in enumerate(times):
        if not rejoined and t >= p.rejoin_s:
            vod = rejoin(vod, c_f, p.c_dac_f, p.dac_reset_v, p.rejoin_gain)
            c_f = p.c_before_f + p.c_dac_f
            rejoined = True
        if not held and t >= p.window_close_s:
            vod = vod + p.hold_step_v
            held = True

        # Midpoint step
        current = currents[:, index]
        slope = (current - droop_current(vod, p.output_conductance_s)) / capacitance(vod, c_f, p.c_slope_f_per_v)
        half = vod + 0.5 * step_s * slope
        slope = (current - droop_current(half, p.output_conductance_s)) / capacitance(half, c_f, p.c_slope_f_per_v)
        vod = vod + step_s * slope
    return vod


def window_held(parameters, levels, peak_v=FULL_SCALE_PEAK_V, phase_s=0.0):
    """Held voltage of one window for each level (0 to 8, fractions allowed)."""
    levels = np.atleast_1d(np.asarray(levels, dtype=float))
    return held_voltage(parameters, lambda t: pulse_train(t, levels, peak_v, phase_s))


def window_codes(parameters, levels, peak_v=FULL_SCALE_PEAK_V, phase_s=0.0):
    held = window_held(parameters, levels, peak_v, phase_s)
    return held, [code(value, parameters) for value in held]


def agreement_lsb(model_codes, transistor_codes):
    """Largest code difference between the model and the transistors."""
    if len(model_codes) != len(transistor_codes) or not len(model_codes):
        raise ValueError("the model and the transistors must give the same, non-empty, set of codes")
    return max(abs(int(a) - int(b)) for a, b in zip(model_codes, transistor_codes))
