#!/usr/bin/env python3
"""Model testbench: block runs give the behavioural model its parameters, then the model's wake-up is held
against the transistors' and its one-second records give the recorded noise."""

import json
import math
import os
import re
import sys

import numpy as np

BENCHES = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(BENCHES)
# The package model/ first, because this file is named model too and settle puts benches/ first on the path.
sys.path.insert(0, ROOT)
from model import channel  # noqa: E402

sys.path.insert(0, BENCHES)
import measure  # noqa: E402
import settle  # noqa: E402

PARAMETERS = "model_parameters.json"
WAKE_STEP = 0.25e-6
WAKE_FOLDER = "wake"
EDGE_WINDOW = 40e-6
EDGE_START = 20e-6
EDGE_STEP = 50e-9
EDGE_MAX_STEP = 200e-9
# sweeps as (half span, step) in volts
FB_COARSE = (0.3, 0.025)
FB_FINE = (0.004, 0.001)
FC_COARSE = (0.05, 0.01)
FC_FINE = (0.0004, 0.0001)
DIS_COARSE = (0.6, 0.05)
DIS_FINE = (0.01, 0.002)
SWITCH_STEP_V = 1e-3

# ota_fb's control edges, in the order that the sequencer makes them, as (name, control, level,
# the state of hold and fast before the edge)
EDGES = (
    ("init_fall", "init", 0, {"hold": 0, "fast": 1, "init": 1}),
    ("hold_rise", "hold", 1, {"hold": 0, "fast": 1, "init": 0}),
    ("hold_fall", "hold", 0, {"hold": 1, "fast": 1, "init": 0}),
    ("fast_fall", "fast", 0, {"hold": 0, "fast": 1, "init": 0}),
    ("hold_rise_normal", "hold", 1, {"hold": 0, "fast": 0, "init": 0}),
    ("fast_rise_held", "fast", 1, {"hold": 1, "fast": 0, "init": 0}),
)


class BenchError(Exception):
    pass


def environment():
    values = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VREF", "SIGNOFF_IREF",
                 "SIGNOFF_VDDD", "SIGNOFF_TEMP"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set")
        values[name] = os.environ[name]
    for name in ("SIGNOFF_VDD", "SIGNOFF_VREF", "SIGNOFF_IREF", "SIGNOFF_VDDD", "SIGNOFF_TEMP"):
        try:
            values[name] = float(values[name])
        except ValueError:
            raise BenchError(f"{name} = {values[name]!r} is not a number") from None
    return values


def probe_cell(netlist, folder):
    """The core with vx as one more port, so that a block deck can hold vx with a source. Works on the
    extracted core and on the schematic alike, since both name the node vx."""
    with open(netlist) as handle:
        text = handle.read()
    found = re.search(r"^\.subckt\s+preamp\s+([^\n]*(?:\n\+[^\n]*)*)\n(.*?)^\.ends\b[^\n]*$", text,
                      re.M | re.S | re.I)
    if not found:
        raise BenchError(f"no subcircuit preamp in {netlist}")
    ports = found.group(1).replace("\n+", " ").split()
    if "vx" in [port.lower() for port in ports]:
        raise BenchError("vx is already a port of preamp")
    path = os.path.join(folder, "preamp_probe.sp")
    with open(path, "w") as handle:
        handle.write(f".subckt preamp_probe {' '.join(ports)} vx\n{found.group(2)}.ends preamp_probe\n")
    return path


def bias_lines(env):
    return f"""Vdd vdd 0 {env['SIGNOFF_VDD']}
Vref vref 0 {env['SIGNOFF_VREF']}
Iref 0 iref {env['SIGNOFF_IREF']}
Ven en 0 {env['SIGNOFF_VDD']}
Xbias iref vdd 0 en 0 ib_fc ib_fb ib_dis ib_stim bias
"""


def core_lines(env):
    """The core with vx and VOUT held by sources that measure their currents, and unused bias outputs
    held near where their blocks would put them."""
    vdd, vref = env["SIGNOFF_VDD"], env["SIGNOFF_VREF"]
    return bias_lines(env) + f"""Vvx vx 0 {vref}
Vo vout 0 {vref}
Velec elec 0 {vref + 0.1}
Vinit init 0 0
Vinit_n init_n 0 {vdd}
Vhold hold 0 0
Vhold_n hold_n 0 {vdd}
Vfast fast 0 {vdd}
Vfast_n fast_n 0 0
Xpre elec vout vref vdd 0 ib_fc ib_fb en 0 en 0 init init_n hold hold_n fast fast_n vx preamp_probe
Vib_dis ib_dis 0 {vdd - 1}
Vib_stim ib_stim 0 {vdd - 1}
"""


def discharge_lines(env):
    vdd, vref = env["SIGNOFF_VDD"], env["SIGNOFF_VREF"]
    return bias_lines(env) + f"""Vdp dis_in 0 {vref}
Vde dis_out 0 {vref + 0.1}
Xdis dis_in vref dis_out vdd 0 ib_dis en 0 discharge_amp
Vib_fc ib_fc 0 {vdd - 1}
Vib_fb ib_fb 0 {vdd - 1}
Vib_stim ib_stim 0 {vdd - 1}
"""


def stim_lines(env):
    """The buffer once into a held electrode, for its current limit, and once into 1 Mohm, for its levels."""
    vdd, vref = env["SIGNOFF_VDD"], env["SIGNOFF_VREF"]
    return bias_lines(env) + f"""Vstp vstp 0 {vref + 0.5}
Vstn vstn 0 {vref - 0.5}
Vph ph 0 {vdd}
Vph_n ph_n 0 0
Vse stim_out 0 {vref + 0.1}
Xstim vstp vstn stim_out vdd 0 ib_stim en 0 ph ph_n stim_buffer
Iref_open 0 iref_open {env['SIGNOFF_IREF']}
Xbias_open iref_open vdd 0 en 0 ib_fc ib_fb ib_dis open_stim bias
Xstim_open vstp vstn open_out vdd 0 open_stim en 0 ph ph_n stim_buffer
Ropen open_out vref 1meg
Vib_fc ib_fc 0 {vdd - 1}
Vib_fb ib_fb 0 {vdd - 1}
Vib_dis ib_dis 0 {vdd - 1}
"""


CONTROL_HEAD = """.option abstol=1e-15
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
"""


def sweeps(env, source, coarse, fine, name, vectors):
    """A coarse sweep for the limits and a fine one around VREF for the slope."""
    vref = env["SIGNOFF_VREF"]
    lines = []
    for label, (span, step) in (("coarse", coarse), ("fine", fine)):
        lines.append(f"dc {source} {vref - span:.6g} {vref + span:.6g} {step:.6g}")
        lines.append(f"wrdata {name}_{label}.txt {vectors}")
    return "\n".join(lines)


def control_levels(env, states):
    vdd = env["SIGNOFF_VDD"]
    lines = []
    for name, level in states.items():
        lines.append(f"alter v{name} dc={vdd if level else 0}")
        lines.append(f"alter v{name}_n dc={0 if level else vdd}")
    return "\n".join(lines)


def core_deck(env):
    return core_lines(env) + CONTROL_HEAD + f"""op
{sweeps(env, 'vo', FB_COARSE, FB_FINE, 'fb_fast', 'i(vvx)')}
{control_levels(env, {'fast': 0})}
{sweeps(env, 'vo', FB_COARSE, FB_FINE, 'fb_normal', 'i(vvx)')}
{control_levels(env, {'hold': 1, 'fast': 1})}
op
let hold_current = i(vvx)
echo "fb_hold_current_a = $&hold_current"
{sweeps(env, 'vvx', FC_COARSE, FC_FINE, 'fc', 'i(vo)')}
alter vvx acmag=1
ac lin 1 1k 1k
let fc_gm = -real(i(vo))
let c_vx_total = -imag(i(vvx)) / (2 * pi * 1k)
let c_input = imag(i(velec)) / (2 * pi * 1k)
echo "fc_gm_s = $&fc_gm"
echo "c_vx_total_f = $&c_vx_total"
echo "c_input_f = $&c_input"
alter vvx acmag=0
alter vo acmag=1
ac lin 1 1k 1k
let fc_out_g = -real(i(vo))
let c_out_total = -imag(i(vo)) / (2 * pi * 1k)
let c_feedback = imag(i(vvx)) / (2 * pi * 1k)
echo "fc_out_s = $&fc_out_g"
echo "c_out_total_f = $&c_out_total"
echo "c_feedback_f = $&c_feedback"
alter vo acmag=0
{control_levels(env, {'init': 1})}
op
let switch_base = i(vvx)
echo "switch_base_a = $&switch_base"
alter vo dc={env['SIGNOFF_VREF'] + SWITCH_STEP_V:.6g}
op
let switch_step = i(vvx)
echo "switch_step_a = $&switch_step"
.endc
"""


def discharge_deck(env):
    return discharge_lines(env) + CONTROL_HEAD + f"""op
{sweeps(env, 'vdp', DIS_COARSE, DIS_FINE, 'dis', 'i(vde)')}
.endc
"""


def stim_deck(env):
    vdd = env["SIGNOFF_VDD"]
    return stim_lines(env) + CONTROL_HEAD + f"""op
let stim_source = i(vse)
let stim_open_pos = v(open_out) - v(vref)
echo "stim_source_a = $&stim_source"
echo "stim_pos_v = $&stim_open_pos"
alter vph dc=0
alter vph_n dc={vdd}
op
let stim_sink = -i(vse)
let stim_open_neg = v(open_out) - v(vref)
echo "stim_sink_a = $&stim_sink"
echo "stim_neg_v = $&stim_open_neg"
.endc
"""


def edges_deck(env):
    """One transient through ota_fb's control edges, with vx and VOUT held at VREF. Each edge comes
    EDGE_WINDOW after the one before, and the currents into the two sources give the charge that the edge
    puts on each node."""
    vdd = env["SIGNOFF_VDD"]
    levels = dict(EDGES[0][3])
    points = {name: [(0.0, level)] for name, level in levels.items()}

    def step(name, time, level):
        if levels[name] != level:
            points[name] += [(time, levels[name]), (time + 1e-9, level)]
            levels[name] = level

    for index, (name, control, level, before) in enumerate(EDGES):
        time = EDGE_START + index * EDGE_WINDOW
        for signal, value in before.items():
            step(signal, time - 2e-6, value)
        step(control, time, level)
    lines = []
    for name, steps in points.items():
        high = " ".join(f"{time:.9g} {vdd * level:.6g}" for time, level in steps)
        low = " ".join(f"{time:.9g} {vdd * (1 - level):.6g}" for time, level in steps)
        lines.append(f"V{name} {name} 0 PWL({high})")
        lines.append(f"V{name}_n {name}_n 0 PWL({low})")
    text = core_lines(env)
    for name in ("Vinit init", "Vinit_n init_n", "Vhold hold", "Vhold_n hold_n", "Vfast fast", "Vfast_n fast_n"):
        text = re.sub(r"^" + re.escape(name) + r" 0 .*$", "", text, flags=re.M)
    stop = EDGE_START + len(EDGES) * EDGE_WINDOW
    return text + "\n".join(lines) + """
.option chgtol=1e-20
""" + CONTROL_HEAD + f"""tran {EDGE_STEP:.3g} {stop:.6g} 0 {EDGE_MAX_STEP:.3g}
wrdata edges.txt i(vvx) i(vo)
.endc
"""


RECORD_CONTROL = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
op
let offset = v(vout) - v(vref)
echo "vout_minus_vref_v = $&offset"
ac dec 20 1 1meg
let signal_re = real(v(vout))
let signal_im = imag(v(vout))
wrdata signal_ac.txt signal_re signal_im
alter vsig acmag=0
alter vsup acmag=1
ac dec 20 1 1meg
let supply_re = real(v(vout))
let supply_im = imag(v(vout))
wrdata supply_ac.txt supply_re supply_im
alter vsup acmag=0
alter vsig acmag=1
noise v(vout) vsig dec 20 1 100k
setplot previous
wrdata noise.txt inoise_spectrum
.endc
"""


# Reading the runs

def figures_of(output, names, log):
    found = {name: float(value) for name, value in settle.FIGURE.findall(output)}
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in {log}")
    return {name: found[name] for name in names}


def table(folder, name, columns):
    path = os.path.join(folder, name)
    wave = measure.read_wave(path)
    keys = list(wave)
    if len(keys) != columns + 1:
        raise BenchError(f"{path}: expected {columns + 1} columns, found {len(keys)}")
    return [wave[key] for key in keys]


def line_fit(x, y, center):
    """Slope and zero crossing (against center) of a sweep."""
    slope, intercept = np.polyfit(x - center, y, 1)
    if not slope != 0:
        raise BenchError("a sweep has no slope")
    return float(slope), float(-intercept / slope)


def edge_tables(folder):
    time, vx_current, vout_current = table(folder, "edges.txt", 2)
    found = {}
    for index, (name, _, _, _) in enumerate(EDGES):
        start = EDGE_START + index * EDGE_WINDOW
        inside = (time >= start) & (time <= start + EDGE_WINDOW - 2e-6)
        if inside.sum() < 10:
            raise BenchError(f"too few points after the edge {name}")
        t = time[inside] - start
        charges = {"time_s": list(t)}
        for key, current in (("vx_c", vx_current[inside]), ("vout_c", vout_current[inside])):
            # the excess over the current that the new state keeps up
            final = current[t >= t[-1] - 5e-6].mean()
            excess = current - final
            charge = np.concatenate([[0.0], np.cumsum(np.diff(t) * 0.5 * (excess[1:] + excess[:-1]))])
            charges[key] = list(charge)
        found[name] = charges
    return found


def read_testbench_value(path, pattern, what):
    with open(path) as handle:
        found = re.search(pattern, handle.read(), re.M | re.I)
    if not found:
        raise BenchError(f"no {what} in {path}")
    return found


def block_parameters(env, folder, outputs):
    """Model parameters from the block runs."""
    vref = env["SIGNOFF_VREF"]
    core, stim = outputs["core"], outputs["stim"]
    p = {}
    p.update(figures_of(core[0], ["fc_gm_s", "fc_out_s", "c_vx_total_f", "c_input_f", "c_out_total_f",
                                  "c_feedback_f", "fb_hold_current_a", "switch_base_a", "switch_step_a"], core[1]))
    p["init_switch_s"] = (p.pop("switch_step_a") - p.pop("switch_base_a")) / SWITCH_STEP_V
    p.update(figures_of(stim[0], ["stim_source_a", "stim_sink_a", "stim_pos_v", "stim_neg_v"], stim[1]))
    p["ci_f"] = p.pop("c_input_f")
    p["cf_f"] = p.pop("c_feedback_f")
    p["cin_f"] = p.pop("c_vx_total_f") - p["ci_f"] - p["cf_f"]
    p["fb_hold_a"] = p.pop("fb_hold_current_a")

    # ota_fb in its two states
    for state in ("fast", "normal"):
        x, y = table(folder, f"fb_{state}_fine.txt", 1)
        p[f"fb_{state}_gm_s"], p[f"fb_{state}_offset_v"] = line_fit(x, y, vref)
        x, y = table(folder, f"fb_{state}_coarse.txt", 1)
        p[f"fb_{state}_max_a"] = float(min(abs(y[0]), abs(y[-1])))

    # ota_fc: its current into VOUT falls as vx rises
    x, y = table(folder, "fc_fine.txt", 1)
    slope, p["fc_offset_v"] = line_fit(x, y, vref)
    x, y = table(folder, "fc_coarse.txt", 1)
    p["fc_max_a"] = float(min(abs(y[0]), abs(y[-1])))

    # discharge amplifier
    x, y = table(folder, "dis_fine.txt", 1)
    p["dis_gm_s"], p["dis_offset_v"] = line_fit(x, y, vref)
    x, y = table(folder, "dis_coarse.txt", 1)
    p["dis_source_a"], p["dis_sink_a"] = float(y.max()), float(-y.min())

    # the output load: the core's own and the next stage's
    load = read_testbench_value(os.path.join(BENCHES, "board.sp"), r"^Cload\s+VOUT\s+0\s+(\S+)", "VOUT load")
    p["cl_f"] = p.pop("c_out_total_f") - p["cf_f"] + channel.spice_number(load.group(1))

    electrode = os.path.join(BENCHES, "electrode.sp")
    for key, device in (("electrode_rs_ohm", "Rs"), ("electrode_ce_f", "Ce"), ("electrode_leak_ohm", "Rleak")):
        found = read_testbench_value(electrode, rf"^{device}\s+\S+\s+\S+\s+(\S+)", device)
        p[key] = channel.spice_number(found.group(1))
    found = read_testbench_value(os.path.join(BENCHES, "wake.sp"), r"^Vsig\s+esrc\s+bath\s+DC\s+(\S+)",
                                 "electrode offset")
    p["electrode_offset_v"] = channel.spice_number(found.group(1))
    p["vdd_v"], p["vref_v"], p["temp_c"] = env["SIGNOFF_VDD"], vref, env["SIGNOFF_TEMP"]
    p["edges"] = edge_tables(folder)
    return p


def record_parameters(folder, output, log):
    """Gain, corners, noise and supply rejection of the channel at its RECORD operating point."""
    settle.newton_point(output, log)
    frequency, signal_re, signal_im = table(folder, "signal_ac.txt", 2)
    _, supply_re, supply_im = table(folder, "supply_ac.txt", 2)
    noise_frequency, density = table(folder, "noise.txt", 1)
    gain = signal_re + 1j * signal_im
    referred = (supply_re + 1j * supply_im) / gain
    magnitude = np.abs(gain)
    midband = float(np.interp(np.log(1e3), np.log(frequency), magnitude))
    corner = midband / math.sqrt(2)
    below = frequency < 1e3
    above = frequency > 1e3
    if magnitude[below][0] >= corner or magnitude[above][-1] >= corner:
        raise BenchError("the channel's response has no corner inside the .ac sweep")
    high_pass = float(np.interp(corner, magnitude[below], frequency[below]))
    low_pass = float(np.interp(-corner, -magnitude[above], frequency[above]))
    return {
        "ac_gain_db": 20 * math.log10(midband), "ac_fhp_hz": high_pass, "ac_flp_hz": low_pass,
        "noise_hz": list(noise_frequency), "noise_v_rthz": list(density),
        "supply_hz": list(frequency), "supply_re": list(referred.real), "supply_im": list(referred.imag),
    }


# Runs

def run_blocks(env, folder):
    probe = probe_cell(env["SIGNOFF_NETLIST"], folder)
    decks = {"core": core_deck(env), "dis": discharge_deck(env), "stim": stim_deck(env), "edges": edges_deck(env)}
    outputs = {}
    for name, deck in decks.items():
        # a block deck holds every node with a source, and may reach its point by gmin stepping
        outputs[name] = settle.run(folder, "block_" + name, f"model: {name} block", f".include {probe}\n" + deck,
                                   newton=False)
    return outputs


def run_transistor_wake(folder):
    os.makedirs(folder, exist_ok=True)
    text = settle.body(os.path.join(BENCHES, "wake.sp"))
    figures = settle.transient_first("wake", folder, text)
    if not figures.get("wake_ms", 0) > 0:
        raise BenchError("the transistor wake-up gave no positive wake_ms")
    return figures


def run_record_point(folder, wake_folder):
    deck = settle.with_control(settle.body(os.path.join(BENCHES, "ac.sp")), RECORD_CONTROL)
    deck += settle.nodesets(wake_folder, "nodes.txt")
    return settle.run(folder, "record_point", "model: gain, supply rejection and noise at the RECORD point", deck)


# Model runs

def wake_schedule(deck="wake.sp", vdd=None):
    """A wake testbench's stimulus: clock, reset, wake requests, run length, watch and vx at the start
    (a number, or the supply where the deck writes {vdd})."""
    sequencer = os.path.join(BENCHES, "sequencer.sp")
    wake = os.path.join(BENCHES, deck)
    clock = read_testbench_value(
        sequencer, r"^Vclk\s+clk\s+0\s+SIN\(\s*\S+\s+\S+\s+(\S+)\s+(\S+)\s+0\s+(\S+)\s*\)", "clock")
    reset = read_testbench_value(sequencer, r"^Vrst\s+rst_n\s+0\s+PWL\(\s*0\s+0\s+(\S+)\s+0\s+(\S+)", "reset")
    request = read_testbench_value(wake, r"^Vwake\s+wake\s+0\s+PWL\(([^)]*)\)", "wake request")
    stop = read_testbench_value(wake, r"^tran\s+\S+\s+(\S+)", "run length")
    watch = read_testbench_value(wake, r'^echo\s+"watch\s+(\S+)"', "watch")
    start = read_testbench_value(wake, r"^\.param\s+vx_start\s*=\s*(\S+)", "vx_start")
    points = request.group(1).split()
    edges = []
    for index in range(0, len(points) - 1, 2):
        level = 0 if points[index + 1] in ("0", "0.0") else 1
        if not edges or edges[-1][1] != level:
            edges.append((channel.spice_number(points[index]), level))
    return {
        # a sine about the threshold crosses it rising where its phase is a whole turn
        "clock_delay": channel.spice_number(clock.group(2))
        + (-channel.spice_number(clock.group(3)) / 360 % 1) / channel.spice_number(clock.group(1)),
        "clock_period": 1 / channel.spice_number(clock.group(1)),
        "reset": 0.5 * (channel.spice_number(reset.group(1)) + channel.spice_number(reset.group(2))),
        "wake": [(t, level) for t, level in edges], "stop": channel.spice_number(stop.group(1)),
        "watch": channel.spice_number(watch.group(1)),
        "vx_start": vdd if start.group(1) == "{vdd}" and vdd is not None else channel.spice_number(start.group(1)),
    }


def sequencer_model():
    with open(os.path.join(ROOT, "rtl", "seq.sv")) as handle:
        return channel.read_sequencer(handle.read())


def model_wake(p, step, deck="wake.sp"):
    """The model through a wake testbench's stimulus, and its wake_ms as the testbench measures it."""
    durations, controls = sequencer_model()
    schedule = wake_schedule(deck, p["vdd_v"])
    modes = channel.sequence(durations, schedule["clock_delay"], schedule["clock_period"], schedule["reset"],
                             schedule["wake"], [], schedule["stop"])
    model = channel.Channel(p, controls, step)
    count = int(round(schedule["stop"] / step))
    source = np.full(count, p["electrode_offset_v"])
    time, vout, electrode, mode = model.run(modes, schedule["stop"], source, schedule["vx_start"] - p["vref_v"],
                                            -p["vref_v"])
    band = measure.BAND_INPUT_V * channel.midband_gain(p)
    requests = [t for t, level in schedule["wake"] if level]
    times = [channel.last_exit(time, vout, model.settled(), band, t, t + schedule["watch"]) for t in requests]
    return 1e3 * max(times), (time, vout, electrode, mode)


# Spike records: spikes of 50 to 200 uV at 20 per second, the input noise of .noise, and the VDD ripple of a
# digital controller on the shared supply, assumed to be 5 mV at its 32.768 kHz clock with 2 mV of second
# harmonic, and a 10 mV load step at a 250 Hz burst rate. A wake request comes at 2 ms and a stimulation
# request every 100 ms from 100 ms on.
RECORD_STEP = 5e-6
RECORD_LENGTH = 1.0
RECORD_SEED = 20071
SPIKE_RATE = 20.0
SPIKE_AMPLITUDES = (50e-6, 100e-6, 200e-6)
CLOCK_HZ = 32768.0
CLOCK_V = (5e-3, 2e-3)
BURST_HZ = 250.0
BURST_V = 10e-3
WAKE_AT = 2e-3
PULSE_EVERY = 0.1
NOISE_BAND = (100.0, 5e3)


def electrode_drift(record, p):
    """ELEC's shift over each pulse of the noise-free record, from 1 ms before the request to 9 ms after,
    and the drift at which the electrode's own leakage carries off one shift per pulse period."""
    time, held = record["time"], record["held"]
    shifts = []
    for start in record["pulses"]:
        before = held[(time > start - 2e-3) & (time < start - 1e-3)]
        after = held[(time > start + 8e-3) & (time < start + 9e-3)]
        if not len(before) or not len(after):
            raise BenchError(f"the record has no quiet ELEC around the pulse at {start} s")
        shifts.append(after.mean() - before.mean())
    shift = float(np.mean(shifts))
    relaxation = p["electrode_leak_ohm"] * p["electrode_ce_f"]
    drift = shift / (1 - math.exp(-PULSE_EVERY / relaxation))
    return shift, drift, drift / p["electrode_leak_ohm"]


def spike_record(p, seed=RECORD_SEED):
    """One record with its noise-free twin. record_noise_uvrms is the input-referred rms, 100 Hz to 5 kHz,
    of the difference of the two in RECORD, each bin referred through the model's own RECORD transfer, so
    that the known spikes and every deterministic artifact of the pulses cancel."""
    durations, controls = sequencer_model()
    schedule = wake_schedule()
    generator = np.random.default_rng(seed)
    count = int(round(RECORD_LENGTH / RECORD_STEP))
    spikes = channel.spike_train(count, RECORD_STEP, SPIKE_RATE, SPIKE_AMPLITUDES, generator)
    noise = channel.noise_from_density(np.array(p["noise_hz"]), np.array(p["noise_v_rthz"]), count, RECORD_STEP,
                                       generator)
    ripple = channel.controller_ripple(count, RECORD_STEP, CLOCK_HZ, CLOCK_V, BURST_HZ, BURST_V,
                                       generator.uniform(0, 2 * math.pi))
    referred = channel.through_supply(ripple, RECORD_STEP, p)
    pulses = np.arange(PULSE_EVERY, RECORD_LENGTH - PULSE_EVERY / 2, PULSE_EVERY)
    stim_edges = [edge for t in pulses for edge in ((t, 1), (t + 1e-3, 0))]
    modes = channel.sequence(durations, schedule["clock_delay"], schedule["clock_period"], schedule["reset"],
                             [(WAKE_AT, 1)], stim_edges, RECORD_LENGTH)
    model = channel.Channel(p, controls, RECORD_STEP)
    start = (schedule["vx_start"] - p["vref_v"], -p["vref_v"])
    clean = p["electrode_offset_v"] + spikes
    time, recorded, electrode, mode = model.run(modes, RECORD_LENGTH, clean + noise + referred, *start)
    _, quiet, held, _ = model.run(modes, RECORD_LENGTH, clean, *start)
    shortest = int(2 / NOISE_BAND[0] / RECORD_STEP)
    level = channel.record_noise(recorded - quiet, mode, RECORD_STEP, *NOISE_BAND, model.record_transfer, shortest)
    return level, {"time": time, "source": spikes + noise + referred, "spikes": spikes, "vout": recorded,
                   "quiet": quiet, "electrode": electrode, "held": held, "pulses": pulses,
                   "record": mode == "RECORD",
                   "gain": channel.midband_gain(p), "settled": model.settled()}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        env = environment()
        outputs = run_blocks(env, folder)
        parameters = block_parameters(env, folder, outputs)
        wake_folder = os.path.join(folder, WAKE_FOLDER)
        transistors = run_transistor_wake(wake_folder)
        parameters.update(record_parameters(folder, *run_record_point(folder, wake_folder)))
        path = os.path.join(folder, PARAMETERS)
        with open(path, "w") as handle:
            json.dump(parameters, handle)

        # the model reads back only what was written
        p = channel.load_parameters(path)
        wake_ms, wave = model_wake(p, WAKE_STEP)
        np.savez(os.path.join(folder, "model_wake.npz"), time=wave[0], vout=wave[1], electrode=wave[2])
        long_ms, _ = model_wake(p, WAKE_STEP, "wake_long.sp")
        noise, record = spike_record(p)
        shift, drift, current = electrode_drift(record, p)
        np.savez(os.path.join(folder, "record.npz"), **record)
    except (BenchError, channel.ModelError, settle.BenchError, measure.MeasureError, OSError, KeyError,
            ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    figures = {
        "transistor_wake_ms": transistors["wake_ms"],
        "model_wake_ms": wake_ms,
        "wake_err_pct": 100 * abs(wake_ms - transistors["wake_ms"]) / transistors["wake_ms"],
        "model_long_wake_ms": long_ms,
        "record_noise_uvrms": 1e6 * noise,
        "elec_pulse_shift_mv": 1e3 * shift,
        "elec_drift_mv": 1e3 * drift,
        "elec_drift_pa": 1e12 * current,
        "noise_uvrms": 1e6 * channel.band_noise(p["noise_hz"], p["noise_v_rthz"], *NOISE_BAND),
        "model_gain_db": 20 * math.log10(channel.midband_gain(p)),
        "ac_gain_db": p["ac_gain_db"],
        "model_fhp_hz": channel.high_pass_hz(p),
        "ac_fhp_hz": p["ac_fhp_hz"],
        "model_flp_hz": channel.low_pass_hz(p),
        "ac_flp_hz": p["ac_flp_hz"],
        "fast_tau_us": 1e6 * channel.fast_tau_s(p),
        "discharge_tau_us": 1e6 * channel.discharge_tau_s(p),
        "thermal_noise_uvrms": 1e6 * channel.band_noise(
            np.geomspace(*NOISE_BAND, 200), channel.thermal_noise_density(p, np.geomspace(*NOISE_BAND, 200)),
            *NOISE_BAND),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
