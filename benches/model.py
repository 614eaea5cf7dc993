#!/usr/bin/env python3
"""Model testbench: block runs give the behavioural model its parameters, then the model's wake-up and its
noise are held against the transistors', and its one-second records give the recorded noise. With the
argument record, only the block runs and the record are made."""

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


# Nets of the core's ports in every block deck, by port name. Each control has both polarities in the
# decks, so that a port of either sense finds its net.
PREAMP_NETS = {
    "elec": "elec", "vout": "vout", "vref": "vref", "vdd": "vdd", "vss": "0", "ib_fc": "ib_fc", "ib_fb": "ib_fb",
    "en_amp": "en", "en_amp_n": "0", "en_fb": "en", "en_fb_n": "0", "init": "init", "init_n": "init_n",
    "hold": "hold", "hold_n": "hold_n", "fast": "fast", "fast_n": "fast_n",
}
CORE_CONTROLS = ("init", "hold", "fast")


def preamp_line():
    """The instance of the core with vx as one more port (settle.with_probe defines preamp_probe)."""
    cells = settle.subcircuits(os.environ["SIGNOFF_NETLIST"])
    if "preamp" not in cells:
        raise BenchError(f"no subcircuit preamp in {os.environ['SIGNOFF_NETLIST']}")
    unknown = [port for port in cells["preamp"][0] if port not in PREAMP_NETS]
    if unknown:
        raise BenchError(f"the model's decks connect no net to the core's port {', '.join(unknown)}")
    return "Xpre " + " ".join(PREAMP_NETS[port] for port in cells["preamp"][0]) + " vx preamp_probe\n"


def control_sources(env, levels, riding=False):
    """A source on each polarity of the core's controls. Riding sources take their high level from vdd
    itself, so that they follow VDD in a supply run as the level shifters' outputs do."""
    vdd = env["SIGNOFF_VDD"]
    lines = []
    for name in CORE_CONTROLS:
        for net, high in ((name, levels[name]), (name + "_n", not levels[name])):
            if riding:
                lines.append(f"V{net} {net} {'vdd' if high else '0'} 0")
            else:
                lines.append(f"V{net} {net} 0 {vdd if high else 0}")
    return "\n".join(lines) + "\n"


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
{control_sources(env, {'init': 0, 'hold': 0, 'fast': 1})}{preamp_line()}Vib_dis ib_dis 0 {vdd - 1}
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
let fc_diode = v(vdd) - v(ib_fc)
let fb_diode = v(vdd) - v(ib_fb)
echo "fc_diode_v = $&fc_diode"
echo "fb_diode_v = $&fb_diode"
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
    for name in CORE_CONTROLS:
        for net in (name, name + "_n"):
            text = re.sub(rf"^V{net} {net} 0 .*$", "", text, flags=re.M)
    stop = EDGE_START + len(EDGES) * EDGE_WINDOW
    return text + "\n".join(lines) + """
.option chgtol=1e-20
""" + CONTROL_HEAD + f"""tran {EDGE_STEP:.3g} {stop:.6g} 0 {EDGE_MAX_STEP:.3g}
wrdata edges.txt i(vvx) i(vo)
.endc
"""


# frequencies of every supply and noise run of the blocks
BLOCK_SWEEP = "dec 20 1 1meg"


def board_reference():
    """The board's feed of IREF: its source's shunt resistance and capacitance and the series resistor."""
    board = os.path.join(BENCHES, "board.sp")
    values = {}
    for name in ("Riref", "Ciref", "Rsrc_iref"):
        found = read_testbench_value(board, rf"^{name}\s+\S+\s+\S+\s+(\S+)", name)
        values[name] = channel.spice_number(found.group(1))
    return values


def paths_deck(env, p, diodes):
    """The bias block alone and the core in RECORD with ideal bias currents, for the supply paths and the
    noise of each block. The bias block's reference comes through the board's feed, whose impedance lets
    the reference current follow the pin, and its outputs are held where the OTAs' diodes hold them. The
    core's vx and VOUT are held at the RECORD point that its sweeps gave."""
    vdd, vref, iref = env["SIGNOFF_VDD"], env["SIGNOFF_VREF"], env["SIGNOFF_IREF"]
    board = board_reference()
    ac_runs = []
    for source, name in (("vdd", "vdd"), ("iib_fc", "ib_fc"), ("iib_fb", "ib_fb")):
        ac_runs.append(f"""alter {source} acmag=1
ac {BLOCK_SWEEP}
let bias_fc_re = real(i(vbias_fc))
let bias_fc_im = imag(i(vbias_fc))
let bias_fb_re = real(i(vbias_fb))
let bias_fb_im = imag(i(vbias_fb))
let vx_re = real(i(vvx))
let vx_im = imag(i(vvx))
let vout_re = real(i(vo))
let vout_im = imag(i(vo))
wrdata paths_{name}.txt bias_fc_re bias_fc_im bias_fb_re bias_fb_im vx_re vx_im vout_re vout_im
alter {source} acmag=0""")
    return f"""Vdd vdd 0 DC {vdd} AC 0
Vref vref 0 {vref}
Ven en vdd 0

* bias block
Iref 0 iref_s {iref}
Riref iref_s 0 {board['Riref']:.6g}
Ciref iref_s 0 {board['Ciref']:.6g}
Rsrc_iref iref_s iref {board['Rsrc_iref']:.6g}
Xbias iref vdd 0 en 0 bias_fc bias_fb bias_dis bias_stim bias
Vbias_fc vdd bias_fc {diodes['fc_diode_v']:.6g}
Vbias_fb vdd bias_fb {diodes['fb_diode_v']:.6g}
Vbias_dis vdd bias_dis 1
Vbias_stim vdd bias_stim 1

* core
Iib_fc ib_fc 0 DC {iref} AC 0
Iib_fb ib_fb 0 DC {iref / 10} AC 0
Vvx vx 0 DC {vref + p['fc_offset_v']:.9g} AC 0
Vo vout 0 DC {vref + p['fb_normal_offset_v']:.9g} AC 0
Velec elec 0 {vref + 0.1}
{control_sources(env, {'init': 0, 'hold': 0, 'fast': 0}, riding=True)}{preamp_line()}
* the held nodes' currents as voltages, for .noise
Hvx vx_current 0 Vvx 1
Hvout vout_current 0 Vo 1
""" + CONTROL_HEAD + """op
let bias_fc_dc = i(vbias_fc)
let bias_fb_dc = i(vbias_fb)
echo "bias_fc_a = $&bias_fc_dc"
echo "bias_fb_a = $&bias_fb_dc"
alter iib_fc dc = $&bias_fc_dc
alter iib_fb dc = $&bias_fb_dc
op
""" + "\n".join(ac_runs) + f"""
alter vvx acmag=1
noise v(vout_current) vvx {BLOCK_SWEEP}
setplot previous
wrdata noise_fc.txt inoise_spectrum
alter vvx acmag=0
alter vo acmag=1
noise v(vx_current) vo {BLOCK_SWEEP}
setplot previous
wrdata noise_fb.txt onoise_spectrum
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
noise v(vout) vsig dec 50 100 5k
let channel_noise = inoise_total
echo "channel_noise_vrms = $&channel_noise"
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
                                  "c_feedback_f", "fb_hold_current_a", "switch_base_a", "switch_step_a",
                                  "fc_diode_v", "fb_diode_v"], core[1]))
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


def path_parameters(folder, output, log):
    """Supply paths and noise densities of the blocks, from the paths deck."""
    figures_of(output, ["bias_fc_a", "bias_fb_a"], log)
    p = {}
    runs = {}
    for name in ("vdd", "ib_fc", "ib_fb"):
        columns = table(folder, f"paths_{name}.txt", 8)
        runs[name] = [columns[0]] + [columns[k] + 1j * columns[k + 1] for k in range(1, 9, 2)]
    frequency = runs["vdd"][0]
    _, fc_frequency, fc_density = [None] + table(folder, "noise_fc.txt", 1)
    _, fb_frequency, fb_density = [None] + table(folder, "noise_fb.txt", 1)
    for other in (runs["ib_fc"][0], runs["ib_fb"][0], fc_frequency, fb_frequency):
        if len(other) != len(frequency) or not np.allclose(other, frequency, rtol=1e-9):
            raise BenchError("the block runs' frequencies differ")
    _, bias_fc, bias_fb, into_vx, into_vout = runs["vdd"]
    spectra = {
        "ib_fc_per_vdd": bias_fc, "ib_fb_per_vdd": bias_fb, "vx_per_vdd": into_vx, "vout_per_vdd": into_vout,
        "vx_per_ib_fc": runs["ib_fc"][3], "vout_per_ib_fc": runs["ib_fc"][4],
        "vx_per_ib_fb": runs["ib_fb"][3], "vout_per_ib_fb": runs["ib_fb"][4],
    }
    p["block_hz"] = list(frequency)
    for name, values in spectra.items():
        p[name + "_re"], p[name + "_im"] = list(values.real), list(values.imag)
    p["fc_noise_v_rthz"], p["fb_noise_a_rthz"] = list(fc_density), list(fb_density)
    return p


def channel_figures(folder, output, log):
    """The channel's own gain, corners, supply rejection at 1 kHz and band noise at its RECORD point, which
    the model's figures are held against and never take in."""
    settle.newton_point(output, log)
    frequency, signal_re, signal_im = table(folder, "signal_ac.txt", 2)
    _, supply_re, supply_im = table(folder, "supply_ac.txt", 2)
    gain = signal_re + 1j * signal_im
    magnitude = np.abs(gain)
    midband = float(np.interp(np.log(1e3), np.log(frequency), magnitude))
    supply = float(np.interp(np.log(1e3), np.log(frequency), np.abs(supply_re + 1j * supply_im)))
    corner = midband / math.sqrt(2)
    below = frequency < 1e3
    above = frequency > 1e3
    if magnitude[below][0] >= corner or magnitude[above][-1] >= corner:
        raise BenchError("the channel's response has no corner inside the .ac sweep")
    high_pass = float(np.interp(corner, magnitude[below], frequency[below]))
    low_pass = float(np.interp(-corner, -magnitude[above], frequency[above]))
    noise = figures_of(output, ["channel_noise_vrms"], log)["channel_noise_vrms"]
    return {"ac_gain_db": 20 * math.log10(midband), "ac_fhp_hz": high_pass, "ac_flp_hz": low_pass,
            "psrr_db": 20 * math.log10(midband / supply), "noise_vrms": noise}


# Runs

def run_blocks(env, folder):
    decks = {"core": core_deck(env), "dis": discharge_deck(env), "stim": stim_deck(env), "edges": edges_deck(env)}
    outputs = {}
    for name, deck in decks.items():
        # a block deck holds every node with a source, and may reach its point by gmin stepping
        outputs[name] = settle.run(folder, "block_" + name, f"model: {name} block", settle.with_probe(deck, folder),
                                   newton=False)
    return outputs


def run_paths(env, folder, p, diodes):
    deck = settle.with_probe(paths_deck(env, p, diodes), folder)
    return settle.run(folder, "block_paths", "model: supply paths and noise of the blocks", deck, newton=False)


def run_transistor_wake(folder):
    """The wake testbench, whose hold gives the start of SETTLE for the settling time."""
    os.makedirs(folder, exist_ok=True)
    text = settle.body(os.path.join(BENCHES, "wake.sp"))
    written = re.findall(r"^wrdata\s+wave\.txt\s(.*)$", text, flags=re.M)
    if len(written) != 1 or "v(hold)" not in written[0].split():
        raise BenchError("the wake testbench must write wave.txt once, with v(hold)")
    figures = settle.transient_first("wake", folder, text)
    if not figures.get("wake_ms", 0) > 0:
        raise BenchError("the transistor wake-up gave no positive wake_ms")
    return figures


def run_record_point(folder, wake_folder):
    deck = settle.with_control(settle.body(os.path.join(BENCHES, "ac.sp")), RECORD_CONTROL)
    deck += settle.nodesets(wake_folder, "nodes.txt")
    return settle.run(folder, "record_point", "model: gain, supply rejection and noise at the RECORD point", deck)


def transistor_settle(folder, figures, vref):
    """Time from hold's fall in SETTLE until VOUT stays in the band, for each wake-up of the wake run."""
    wave = measure.read_wave(os.path.join(folder, "wave.txt"))
    values = measure.read_values(os.path.join(folder, "values.txt"))
    time = measure.column(wave, "time")
    threshold = values["vddd"] / 2
    requests = measure.edges(time, measure.column(wave, "v(wake)"), True, threshold)
    releases = measure.edges(time, measure.column(wave, "v(hold)"), False, threshold)
    ends = measure.edges(time, measure.column(wave, "v(fast)"), False, threshold)
    band = measure.BAND_INPUT_V * 10 ** (figures["gain_db"] / 20)
    center = vref + figures["vout_minus_vref_v"]
    times = []
    for request in requests:
        # SETTLE ends where fast falls, and its hold release is the last one before that
        end = min((t for t in ends if t > request), default=None)
        start = None if end is None else max((t for t in releases if request < t < end), default=None)
        if start is None:
            raise BenchError(f"no SETTLE after the wake request at {request} s")
        times.append(measure.last_exit(time, measure.column(wave, "v(vout)"), center, band, start,
                                       request + values["watch"]))
    return times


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
    """The model through a wake testbench's stimulus, its wake_ms as the testbench measures it, and for
    each wake-up the time from the start of SETTLE (hold's fall) until VOUT stays in the band."""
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
    times, settles = [], []
    for request in requests:
        stop = request + schedule["watch"]
        times.append(channel.last_exit(time, vout, model.settled(), band, request, stop))
        start = min((t for t, name in modes if name == "SETTLE" and t > request), default=None)
        if start is None:
            raise BenchError(f"the model has no SETTLE after the wake request at {request} s")
        settles.append(channel.last_exit(time, vout, model.settled(), band, start, stop))
    return 1e3 * max(times), settles, (time, vout, electrode, mode)


# Spike records: spikes of 50 to 200 uV at 20 per second, the model's own input noise, and the VDD ripple of a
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
    frequency = np.array(p["block_hz"])
    noise = channel.noise_from_density(frequency, channel.input_noise_density(p, frequency), count, RECORD_STEP,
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
                   "gain": channel.midband_gain(p), "settled": model.settled(),
                   "ripple_vrms": math.sqrt(channel.band_power(referred, RECORD_STEP, *NOISE_BAND))}


def model_figures(p):
    """Figures of the model alone."""
    band = np.geomspace(*NOISE_BAND, 400)
    return {
        "model_noise_uvrms": 1e6 * channel.band_noise(band, channel.input_noise_density(p, band), *NOISE_BAND),
        "thermal_noise_uvrms": 1e6 * channel.band_noise(band, channel.thermal_noise_density(p, band), *NOISE_BAND),
        "model_psrr_db": -20 * math.log10(abs(channel.supply_referred(p, [1e3])[0])),
        "model_gain_db": 20 * math.log10(channel.midband_gain(p)),
        "model_fhp_hz": channel.high_pass_hz(p),
        "model_flp_hz": channel.low_pass_hz(p),
        "fast_tau_us": 1e6 * channel.fast_tau_s(p),
        "discharge_tau_us": 1e6 * channel.discharge_tau_s(p),
    }


def record_figures(p, folder):
    noise, record = spike_record(p)
    shift, drift, current = electrode_drift(record, p)
    np.savez(os.path.join(folder, "record.npz"), **record)
    return {
        "record_noise_uvrms": 1e6 * noise,
        "model_ripple_uvrms": 1e6 * record["ripple_vrms"],
        "elec_pulse_shift_mv": 1e3 * shift,
        "elec_drift_mv": 1e3 * drift,
        "elec_drift_pa": 1e12 * current,
    }


def error_pct(model, transistors):
    if not transistors > 0:
        raise BenchError(f"a transistor figure of {transistors} leaves no relative error")
    return 100 * abs(model - transistors) / transistors


def main(argv):
    if len(argv) > 2 or (len(argv) == 2 and argv[1] != "record"):
        print(f"usage: {argv[0]} [record]", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        env = environment()
        outputs = run_blocks(env, folder)
        parameters = block_parameters(env, folder, outputs)
        diodes = {name: parameters.pop(name) for name in ("fc_diode_v", "fb_diode_v")}
        parameters.update(path_parameters(folder, *run_paths(env, folder, parameters, diodes)))
        path = os.path.join(folder, PARAMETERS)
        with open(path, "w") as handle:
            json.dump(parameters, handle)

        # the model reads back only what was written
        p = channel.load_parameters(path)
        figures = model_figures(p)
        figures.update(record_figures(p, folder))
        if len(argv) == 1:
            wake_folder = os.path.join(folder, WAKE_FOLDER)
            transistors = run_transistor_wake(wake_folder)
            settles = transistor_settle(wake_folder, transistors, env["SIGNOFF_VREF"])
            figures.update(channel_figures(folder, *run_record_point(folder, wake_folder)))
            wake_ms, model_settles, wave = model_wake(p, WAKE_STEP)
            if len(model_settles) != len(settles):
                raise BenchError(f"the model made {len(model_settles)} wake-ups and the transistors {len(settles)}")
            np.savez(os.path.join(folder, "model_wake.npz"), time=wave[0], vout=wave[1], electrode=wave[2])
            long_ms, _, _ = model_wake(p, WAKE_STEP, "wake_long.sp")
            noise = figures.pop("noise_vrms")
            figures.update({
                "transistor_wake_ms": transistors["wake_ms"],
                "model_wake_ms": wake_ms,
                "wake_err_pct": error_pct(wake_ms, transistors["wake_ms"]),
                "model_long_wake_ms": long_ms,
                "transistor_settle_us": 1e6 * max(settles),
                "model_settle_us": 1e6 * max(model_settles),
                # each wake-up of the run against its own counterpart
                "model_settle_err_pct": max(error_pct(model, transistor)
                                            for model, transistor in zip(model_settles, settles)),
                "noise_uvrms": 1e6 * noise,
                "model_noise_err_pct": error_pct(figures["model_noise_uvrms"], 1e6 * noise),
            })
    except (BenchError, channel.ModelError, settle.BenchError, measure.MeasureError, OSError, KeyError,
            ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
