import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
FULL_SCALE_V = 0.3
LSB_V = 0.4 / 256
SIGNAL_WINDOW_S = 50e-9
# The Gm cell keeps injecting noise current after hold shorts its inputs at 50 ns, and the
# held charge is only frozen when the top plates open, so the noise window is 55 ns.
NOISE_WINDOW_S = 55e-9
LOWEST_HZ = 100.0
HIGHEST_HZ = 1e11


# WINDOW WEIGHTING
def window_weight(freq, window_s, omega_load):
    """|H(f)|^2 from the differential output noise voltage to the held voltage.

    The output node sees the load admittance C (jw + omega_load), so the noise current
    over C is onoise * |jw + omega_load|. Integrating it for T gives the sinc window
    |T sinc(f T)|^2 = sin^2(pi f T) / (pi f)^2, hence
    |H|^2 = (w^2 + omega_load^2) sin^2(pi f T) / (pi f)^2.
    """
    freq = np.asarray(freq, dtype=float)
    phase = np.pi * freq * window_s
    omega = 2 * np.pi * freq
    return (omega ** 2 + omega_load ** 2) * np.sin(phase) ** 2 / (np.pi * freq) ** 2


def held_noise_variance(freq, onoise, window_s, omega_load):
    """Held variance (V^2) of a one-sided output noise density onoise (V/rtHz) at freq."""
    freq = np.asarray(freq, dtype=float)
    onoise = np.asarray(onoise, dtype=float)
    if freq.ndim != 1 or freq.shape != onoise.shape or len(freq) < 10:
        raise ValueError("noise spectrum must be two equal columns of at least 10 points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(onoise))):
        raise ValueError("noise spectrum holds a value that is not a number")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0 or np.any(onoise <= 0):
        raise ValueError("noise spectrum must rise in frequency and be positive")
    if not math.isfinite(omega_load) or omega_load < 0:
        raise ValueError(f"load corner must be finite and not negative: {omega_load}")

    # Dense grid, logarithmic and linear together up to 40 / T so that both the 1/f part
    # and the sinc lobes are resolved, then logarithmic with sin^2 replaced by its mean
    # of 1/2. The density is interpolated on log-log axes.
    corner = min(40 / window_s, freq[-1])
    linear = np.union1d(np.arange(freq[0], corner, 1 / (64 * window_s)), np.geomspace(freq[0], corner, 4000))
    upper = np.geomspace(corner, freq[-1], 2000)
    log_density = np.interp(np.log(np.concatenate([linear, upper])), np.log(freq), np.log(onoise ** 2))
    density = np.exp(log_density)
    lower_part = np.trapezoid(density[:len(linear)] * window_weight(linear, window_s, omega_load), linear)
    mean_weight = ((2 * np.pi * upper) ** 2 + omega_load ** 2) * 0.5 / (np.pi * upper) ** 2
    upper_part = np.trapezoid(density[len(linear):] * mean_weight, upper)
    return float(lower_part + upper_part)


# KT/C TERMS
def ktc_terms(temp_c, c_int, c_dac, c_top, attenuation):
    """Held variance (V^2) of the reset and sampling terms, capacitances a side (F).

    The reset gate samples 2kT/C_int across the two sides at 0 ns, and the DAC reset samples
    kT/C_dac on each side at 40 ns. Both are then shared over C_int + C_dac at the rejoin.
    The top-plate switches sample kT/C_top a side at 55 ns, referred to the held input
    through the top-plate attenuation.
    """
    for name, value in (("c_int", c_int), ("c_dac", c_dac), ("c_top", c_top), ("attenuation", attenuation)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be finite and positive: {value}")
    if not math.isfinite(temp_c) or temp_c < -273.15:
        raise ValueError(f"temperature out of range: {temp_c}")
    kt = BOLTZMANN * (temp_c + 273.15)
    total = c_int + c_dac
    return {
        "reset": 2 * kt / c_int * (c_int / total) ** 2,
        "dac_reset": 2 * kt / c_dac * (c_dac / total) ** 2,
        "top_plate": 2 * kt / c_top / attenuation ** 2,
    }


def comparator_variance(density_v, t_int_s, attenuation):
    """Held variance of the comparator: its input density over 1 / (2 t_int), referred back."""
    for name, value in (("density_v", density_v), ("t_int_s", t_int_s), ("attenuation", attenuation)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be finite and positive: {value}")
    return density_v ** 2 / (2 * t_int_s) / attenuation ** 2


def quantization_variance(lsb_v=LSB_V):
    return lsb_v ** 2 / 12


def dynamic_range_db(variances, full_scale_v=FULL_SCALE_V):
    values = list(variances.values())
    if not values or not all(math.isfinite(value) and value >= 0 for value in values):
        raise ValueError(f"noise terms must be finite and not negative: {variances}")
    total = sum(values)
    if total <= 0:
        raise ValueError("total noise is zero")
    return 20 * math.log10(full_scale_v / math.sqrt(total))


# NGSPICE OUTPUT
def read_columns(path, columns):
    """Numeric columns of an ngspice wrdata file; fails on a missing, short or garbled file."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"{path.name} was not written")
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path.name}: unreadable line {line!r}") from None
    if not rows or any(len(row) != columns for row in rows):
        raise ValueError(f"{path.name}: expected {columns} columns on every line")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path.name} holds a value that is not a number")
    return table


def read_figures(text, names):
    figures = {}
    for line in text.splitlines():
        fields = line.split("=")
        if len(fields) == 2 and fields[0].strip() in names:
            try:
                figures[fields[0].strip()] = float(fields[1])
            except ValueError:
                raise ValueError(f"unreadable figure line {line!r}") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"missing from the ngspice log: {', '.join(missing)}")
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ValueError(f"{name} is not a number")
    return figures


def capacitance_a_side(table):
    """Capacitance a side from a differential impedance table (freq, re, im) at its lowest frequency."""
    freq, real, imag = table[0]
    admittance = 1 / complex(real, imag)
    if not admittance.imag > 0:
        raise ValueError("the measured admittance is not capacitive")
    return 2 * admittance.imag / (2 * math.pi * freq), admittance.real / admittance.imag * 2 * math.pi * freq


# DECKS
CORE_DECK = """ZARDI noise: Gm cell and integration capacitance, {title}
.include "{header}"
.include "{netlist}"
.option sparse

* SUPPLY AND REFERENCES
* Ideal sources, so that only the blocks add noise.
vsup vdd 0 {{vdd}}
ibias vdd ibias 10u
vrefp vrefp 0 0.8
vrefn vrefn 0 0.4
vcm vcm 0 0.6
vlo lo 0 0
ehi hi 0 vdd 0 1
xbias ibias vicm vrn vrp vcmo vbp vbpc vdd 0 zardi_bias

* SQUARER
ecm incm 0 vicm 0 1
ep srcp incm vdiff 0 0.5
en srcn incm vdiff 0 -0.5
rsp srcp inp 2k noisy=0
csp inp 0 100f
rsn srcn inn 2k noisy=0
csn inn 0 100f

* DC SERVO
* Holds the output difference near zero at the operating point. The 1e9 s filter opens
* the loop for every frequency of the noise analysis.
esrv vsrv 0 outn outp 1
rsrv vsrv vslow 1g noisy=0
csrv vslow 0 1
vnin vdiff vslow dc 0 ac 1

* DAC
esmp smp 0 vdd 0 {dacjoin}
esmpb smpb 0 vdd 0 {dacopen}
xdac outp outn vcm vcm lo topp topn vrefp vrefn vcm vcmo smp smpb lo hi lo
+ lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi
+ hi hi hi hi hi hi hi hi hi vdd 0 zardi_dac

* CORE, RESET AND INPUT SHORT OPEN
xcore inp inn outp outn vcmo lo hi lo hi vrn vrp ibias vbp vbpc vicm
+ vcmfb vcmfb xa xb ya yb xa xb ya yb vdd vdd vdd 0 zardi_core
itest outn outp dc 0 ac 0

.control
op
let vod_mv = 1000 * (v(outp) - v(outn))
echo "vod_op_mv = $&vod_mv"
{analyses}
.endc
.end
"""

CORE_NOISE = """noise v(outp, outn) vnin dec 40 {lowest} {highest}
setplot noise1
wrdata spectrum.txt onoise_spectrum
ac dec 10 1e3 1e7
wrdata gain.txt v(outp, outn)
alter @vnin[acmag] = 0
alter @itest[acmag] = 1
ac dec 10 1e3 1e7
wrdata load_joined.txt v(outp, outn)"""

CORE_LOAD = """alter @vnin[acmag] = 0
alter @itest[acmag] = 1
ac dec 10 1e3 1e7
wrdata load_alone.txt v(outp, outn)"""

TOP_DECK = """ZARDI noise: DAC top plates
.include "{header}"
.include "{netlist}"
* The comparator in reset leaves its tail node floating, and with the drain equalizer the
* operating point found no solution at tt. 10 Gohm on every node gives it one at every
* corner (1 Tohm did not at ff_hot) and moves the attenuation and the top plates'
* impedance by about 0.1 % at 1 MHz.
.option sparse rshunt=1e10

* SUPPLY, REFERENCES AND HELD INPUT
vsup vdd 0 {{vdd}}
vrefp vrefp 0 0.8
vrefn vrefn 0 0.4
vcm vcm 0 0.6
vcmo vcmo 0 0.62
vlo lo 0 0
ehi hi 0 vdd 0 1
vvip vip 0 dc 0.62 ac 0.5
vvin vin 0 dc 0.62 ac 0.5 180

* DAC SAMPLING, TOP PLATES OPEN
* The open top plates get a DC path of 1 Gohm, which the operating point needs at ss_cold
* and which is 4000 times below their admittance at 1 MHz.
xdac vip vin vcm vcm lo topp topn vrefp vrefn vcm vcmo hi lo lo hi hi
+ lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi
+ hi hi hi hi hi hi hi hi hi vdd 0 zardi_dac
xload topp topn lo loadp loadn vdd 0 zardi_comp
rdcp topp vcm 1e9 noisy=0
rdcn topn vcm 1e9 noisy=0
itest topn topp dc 0 ac 0

.control
op
ac dec 10 1e6 1e7
wrdata attenuation.txt v(topp, topn)
alter @vvip[acmag] = 0
alter @vvin[acmag] = 0
alter @itest[acmag] = 1
ac dec 10 1e6 1e7
wrdata top.txt v(topp, topn)
.endc
.end
"""

COMPARATOR_DECK = """ZARDI noise: comparator integration time
.include "{header}"
.include "{netlist}"

* Half an LSB at the inputs through 100 ohm and the top-plate capacitance, clocked at 5 ns.
vsup vdd 0 {{vdd}}
vclk clks 0 pulse(0 {{vdd}} 5n 80p 80p 4.92n 10n)
rclk clks clk 300
vcmi cmi 0 0.55
einp srcp cmi dif 0 0.5
einn srcn cmi dif 0 -0.5
vdif dif 0 {step}
rinp srcp inp 100
rinn srcn inn 100
cinp inp 0 0.55p
cinn inn 0 0.55p
xcomp inp inn clk outp outn vdd 0 zardi_comp

.control
tran 5p 12n
meas tran vsup find v(vdd) at=1n
let vh = vsup / 2
let vq = vsup - 0.4

* From the clock edge until the faster latch node has fallen by 0.4 V, where the latch's
* pmos pair takes over.
meas tran t_int trig v(clk) val=$&vh rise=1 targ v(xcomp.qp) val=$&vq fall=1
let t_int_ps = t_int * 1e12
echo "comp_t_int_ps = $&t_int_ps"
.endc
.end
"""

PAIR_DECK = """ZARDI noise: comparator input pair
.include "{header}"
.include "{netlist}"
.option sparse

* The input pair and tail of zardi_comp at the start of evaluation, drains held near the
* supply through noiseless resistors, as in the comp bench.
vsup vdd 0 {{vdd}}
vnd nd 0 {{vdd - 0.2}}
vncm ncm 0 0.55
vnin ncm ninp dc 0 ac 1
xnt ntail vdd 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1 nxp ninp ntail 0 sg13_lv_nmos w=16u l=0.3u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xn2 nxn ncm ntail 0 sg13_lv_nmos w=16u l=0.3u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
rnp nd nxp 100 noisy=0
rnn nd nxn 100 noisy=0

.control
op
noise v(nxp, nxn) vnin dec 20 1e6 1e10
setplot noise1

* Input-referred density averaged from 0.1 to 1 GHz
let sel = (frequency ge 1e8) & (frequency le 1e9)
let density = sqrt(mean(sel * inoise_spectrum * inoise_spectrum) / mean(sel))
let density_nv = density * 1e9
echo "comp_density_nv = $&density_nv"
.endc
.end
"""


def spiceinit(directory):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    models = sorted(pdk.glob("*.osdi"))
    if not models:
        raise RuntimeError(f"no OSDI models under {pdk}")
    lines = ["set num_threads=1"] + [f"osdi {model}" for model in models]
    (directory / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(directory, name, text, needs_op=True):
    deck = directory / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (directory / f"{name}.log").write_text(log)
    failed = [line for line in log.splitlines()
              if "rror" in line or "simulation interrupted" in line.lower() or "too small" in line]
    # A failed operating point quietly turns into a transient one, which the small-signal
    # analyses would then linearise around.
    if needs_op and "Transient op started" in log:
        failed.append("no DC operating point")
    if result.returncode != 0 or failed:
        raise RuntimeError(f"ngspice failed on {name}.sp: {failed[:3] or result.returncode}")
    return log


def main():
    directory = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    spiceinit(directory)

    # GM CELL AND LOADS
    analyses = CORE_NOISE.format(lowest=LOWEST_HZ, highest=HIGHEST_HZ)
    run_deck(directory, "core_joined", CORE_DECK.format(
        title="DAC joined", header=header, netlist=netlist, dacjoin=1, dacopen=0, analyses=analyses))
    spectrum = read_columns(directory / "spectrum.txt", 2)
    gain = read_columns(directory / "gain.txt", 3)
    c_total, omega_load = capacitance_a_side(read_columns(directory / "load_joined.txt", 3))
    run_deck(directory, "core_alone", CORE_DECK.format(
        title="DAC open", header=header, netlist=netlist, dacjoin=0, dacopen=1, analyses=CORE_LOAD))
    c_int, _ = capacitance_a_side(read_columns(directory / "load_alone.txt", 3))
    c_dac = c_total - c_int

    # Gm over the differential capacitance at 1 MHz, for the integrator gain check
    index = int(np.argmin(np.abs(gain[:, 0] - 1e6)))
    freq, real, imag = gain[index]
    gm_over_c = abs(complex(real, imag)) * abs(complex(omega_load, 2 * math.pi * freq))
    integrator_gain = gm_over_c * SIGNAL_WINDOW_S

    # TOP PLATES AND COMPARATOR
    run_deck(directory, "top", TOP_DECK.format(header=header, netlist=netlist))
    attenuation_table = read_columns(directory / "attenuation.txt", 3)
    attenuation = abs(complex(attenuation_table[0, 1], attenuation_table[0, 2]))
    c_top, _ = capacitance_a_side(read_columns(directory / "top.txt", 3))
    step = 0.5 * LSB_V * attenuation
    log = run_deck(directory, "comparator", COMPARATOR_DECK.format(header=header, netlist=netlist, step=step),
                   needs_op=False)
    log += run_deck(directory, "pair", PAIR_DECK.format(header=header, netlist=netlist))
    comparator = read_figures(log, ["comp_t_int_ps", "comp_density_nv"])

    # HELD NOISE
    variances = {"gm": held_noise_variance(spectrum[:, 0], spectrum[:, 1], NOISE_WINDOW_S, omega_load)}
    variances.update(ktc_terms(temp_c, c_int, c_dac, c_top, attenuation))
    variances["comparator"] = comparator_variance(
        comparator["comp_density_nv"] * 1e-9, comparator["comp_t_int_ps"] * 1e-12, attenuation)
    variances["quantization"] = quantization_variance()
    dr_db = dynamic_range_db(variances)

    # REPORT
    print("* Estimate from .noise at the operating point: ngspice has no periodic noise analysis.")
    for name, variance in variances.items():
        print(f"noise_{name}_uv = {math.sqrt(variance) * 1e6:.4g}")
    print(f"noise_total_uv = {math.sqrt(sum(variances.values())) * 1e6:.4g}")
    print(f"c_int_ff = {c_int * 1e15:.4g}")
    print(f"c_dac_ff = {c_dac * 1e15:.4g}")
    print(f"c_top_ff = {c_top * 1e15:.4g}")
    print(f"top_attenuation = {attenuation:.4g}")
    print(f"integrator_gain = {integrator_gain:.4g}")
    print(f"dr_db = {dr_db:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
