#!/usr/bin/env python3
"""Loop model bench"""

import argparse
import functools
import math
import pathlib
import re
import sys

import numpy as np

BENCHES = pathlib.Path(__file__).resolve().parent
ROOT = BENCHES.parent
# Find the model package from the project root
sys.path.insert(0, str(ROOT))
sys.path.append(str(BENCHES))

import measure  # noqa: E402
import spice  # noqa: E402
from spice import BenchError, run_ngspice, wrap  # noqa: E402
from model import filter as loop_filter  # noqa: E402
from model import noise, response  # noqa: E402
from model.dco import CENTRE, COARSE_CODES, FINE_CODES, INTER_CODES, Dco  # noqa: E402
from model.detector import DividerPull  # noqa: E402

REFERENCE_HZ = response.REFERENCE_HZ
T_REF = 1 / REFERENCE_HZ
OUTPUT_HZ = response.OUTPUT_HZ

# DCO tables
TABLE_STEP = 2.5e-12
START_WINDOW = 10e-9
SETTLE = 1.5e-9
# A coarse change kicks the varactor gates. Where it turns units on, it pulls them and vbias down,
# and the bias follower's 50 uA source recharges them in about 20 ns.
COARSE_SETTLE = 30e-9
MEASURE = 4e-9
FINE_POINTS = [0, 8, 24, 31]
INTER_POINTS = [0, 2, 4, 7]
COARSE_POINTS = [0, 1, 2, 4, 8, 31]
MIN_AMPLITUDE = 0.2
AMPLITUDE_DRIFT = 0.05

# Impulse sensitivity
ISF_STEP = 1.25e-12
KICKS = 24
KICK_SPACING = 8
KICK_CURRENT = 4e-3
KICK_EDGE = 2.5e-12
KICK_CHARGE = KICK_CURRENT * 2 * KICK_EDGE
RECOVERY_CYCLES = 3
WINDOW_CYCLES = 4
BIAS_POINTS = 16
OFFSETS = [100e3, 1e6, 10e6]

# Noise sources of the free-running DCO, by the instance that holds each noisy device
NOISE_GROUPS = ["coil", "nmos_pair", "pmos_pair", "tail", "switches", "bank_bias", "varactors", "varactor_bias", "buffer",
                "drivers"]
TOP_GROUPS = {"xcoil": "coil", "xcoarse": "varactors", "xbias": "varactor_bias", "xmload": "varactor_bias", "xbuffer": "buffer",
              "xdrivers": "drivers"}
CORE_MODELS = {"rppd": "tail", "rhigh": "bank_bias", "sg13_lv_pmos": "pmos_pair"}
# PSP names its 1/f generator flicker, ngspice's resistor 1overf and the kit's resistors "1/f noise".
FLICKER_SOURCES = ("flicker", "1overf", "1/f")
# The per-device densities must add up to the analysis's own total within rounding.
NOISE_SUM_TOLERANCE = 1e-4

# Supply steps at the codes nearest 4.000 GHz, the pin's voltage then +30 mV, -30 mV and back
# Both supply runs step at most 5 ps (50 points a cycle), so the settled pushing and the tones
# are read at one step.
SUPPLY_OFFSET = 30e-3
SUPPLY_LEVELS = [0, 1, -1, 0]
SUPPLY_EDGE = 200e-12
SUPPLY_SETTLE = 4e-9
SUPPLY_TIME_STEP = 5e-12
# The tone fit reads every cycle, and at 5 ps the coupled bank's rejected steps warp single cycles by
# 0.6 MHz rms at ff, so the tone run takes half the step.
TONE_TIME_STEP = 2.5e-12
# Take a window as settled when its two halves agree within 5% of the frequency moved by one
# step, or within 10 kHz (2% of a fine step) on a core that is barely pushed.
SETTLED_FRACTION = 0.05
SETTLED_FLOOR_HZ = 10e3

# Supply tones at 1, 4 and 8 times 7.8125 MHz, each a whole number of periods in one 128 ns window.
# A lowest tone of 3.9 MHz would double the run to about 200 s of CPU.
TONE_BASE_HZ = REFERENCE_HZ / 16
TONE_HARMONICS = [1, 4, 8]
TONE_AMPLITUDE = 10e-3
TONE_SETTLE = 4e-9
# The fit may leave a tenth of the frequency that the settled pushing gives a tone.
TONE_RESIDUAL = 0.1

# White supply noise of the supply_jitter row, over the jitter band
SUPPLY_NOISE_V = 100e-6

# The oscillator decks' 1400 equations factor about three times faster with KLU than with the
# default solver. The .noise decks keep the default, since KLU breaks .noise.
OSCILLATOR_SOLVER = "option klu"

# Jitter transfer of the loop around the logic, every tone in one window of whole periods
# Each fine eighth runs twice on the same seeds with the tones' sign flipped, and H comes from
# the difference, which cancels most of the loop's own noise, since both runs share it.
TRANSFER_HZ = [0.3e6, 0.6e6, 0.9e6, 1.1e6, 1.3e6, 1.6e6, 2.0e6, 2.6e6, 3.5e6, 5.0e6]
TRANSFER_CYCLES = 1 << 15
TRANSFER_SETTLE = 6000
TRANSFER_EIGHTHS = range(8)
# The tones together carry 15% of the linearised slicer error in rms, so they add about 2% to
# its variance. On a loop with linear tables, twice and half that amplitude moved the fitted gain
# by -6% and +2%.
TRANSFER_MODULATION = 0.15

# Reference path
# Step at most 5 ps as the loop decks do, so the detector sees the edges that the loop gives it.
REF_STEP = 5e-12
REF_AMPLITUDE = 0.8
REF_EDGE = 100e-12
T_CLOCK = T_REF / response.RATIO
CLOCK_EDGE = 30e-12
RESET_EDGE = 50e-12
RAMP_RISES = 16
# Stop a reference deck three quarters of a period after its last edge, where the last call
# has been read for a quarter period.
REF_TAIL = 0.75
# Clock the divider ahead of the reference source by about its delay less the reference buffer's
# at tt (480 and 85 ps), so the coarse sweep straddles the threshold from ss to ff.
DIVIDER_LEAD = 400e-12
COARSE_SWEEP = np.arange(-280e-12, 281e-12, 40e-12)
FINE_SPAN = 40e-12
FINE_CYCLES = 21
# Split the refine's 2 ps bracket in 0.4 ps steps, reaching 1.2 ps past it on each side.
NARROW_SPAN = 4.4e-12
NARROW_CYCLES = 12
# A StrongARM of this size integrates on about 2 fF a side, so kT/C over an integration gain
# of about 3 gives 0.5 mV at its input. The figure is stated, because ngspice cannot run .noise
# on a clocked latch.
DETECTOR_INPUT_NOISE_V = 0.5e-3

CODES = [f"code_c{i}" for i in range(5)] + [f"code_i{i}" for i in range(3)] + [f"code_f{i}" for i in range(31)]


class DeadOscillator(BenchError):
    pass


def code_bits(codes):
    """Logic code bits of (coarse, inter, fine), fine as a thermometer."""
    coarse, inter, fine = codes
    bits = [(coarse >> i) & 1 for i in range(5)] + [(inter >> i) & 1 for i in range(3)]
    return bits + [int(i < fine) for i in range(31)]


def simulate(env, name, text, outputs=()):
    """Run one deck in the run folder and return its log; any error or missing output fails."""
    run = pathlib.Path(env["SIGNOFF_DIR"])
    path = run / f"{name}.sp"
    path.write_text(text)
    print(f"simulating {path.name}", flush=True)
    text, seconds = run_ngspice(path)
    print(f"{name} took {seconds:.1f} s of CPU", flush=True)
    for output in outputs:
        if not (run / output).exists():
            raise BenchError(f"{path.name} wrote no {output}")
    return text


def logged_values(text, key):
    """Values of `key index = value` lines from a log, in index order."""
    found = {int(index): float(value) for index, value in re.findall(rf"^{key} (\d+) = (\S+)$", text, re.M)}
    if not found or sorted(found) != list(range(len(found))):
        raise BenchError(f"the log holds no complete {key} list")
    return np.array([found[index] for index in range(len(found))])


def oscillator(env, sources, start_kick=True, supply=None):
    """Coil, core, banks, drivers and buffer, with the code inputs and the buffer loads.

    supply replaces the pin's DC source with its own lines, which must drive node vdd. The code
    sources stay at the pin's voltage, since the logic has its own supply.
    """
    vdd = float(env["SIGNOFF_VDD"])
    core_ports = "tank_p tank_n " + " ".join(f"inter{i}" for i in range(3)) + " "
    core_ports += " ".join(f"fine{i}" for i in range(31)) + " "
    core_ports += " ".join(f"code_i{i}" for i in range(3)) + " " + " ".join(f"code_f{i}" for i in range(31))
    driven = " ".join(f"coarse{i}" for i in range(5)) + " " + " ".join(f"inter{i}" for i in range(3)) + " "
    driven += " ".join(f"fine{i}" for i in range(31))
    lines = [
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        ".option method=trap",
        "",
        "* supply",
        *(supply or ["Vdd vdd 0 {vdd}"]),
        "",
        "* oscillator",
        "Xcoil tank_p tank_n 0 coil",
        wrap(f"Xcore {core_ports} vdd 0 dco_core"),
        "Xcoarse tank_p tank_n coarse0 coarse1 coarse2 coarse3 coarse4 vbias 0 coarse_bank",
        "Xbias ibias vbias vdd 0 bias",
        "XMload ibias ibias 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=4",
        wrap(f"Xdrivers {' '.join(CODES)} {driven} vdd 0 bank_driver"),
        "Xbuffer tank_p tank_n clk4g drv_p drv_n vdd 0 dco_buffer",
        "",
        "* divider clock input and driver input",
        "Cload_clk clk4g 0 8f",
        "Cload_drv_p drv_p 0 11f",
        "Cload_drv_n drv_n 0 11f",
        "",
        "* bank codes from the logic, 500 ohm output and 50 ps edges",
    ]
    for name, source in zip(CODES, sources):
        lines += [wrap(f"Vsource_{name} source_{name} 0 {source}"), f"Rsource_{name} source_{name} {name} 500"]
    if start_kick:
        lines += ["", "* start-up kick", "Istart tank_n tank_p pulse(0 200u 0.1n 20p 20p 100p 1)"]
    return "\n".join(lines).replace("{vdd}", f"{vdd:.4f}")


def table_windows():
    """Start-up at the centre code, every measured code with fine last, then the centre again."""
    centre = CENTRE
    windows = [centre]
    windows += [(coarse, centre[1], centre[2]) for coarse in COARSE_POINTS]
    windows += [(centre[0], inter, centre[2]) for inter in INTER_POINTS]
    windows += [(centre[0], centre[1], fine) for fine in FINE_POINTS]
    windows += [centre]
    settles = [0.0] + [COARSE_SETTLE if codes[0] != previous[0] else SETTLE
                       for previous, codes in zip(windows, windows[1:])]
    starts = [0.0, START_WINDOW]
    for settle in settles[1:-1]:
        starts.append(starts[-1] + settle + MEASURE)
    return windows, starts, settles


def code_sources(vdd, windows, starts, edge=50e-12):
    """One PWL source a code bit, stepping at each window start."""
    bits = [code_bits(codes) for codes in windows]
    sources = []
    for column in range(len(CODES)):
        level = bits[0][column]
        points = [f"0 {level * vdd:.4f}"]
        for start, row in zip(starts[1:], bits[1:]):
            if row[column] != level:
                points += [f"{start:.4e} {level * vdd:.4f}", f"{start + edge:.4e} {row[column] * vdd:.4f}"]
                level = row[column]
        sources.append("pwl(" + " ".join(points) + ")" if len(points) > 1 else f"dc {level * vdd:.4f}")
    return sources


def trap_corrected(frequency_hz, step_s):
    """Undo trap's warping of an LC tank, f = tan(pi f' h) / (pi h) (architecture, "Budgets", simulation step)."""
    return np.tan(math.pi * np.asarray(frequency_hz) * step_s) / (math.pi * step_s)


def window_frequency(waves, start, stop, label):
    """Frequency and amplitude of the tank in a window; a tank that is small or still moving fails."""
    time = waves["time"]
    tank = waves["v(tank_p)"] - waves["v(tank_n)"]
    middle = 0.5 * (start + stop)
    first = measure.amplitude(time, tank, start, middle)
    second = measure.amplitude(time, tank, middle, stop)
    if second < MIN_AMPLITUDE or abs(second - first) > AMPLITUDE_DRIFT * second:
        raise DeadOscillator(f"{label}: tank amplitude {first:.3f} then {second:.3f} V is not a settled oscillation")
    frequency = measure.frequency(time, tank, 0.0, start, stop)
    print(f"{label}: {frequency / 1e9:.6f} GHz, amplitude {first:.3f} then {second:.3f} V", flush=True)
    return frequency, second


def binary_table(points, bits, name):
    """Frequency of every code of a binary bank from its single-bit codes, adding capacitance as 1 / f^2.

    The full code checks the sum and is returned as its error.
    """
    full = (1 << bits) - 1
    needed = [0, full] + [1 << bit for bit in range(bits)]
    missing = [code for code in needed if code not in points]
    if missing:
        raise BenchError(f"the {name} bank needs codes {missing} measured")
    if any(not value > 0 for value in points.values()):
        raise BenchError(f"the {name} bank has a frequency that is not positive")
    base = points[0] ** -2
    weights = [points[1 << bit] ** -2 - base for bit in range(bits)]
    if any(weight >= 0 for weight in weights):
        raise BenchError(f"a {name} bit does not raise the frequency")
    table = np.array([(base + sum(weights[bit] for bit in range(bits) if code >> bit & 1)) ** -0.5
                      for code in range(full + 1)])
    return table, float(table[full] - points[full])


def fill(points, length, name):
    """Table by linear interpolation between measured codes."""
    codes = np.array(sorted(points))
    if codes[0] != 0 or codes[-1] != length - 1:
        raise BenchError(f"the {name} codes measured must include both ends")
    values = np.array([points[code] for code in codes])
    if (np.diff(values) <= 0).any():
        raise BenchError(f"the {name} bank does not raise the frequency at every measured code: "
                         + ", ".join(f"{code}: {value / 1e6:.2f} MHz" for code, value in zip(codes, values)))
    return np.interp(np.arange(length), codes, values)


def tank_run(env, name, title, sources, step, stop, supply=None):
    """Tank waves of the oscillator run with the code sources, at a fixed step, written to name.dat."""
    text = "\n".join([
        f"* Fuslo model {title}",
        oscillator(env, sources, supply=supply),
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        OSCILLATOR_SOLVER,
        "save v(tank_p) v(tank_n)",
        f"tran {step:.3e} {stop:.4e} 0 {step:.3e}",
        f"wrdata {name}.dat v(tank_p) v(tank_n)",
        "rusage all",
        "quit 0",
        ".endc",
        ".end",
        "",
    ])
    simulate(env, name, text, [f"{name}.dat"])
    return measure.read_wrdata(pathlib.Path(env["SIGNOFF_DIR"]) / f"{name}.dat")


def held_sources(env, codes):
    """DC code sources that hold the codes."""
    vdd = float(env["SIGNOFF_VDD"])
    return [f"dc {bit * vdd:.4f}" for bit in code_bits(codes)]


def measure_tables(env):
    """Bank tables from one transient stepping the codes through bank_driver."""
    vdd = float(env["SIGNOFF_VDD"])
    windows, starts, settles = table_windows()
    stop = starts[-1] + settles[-1] + MEASURE
    waves = tank_run(env, "tables", "DCO tables", code_sources(vdd, windows, starts), TABLE_STEP, stop)

    # measure each window after its settling time
    # The centre is taken from the last window, since the floating bank nodes are still moving
    # just after start-up.
    measured = []
    for index, (codes, start, settle) in enumerate(zip(windows, starts, settles)):
        begin = START_WINDOW - MEASURE if index == 0 else start + settle
        frequency, _ = window_frequency(waves, begin, begin + MEASURE, f"codes {codes}")
        measured.append(trap_corrected(frequency, TABLE_STEP))
    found = dict(zip(windows, measured))
    print(f"centre moved {(measured[-1] - measured[0]) / 1e6:.3f} MHz after start-up", flush=True)

    # build the tables around the centre, binary banks from their bits
    centre = found[CENTRE]
    coarse = {CENTRE[0]: centre, **{code: found[(code, CENTRE[1], CENTRE[2])] for code in COARSE_POINTS}}
    inter = {CENTRE[1]: centre, **{code: found[(CENTRE[0], code, CENTRE[2])] for code in INTER_POINTS}}
    fine = {CENTRE[2]: 0.0, **{code: found[(CENTRE[0], CENTRE[1], code)] - centre for code in FINE_POINTS}}
    coarse_hz, coarse_error = binary_table(coarse, 5, "coarse")
    inter_hz, inter_error = binary_table(inter, 3, "inter")
    print(f"bit sums miss the full codes by {coarse_error / 1e6:.3f} MHz (coarse) and "
          f"{inter_error / 1e6:.3f} MHz (inter)", flush=True)
    dco = Dco(coarse_hz + centre - coarse_hz[CENTRE[0]], inter_hz - inter_hz[CENTRE[1]], fill(fine, FINE_CODES, "fine"))
    return dco, found


def measure_isf(env, centre_hz):
    """Impulse sensitivity from small charge kicks at the centre code, and the cycle's bias points."""
    vdd = float(env["SIGNOFF_VDD"])
    sources = [f"dc {bit * vdd:.4f}" for bit in code_bits(CENTRE)]
    period = 1 / centre_hz
    kicks = [START_WINDOW + MEASURE + (KICK_SPACING * number + number / KICKS) * period for number in range(KICKS)]
    points = ["0 0"]
    for kick in kicks:
        points += [f"{kick - 1.5 * KICK_EDGE:.6e} 0", f"{kick - 0.5 * KICK_EDGE:.6e} {KICK_CURRENT:.4e}",
                   f"{kick + 0.5 * KICK_EDGE:.6e} {KICK_CURRENT:.4e}", f"{kick + 1.5 * KICK_EDGE:.6e} 0"]
    stop = kicks[-1] + (KICK_SPACING + 1) * period

    # Run one step past the last window, so that the stop time rounded in the deck still covers it.
    text = "\n".join([
        "* Fuslo model impulse sensitivity",
        oscillator(env, sources),
        "",
        "* charge kicks, into tank_p and out of tank_n",
        wrap(f"Ikick tank_n tank_p pwl({' '.join(points)})"),
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        OSCILLATOR_SOLVER,
        "save v(tank_p) v(tank_n)",
        f"tran {ISF_STEP:.3e} {stop + ISF_STEP:.6e} 0 {ISF_STEP:.3e}",
        "wrdata isf.dat v(tank_p) v(tank_n)",
        "rusage all",
        "quit 0",
        ".endc",
        ".end",
        "",
    ])
    simulate(env, "isf", text, ["isf.dat"])
    waves = measure.read_wrdata(pathlib.Path(env["SIGNOFF_DIR"]) / "isf.dat")
    time = waves["time"]
    tank = waves["v(tank_p)"] - waves["v(tank_n)"]
    quiet_hz, amplitude = window_frequency(waves, kicks[0] - MEASURE, kicks[0] - period, "before the kicks")
    rising = measure.crossings(time, tank, 0.0, "rise")
    rising = rising[rising > START_WINDOW / 2]
    phases, sensitivity, period = noise.isf_from_crossings(rising, kicks, KICK_CHARGE, RECOVERY_CYCLES, WINDOW_CYCLES)
    window_frequency(waves, kicks[-1] + RECOVERY_CYCLES * period, stop, "after the kicks")

    # bias points along the last quiet cycle
    quiet = rising[rising < kicks[0]]
    start = quiet[-2]
    samples = start + np.arange(BIAS_POINTS) / BIAS_POINTS * (quiet[-1] - start)
    bias = np.column_stack([np.interp(samples, time, waves["v(tank_p)"]), np.interp(samples, time, waves["v(tank_n)"])])
    bias_phases = 2 * math.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    return {"phases": phases, "sensitivity": sensitivity, "period": period, "amplitude": amplitude,
            "centre_hz": trap_corrected(quiet_hz, ISF_STEP),
            "bias": bias, "bias_phases": bias_phases}


def core_groups(netlist):
    """Noise group of each instance of dco_core, from its model and, for the NMOS, its nodes.

    The extraction names its passives by number, so the grouping follows the model: rppd is the
    tail, rhigh the bank bias, PMOS the pair, NMOS the pair where it joins both tank nodes (the
    extraction may swap drain and source) and a bank switch elsewhere. MIMs and the extraction's
    ties of floating nodes go with the switches, whose banks hold them.
    """
    body = re.search(r"^\.subckt\s+dco_core\b.*?$(.*?)^\.ends", netlist, re.M | re.S | re.I)
    if not body:
        raise BenchError("the netlist holds no dco_core")
    groups = {}
    for line in body.group(1).splitlines():
        words = line.split("$")[0].lower().split()
        if not words or words[0].startswith(("*", "+", ".")) or words[0][0] not in "xrcm":
            continue
        models = [word for word in words[1:] if "=" not in word]
        model = models[-1] if words[0][0] == "x" else ""
        if model in CORE_MODELS:
            groups[words[0]] = CORE_MODELS[model]
        elif model == "sg13_lv_nmos" and {"tank_p", "tank_n"} <= set(words[1:4]):
            groups[words[0]] = "nmos_pair"
        else:
            groups[words[0]] = "switches"
    if "nmos_pair" not in groups.values() or "tail" not in groups.values():
        raise BenchError("dco_core shows no NMOS pair or tail")
    return groups


def noise_group(device, core):
    """Group of a device named as in ngspice's noise vectors, e.g. n.xcore.xmn1.nsg13_lv_nmos."""
    if device.startswith("rsource_code_"):
        return "drivers"
    parts = device.split(".")
    if len(parts) >= 3 and parts[1] in TOP_GROUPS:
        return TOP_GROUPS[parts[1]]
    if len(parts) >= 3 and parts[1] == "xcore" and parts[2] in core:
        return core[parts[2]]
    raise BenchError(f"noise source {device} belongs to no group")


def read_noise_raw(path):
    """Vector names and values of an ASCII raw file, one row a frequency."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name} is missing")
    text = path.read_text()
    if "Values:\n" not in text:
        raise BenchError(f"{path.name} holds no values")
    head, values = text.split("Values:\n", 1)
    count = re.search(r"^No\. Variables: (\d+)$", head, re.M)
    names = re.findall(r"^\t(\d+)\t([^\t]+)\t", head, re.M)
    if not count or len(names) != int(count.group(1)) or [int(index) for index, _ in names] != list(range(len(names))):
        raise BenchError(f"{path.name} has a garbled list of vectors")
    try:
        numbers = np.array([float(word) for word in values.split()])
        data = numbers.reshape(-1, len(names) + 1)[:, 1:]
    except ValueError as error:
        raise BenchError(f"{path.name} has garbled values: {error}") from error
    if not np.isfinite(data).all():
        raise BenchError(f"{path.name} holds a value that is not finite")
    return [name for _, name in names], data


def device_noise(names, data):
    """Each device's output noise density and its flicker part, from a noise plot written with a summary.

    ngspice names a device's total onoise_<device> and its generators onoise_<device>_<generator>,
    where a generator's name may hold spaces. The totals must add up to onoise_spectrum, so no
    device is lost or counted twice.
    """
    column = {name: index for index, name in reversed(list(enumerate(names)))}
    if "onoise_spectrum" not in column or "frequency" not in column:
        raise BenchError("the noise plot holds no onoise_spectrum or frequency")
    vectors = {name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"}

    # find each generator's device, the longest name before one of its underscores
    generators = {}
    for index, name in enumerate(names):
        if name not in vectors:
            continue
        cuts = [position for position, letter in enumerate(name) if letter == "_" and name[:position] in vectors]
        if cuts:
            generators.setdefault(name[:cuts[-1]], []).append(index)
    found = {}
    for device in vectors:
        if any(device[:position] in vectors for position, letter in enumerate(device) if letter == "_"):
            continue
        flicker = [index for index in generators.get(device, [])
                   if any(word in names[index][len(device):] for word in FLICKER_SOURCES)]
        found[device[len("onoise_"):]] = {"total": data[:, column[device]] ** 2,
                                          "flicker": np.sum(data[:, flicker] ** 2, axis=1)}
    total = data[:, column["onoise_spectrum"]] ** 2
    summed = sum(value["total"] for value in found.values())
    if not len(found) or np.abs(summed / total - 1).max() > NOISE_SUM_TOLERANCE:
        raise BenchError(f"{len(found)} devices give {np.sqrt(summed)} of {np.sqrt(total)} A/rtHz")
    return data[:, column["frequency"]], found


def measure_tank_noise(env, bias, frequency_hz):
    """Noise current into the tank nodes held at each bias point (.noise), by device and group.

    Each bias point runs .noise at the oscillation frequency and at the offsets. The first gives
    the white density that the ISF weights, the second each device's flicker, which the ISF's
    mean upconverts. The tank current is the differential one, (i_p - i_n) / 2, as 1 V/A.
    """
    vdd = float(env["SIGNOFF_VDD"])
    run = pathlib.Path(env["SIGNOFF_DIR"])
    sources = [f"dc {bit * vdd:.4f}" for bit in code_bits(CENTRE)]
    low, high = OFFSETS[0], OFFSETS[-1]
    decades = round(math.log10(high / low))
    lines = [
        "* Fuslo model tank noise",
        oscillator(env, sources, start_kick=False),
        "",
        "* tank nodes held at a bias point of the cycle",
        f"Vhold_p tank_p 0 dc {bias[0][0]:.5f} ac 1",
        f"Vhold_n tank_n 0 dc {bias[0][1]:.5f}",
        "* differential current, (i_p - i_n) / 2, as 1 V/A",
        "Hsense_p sense middle vhold_p 0.5",
        "Hsense_n middle 0 vhold_n -0.5",
        "",
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
    ]

    # Keep each device's share with a summary of one point, and write both plots.
    for index, (tank_p, tank_n) in enumerate(bias):
        lines += [
            f"alter vhold_p dc = {tank_p:.5f}",
            f"alter vhold_n dc = {tank_n:.5f}",
            f"noise v(sense) vhold_p lin 2 {frequency_hz:.6e} {frequency_hz * 1.001:.6e} 1",
            f"setplot noise{4 * index + 1}",
            "let density = onoise_spectrum[0]",
            f'echo "tank_noise {index} = $&density"',
            f"write tank_noise_{index}.raw",
            f"noise v(sense) vhold_p dec 1 {low:.6e} {high:.6e} 1",
            f"setplot noise{4 * index + 3}",
            f"write tank_flicker_{index}.raw",
            "setplot const",
        ]
    lines += ["rusage all", "quit 0", ".endc", ".end", ""]
    text = simulate(env, "tank_noise", "\n".join(lines))
    density = logged_values(text, "tank_noise")
    if len(density) != len(bias) or (density <= 0).any():
        raise BenchError("the tank noise run gave no positive density at every bias point")
    if decades != len(OFFSETS) - 1:
        raise BenchError("the offsets must be one a decade")

    # group every device's density at each bias point
    core = core_groups(pathlib.Path(env["SIGNOFF_NETLIST"]).read_text())
    white = {group: np.zeros(len(bias)) for group in NOISE_GROUPS}
    flicker = {}
    for index in range(len(bias)):
        _, devices = device_noise(*read_noise_raw(run / f"tank_noise_{index}.raw"))
        frequencies, low_devices = device_noise(*read_noise_raw(run / f"tank_flicker_{index}.raw"))
        if len(frequencies) != len(OFFSETS) or np.abs(frequencies / np.array(OFFSETS) - 1).max() > 1e-6:
            raise BenchError(f"the flicker run gave frequencies {frequencies}, not the offsets")
        for device, value in devices.items():
            white[noise_group(device, core)][index] += value["total"][0]
        for device, value in low_devices.items():
            if value["flicker"].any():
                flicker.setdefault(device, np.zeros((len(bias), len(OFFSETS))))[index] = value["flicker"]
        (run / f"tank_noise_{index}.raw").unlink()
        (run / f"tank_flicker_{index}.raw").unlink()
    if np.abs(sum(white.values()) / density ** 2 - 1).max() > NOISE_SUM_TOLERANCE:
        raise BenchError("the groups do not add up to the tank noise")
    groups = {group: np.zeros((0, len(bias), len(OFFSETS))) for group in NOISE_GROUPS}
    for device, value in flicker.items():
        group = noise_group(device, core)
        groups[group] = np.concatenate([groups[group], value[None]])
    print("tank noise at the bias points A2/Hz: " + " ".join(f"{value:.4e}" for value in density ** 2), flush=True)
    for group in NOISE_GROUPS:
        print(f"tank noise of {group} A2/Hz: " + " ".join(f"{value:.4e}" for value in white[group]), flush=True)
    return {"density": density ** 2, "groups": white, "flicker": groups}


def supply_schedule():
    """Supply offset, start and measuring window of each level: start-up at the pin's voltage, then the steps."""
    offsets = [SUPPLY_OFFSET * level for level in SUPPLY_LEVELS]
    starts = [0.0] + [START_WINDOW + index * (SUPPLY_SETTLE + MEASURE) for index in range(len(offsets) - 1)]
    windows = [(START_WINDOW - MEASURE, START_WINDOW)]
    windows += [(start + SUPPLY_SETTLE, start + SUPPLY_SETTLE + MEASURE) for start in starts[1:]]
    return offsets, starts, windows


def supply_steps(vdd, offsets, starts):
    """PWL points of the pin's source stepping through the offsets."""
    points = [f"0 {vdd + offsets[0]:.4f}"]
    for start, before, after in zip(starts[1:], offsets, offsets[1:]):
        points += [f"{start:.4e} {vdd + before:.4f}", f"{start + SUPPLY_EDGE:.4e} {vdd + after:.4f}"]
    return points


def pushing_from_waves(waves, offsets, windows):
    """Settled frequency at each supply offset, and the pushing up and down from the last window at the pin's voltage.

    Each window must hold a settled amplitude, else the oscillator counts as dead. A window whose
    halves still differ in frequency is reported as not settled.
    """
    time = waves["time"]
    tank = waves["v(tank_p)"] - waves["v(tank_n)"]
    frequencies, drifts = [], []
    for offset, (start, stop) in zip(offsets, windows):
        frequency, _ = window_frequency(waves, start, stop, f"supply {offset * 1e3:+.0f} mV")
        middle = 0.5 * (start + stop)
        first = measure.frequency(time, tank, 0.0, start, middle)
        second = measure.frequency(time, tank, 0.0, middle, stop)
        frequencies.append(float(trap_corrected(frequency, SUPPLY_TIME_STEP)))
        drifts.append(second - first)

    # pushing on each side of the pin's voltage
    nominal = frequencies[-1]
    up = [(value - nominal) / offset for value, offset in zip(frequencies, offsets) if offset > 0]
    down = [(value - nominal) / offset for value, offset in zip(frequencies, offsets) if offset < 0]
    if not up or not down or offsets[-1] != 0:
        raise BenchError("the supply steps must go up and down and end at the pin's voltage")

    # check every window against the frequency moved by one step
    moved = 0.5 * (max(frequencies) - min(frequencies))
    limit = max(SETTLED_FRACTION * moved, SETTLED_FLOOR_HZ)
    unsettled = [f"{offset * 1e3:+.0f} mV ({drift / 1e6:+.4f} MHz)"
                 for offset, drift in zip(offsets, drifts) if abs(drift) > limit]
    print("frequency moved within each supply window: "
          + ", ".join(f"{offset * 1e3:+.0f} mV {drift / 1e6:+.4f} MHz" for offset, drift in zip(offsets, drifts))
          + f", {limit / 1e6:.4f} MHz allowed", flush=True)
    return {"frequencies_hz": frequencies, "up_hz_per_v": float(np.mean(up)), "down_hz_per_v": float(np.mean(down)),
            "unsettled": unsettled}


def measure_pushing(env, codes):
    """Frequency at the codes with the pin's supply stepped, every block on the pin moving together."""
    vdd = float(env["SIGNOFF_VDD"])
    offsets, starts, windows = supply_schedule()
    supply = [wrap(f"Vdd vdd 0 pwl({' '.join(supply_steps(vdd, offsets, starts))})")]
    stop = windows[-1][1] + SUPPLY_TIME_STEP
    waves = tank_run(env, "pushing", "supply pushing", held_sources(env, codes), SUPPLY_TIME_STEP, stop, supply)
    return pushing_from_waves(waves, offsets, windows)


def tone_sources(start):
    """The pin's DC source in series with one sine source a tone, every tone starting at start."""
    nodes = [f"supply_{index}" for index in range(len(TONE_HARMONICS))] + ["vdd"]
    lines = [f"Vdd {nodes[0]} 0 {{vdd}}"]
    for harmonic, low, high in zip(TONE_HARMONICS, nodes, nodes[1:]):
        tone = f"sin(0 {TONE_AMPLITUDE:.4e} {harmonic * TONE_BASE_HZ:.6e} {start:.4e})"
        lines.append(f"Vtone_{harmonic} {high} {low} {tone}")
    return lines


def tone_transfer(time, tank, start, stop, delay, step=TONE_TIME_STEP):
    """Supply-to-frequency transfer at each tone, from the frequency of every cycle between start and stop.

    The cycle frequencies are fitted with f = c + d t + sum(a cos wt + b sin wt), t from the tones'
    start, so a tone A sin wt gives K = (b + j a) / A. Returns K in Hz/V a tone and the fit's rms
    residual in Hz.
    """
    rising = measure.crossings(time, tank, 0.0, "rise")
    rising = rising[(rising >= start) & (rising <= stop)]
    if len(rising) < 8 * len(TONE_HARMONICS) + 2:
        raise measure.MeasureError(f"{len(rising)} rising crossings between the tones' window ends")
    frequency = trap_corrected(1 / np.diff(rising), step)
    middle = 0.5 * (rising[1:] + rising[:-1]) - delay
    columns = [np.ones_like(middle), (middle - middle.mean()) / (stop - start)]
    for harmonic in TONE_HARMONICS:
        angle = 2 * math.pi * harmonic * TONE_BASE_HZ * middle
        columns += [np.cos(angle), np.sin(angle)]
    design = np.column_stack(columns)
    fitted = np.linalg.lstsq(design, frequency, rcond=None)[0]
    residual = frequency - design @ fitted
    return (fitted[3::2] + 1j * fitted[2::2]) / TONE_AMPLITUDE, float(np.sqrt(np.mean(residual ** 2)))


def measure_tones(env, codes):
    """Supply-to-frequency transfer at three tones on the pin, all in one run at the codes."""
    begin = START_WINDOW + TONE_SETTLE
    end = begin + 1 / TONE_BASE_HZ
    waves = tank_run(env, "tones", "supply tones", held_sources(env, codes), TONE_TIME_STEP,
                     end + TONE_TIME_STEP, tone_sources(START_WINDOW))
    return tones_from_waves(waves, begin, end)


def tones_from_waves(waves, begin, end):
    """Transfer at each tone. A tank unsettled at either end of the window, or small inside it, is dead."""
    time = waves["time"]
    tank = waves["v(tank_p)"] - waves["v(tank_n)"]
    window_frequency(waves, begin, begin + MEASURE, "tones, first window")
    window_frequency(waves, end - MEASURE, end, "tones, last window")
    slices = np.linspace(begin, end, 2 * TONE_HARMONICS[-1] + 1)
    amplitudes = [measure.amplitude(time, tank, low, high) for low, high in zip(slices, slices[1:])]
    print(f"tank amplitude {min(amplitudes):.3f} to {max(amplitudes):.3f} V under the tones", flush=True)
    if min(amplitudes) < MIN_AMPLITUDE:
        raise DeadOscillator(f"the tank fell to {min(amplitudes):.3f} V under the supply tones")
    transfer, residual = tone_transfer(time, tank, begin, end, START_WINDOW)
    return {"tones_hz": [harmonic * TONE_BASE_HZ for harmonic in TONE_HARMONICS], "transfer_hz_per_v": transfer,
            "residual_hz": residual}


def supply_codes(dco):
    """Whole codes nearest 4.000 GHz, where the loop holds the oscillator."""
    coarse, inter, fine = nearest_presets(dco)
    return coarse, inter, fine // 8


def measure_supply(env, codes):
    """Settled pushing and the transfer at the tones; the transfer the model takes, or the reason it has none."""
    print(f"supply runs at codes {codes}", flush=True)
    pushing = measure_pushing(env, codes)
    tones = measure_tones(env, codes)
    settled = max((pushing["up_hz_per_v"], pushing["down_hz_per_v"]), key=abs)
    for frequency, value in zip(tones["tones_hz"], tones["transfer_hz_per_v"]):
        print(f"supply tone {frequency / 1e6:.4f} MHz: {abs(value) / 1e6:.1f} MHz/V "
              f"at {np.angle(value, deg=True):.1f} deg", flush=True)
    print(f"tone fit residual {tones['residual_hz'] / 1e6:.4f} MHz rms", flush=True)

    # refuse a transfer that isn't settled or doesn't fit its tones
    failure = None
    if pushing["unsettled"]:
        failure = "the frequency was still moving in the supply windows at " + ", ".join(pushing["unsettled"])
    elif tones["residual_hz"] > TONE_RESIDUAL * max(abs(settled) * TONE_AMPLITUDE, SETTLED_FLOOR_HZ):
        failure = f"the tone fit leaves {tones['residual_hz'] / 1e6:.4f} MHz rms, more than a tenth of a tone"

    # The settled pushing holds from the bottom of the jitter band to the lowest tone.
    points = [response.JITTER_BAND_HZ[0]] + tones["tones_hz"]
    magnitudes = [abs(settled)] + [abs(value) for value in tones["transfer_hz_per_v"]]
    return {"codes": codes, "pushing": pushing, "settled_hz_per_v": settled, "tones": tones, "points_hz": points,
            "transfer_hz_per_v": magnitudes, "failure": failure}


def clock_points(vdd, offsets):
    """Divider clock points, with rise 32 (c + 1), which makes the divider edge of cycle c, moved by offsets[c].

    Each offset comes in over the 16 rises between two such rises, since a jump of a whole clock
    period makes the divider skip a count.
    """
    ratio = response.RATIO
    hold = (ratio - RAMP_RISES) // 2
    knots = [ratio * (cycle + 1) + side for cycle in range(len(offsets)) for side in (-hold, hold)]
    values = [offset for offset in offsets for _ in range(2)]
    points = [(0.0, 0.0)]
    for rise in range(1, ratio * (len(offsets) + 1)):
        start = rise * T_CLOCK - DIVIDER_LEAD + float(np.interp(rise, knots, values))
        if start < CLOCK_EDGE:
            continue
        points += [(start - CLOCK_EDGE / 2, 0.0), (start + CLOCK_EDGE / 2, vdd),
                   (start + T_CLOCK / 2 - CLOCK_EDGE / 2, vdd), (start + T_CLOCK / 2 + CLOCK_EDGE / 2, 0.0)]
    return points


def reference_deck(env, name, offsets, with_noise):
    """Reference buffer, divider and detector, with the divider clock offset cycle by cycle.

    The first two cycles hold the first offset while the divider leaves its reset and the reference
    buffer settles.
    """
    vdd = float(env["SIGNOFF_VDD"])
    low, high = vdd / 2 - REF_AMPLITUDE / 2, vdd / 2 + REF_AMPLITUDE / 2
    cycles = len(offsets) + 2

    # start the reference at its mean level, so its input coupling starts charged
    reference = [f"0 {vdd / 2:.4f}"]
    level = vdd / 2
    for cycle in range(cycles):
        edge = (cycle + 1) * T_REF
        reference += [f"{edge:.6e} {level:.4f}", f"{edge + REF_EDGE:.6e} {high:.4f}",
                      f"{edge + T_REF / 2:.6e} {high:.4f}", f"{edge + T_REF / 2 + REF_EDGE:.6e} {low:.4f}"]
        level = low

    # release the divider reset while the clock is low, 31 rises before the edge of cycle 1
    swept = [offsets[0]] * 2 + list(offsets)
    clock = " ".join(f"{time:.6e} {value:.4f}" for time, value in clock_points(vdd, swept))
    release = (response.RATIO + 1.75) * T_CLOCK - DIVIDER_LEAD + offsets[0]
    reset = f"pwl(0 {vdd:.4f} {release - RESET_EDGE / 2:.6e} {vdd:.4f} {release + RESET_EDGE / 2:.6e} 0)"
    stop = (cycles + REF_TAIL) * T_REF
    lines = [
        f"* Fuslo model reference path {name}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        ".option method=trap",
        "",
        "* supply",
        f"Vdd vdd 0 {vdd:.4f}",
        "",
        "* reference through 50 ohm with 100 ps edges",
        wrap(f"Vref ref_source 0 dc {vdd / 2:.4f} ac 1 pwl({' '.join(reference)})"),
        "Rref ref_source ref_in 50",
        "Xrefbuf ref_in ref_clk vdd 0 refbuf",
        "",
        "* divider clock with 30 ps edges, and its reset",
        wrap(f"Vclock clk4g 0 pwl({clock})"),
        f"Vreset div_rst 0 {reset}",
        "Xdivider clk4g div_rst div div_b div8 vdd 0 divider",
        "Cdiv8_pin div8 0 4f",
        "",
        "* detector with the logic pins",
        "Xbbpd ref_clk div div_b bb_up vdd 0 bbpd",
        "Cref_pin ref_clk 0 4f",
        "Cup_pin bb_up 0 4f",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    if with_noise:
        lines += [
            "noise v(xrefbuf.stage1) vref dec 20 1e4 1e11",
            "setplot noise2",
            "let total = onoise_total",
            'echo "stage_noise 0 = $&total"',
            "setplot const",
        ]
    probes = "v(ref_clk) v(div) v(div_b) v(bb_up) v(xrefbuf.stage1) v(xbbpd.div_inv) v(xbbpd.div_b_inv)"
    lines += [
        f"save {probes}",
        f"tran 1p {stop:.4e} 0 {REF_STEP:.3e}",
        f"wrdata {name}.dat {probes}",
        "rusage all",
        "quit 0",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def detector_decisions(env, name, offsets, with_noise=False):
    """Divider-to-reference error and bb_up at every swept cycle."""
    vdd = float(env["SIGNOFF_VDD"])
    text = simulate(env, name, reference_deck(env, name, offsets, with_noise), [f"{name}.dat"])
    waves = measure.read_wrdata(pathlib.Path(env["SIGNOFF_DIR"]) / f"{name}.dat")
    time = waves["time"]
    reference = measure.crossings(time, waves["v(ref_clk)"], vdd / 2, "rise")
    divider = measure.crossings(time, waves["v(div)"] - waves["v(div_b)"], 0.0, "rise")
    reference = reference[reference > 2.5 * T_REF]
    if len(reference) != len(offsets):
        raise BenchError(f"{name}: {len(reference)} reference edges for {len(offsets)} swept cycles")
    errors = measure.edge_errors(reference, divider)
    decisions = np.interp(reference + T_REF / 2, time, waves["v(bb_up)"]) > vdd / 2
    return errors, decisions, waves, reference, text


def divider_delays(reference, errors, offsets):
    """Each swept divider edge after the clock rise that makes it.

    Swept cycle k follows the two held cycles, so its divider edge comes from clock rise 32 (k + 3),
    at (k + 3) T_REF - DIVIDER_LEAD + offsets[k].
    """
    if not len(reference) == len(errors) == len(offsets):
        raise BenchError(f"{len(reference)} reference edges, {len(errors)} errors and {len(offsets)} offsets")
    rises = (np.arange(len(offsets)) + 3) * T_REF - DIVIDER_LEAD + np.asarray(offsets)
    return np.asarray(reference) + np.asarray(errors) - rises


def alternating_offsets(centre, span, cycles):
    """Offsets evenly spread over span around centre, taken from both ends inward in turn."""
    steps = np.linspace(-span / 2, span / 2, cycles)
    order = np.ravel(np.column_stack([np.arange(cycles), np.arange(cycles)[::-1]]))[:cycles]
    return list(centre + steps[order])


def narrow_offsets(offsets, errors, decisions, delays):
    """Offsets of the narrow pass around the refine's bracketing calls, each moved by its cycle's ref_clk delay.

    The reference buffer's delay settles by about 3 ps over a deck, 0.5 ps a cycle at first, which would
    stretch the pass's errors to nearly twice its spacing. Every reference deck starts the same
    reference source the same way, so the refine's delays, cycle by cycle, stand for the pass's.
    """
    if len(delays) < NARROW_CYCLES or len(delays) != len(offsets):
        raise BenchError(f"{len(delays)} ref_clk delays for {len(offsets)} offsets and {NARROW_CYCLES} narrow cycles")
    aimed = np.asarray(offsets) - np.asarray(delays)
    early = aimed[~decisions][np.argmax(errors[~decisions])]
    late = aimed[decisions][np.argmin(errors[decisions])]
    centred = alternating_offsets(0.5 * (early + late), NARROW_SPAN, NARROW_CYCLES)
    return list(np.array(centred) + np.asarray(delays[:NARROW_CYCLES]))


def print_calls(errors, decisions):
    for error, decision in sorted(zip(errors, decisions)):
        print(f"divider {error * 1e12:8.2f} ps late: bb_up {int(decision)}")


def threshold_from(errors, decisions):
    """Midpoint between the latest early call and the earliest late call; overlapping calls fail."""
    late = errors[decisions]
    early = errors[~decisions]
    if not len(late) or not len(early):
        raise BenchError("the sweep did not reach both detector decisions")
    if early.max() >= late.min():
        raise BenchError(f"detector calls overlap: early up to {early.max() * 1e12:.2f} ps, "
                         f"late from {late.min() * 1e12:.2f} ps")
    return 0.5 * (early.max() + late.min()), late.min() - early.max()


def measure_reference(env):
    """Detector threshold and the reference path's edge noise at the corner."""
    errors, decisions, _, _, _ = detector_decisions(env, "sweep", list(COARSE_SWEEP))
    rough, _ = threshold_from(errors, decisions)
    print(f"rough threshold {rough * 1e12:.2f} ps", flush=True)

    # refine around the rough threshold, alternating sides
    skew = float(np.mean(COARSE_SWEEP - errors))
    offsets = np.array(alternating_offsets(rough + skew, FINE_SPAN, FINE_CYCLES))
    errors, decisions, waves, reference, text = detector_decisions(env, "refine", list(offsets), with_noise=True)
    refine_delays = divider_delays(reference, errors, offsets)
    refined, _ = threshold_from(errors, decisions)
    print_calls(errors, decisions)
    print(f"refined threshold {refined * 1e12:.2f} ps", flush=True)

    # narrow around the two calls that bracket it
    # Swept cycle k follows the two held cycles, so its source edge is at (k + 3) T_REF.
    delays = reference - (np.arange(len(reference)) + 3) * T_REF
    print("ref_clk delays " + " ".join(f"{delay * 1e12:.2f}" for delay in delays) + " ps", flush=True)
    aimed = narrow_offsets(offsets, errors, decisions, delays)
    narrow_errors, narrow_decisions, _, _, _ = detector_decisions(env, "narrow", aimed)
    threshold, resolution = threshold_from(narrow_errors, narrow_decisions)
    print_calls(narrow_errors, narrow_decisions)

    # reference buffer: input stage noise over its slope
    stage_noise = logged_values(text, "stage_noise")[0]
    time = waves["time"]
    stage = waves["v(xrefbuf.stage1)"]
    level = 0.5 * (stage.max() + stage.min())
    stage_edges = measure.crossings(time, stage, level, "fall")
    stage_edges = stage_edges[stage_edges > reference[0] - T_REF / 4]
    stage_slope = noise.crossing_slope(time, stage, stage_edges[0], 10e-12)
    buffer_jitter = noise.slope_jitter_s(stage_noise, stage_slope)

    # detector: stated input noise over the slope at its input pair
    pair = waves["v(xbbpd.div_b_inv)"] - waves["v(xbbpd.div_inv)"]
    pair_edges = measure.crossings(time, pair, 0.0, "fall")
    pair_edges = pair_edges[pair_edges > reference[0] - T_REF / 4]
    pair_slope = noise.crossing_slope(time, pair, pair_edges[0], 10e-12)
    detector_jitter = noise.slope_jitter_s(DETECTOR_INPUT_NOISE_V, pair_slope)
    print(f"reference buffer input stage: {stage_noise * 1e3:.3f} mV rms over {abs(stage_slope) * 1e-9:.2f} V/ns, "
          f"{buffer_jitter * 1e15:.1f} fs", flush=True)
    print(f"detector: {DETECTOR_INPUT_NOISE_V * 1e3:.2f} mV rms stated, over {abs(pair_slope) * 1e-9:.2f} V/ns, "
          f"{detector_jitter * 1e15:.1f} fs", flush=True)
    return {"threshold_s": threshold, "resolution_s": resolution,
            "refine_errors_s": errors, "refine_delays_s": refine_delays,
            "buffer_jitter_s": buffer_jitter, "detector_jitter_s": detector_jitter}


def measure_blocks(env):
    """Measure every block the model needs at the signoff corner."""
    measured, found = measure_tables(env)
    dco = measured.at_frequency(OUTPUT_HZ)
    isf = measure_isf(env, dco.frequency(*CENTRE))
    supply = measure_supply(env, supply_codes(dco))
    tank_noise = measure_tank_noise(env, isf["bias"], 1 / isf["period"])
    reference = measure_reference(env)
    density = tank_noise["density"]
    current = noise.periodic_interp(isf["phases"], isf["bias_phases"], density)
    diffusion = noise.phase_diffusion(isf["phases"], isf["sensitivity"], current)
    sources = noise_sources(isf, tank_noise)
    return {
        "dco": dco,
        "measured_dco": measured,
        "fine_step_hz": dco.fine_step_hz,
        "centre_hz": dco.frequency(*CENTRE),
        "amplitude_v": isf["amplitude"],
        "kick_run_centre_hz": isf["centre_hz"],
        "isf_phases": isf["phases"],
        "isf_sensitivity": isf["sensitivity"],
        "tank_noise_a2_hz": density,
        "diffusion": diffusion,
        "noise_sources": sources,
        "detector_threshold_s": reference["threshold_s"],
        "detector_resolution_s": reference["resolution_s"],
        "detector_noise_rms_s": math.hypot(reference["buffer_jitter_s"], reference["detector_jitter_s"]),
        "buffer_jitter_s": reference["buffer_jitter_s"],
        "detector_jitter_s": reference["detector_jitter_s"],
        "supply": supply,
    }


def noise_sources(isf, tank_noise):
    """Diffusion of each group's white noise, and each group's flicker amplitudes at the kick phases.

    A pair device's low-frequency noise reaches the held tank nodes with one sign over the cycle.
    The tail's reaches them through whichever side of the pair conducts, so its sign follows the
    tank voltage.
    """
    phases, sensitivity, bias_phases = isf["phases"], isf["sensitivity"], isf["bias_phases"]
    side = np.sign(isf["bias"][:, 0] - isf["bias"][:, 1])
    sources = {}
    for group in NOISE_GROUPS:
        white = noise.periodic_interp(phases, bias_phases, tank_noise["groups"][group])
        amplitudes = np.sqrt(tank_noise["flicker"][group])
        if group == "tail":
            amplitudes = amplitudes * side[None, :, None]
        flicker = [np.array([noise.periodic_interp(phases, bias_phases, device[:, column]) for device in amplitudes])
                   for column in range(len(OFFSETS))]
        sources[group] = {"diffusion": noise.phase_diffusion(phases, sensitivity, white), "flicker": flicker}
    return sources


def source_phase_noise(blocks):
    """Phase noise of each group at the offsets, white and flicker, with the total of both.

    A group without flicker, or whose flicker the ISF's mean cancels, shows none.
    """
    phases, sensitivity = blocks["isf_phases"], blocks["isf_sensitivity"]
    table = {}
    for group, source in blocks["noise_sources"].items():
        white = [float(noise.phase_noise_dbc(source["diffusion"], offset)) for offset in OFFSETS]
        flicker = [None] * len(OFFSETS)
        for column, (offset, amplitudes) in enumerate(zip(OFFSETS, source["flicker"])):
            if np.any(amplitudes):
                flicker[column] = noise.flicker_phase_noise_dbc(phases, sensitivity, amplitudes, offset)
        table[group] = {"white": white, "flicker": flicker}
    return table


def ten_cycle_blocks(env):
    """Bank tables, detector threshold and the detector's pull on the divider edge, the only block figures
    that the ten-cycle run takes."""
    measured, _ = measure_tables(env)
    dco = measured.at_frequency(OUTPUT_HZ)
    print(f"fine step at the target {dco.fine_step_hz / 1e6:.4f} MHz, "
          f"{measured.fine_step_hz / 1e6:.4f} MHz at the centre code", flush=True)
    reference = measure_reference(env)

    # the detector's pull on the divider edge, from the refine pass, which spans the threshold widely
    pull = DividerPull(reference["refine_errors_s"], reference["refine_delays_s"], reference["threshold_s"])
    print("divider pulled by the detector: " + ", ".join(
        f"{error * 1e12:.1f} ps {value * 1e12:+.2f}" for error, value in zip(pull.errors_s, pull.pull_s)), flush=True)
    return {"dco": dco, "fine_step_hz": dco.fine_step_hz, "detector_threshold_s": reference["threshold_s"],
            "divider_pull": pull}


def tracking_gains():
    kp, ki = loop_filter.gains("tracking")
    return kp / loop_filter.ONE, ki / loop_filter.ONE


def supply_source(supply):
    """DCO time-error density of the row's supply noise through the measured transfer, or None without one."""
    if supply["failure"]:
        return None
    return functools.partial(noise.supply_time_psd, noise_rms_v=SUPPLY_NOISE_V, points_hz=supply["points_hz"],
                             transfer_hz_per_v=supply["transfer_hz_per_v"], output_hz=OUTPUT_HZ,
                             band_hz=response.JITTER_BAND_HZ)


def fit_model(blocks):
    """Linearised loop response and jitter at the measured blocks, tracking gear (architecture, "Frequency plan and loop").

    The budget is solved twice, with the supply noise and on a quiet supply, to show what the
    supply moves besides its own share.
    """
    kp, ki = tracking_gains()
    lsb = response.lsb_shift_s(blocks["fine_step_hz"])
    wander = noise.wander_step_rms_s(blocks["diffusion"], OUTPUT_HZ, REFERENCE_HZ)
    quiet = response.noise_budget(lsb, kp, ki, blocks["detector_noise_rms_s"], wander)
    budget = response.noise_budget(lsb, kp, ki, blocks["detector_noise_rms_s"], wander,
                                   supply_psd=supply_source(blocks["supply"]))
    white = {offset: float(noise.phase_noise_dbc(blocks["diffusion"], offset)) for offset in OFFSETS}
    sources = source_phase_noise(blocks)
    flicker = [[value for source in sources.values() if (value := source["flicker"][column]) is not None]
               for column in range(len(OFFSETS))]
    total = {offset: noise.power_sum_dbc([white[offset]] + values) for offset, values in zip(OFFSETS, flicker)}
    pn_flicker = {offset: noise.power_sum_dbc(values) if values else None for offset, values in zip(OFFSETS, flicker)}
    supply = supply_source(blocks["supply"])
    pn_supply = None
    if supply:
        pn_supply = {offset: float(10 * np.log10(0.5 * (2 * math.pi * OUTPUT_HZ) ** 2 * supply(np.array([offset]))[0]))
                     for offset in OFFSETS}
    return {"kp": kp, "ki": ki, "lsb_s": lsb, "wander_s": wander, "pn": white, "pn_total": total,
            "pn_flicker": pn_flicker, "pn_sources": sources, "pn_supply": pn_supply, "quiet": quiet, **budget}


def loop_budget(blocks, fitted, transfer):
    """Jitter budget at the gain that the loop's measured transfer shows, or None with no such gain."""
    if transfer["kbb"] is None:
        return None
    try:
        return response.noise_budget(fitted["lsb_s"], fitted["kp"], fitted["ki"], blocks["detector_noise_rms_s"],
                                     fitted["wander_s"], supply_psd=supply_source(blocks["supply"]),
                                     kbb=transfer["kbb"])
    except ValueError as error:
        print(f"no budget at the loop's gain: {error}", flush=True)
        return None


def report_supply(supply):
    """Pushing and transfer figures at this corner."""
    pushing = supply["pushing"]
    print("supply figures are estimates from the simulated pushing and tones and the row's white supply noise")
    print(f"supply codes {supply['codes']}")
    print("supply windows GHz: " + " ".join(f"{value / 1e9:.6f}" for value in pushing["frequencies_hz"]))
    print(f"pushing_up_mhz_per_v = {pushing['up_hz_per_v'] / 1e6:.2f}")
    print(f"pushing_down_mhz_per_v = {pushing['down_hz_per_v'] / 1e6:.2f}")
    print(f"pushing_mhz_per_v = {supply['settled_hz_per_v'] / 1e6:.2f}")
    for frequency, value in zip(supply["tones"]["tones_hz"], supply["tones"]["transfer_hz_per_v"]):
        name = f"transfer_{frequency / 1e3:.0f}khz"
        print(f"{name}_mhz_per_v = {abs(value) / 1e6:.2f}")
        print(f"{name}_deg = {np.angle(value, deg=True):.1f}")
        print(f"{name}_ratio = {abs(value) / abs(supply['settled_hz_per_v']):.4f}")
    print("supply transfer points MHz: " + " ".join(f"{value / 1e6:g}" for value in supply["points_hz"]))
    print("supply transfer MHz/V: " + " ".join(f"{value / 1e6:.2f}" for value in supply["transfer_hz_per_v"]))
    print(f"supply_noise_uv = {SUPPLY_NOISE_V * 1e6:g}", flush=True)


def offset_name(offset):
    return f"{offset / 1e3:g}khz" if offset < 1e6 else f"{offset / 1e6:g}mhz"


def report_phase_noise(fitted):
    """Free-running DCO phase noise by source and in total, and the supply's share beside it."""
    print("phase noise is an estimate from the impulse sensitivity and .noise by device; the white part "
          "weights each group's density at the oscillation frequency, the flicker part upconverts its "
          "1/f noise at the offset by the ISF's mean")
    for group, source in fitted["pn_sources"].items():
        for offset, white, flicker in zip(OFFSETS, source["white"], source["flicker"]):
            total = white if flicker is None else noise.power_sum_dbc([white, flicker])
            print(f"pn_{group}_{offset_name(offset)}_dbc = {total:.2f}")
        if source["flicker"][1] is not None:
            print(f"pn_{group}_flicker_1mhz_dbc = {source['flicker'][1]:.2f}")
    for offset in OFFSETS:
        print(f"pn_white_{offset_name(offset)}_dbc = {fitted['pn'][offset]:.2f}")
        if fitted["pn_flicker"][offset] is not None:
            print(f"pn_flicker_{offset_name(offset)}_dbc = {fitted['pn_flicker'][offset]:.2f}")
    if fitted["pn_flicker"][1e6] is not None:
        corner = noise.flicker_corner_hz(fitted["pn"][1e6], fitted["pn_flicker"][1e6], 1e6)
        print(f"flicker_corner_khz = {corner / 1e3:.1f}")
    if fitted["pn_supply"]:
        for offset, value in fitted["pn_supply"].items():
            print(f"pn_supply_{offset_name(offset)}_dbc = {value:.2f}")
    for offset, value in fitted["pn_total"].items():
        print(f"pn_{offset_name(offset)}_dbc = {value:.2f}", flush=True)


def report(blocks, fitted, transfer, budget):
    dco = blocks["dco"]
    print("figures below are from the model fitted to schematic block runs at this corner", flush=True)
    print(f"trap steps: tables {TABLE_STEP * 1e12:g} ps, kicks {ISF_STEP * 1e12:g} ps, "
          f"supply {SUPPLY_TIME_STEP * 1e12:g} ps, tones {TONE_TIME_STEP * 1e12:g} ps, all corrected for trap's warping")
    print(f"centre_ghz = {blocks['centre_hz'] / 1e9:.6f}")
    print(f"kick_run_centre_ghz = {blocks['kick_run_centre_hz'] / 1e9:.6f}")
    print(f"coarse_step_mhz = {dco.coarse_step_hz / 1e6:.4f}")
    print(f"inter_step_centre_mhz = {blocks['measured_dco'].inter_step_hz / 1e6:.4f}")
    print(f"fine_step_centre_mhz = {blocks['measured_dco'].fine_step_hz / 1e6:.4f}")
    print("the model's intermediate and fine tables are scaled from the centre code to 4.000 GHz by the cube law")
    print(f"inter_step_mhz = {dco.inter_step_hz / 1e6:.4f}")
    print(f"fine_step_mhz = {blocks['fine_step_hz'] / 1e6:.4f}")
    for name, table in (("coarse", dco.coarse_hz), ("inter", dco.inter_hz), ("fine", dco.fine_hz)):
        print(f"{name} table MHz: " + " ".join(f"{value / 1e6:.6f}" for value in table))
    print(f"tank_amplitude_v = {blocks['amplitude_v']:.4f}")
    print(f"isf_kicks = {len(blocks['isf_phases'])}")
    print(f"isf_rms_rad_per_fc = {math.sqrt(np.mean(blocks['isf_sensitivity'] ** 2)) * 1e-15:.5f}")
    print(f"detector_threshold_ps = {blocks['detector_threshold_s'] * 1e12:.2f}")
    print(f"detector_resolution_ps = {blocks['detector_resolution_s'] * 1e12:.2f}")
    print(f"reference_buffer_jitter_fs = {blocks['buffer_jitter_s'] * 1e15:.1f}")
    print(f"detector_jitter_fs = {blocks['detector_jitter_s'] * 1e15:.1f}")
    print(f"kp_lsb = {fitted['kp']:.6f}")
    print(f"ki_lsb = {fitted['ki']:.8f}")
    print(f"lsb_shift_ps = {fitted['lsb_s'] * 1e12:.4f}")
    print(f"dco_wander_fs = {fitted['wander_s'] * 1e15:.2f}")
    print(f"sigma_linearised_ps = {fitted['sigma_s'] * 1e12:.4f}")
    print(f"kbb_linearised = {fitted['kbb'] * 1e-12:.4f}")
    report_phase_noise(fitted)
    report_supply(blocks["supply"])
    quiet = fitted["quiet"]
    print(f"linearised on a quiet supply: sigma {quiet['sigma_s'] * 1e12:.4f} ps, "
          f"bandwidth {quiet['bandwidth_hz'] / 1e6:.4f} MHz, jitter {quiet['jitter_s'] * 1e12:.4f} ps")
    print("linearised with the supply noise: " + ", ".join(
        f"{name} {value * 1e12:.4f} ps" for name, value in fitted["shares_s"].items()))
    print(f"bandwidth_linearised_mhz = {fitted['bandwidth_hz'] / 1e6:.4f}")
    if "supply" in fitted["shares_s"]:
        print(f"supply_jitter_linearised_ps = {fitted['shares_s']['supply'] * 1e12:.4f}")
    print(f"jitter_linearised_ps = {fitted['jitter_s'] * 1e12:.4f}", flush=True)
    report_transfer(transfer)
    jitter_rows(blocks["supply"], budget)


def report_transfer(transfer):
    """Bandwidth row from the loop's measured transfer, or a failing figure where it gave none."""
    if transfer["bandwidth_hz"] is None:
        print(f"no bandwidth from the loop's transfer: {transfer['failure']}")
        print("bandwidth_mhz = 0", flush=True)
        return
    print("bandwidth is the -3 dB point of the time-domain loop's jitter transfer, supply noise in the loop")
    print(f"bandwidth_mhz = {transfer['bandwidth_hz'] / 1e6:.4f}", flush=True)


def jitter_rows(supply, budget):
    """Supply share and total jitter at the loop's gain. The total includes the supply, so both fail
    without a trusted transfer or without a gain from the loop."""
    if supply["failure"]:
        print(f"no supply share: {supply['failure']}")
        print("supply_jitter_ps = 1000")
        print("jitter_ps = 1000", flush=True)
        return
    if budget is None:
        print("no jitter budget: the loop's transfer gave no gain")
        print("supply_jitter_ps = 1000")
        print("jitter_ps = 1000", flush=True)
        return
    print(f"budget at the loop's gain {budget['kbb'] * 1e-12:.4f} /ps: sigma {budget['sigma_s'] * 1e12:.4f} ps, "
          f"bandwidth {budget['bandwidth_hz'] / 1e6:.4f} MHz")
    print("jitter shares are estimates from simulated sensitivities, device noise and the supply's pushing")
    for name, value in budget["shares_s"].items():
        print(f"jitter_{name}_ps = {value * 1e12:.4f}")
    print("integrated jitter, 10 kHz to 62.5 MHz, is an estimate from the model")
    print(f"supply_jitter_ps = {budget['shares_s']['supply'] * 1e12:.4f}")
    print(f"jitter_ps = {budget['jitter_s'] * 1e12:.4f}", flush=True)


def nearest_presets(dco, target_hz=OUTPUT_HZ):
    """Codes nearest the target, fine in 5.3 between 4 and 28."""
    candidates = ((abs(dco.frequency(coarse, inter, fine / 8) - target_hz), (coarse, inter, fine))
                  for coarse in range(COARSE_CODES) for inter in range(INTER_CODES) for fine in range(32, 225))
    return min(candidates)[1]


def corner_noise(blocks, fitted):
    """Detector and DCO walk of the time-domain loop at the measured blocks."""
    from model import loop
    from model.detector import Detector

    detector = Detector(blocks["detector_threshold_s"], blocks["detector_noise_rms_s"])
    return detector, loop.walk_coefficient(fitted["pn"][1e6], 1e6)


def transfer_tones(eighths, tones_hz):
    """Mean of the transfer over the fine eighths and its -3 dB point, with each eighth's own.

    eighths maps each eighth to its complex H at tones_hz. An eighth whose own -3 dB point lies
    outside the tones gives none.
    """
    if not eighths:
        raise ValueError("no eighth gave a transfer")
    mean = np.mean(list(eighths.values()), axis=0)
    own = {}
    for eighth, transfer in eighths.items():
        try:
            own[eighth] = response.measured_bandwidth_hz(tones_hz, np.abs(transfer))
        except ValueError:
            own[eighth] = None
    return mean, response.measured_bandwidth_hz(tones_hz, np.abs(mean)), own


def loop_transfer(blocks, fitted):
    """Reference-to-output jitter transfer of the loop around the logic, with the supply noise in it.

    The loop tracks at the codes that hold 4.000 GHz with the fine code settled at each eighth,
    since on a whole code the modulator stops dithering. Each run offsets the DCO so that its
    preset is exactly on frequency. The transfer is the mean of the eighths' transfers, as the
    fine code settles anywhere between two codes, and Kbb of the linearised loop is fitted to it.
    """
    from model import loop

    if not loop.HARNESS.exists():
        raise BenchError(f"{loop.HARNESS} is missing: run make first")
    result = {"bandwidth_hz": None, "kbb": None, "failure": None}
    supply = blocks["supply"]
    if supply["failure"]:
        result["failure"] = f"the supply noise has no trusted transfer ({supply['failure']})"
        return result
    detector, walk = corner_noise(blocks, fitted)
    bins = loop.tone_bins(TRANSFER_HZ, TRANSFER_CYCLES)
    tones_hz = bins * REFERENCE_HZ / TRANSFER_CYCLES
    amplitude = TRANSFER_MODULATION * fitted["sigma_s"] * math.sqrt(2 / len(bins))
    coarse, inter, fine = nearest_presets(blocks["dco"])
    edges = loop.transfer_run_edges(TRANSFER_SETTLE, TRANSFER_CYCLES)

    def transfer_at(frequency_hz):
        return noise.supply_transfer(frequency_hz, supply["points_hz"], supply["transfer_hz_per_v"])

    print(f"transfer runs at coarse {coarse}, inter {inter}, fine {fine // 8} and its eighths in the logic's "
          f"tracking gear, {TRANSFER_SETTLE} cycles to settle and {TRANSFER_CYCLES} in the window", flush=True)
    print("transfer tones MHz: " + " ".join(f"{value / 1e6:.4f}" for value in tones_hz))
    print(f"tone amplitude {amplitude * 1e15:.2f} fs each, {TRANSFER_MODULATION * 100:g}% of the linearised "
          f"slicer error {fitted['sigma_s'] * 1e12:.4f} ps in rms together", flush=True)

    # run each eighth with the tones and with their sign flipped, on the same seeds
    eighths, sigmas = {}, {}
    for eighth in TRANSFER_EIGHTHS:
        presets = (coarse, inter, fine // 8 * 8 + eighth)
        offset = OUTPUT_HZ - blocks["dco"].frequency(coarse, inter, presets[2] / 8)
        supply_hz = loop.supply_frequency_noise(edges, SUPPLY_NOISE_V, transfer_at, response.JITTER_BAND_HZ,
                                                seed=1 + eighth)
        runs = [loop.jitter_transfer(blocks["dco"], detector, presets, bins, TRANSFER_CYCLES, amplitude,
                                     TRANSFER_SETTLE, seed=1 + eighth, sign=sign, walk_s=walk,
                                     offset_hz=loop.constant(offset), frequency_noise_hz=supply_hz)
                for sign in (1, -1)]
        eighths[eighth] = (runs[0]["output"] - runs[1]["output"]) / (runs[0]["input"] - runs[1]["input"])
        sigmas[eighth] = math.hypot(runs[0]["sigma_s"], blocks["detector_noise_rms_s"])
        print(f"fine {presets[2] / 8:.3f}: slicer error {sigmas[eighth] * 1e12:.3f} ps rms, |H| dB "
              + " ".join(f"{20 * math.log10(abs(value)):+.2f}" for value in eighths[eighth]), flush=True)

    # combine the eighths and fit the loop's gain
    try:
        mean, bandwidth, own = transfer_tones(eighths, tones_hz)
    except ValueError as error:
        result["failure"] = str(error)
        return result
    try:
        kbb, misfit_db = response.fit_gain(tones_hz, np.abs(mean), fitted["lsb_s"], fitted["kp"], fitted["ki"])
        fitted_hz = response.bandwidth_hz(kbb, fitted["lsb_s"], fitted["kp"], fitted["ki"])
    except ValueError as error:
        result["failure"] = f"no gain fits the transfer: {error}"
        return result
    model = np.abs(response.closed_loop(response.loop_gain(tones_hz, kbb, fitted["lsb_s"], fitted["kp"],
                                                           fitted["ki"]))[0])
    print("transfer |H| dB, mean of the eighths: " + " ".join(f"{20 * math.log10(abs(value)):+.2f}" for value in mean))
    print("transfer |H| dB, linear loop at the fitted Kbb: " + " ".join(f"{20 * math.log10(value):+.2f}"
                                                                         for value in model))
    print("bandwidth by eighth: " + ", ".join(
        f"{eighth / 8:.3f} " + ("outside the tones" if value is None else f"{value / 1e6:.3f} MHz")
        for eighth, value in own.items()))
    found = [value for value in own.values() if value is not None]
    if found:
        print(f"bandwidth_loop_min_mhz = {min(found) / 1e6:.4f}")
        print(f"bandwidth_loop_max_mhz = {max(found) / 1e6:.4f}")
    print(f"sigma_loop_min_ps = {min(sigmas.values()) * 1e12:.4f}")
    print(f"sigma_loop_max_ps = {max(sigmas.values()) * 1e12:.4f}")
    print(f"kbb_loop = {kbb * 1e-12:.4f}")
    print(f"kbb_fit_misfit_db = {misfit_db:.3f}")
    print(f"bandwidth_fitted_mhz = {fitted_hz / 1e6:.4f}", flush=True)
    result.update(bandwidth_hz=bandwidth, kbb=kbb, tones_hz=tones_hz, transfer=mean)
    return result


def lock_times(blocks, fitted):
    """Lock time from reset on the loop around the logic."""
    from model import loop

    if not loop.HARNESS.exists():
        raise BenchError(f"{loop.HARNESS} is missing: run make first")
    detector, walk = corner_noise(blocks, fitted)
    worst, times = loop.lock_time(blocks["dco"], detector, phases=8, walk_s=walk)
    print("lock times by divider phase: " + ", ".join(f"{value:.2f}" for value in times) + " us")
    print(f"lock_time_us = {worst:.3f}", flush=True)


def monitor_runs(blocks, fitted):
    """Frequency monitor's flag time and false flags, the logic bench's runs on this corner's model."""
    import logic

    constants = logic.package_constants()
    detector, walk = corner_noise(blocks, fitted)
    print("monitor runs: codes held open loop, errors "
          + ", ".join(f"{error * 100:+g}%" for error in logic.MONITOR_ERRORS)
          + f" from {logic.MONITOR_PHASES} phases of the sub-window", flush=True)
    worst, _, early = logic.monitor_flag_time(blocks["dco"], detector, constants, walk_s=walk)
    locked = logic.monitor_false_flags(blocks["dco"], detector, constants, walk, logic.LOCKED_RUN_US)
    print(f"false-flag run: lock at {locked['lock_us']:.2f} us, then {logic.LOCKED_RUN_US:.0f} us, "
          f"monitor count {locked['count_low']} to {locked['count_high']}", flush=True)

    # Print failing figures where a run can't give its own
    # A loop that never locks gives no false-flag count, and a flag on frequency gives no flag time,
    # so these print the failing figures of failing_figures, and the other rows keep theirs.
    flags = locked["flags"]
    if early:
        print(f"the monitor flagged before the error in {early} runs on frequency, so no flag time is given")
        worst = 1000
    if not locked["held"]:
        print("the false-flag run did not hold lock, so its flags can't be counted")
        flags = 1000
    print(f"monitor_flag_us = {worst:.3f}")
    print(f"monitor_false_flags = {flags}", flush=True)


def failing_figures(reason):
    """Figures that fail every row when the oscillator does not run."""
    print(f"no model: {reason}", flush=True)
    print("bandwidth_mhz = 0")
    print("jitter_ps = 1000")
    print("supply_jitter_ps = 1000")
    print("pn_1mhz_dbc = 0")
    print("lock_time_us = 1000")
    print("monitor_flag_us = 1000")
    print("monitor_false_flags = 1000", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["model", "cycles"])
    args = parser.parse_args()
    try:
        env = spice.environment()
        print(f"corner {env['SIGNOFF_CORNER']}", flush=True)
        if args.bench == "cycles":
            import cycles
            try:
                cycles.run(env, ten_cycle_blocks(env))
            except cycles.BenchError as error:
                raise BenchError(f"ten-cycle run: {error}") from error
        else:
            blocks = measure_blocks(env)
            fitted = fit_model(blocks)
            transfer = loop_transfer(blocks, fitted)
            report(blocks, fitted, transfer, loop_budget(blocks, fitted, transfer))
            lock_times(blocks, fitted)
            monitor_runs(blocks, fitted)
    except DeadOscillator as error:
        failing_figures(error)
        sys.exit(1)
    except (BenchError, measure.MeasureError, ValueError, RuntimeError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
