import argparse
import concurrent.futures
import dataclasses
import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from model import converter
from model import transfer
from model import zardi_model

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

INCLUDE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?\s*$', re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
SIMULATOR_FAILURE = re.compile(r"\berror\b|timestep too small|aborted|fatal|no such vector|"
                               r"could not find|stepping failed|op failed", re.IGNORECASE)

# INTEGRATOR DECK
# Its window's clock edge is at 10 ns, and its switches follow the channel's timing.
INTEGRATOR_START_S = 10e-9
INTEGRATOR_INPUT_V = 30e-3
INTEGRATOR_INPUT_END_S = 48.05e-9

# CHANNEL SWITCH INSTANTS
# The SAR's logic edges cross mid-supply 120 ps after the clock edge starts: 50 ps into
# the clock ramp, 10 ps in each of the adc_bridge and d_cosim, and 50 ps into the
# dac_bridge ramp.
CLOCK_TO_LOGIC_S = 120e-12

# CONVERTER DECK TRIALS
CONVERTER_TRIALS = (0, 0, 128, 64, 32, 16, 8, 4, 2, 1, 0)
CONVERTER_READ_S = tuple(29.8e-9 + 10e-9 * k for k in range(len(CONVERTER_TRIALS)))

# The DAC input path settles within 3 ns of the rejoin at ss_cold (2 ns at tt), so the
# capacitance after the rejoin is read from 3.5 ns on.
REJOIN_SETTLE_S = 3.5e-9

GM_FIT_RANGE_V = 0.064
VOD_FIT_RANGE_V = (0.0, 0.36)


class CharacterisationError(Exception):
    pass


def load_channel_post():
    spec = importlib.util.spec_from_file_location("channel_post", BENCHES / "channel_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# DECKS

def netlist_cells(netlist_path):
    return set(name.lower() for name in SUBCKT.findall(Path(netlist_path).read_text()))


def flatten(path, cells, skip_title):
    """Deck lines with $ROOT filled in and every include inlined, except files whose
    subcircuits the netlist already holds (signoff drops those from its own decks too)."""
    lines = []
    text = Path(path).read_text().replace("$ROOT", str(ROOT))
    for number, line in enumerate(text.splitlines()):
        if number == 0 and skip_title:
            continue
        if line.strip().lower() == ".end":
            continue
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        target = Path(match.group(1))
        if not target.is_absolute():
            target = Path(path).parent / target
        if not target.is_file():
            raise CharacterisationError(f"{path}: included file {target} does not exist")
        defined = set(name.lower() for name in SUBCKT.findall(target.read_text()))
        if defined and defined <= cells:
            continue
        lines.extend(flatten(target, cells, skip_title=False))
    return lines


def write_deck(folder, title, source, header, netlist, params=()):
    folder.mkdir(parents=True, exist_ok=True)
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".param {name} = {value}" for name, value in params]
    lines += flatten(source, netlist_cells(netlist), skip_title=source.suffix == ".sp")
    lines.append(".end")
    deck = folder / "run.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def run_deck(deck, required):
    """Run one deck in batch mode in its folder and return the figures that it echoes."""
    log = deck.with_name("run.log")
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=stream,
                                stderr=subprocess.STDOUT)
    text = log.read_text()
    failures = [line.strip() for line in text.splitlines() if SIMULATOR_FAILURE.search(line)]
    if result.returncode != 0 or failures:
        detail = failures[0] if failures else f"exit status {result.returncode}"
        raise CharacterisationError(f"{deck}: ngspice failed: {detail}")

    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    missing = [name for name in required if name not in figures]
    if missing:
        raise CharacterisationError(f"{deck}: missing figures {', '.join(missing)} (see {log})")
    return figures


def read_table(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CharacterisationError(f"{path}: {error.strerror}") from None
    if len(lines) < 3:
        raise CharacterisationError(f"{path}: no data")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise CharacterisationError(f"{path}: a row is not numeric") from None
    if data.ndim != 2 or data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise CharacterisationError(f"{path}: expected {columns} finite columns")
    return data.T


# FITS

def fit_gm(vid_v, idiff_a):
    """gm, its odd fall and even part at 60 mV, and the offset current, from a cubic fit."""
    inside = np.abs(vid_v) <= GM_FIT_RANGE_V + 1e-9
    c3, c2, c1, c0 = np.polyfit(vid_v[inside], idiff_a[inside], 3)
    if not c1 > 0:
        raise CharacterisationError(f"the Gm cell's transconductance is {c1:g} S, not positive")
    x = zardi_model.FULL_SCALE_PEAK_V
    return {
        "gm_s": c1,
        "gm_drop_60mv": -c3 * x * x / c1,
        "gm_skew_60mv": c2 * x / c1,
        "offset_current_a": c0,
    }


def fit_output_conductance(vod_v, idiff_a):
    low, high = VOD_FIT_RANGE_V
    inside = (vod_v >= low - 1e-9) & (vod_v <= high + 1e-9)
    slope = np.polyfit(vod_v[inside], idiff_a[inside], 1)[0]
    return -slope


def fit_input_tau(frequency_hz, h_real, h_imag, highest_hz=1e9):
    """Time constant of the input, from 1/H = 1 + j w tau below highest_hz."""
    inside = (frequency_hz > 0) & (frequency_hz <= highest_hz)
    inverse = 1 / (h_real[inside] + 1j * h_imag[inside])
    omega = 2 * math.pi * frequency_hz[inside]
    tau = float(np.sum(omega * inverse.imag) / np.sum(omega * omega))
    if not tau > 0:
        raise CharacterisationError(f"the input's time constant is {tau:g} s, not positive")
    return tau


def uniform(time_s, vod_v, start_s, stop_s, step_s=50e-12):
    grid = np.arange(start_s, stop_s, step_s)
    return grid, np.interp(grid, time_s, vod_v)


def fit_capacitance(time_s, vod_v, current_a, conductance_s, start_s, stop_s):
    """C0 and dC/dvod from the slope of the output under a known current."""
    grid, vod = uniform(time_s, vod_v, start_s, stop_s)
    slope = np.gradient(vod, grid)
    if np.any(slope <= 0):
        raise CharacterisationError("the output does not rise over the integration segment")
    samples = (current_a - conductance_s * vod) / slope
    c_slope, c0 = np.polyfit(vod, samples, 1)
    return c0, c_slope


def integrator_source(times):
    return np.where(times < INTEGRATOR_INPUT_END_S, INTEGRATOR_INPUT_V, 0.0)[None, :]


PULSED_LEVEL = 2


def pulsed_source(times):
    return zardi_model.pulse_train(times, PULSED_LEVEL)[None, :]


def fit_integrator(record, pulsed_record, parameters):
    """Capacitances, the Gm current's lag and the steps at release, rejoin and hold, from
    the integrator deck's DC run (record) and pulsed run, each a pair of time and vod.

    Each step is the difference between the transistors and the model run on the same
    stimulus up to that event, taken once the event has settled.
    """
    t = record[0] - INTEGRATOR_START_S
    vod_v = record[1]
    p = parameters
    current = zardi_model.gm_current(INTEGRATOR_INPUT_V, p.gm_s, p.gm_drop_60mv, p.gm_skew_60mv,
                                     p.offset_current_a)
    c_before, c_slope = fit_capacitance(t, vod_v, current, p.output_conductance_s, 10e-9, p.rejoin_s - 0.5e-9)
    grid, vod = uniform(t, vod_v, p.rejoin_s + REJOIN_SETTLE_S, INTEGRATOR_INPUT_END_S - 0.3e-9)
    slope = np.gradient(vod, grid)
    c_total = float(np.mean((current - p.output_conductance_s * vod) / slope - c_slope * vod))
    if not c_total > c_before > 0:
        raise CharacterisationError(f"capacitance before the rejoin {c_before:g} F and after {c_total:g} F")
    p = dataclasses.replace(p, c_before_f=c_before, c_slope_f_per_v=c_slope, c_dac_f=c_total - c_before,
                            release_step_v=0.0, dac_reset_v=0.0, rejoin_gain=0.0, hold_step_v=0.0)

    def model_at(seconds, parameters, source=integrator_source):
        return float(zardi_model.held_voltage(parameters, source, until_s=seconds)[0])

    def measured_at(seconds, record=(t, vod_v)):
        return float(np.interp(seconds, *record))

    # The reset's own step is read as the input short opens. The Gm current's lag then
    # shows as charge missing 10 ns into the window, and the lag is solved for by the
    # secant method. It takes in whatever the switch instants leave out.
    p = dataclasses.replace(p, release_step_v=measured_at(p.window_open_s), gm_delay_s=0.0)
    target = measured_at(10e-9)
    delays = [0.0, 0.5e-9]
    misses = [model_at(10e-9, dataclasses.replace(p, gm_delay_s=delay)) - target for delay in delays]
    for _ in range(4):
        if misses[-1] == misses[-2]:
            break
        delays.append(delays[-1] - misses[-1] * (delays[-1] - delays[-2]) / (misses[-1] - misses[-2]))
        misses.append(model_at(10e-9, dataclasses.replace(p, gm_delay_s=delays[-1])) - target)
    if not -2e-9 < delays[-1] < 5e-9:
        raise CharacterisationError(f"the Gm current's lag came out at {delays[-1]:g} s")
    p = dataclasses.replace(p, gm_delay_s=delays[-1])

    # The rejoin's constant and proportional parts, from the two runs, which rejoin at
    # different outputs.
    pulsed = (pulsed_record[0] - INTEGRATOR_START_S, pulsed_record[1])
    settled = p.rejoin_s + 6e-9
    rows, misses = [], []
    for source, data in ((integrator_source, (t, vod_v)), (pulsed_source, pulsed)):
        before = model_at(p.rejoin_s, p, source)
        rows.append([p.c_before_f * before, p.c_dac_f])
        misses.append((measured_at(settled, data) - model_at(settled, p, source)) * (p.c_before_f + p.c_dac_f))
    if abs(rows[0][0] - rows[1][0]) < 0.2 * abs(rows[0][0]):
        raise CharacterisationError("the two integrator runs rejoin at nearly the same output")
    gain, level = np.linalg.solve(np.array(rows), np.array(misses))
    p = dataclasses.replace(p, rejoin_gain=float(gain), dac_reset_v=float(level))

    return dataclasses.replace(p, hold_step_v=measured_at(p.sample_s) - model_at(p.sample_s, p))


def fit_converter(figures):
    """DAC weights, attenuation, top-plate offset and drift from the trial reads.

    The first read comes before any decision and is not used, because every later trial
    carries the kickback step of the decisions before it.
    """
    held = figures["conv_held"]
    diffs = np.array([figures[f"conv_diff_{k}"] for k in range(len(CONVERTER_TRIALS))])
    base = diffs[1]
    steps = diffs[2:10] - base
    # The dummy unit is taken equal to the LSB unit, so the eight bits and the dummy make
    # the side's bottom-plate total.
    attenuation = (np.sum(steps) + steps[-1]) / 0.4
    if not attenuation > 0:
        raise CharacterisationError(f"DAC attenuation {attenuation:g} is not positive")
    weights = steps * converter.CODES / (0.4 * attenuation)
    converter.check_weights(weights)
    seconds = CONVERTER_READ_S[-1] - CONVERTER_READ_S[1]
    return {
        "window_open_s": CLOCK_TO_LOGIC_S + figures["conv_open_delay"],
        "rejoin_s": zardi_model.REJOIN_S + CLOCK_TO_LOGIC_S + figures["conv_rejoin_delay"],
        "window_close_s": zardi_model.WINDOW_S + CLOCK_TO_LOGIC_S + figures["conv_close_delay"],
        "sample_s": zardi_model.SAMPLE_S + CLOCK_TO_LOGIC_S + figures["conv_sample_delay"],
        "dac_weights": tuple(float(weight) for weight in weights),
        "attenuation": float(attenuation),
        "top_offset_v": float(base + attenuation * held),
        "hold_leak_v_per_s": float(-(diffs[-1] - base) / attenuation / seconds),
    }


def fit_comparator(figures, count=40):
    """Input difference at which the decisions of a rising ramp turn high."""
    differences = [figures[f"comp_dif_{k}"] for k in range(count)]
    highs = [figures[f"comp_high_{k}"] for k in range(count)]
    if any(value not in (0.0, 1.0) for value in highs):
        raise CharacterisationError("a comparator decision is neither 0 nor 1")
    if highs[0] == 1 or highs[-1] == 0:
        raise CharacterisationError("the comparator's threshold lies outside the ramp")
    first = highs.index(1.0)
    if any(value == 0.0 for value in highs[first:]):
        raise CharacterisationError("the comparator's decisions change more than once on a rising ramp")
    return 0.5 * (differences[first - 1] + differences[first])


# RUNS

def gm_runs(folder, header, netlist):
    """Gm cell transfer, output conductance, input pole and closed-short ratio."""
    deck = write_deck(folder / "gm", "ZARDI model: Gm cell", BENCHES / "model_gm.sp", header, netlist)
    figures = run_deck(deck, ["model_gm_done", "short_ratio"])
    values = fit_gm(*read_table(deck.parent / "model_gm_vid.txt", 2))
    values["output_conductance_s"] = fit_output_conductance(*read_table(deck.parent / "model_gm_vod.txt", 2))
    values["input_tau_s"] = fit_input_tau(*read_table(deck.parent / "model_gm_ac.txt", 3))
    values["input_short_ratio"] = figures["short_ratio"]
    return values


def comparator_run(folder, header, netlist):
    deck = write_deck(folder / "comp", "ZARDI model: comparator", BENCHES / "model_comp.sp", header, netlist)
    names = [f"comp_dif_{k}" for k in range(40)] + [f"comp_high_{k}" for k in range(40)]
    return fit_comparator(run_deck(deck, names))


def block_runs(folder, header, netlist):
    """Every block deck, returning the model's parameters and its error on the
    integrator deck's pulsed run."""
    values = gm_runs(folder, header, netlist)
    deck = write_deck(folder / "converter", "ZARDI model: converter", BENCHES / "model_converter.sp",
                      header, netlist)
    names = ["conv_held"] + [f"conv_diff_{k}" for k in range(len(CONVERTER_TRIALS))]
    names += ["conv_open_delay", "conv_close_delay", "conv_rejoin_delay", "conv_sample_delay"]
    values.update(fit_converter(run_deck(deck, names)))
    values["comparator_offset_v"] = comparator_run(folder, header, netlist)

    # The integrator's fit runs the model, so it needs the rest first.
    placeholders = {"c_before_f": 1e-12, "c_slope_f_per_v": 0.0, "c_dac_f": 1e-12, "dac_reset_v": 0.0,
                    "rejoin_gain": 0.0, "release_step_v": 0.0, "hold_step_v": 0.0, "gm_delay_s": 0.0}
    parameters = zardi_model.check_parameters({**values, **placeholders})
    deck = write_deck(folder / "integrator", "ZARDI model: integrator", BENCHES / "model_integrator.sp",
                      header, netlist)
    run_deck(deck, ["model_integrator_done"])
    record = read_table(deck.parent / "model_integrator.txt", 2)
    pulsed = read_table(deck.parent / "model_integrator_pulsed.txt", 2)
    parameters = fit_integrator(record, pulsed, parameters)
    return parameters, pulsed_error(pulsed, parameters)


def pulsed_error(pulsed_record, parameters):
    """Model less transistors at the sampling instant of the integrator deck's pulsed run."""
    model = zardi_model.held_voltage(parameters, pulsed_source)[0]
    return float(model - np.interp(parameters.sample_s, pulsed_record[0] - INTEGRATOR_START_S, pulsed_record[1]))


def mismatch_runs(folder, header, netlist, nominal):
    """The Gm cell and comparator of one mismatch sample, on the nominal rest of the channel.

    Both are short runs (DC sweeps, AC and a comparator ramp), which is what lets a record
    take hundreds of samples.
    """
    values = gm_runs(folder, header, netlist)
    values["comparator_offset_v"] = comparator_run(folder, header, netlist)
    return dataclasses.replace(nominal, **values)


def channel_run(folder, header, netlist):
    """The eight-level sweep on transistors: level -> (code, held V)."""
    deck = write_deck(folder / "channel", "ZARDI model: eight-level sweep of the whole channel",
                      BENCHES / "channel_body.inc", header, netlist,
                      params=[("phase", 0), ("peak", "60m"), ("overrange", 0)])
    run_deck(deck, [])
    post = load_channel_post()
    try:
        supply, windows = post.parse((deck.parent / "channel.txt").read_text())
        sweep = {level: post.one_window(windows, f"level {level}", level=level, tsel=0)
                 for level in zardi_model.LEVELS}
    except (OSError, post.ChannelDataError) as error:
        raise CharacterisationError(f"channel table: {error}") from None
    return {level: (window["code"], window["held_mv"] * 1e-3) for level, window in sweep.items()}


def print_parameters(parameters):
    for field in dataclasses.fields(parameters):
        value = getattr(parameters, field.name)
        if field.name == "dac_weights":
            for bit, weight in zip(range(7, -1, -1), value):
                print(f"weight_b{bit} = {weight:.6g}")
        else:
            print(f"{field.name} = {value:.6g}")


def compare(parameters, transistors):
    levels = list(zardi_model.LEVELS)
    held, codes = zardi_model.window_codes(parameters, levels)
    for level, model_held, model_code in zip(levels, held, codes):
        print(f"model_code_lvl{level} = {model_code}")
        print(f"transistor_code_lvl{level} = {transistors[level][0]}")
        print(f"held_err_lvl{level}_lsb = {(model_held - transistors[level][1]) / zardi_model.LSB_V:.4g}")
    held_error = max(abs(model_held - transistors[level][1]) for level, model_held in zip(levels, held))
    print(f"held_err_lsb = {held_error / zardi_model.LSB_V:.4g}")
    agree = zardi_model.agreement_lsb(codes, [transistors[level][0] for level in levels])
    print(f"agree_lsb = {agree}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the channel model at one corner and compare it with the transistors.")
    parser.add_argument("--blocks-only", action="store_true", help="fit the parameters without the channel sweep")
    parser.add_argument("--parameters", help="where to write the fitted parameters (JSON)")
    parser.add_argument("--transfer", help="also write the model's code edges over all codes to this file")
    parser.add_argument("--mismatch", metavar="NOMINAL",
                        help="fit only the Gm cell and comparator of this sample onto NOMINAL parameters (JSON), "
                             "and print the held offset and the codes of the eight levels")
    args = parser.parse_args(argv)

    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        print(f"characterise: {error.args[0]} is not set; run through signoff", file=sys.stderr)
        return 1
    output = Path(args.parameters) if args.parameters else folder / "model_parameters.json"

    if args.mismatch:
        try:
            parameters = mismatch_runs(folder, header, netlist, zardi_model.load_parameters(args.mismatch))
            zardi_model.save_parameters(parameters, output)
        except (CharacterisationError, zardi_model.ParameterError, ValueError) as error:
            print(f"characterise: {error}", file=sys.stderr)
            return 1
        print_parameters(parameters)
        zero = zardi_model.window_held(parameters, [0])[0]
        print(f"held_offset_lsb = {zero / zardi_model.LSB_V:.4g}")
        print(f"code_zero = {zardi_model.code(zero, parameters)}")
        held, codes = zardi_model.window_codes(parameters, list(zardi_model.LEVELS))
        for level, value in zip(zardi_model.LEVELS, codes):
            print(f"code_lvl{level} = {value}")
        return 0

    try:
        # The channel sweep takes the longest, so the block decks run beside it.
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            channel = None if args.blocks_only else pool.submit(channel_run, folder, header, netlist)
            parameters, pulsed = block_runs(folder, header, netlist)
            transistors = channel.result() if channel else None
        zardi_model.save_parameters(parameters, output)
    except (CharacterisationError, zardi_model.ParameterError, ValueError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1

    print_parameters(parameters)
    print(f"pulsed_err_lsb = {pulsed / zardi_model.LSB_V:.4g}")
    if args.transfer:
        try:
            figures, edges = transfer.summary(parameters)
        except ValueError as error:
            print(f"characterise: transfer: {error}", file=sys.stderr)
            return 1
        transfer.write_edges(edges, args.transfer)
        for name, value in figures.items():
            print(f"transfer_{name} = {value:.6g}")
    if transistors:
        compare(parameters, transistors)
    return 0


if __name__ == "__main__":
    sys.exit(main())
