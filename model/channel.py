"""Behavioural model of the recording channel's errors and noise, after Blum et al., "An Integrated System
for Simultaneous, Multichannel Neuronal Stimulation and Recording", Section II-B."""

import json
import math
import re

import numpy as np
from scipy import linalg, signal

BOLTZMANN = 1.380649e-23

# Complex block spectra, each kept as NAME_re and NAME_im over block_hz: the bias block's output currents
# per volt of VDD, and the currents that the core puts into vx and VOUT per volt of VDD and per ampere of
# each bias current.
SUPPLY_PATHS = (
    "ib_fc_per_vdd", "ib_fb_per_vdd",
    "vx_per_vdd", "vout_per_vdd", "vx_per_ib_fc", "vout_per_ib_fc", "vx_per_ib_fb", "vout_per_ib_fb",
)
SPECTRA = ("block_hz", "fc_noise_v_rthz", "fb_noise_a_rthz") + tuple(
    f"{name}_{part}" for name in SUPPLY_PATHS for part in ("re", "im"))
REQUIRED = (
    "ci_f", "cf_f", "cin_f", "cl_f",
    "fc_gm_s", "fc_out_s", "fc_offset_v", "fc_max_a", "init_switch_s",
    "fb_fast_gm_s", "fb_fast_offset_v", "fb_fast_max_a",
    "fb_normal_gm_s", "fb_normal_offset_v", "fb_normal_max_a", "fb_hold_a",
    "dis_gm_s", "dis_offset_v", "dis_source_a", "dis_sink_a",
    "stim_source_a", "stim_sink_a", "stim_pos_v", "stim_neg_v",
    "electrode_rs_ohm", "electrode_ce_f", "electrode_leak_ohm", "electrode_offset_v",
    "vdd_v", "vref_v", "temp_c",
) + SPECTRA
POSITIVE = ("ci_f", "cf_f", "cl_f", "fc_gm_s", "fc_max_a", "init_switch_s", "fb_fast_gm_s", "fb_fast_max_a",
            "fb_normal_gm_s", "fb_normal_max_a", "dis_gm_s", "dis_source_a", "dis_sink_a", "stim_source_a",
            "stim_sink_a", "electrode_rs_ohm", "electrode_ce_f", "electrode_leak_ohm", "vdd_v")
EDGE_NAMES = ("init_fall", "hold_rise", "hold_fall", "fast_fall", "hold_rise_normal", "fast_rise_held")
CONTROLS = ("en_bias", "en_amp", "init", "hold", "fast", "dis", "stim_en", "stim_ph", "ready")


class ModelError(Exception):
    pass


# Parameters

def check_parameters(parameters):
    for name in REQUIRED:
        if name not in parameters:
            raise ModelError(f"parameter {name} is missing")
    for name in REQUIRED:
        value = parameters[name]
        values = np.asarray(value, dtype=float) if not isinstance(value, str) else None
        if values is None or not np.all(np.isfinite(values)):
            raise ModelError(f"parameter {name} = {value!r} is not a finite number")
        if name in SPECTRA and (values.ndim != 1 or len(values) < 2):
            raise ModelError(f"parameter {name} is not a spectrum")
        if name not in SPECTRA and values.ndim != 0:
            raise ModelError(f"parameter {name} is not a single number")
    for name in POSITIVE:
        if not parameters[name] > 0:
            raise ModelError(f"parameter {name} = {parameters[name]} is not positive")
    if len({len(parameters[name]) for name in SPECTRA}) != 1:
        raise ModelError("the block spectra differ in length")
    if not np.all(np.diff(parameters["block_hz"]) > 0) or not parameters["block_hz"][0] > 0:
        raise ModelError("parameter block_hz does not rise from above zero")
    for name in ("fc_noise_v_rthz", "fb_noise_a_rthz"):
        if not np.all(np.asarray(parameters[name]) > 0):
            raise ModelError(f"parameter {name} is not a positive density")
    for name in EDGE_NAMES:
        edge = parameters.get("edges", {}).get(name)
        if edge is None:
            raise ModelError(f"edge {name} is missing")
        arrays = [np.asarray(edge.get(key, []), dtype=float) for key in ("time_s", "vx_c", "vout_c")]
        if len(arrays[0]) < 2 or any(len(array) != len(arrays[0]) for array in arrays) \
                or not all(np.all(np.isfinite(array)) for array in arrays):
            raise ModelError(f"edge {name} is not a charge table")
    return parameters


def load_parameters(path):
    try:
        with open(path) as handle:
            parameters = json.load(handle)
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: {error}") from None
    if not isinstance(parameters, dict):
        raise ModelError(f"{path}: not a table of parameters")
    return check_parameters(parameters)


# Recording preamplifier

def midband_gain(p):
    """Gain CI/CF (inverting), less the error of ota_fc's finite open-loop gain."""
    # An Integrated System for Simultaneous, Multichannel Neuronal Stimulation and Recording, Section II-B-1
    open_loop = p["fc_gm_s"] / p["fc_out_s"]
    return p["ci_f"] / (p["cf_f"] + (p["ci_f"] + p["cf_f"] + p["cin_f"]) / open_loop)


def high_pass_hz(p):
    # An Integrated System for Simultaneous, Multichannel Neuronal Stimulation and Recording,
    # Section II-B-1, equation (2): p_HP = gmf / CF
    return p["fb_normal_gm_s"] / (2 * math.pi * p["cf_f"])


def fast_tau_s(p):
    # the same pole with ota_fb's fast tail, which SETTLE relies on
    return p["cf_f"] / p["fb_fast_gm_s"]


def low_pass_hz(p):
    # An Integrated System for Simultaneous, Multichannel Neuronal Stimulation and Recording,
    # Section II-B-1, equation (3), with the output load CL added to the feedback network
    total = p["ci_f"] + p["cf_f"] + p["cin_f"]
    return p["fc_gm_s"] * p["cf_f"] / (2 * math.pi * (p["cl_f"] * total + p["cf_f"] * (p["ci_f"] + p["cin_f"])))


def rhp_zero_hz(p):
    # An Integrated System for Simultaneous, Multichannel Neuronal Stimulation and Recording,
    # Section II-B-1, equation (4)
    return p["fc_gm_s"] / (2 * math.pi * p["cf_f"])


def thermal_noise_density(p, frequency):
    """Input-referred thermal noise density (V/rtHz) of ota_fc and ota_fb, for comparison with .noise."""
    kt = BOLTZMANN * (p["temp_c"] + 273.15)
    frequency = np.asarray(frequency, dtype=float)
    # An Integrated System for Simultaneous, Multichannel Neuronal Stimulation and Recording,
    # Section II-B-1, equation (5), referred to the input by CI
    forward = ((p["ci_f"] + p["cf_f"] + p["cin_f"]) / p["ci_f"]) ** 2 * 16 * kt / (3 * p["fc_gm_s"])
    # An Integrated System for Simultaneous, Multichannel Neuronal Stimulation and Recording,
    # Section II-B-1, equations (6) and (7), the feedback OTA's noise shaped by CF
    shaping = 1 / (1 + (2 * math.pi * frequency * p["cf_f"] / p["fb_normal_gm_s"]) ** 2)
    feedback = shaping * 32 * kt / (3 * p["fb_normal_gm_s"]) / midband_gain(p) ** 2
    return np.sqrt(forward + feedback)


def block_spectrum(p, name, frequency):
    """A block run's spectrum at the given frequencies, held flat beyond its ends. A name with _re and
    _im parts gives a complex spectrum."""
    frequency = np.clip(np.asarray(frequency, dtype=float), p["block_hz"][0], p["block_hz"][-1])
    axis = np.log(p["block_hz"])
    if name in p:
        return np.interp(np.log(frequency), axis, p[name])
    return np.interp(np.log(frequency), axis, p[name + "_re"]) + 1j * np.interp(np.log(frequency), axis, p[name + "_im"])


def recording_gain(p, frequency):
    """VOUT over the electrode source in the band: -CI/CF with the high-pass pole (2)."""
    ratio = 1j * np.asarray(frequency, dtype=float) / high_pass_hz(p)
    return -midband_gain(p) * ratio / (1 + ratio)


def output_noise_density(p, frequency):
    """Noise density at VOUT (V/rtHz) from ota_fc and ota_fb, each from its own block run."""
    frequency = np.asarray(frequency, dtype=float)
    shaping = np.abs(recording_gain(p, frequency)) / midband_gain(p)
    # An Integrated System for Simultaneous, Multichannel Neuronal Stimulation and Recording,
    # Section II-B-1, equation (5) with the parasitic Cin kept, ota_fc's own input density in place of
    # 16kT/(3 gm), and the high-pass pole (2), below which ota_fb holds VOUT
    forward = ((p["ci_f"] + p["cf_f"] + p["cin_f"]) / p["cf_f"] * shaping) ** 2 \
        * block_spectrum(p, "fc_noise_v_rthz", frequency) ** 2
    # equation (7): ota_fb's output current noise, gmf^2 times (6), into gmf in parallel with CF
    feedback = block_spectrum(p, "fb_noise_a_rthz", frequency) ** 2 \
        / np.abs(p["fb_normal_gm_s"] + 2j * math.pi * frequency * p["cf_f"]) ** 2
    return np.sqrt(forward + feedback)


def electrode_noise_density(p, frequency):
    """Thermal noise of the electrode (V/rtHz), 4kT Re(Z) with Z = Rs + Rleak || Ce."""
    # An Integrated System for Simultaneous, Multichannel Neuronal Stimulation and Recording,
    # Section II-A, equation (1)
    kt = BOLTZMANN * (p["temp_c"] + 273.15)
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    leak = p["electrode_leak_ohm"]
    real = p["electrode_rs_ohm"] + leak / (1 + (omega * leak * p["electrode_ce_f"]) ** 2)
    return np.sqrt(4 * kt * real)


def input_noise_density(p, frequency):
    """Noise density referred to the electrode source (V/rtHz), as .noise reports it."""
    # An Integrated System for Simultaneous, Multichannel Neuronal Stimulation and Recording,
    # Section II-B-1, equation (8): the output noise over the recording gain, with the pole (2) kept in
    # the gain rather than the midband ratio, since .noise refers through the whole transfer
    referred = output_noise_density(p, frequency) / np.abs(recording_gain(p, frequency))
    return np.sqrt(referred ** 2 + electrode_noise_density(p, frequency) ** 2)


def supply_currents(p, frequency):
    """Currents into vx and into VOUT per volt of VDD: each block's own path, and the path through its
    bias current, which the bias block makes follow VDD."""
    ib_fc = block_spectrum(p, "ib_fc_per_vdd", frequency)
    ib_fb = block_spectrum(p, "ib_fb_per_vdd", frequency)
    into_vx = block_spectrum(p, "vx_per_vdd", frequency) + block_spectrum(p, "vx_per_ib_fc", frequency) * ib_fc \
        + block_spectrum(p, "vx_per_ib_fb", frequency) * ib_fb
    into_vout = block_spectrum(p, "vout_per_vdd", frequency) \
        + block_spectrum(p, "vout_per_ib_fc", frequency) * ib_fc \
        + block_spectrum(p, "vout_per_ib_fb", frequency) * ib_fb
    return into_vx, into_vout


def supply_referred(p, frequency):
    """Supply ripple referred to the electrode source (V per V of VDD), complex."""
    frequency = np.asarray(frequency, dtype=float)
    into_vx, into_vout = supply_currents(p, frequency)
    # A current into vx takes the path of ota_fb's noise current in (7), and over the gain (2) it is the
    # current over j 2 pi f CI. ota_fc's input cancels a current into VOUT, which therefore acts as a
    # voltage i / gm in series with ota_fc's input and is referred like its noise in (5).
    through_feedback = into_vx / (2j * math.pi * frequency * p["ci_f"])
    through_forward = -(p["ci_f"] + p["cf_f"] + p["cin_f"]) / p["ci_f"] * into_vout / p["fc_gm_s"]
    return through_feedback + through_forward


def band_noise(frequency, density, low, high):
    """rms of a density (V/rtHz) integrated from low to high Hz."""
    # An Integrated System for Simultaneous, Multichannel Neuronal Stimulation and Recording,
    # Section II-B-1, equation (8) integrates the same way
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if not frequency[0] <= low < high <= frequency[-1]:
        raise ModelError(f"band {low}..{high} Hz is outside the spectrum {frequency[0]}..{frequency[-1]} Hz")
    grid = np.geomspace(low, high, 2000)
    power = np.interp(np.log(grid), np.log(frequency), density ** 2)
    return float(math.sqrt(np.trapezoid(power, grid)))


# Discharge loop

def electrode_pole_hz(p):
    # An Integrated System for Simultaneous, Multichannel Neuronal Stimulation and Recording,
    # Section II-B-3, equation (11): p_d = 1 / (rs CI)
    return 1 / (2 * math.pi * p["electrode_rs_ohm"] * p["ci_f"])


def electrode_zero_hz(p):
    # An Integrated System for Simultaneous, Multichannel Neuronal Stimulation and Recording,
    # Section II-B-3, equation (12): z_d = 1 / (rs ce)
    return 1 / (2 * math.pi * p["electrode_rs_ohm"] * p["electrode_ce_f"])


def discharge_loop_gain(p):
    # An Integrated System for Simultaneous, Multichannel Neuronal Stimulation and Recording,
    # Section II-B-3, equation (13) with rout far above rs, times the recording gain
    return p["dis_gm_s"] * p["electrode_rs_ohm"] * midband_gain(p)


def discharge_tau_s(p):
    """Linear decay of the electrode's error in DISCHARGE, set by the electrode zero and the loop gain."""
    # An Integrated System for Simultaneous, Multichannel Neuronal Stimulation and Recording,
    # Section II-B-3: the dominant pole moves toward the electrode zero (12) as the loop gain grows
    return p["electrode_ce_f"] * (p["electrode_rs_ohm"] + 1 / (p["dis_gm_s"] * midband_gain(p)))


def discharge_slew_s(p, charge):
    """Time to return a charge at the discharge amplifier's tail limit."""
    # An Integrated System for Simultaneous, Multichannel Neuronal Stimulation and Recording,
    # Section II-B-3: slew-rate limiting during discharge
    return abs(charge) / (p["dis_source_a"] if charge > 0 else p["dis_sink_a"])


# Sequencer

SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
               "f": 1e-15}


def spice_number(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not found:
        raise ModelError(f"{text!r} is not a SPICE number")
    return float(found.group(1)) * SPICE_SCALE.get(found.group(2), 1.0)


def read_sequencer(text):
    """Durations in cycles and the controls of every mode, from the sequencer's SystemVerilog."""
    durations = {name.lower(): int(value) for name, value in
                 re.findall(r"parameter\s+int\s+unsigned\s+(\w+)_CYCLES\s*=\s*(\d+)", text)}
    order = re.search(r"typedef\s+struct\s+packed\s*\{\s*logic\s+([\w\s,]+);", text)
    if not order:
        raise ModelError("no control order in the sequencer")
    names = [name.strip() for name in order.group(1).split(",")]
    controls = {}
    for mode, bits in re.findall(r"^\s*(\w+):\s+return\s+'\{([01,\s]+)\};", text, re.M):
        values = [int(bit) for bit in bits.split(",")]
        if len(values) != len(names):
            raise ModelError(f"mode {mode} has {len(values)} controls, expected {len(names)}")
        controls[mode] = dict(zip(names, values))
    for name in ("bias", "init", "restore", "settle", "stim", "discharge"):
        if name not in durations:
            raise ModelError(f"no {name.upper()}_CYCLES in the sequencer")
    if set(CONTROLS) - set(names) or "OFF" not in controls:
        raise ModelError("the sequencer's controls are not those of the channel")
    return durations, controls


def sequence(durations, clock_delay, clock_period, reset_release, wake_edges, stim_edges, stop):
    """Modes of the sequencer after each rising clock edge, as (time, mode), as rtl/seq.sv runs them.
    wake_edges and stim_edges are (time, level)."""
    def level(edges, time):
        state = 0
        for edge_time, value in edges:
            if edge_time <= time:
                state = value
        return state

    mode, count = "OFF", 0
    wake_sync, stim_sync, stim_last = [0, 0], [0, 0], 0
    modes = [(0.0, "OFF")]
    time = clock_delay
    while time < stop:
        if time >= reset_release:
            wake_level = wake_sync[1]
            stim_edge = stim_sync[1] and not stim_last
            next_mode, next_count = mode, max(count - 1, 0)
            if mode == "OFF" and wake_level:
                next_mode, next_count = "BIAS", durations["bias"] - 1
            elif mode == "BIAS" and count == 0:
                next_mode, next_count = "INIT", durations["init"] - 1
            elif mode == "INIT" and count == 0:
                next_mode = "INIT_END"
            elif mode == "INIT_END":
                next_mode, next_count = "RESTORE", durations["restore"] - 1
            elif mode == "RESTORE" and count == 0:
                next_mode = "RESTORE_END"
            elif mode in ("RESTORE_END", "DISCHARGE_END"):
                next_mode, next_count = "SETTLE", durations["settle"] - 1
            elif mode == "SETTLE" and count == 0:
                next_mode = "RECORD" if wake_level else "OFF_START"
            elif mode == "RECORD":
                if not wake_level:
                    next_mode = "OFF_START"
                elif stim_edge:
                    next_mode = "STIM_START"
            elif mode == "STIM_START":
                next_mode, next_count = "STIM_POS", durations["stim"] - 1
            elif mode == "STIM_POS" and count == 0:
                next_mode, next_count = "STIM_NEG", durations["stim"] - 1
            elif mode == "STIM_NEG" and count == 0:
                next_mode = "STIM_END"
            elif mode == "STIM_END":
                next_mode, next_count = "DISCHARGE", durations["discharge"] - 1
            elif mode == "DISCHARGE" and count == 0:
                next_mode = "DISCHARGE_END"
            elif mode == "OFF_START":
                next_mode = "OFF"
            wake_sync = [level(wake_edges, time), wake_sync[0]]
            stim_last = stim_sync[1]
            stim_sync = [level(stim_edges, time), stim_sync[0]]
            if next_mode != mode:
                modes.append((time, next_mode))
            mode, count = next_mode, next_count
        time += clock_period
    return modes


# Time-domain model

class Channel:
    """Piecewise-linear state model of the electrode, the preamplifier's two nodes and the discharge loop.
    The states are the voltage on the electrode's Ce, the charge on vx and the charge on VOUT. Each
    amplifier is a transconductance with its own current limit, and each combination of mode and limits is
    a linear system that is stepped exactly (matrix exponential) with a fixed step."""

    def __init__(self, parameters, controls, step):
        self.p = check_parameters(parameters)
        self.controls = controls
        self.step = step
        self.cache = {}
        p = self.p
        self.total = p["ci_f"] + p["cf_f"] + p["cin_f"]
        self.nodes = np.array([[self.total, -p["cf_f"]], [-p["cf_f"], p["cl_f"] + p["cf_f"]]])
        self.inverse = np.linalg.inv(self.nodes)
        self.edges = {}
        for name in EDGE_NAMES:
            edge = p["edges"][name]
            self.edges[name] = tuple(np.asarray(edge[key], dtype=float) for key in ("time_s", "vx_c", "vout_c"))

    def settled(self):
        """VOUT - VREF at the RECORD operating point: where ota_fb's normal-state current is zero."""
        return self.p["fb_normal_offset_v"]

    def node_voltages(self, state, electrode):
        """vx and VOUT against VREF from the two charges and the electrode voltage."""
        charge_x, charge_out = state[1], state[2]
        return self.inverse @ np.array([charge_x + self.p["ci_f"] * electrode, charge_out])

    def currents(self, state, source, mode, limits=None):
        """Derivatives of the state and the region of each limiter, for inputs source (electrode source
        against VREF, offset included) and the mode's controls. With limits given, each limiter is held in
        that region, which makes the result affine in state and source."""
        p = self.p
        c = self.controls[mode]
        vc = state[0]
        open_electrode = source + vc
        regions = {}

        def limit(name, value, low, high):
            if limits is not None:
                region = limits[name]
            else:
                region = -1 if value < low else (1 if value > high else 0)
            regions[name] = region
            return low if region < 0 else (high if region > 0 else value)

        # stimulation buffer, a follower with a current limit (An Integrated System for Simultaneous,
        # Multichannel Neuronal Stimulation and Recording, Section II-B-2)
        stim = 0.0
        if c["stim_en"] and c["en_bias"]:
            target = p["stim_pos_v"] if c["stim_ph"] else p["stim_neg_v"]
            stim = limit("stim", (target - open_electrode) / p["electrode_rs_ohm"], -p["stim_sink_a"],
                         p["stim_source_a"])

        # discharge loop (An Integrated System for Simultaneous, Multichannel Neuronal Stimulation and
        # Recording, Section II-B-3, Fig. 8). ELEC depends on VOUT through the amplifier and VOUT on ELEC
        # through CI, which is affine in the linear region and solved directly.
        drive = stim
        electrode = open_electrode + p["electrode_rs_ohm"] * stim
        if c["dis"] and c["en_bias"]:
            low, high = -p["dis_sink_a"], p["dis_source_a"]
            base = self.node_voltages(state, 0.0)[1]
            slope = self.node_voltages(state, 1.0)[1] - base
            gain = p["dis_gm_s"] * p["electrode_rs_ohm"]
            linear = (open_electrode + p["electrode_rs_ohm"] * (stim + p["dis_gm_s"] * (base - p["dis_offset_v"]))) \
                / (1 - gain * slope)
            wanted = p["dis_gm_s"] * (base + slope * linear - p["dis_offset_v"])
            discharge = limit("dis", wanted, low, high)
            if regions["dis"] == 0:
                electrode = linear
            else:
                electrode = open_electrode + p["electrode_rs_ohm"] * (stim + discharge)
            drive = stim + discharge

        vx, vout = self.node_voltages(state, electrode)

        # ota_fb into vx
        feedback = 0.0
        if c["en_bias"]:
            if c["hold"]:
                feedback = p["fb_hold_a"]
            elif c["fast"]:
                feedback = limit("fb", p["fb_fast_gm_s"] * (vout - p["fb_fast_offset_v"]), -p["fb_fast_max_a"],
                                 p["fb_fast_max_a"])
            else:
                feedback = limit("fb", p["fb_normal_gm_s"] * (vout - p["fb_normal_offset_v"]),
                                 -p["fb_normal_max_a"], p["fb_normal_max_a"])

        # ota_fc into VOUT, and the INIT switch across CF
        forward = 0.0
        switch = 0.0
        if c["en_amp"] and c["en_bias"]:
            forward = limit("fc", -p["fc_gm_s"] * (vx - p["fc_offset_v"]) - p["fc_out_s"] * vout,
                            -p["fc_max_a"], p["fc_max_a"])
            # VOUT stops at the supply rails: there ota_fc's output devices hold it, modelled as its own gm
            top, bottom = p["vdd_v"] - p["vref_v"], -p["vref_v"]
            if limits is not None:
                rail = limits["rail"]
            else:
                rail = 1 if vout >= top and forward > 0 else (-1 if vout <= bottom and forward < 0 else 0)
            regions["rail"] = rail
            if rail:
                forward = p["fc_gm_s"] * ((top if rail > 0 else bottom) - vout)
        if c["init"]:
            switch = p["init_switch_s"] * (vout - vx)

        electrode_current = drive - vc / p["electrode_leak_ohm"]
        derivative = np.array([electrode_current / p["electrode_ce_f"], feedback + switch, forward - switch])
        return derivative, regions, electrode, vout

    def system(self, mode, limits):
        """The exact one-step update of the affine system of one mode and one set of limiter regions."""
        key = (mode, tuple(sorted(limits.items())))
        if key not in self.cache:
            origin, _, _, _ = self.currents(np.zeros(3), 0.0, mode, limits)
            matrix = np.zeros((4, 4))
            for column in range(3):
                unit = np.zeros(3)
                unit[column] = 1.0
                matrix[:3, column] = self.currents(unit, 0.0, mode, limits)[0] - origin
            matrix[:3, 3] = origin
            # the source enters as a fourth, held input
            source_column = self.currents(np.zeros(3), 1.0, mode, limits)[0] - origin
            augmented = np.zeros((5, 5))
            augmented[:4, :4] = matrix
            augmented[:3, 4] = source_column
            self.cache[key] = linalg.expm(augmented * self.step)
        return self.cache[key]

    def run(self, modes, stop, source, initial_vx, initial_vout):
        """Fixed-step run through a mode schedule. source is the electrode's source against VREF (offset,
        spikes and input-referred noise) at every step. Returns time, VOUT, ELEC and the mode of every step."""
        p = self.p
        count = int(round(stop / self.step))
        if len(source) < count:
            raise ModelError("the source is shorter than the run")
        time = np.arange(count) * self.step
        schedule = np.zeros(count, dtype=int)
        names = [mode for _, mode in modes]
        for index, (start, _) in enumerate(modes):
            schedule[time >= start - 1e-12] = index
        electrode0 = source[0]
        vout0 = initial_vout
        charge_x = self.total * initial_vx - p["cf_f"] * vout0 - p["ci_f"] * electrode0
        charge_out = (p["cl_f"] + p["cf_f"]) * vout0 - p["cf_f"] * initial_vx
        state = np.array([0.0, charge_x, charge_out])
        kicks = self.kicks(modes, count)
        top, bottom = p["vdd_v"] - p["vref_v"], -p["vref_v"]
        vout = np.zeros(count)
        electrode = np.zeros(count)
        for k in range(count):
            mode = names[schedule[k]]
            _, regions, electrode[k], vout[k] = self.currents(state, source[k], mode)
            extended = np.concatenate([state, [1.0, source[k]]])
            if any(regions.values()):
                # A limiter stays in its limit only if the linear step would end beyond it too. Deciding on
                # the start of the step alone makes the fast loops chatter at steps far above their time
                # constants, which biases VOUT by tens of millivolts.
                # The rail is kept as found, since a linear step runs far past it.
                linear = {name: region if name == "rail" else 0 for name, region in regions.items()}
                trial = (self.system(mode, linear) @ extended)[:3]
                ending = self.currents(trial, source[k], mode)[1]
                regions = {name: region if name == "rail" or ending.get(name) == region else 0
                           for name, region in regions.items()}
            after = (self.system(mode, regions) @ extended)[:3]
            if "rail" in regions and not regions["rail"]:
                # a step that would carry VOUT past a rail is taken at the rail instead
                end = self.node_voltages(after, electrode[k])[1]
                if not bottom < end < top:
                    regions["rail"] = 1 if end >= top else -1
                    after = (self.system(mode, regions) @ extended)[:3]
            state = after
            state[1] += kicks[0][k]
            state[2] += kicks[1][k]
        return time, vout, electrode, np.array(names)[schedule]

    def kicks(self, modes, count):
        """Charge that ota_fb's and the INIT switch's control edges put on vx and VOUT in every step, from
        the block runs of those edges."""
        added = np.zeros((2, count))
        previous = self.controls["OFF"]
        for start, mode in modes:
            current = self.controls[mode]
            for name in self.edge_names(previous, current):
                times, charge_x, charge_out = self.edges[name]
                for row, charge in enumerate((charge_x, charge_out)):
                    steps = np.arange(int(start / self.step), min(count, int((start + times[-1]) / self.step) + 2))
                    cumulative = np.interp(steps * self.step - start + self.step, times, charge, left=0.0)
                    added[row, steps] += np.diff(np.concatenate([[0.0], cumulative]))
            previous = current
        return added

    @staticmethod
    def edge_names(before, after):
        names = []
        if before["init"] and not after["init"]:
            names.append("init_fall")
        if not before["hold"] and after["hold"] and after["en_bias"]:
            names.append("hold_rise" if after["fast"] else "hold_rise_normal")
        if before["hold"] and not after["hold"] and after["en_bias"]:
            names.append("hold_fall")
        if before["fast"] and not after["fast"] and not after["hold"] and after["en_bias"]:
            names.append("fast_fall")
        if not before["fast"] and after["fast"] and after["hold"] and before["en_bias"]:
            names.append("fast_rise_held")
        return names

    def record_transfer(self, frequency, injected=None):
        """VOUT over the electrode source in RECORD, from the same linear system that the runs step. With
        injected given as currents (into vx, into VOUT), VOUT per unit of those instead."""
        limits = {"fb": 0, "fc": 0, "rail": 0}
        origin = self.currents(np.zeros(3), 0.0, "RECORD", limits)[0]
        matrix = np.zeros((3, 3))
        output = np.zeros(3)
        for column in range(3):
            unit = np.zeros(3)
            unit[column] = 1.0
            matrix[:, column] = self.currents(unit, 0.0, "RECORD", limits)[0] - origin
            output[column] = self.node_voltages(unit, 0.0)[1] - self.node_voltages(np.zeros(3), 0.0)[1]
        drive = self.currents(np.zeros(3), 1.0, "RECORD", limits)[0] - origin
        feedthrough = self.node_voltages(np.zeros(3), 1.0)[1] - self.node_voltages(np.zeros(3), 0.0)[1]
        if injected is not None:
            drive = np.array([0.0, injected[0], injected[1]], dtype=complex)
            feedthrough = 0.0
        response = []
        for f in np.atleast_1d(frequency):
            s = 2j * math.pi * f
            response.append(output @ np.linalg.solve(s * np.eye(3) - matrix, drive) + feedthrough)
        return np.array(response)


# Measurements on model runs

def last_exit(time, signal, center, band, start, stop):
    """Time after start of the last sample outside center +/- band, up to stop."""
    if band <= 0:
        raise ModelError(f"band {band} is not positive")
    if stop > time[-1] or start < time[0] or stop <= start:
        raise ModelError(f"watch {start}..{stop} s is not inside the run {time[0]}..{time[-1]} s")
    inside = (time >= start) & (time <= stop)
    outside = np.abs(signal[inside] - center) > band
    if outside[-1]:
        raise ModelError(f"still {signal[inside][-1] - center:+.4g} V from the settled value at {stop} s")
    if not outside.any():
        return 0.0
    return float(time[inside][np.nonzero(outside)[0][-1]] - start)


def band_power(samples, step, low, high, transfer=None):
    """Power of a record from low to high Hz, each bin divided by |transfer(f)|^2 where one is given."""
    samples = np.asarray(samples, dtype=float) - np.mean(samples)
    count = len(samples)
    if count * step < 2 / low:
        raise ModelError(f"a window of {count * step:.3g} s is too short for {low} Hz")
    spectrum = np.fft.rfft(samples)
    frequency = np.fft.rfftfreq(count, step)
    inside = (frequency >= low) & (frequency <= high)
    power = 2 * np.abs(spectrum[inside]) ** 2 / count ** 2
    if transfer is not None:
        power = power / np.abs(transfer(frequency[inside])) ** 2
    return float(power.sum())


def windows(modes_per_step, name="RECORD", shortest=1):
    """(start, stop) index pairs of every stretch in one mode."""
    inside = np.concatenate([[False], modes_per_step == name, [False]])
    changes = np.flatnonzero(np.diff(inside.astype(int)))
    return [(a, b) for a, b in zip(changes[::2], changes[1::2]) if b - a >= shortest]


def record_noise(residual, modes_per_step, step, low, high, transfer, shortest):
    """Input-referred rms of a residual over every RECORD stretch, from low to high Hz."""
    found = windows(modes_per_step, "RECORD", shortest)
    if not found:
        raise ModelError("no RECORD stretch long enough for the band")
    energy = sum(band_power(residual[a:b], step, low, high, transfer) * (b - a) for a, b in found)
    return math.sqrt(energy / sum(b - a for a, b in found))


# Record inputs

def noise_from_density(frequency, density, count, step, generator):
    """Gaussian noise whose one-sided density follows a spectrum (V/rtHz), flat beyond its ends."""
    bins = np.fft.rfftfreq(count, step)
    clipped = np.clip(bins, frequency[0], frequency[-1])
    amplitude = np.interp(np.log(clipped), np.log(frequency), density)
    white = np.fft.rfft(generator.standard_normal(count))
    shaped = white * amplitude * math.sqrt(0.5 / step)
    shaped[0] = 0.0
    return np.fft.irfft(shaped, count)


def through_supply(ripple, step, p):
    """Input-referred supply ripple: each bin times the model's own supply path."""
    count = len(ripple)
    bins = np.fft.rfftfreq(count, step)
    referred = np.zeros(len(bins), dtype=complex)
    referred[1:] = supply_referred(p, bins[1:])
    return np.fft.irfft(np.fft.rfft(ripple) * referred, count)


def spike_shapes(step, amplitudes):
    """Extracellular spike shapes: a sharp trough and a slower positive phase, of a few widths."""
    shapes = []
    for index, amplitude in enumerate(amplitudes):
        width = 0.25e-3 * (1 + 0.5 * index)
        t = np.arange(0, 8 * width, step)
        trough = -np.exp(-0.5 * ((t - 1.5 * width) / (0.5 * width)) ** 2)
        rebound = 0.35 * np.exp(-0.5 * ((t - 3.5 * width) / (1.2 * width)) ** 2)
        shape = trough + rebound
        shapes.append(amplitude * shape / np.max(np.abs(shape)))
    return shapes


def spike_train(count, step, rate, amplitudes, generator):
    """Poisson spike times with a shape drawn for each spike."""
    train = np.zeros(count)
    shapes = spike_shapes(step, amplitudes)
    time = generator.exponential(1 / rate)
    while time < count * step:
        shape = shapes[generator.integers(len(shapes))]
        start = int(time / step)
        stop = min(count, start + len(shape))
        train[start:stop] += shape[:stop - start]
        time += generator.exponential(1 / rate)
    return train


def controller_ripple(count, step, clock_hz, clock_v, burst_hz, burst_v, phase):
    """VDD ripple of a digital controller on the shared supply: its clock and harmonics, and a square load
    step at its burst rate."""
    t = np.arange(count) * step
    ripple = np.zeros(count)
    for harmonic, amplitude in enumerate(clock_v, 1):
        ripple += amplitude * np.sin(2 * math.pi * harmonic * clock_hz * t + phase)
    ripple += burst_v * (signal.square(2 * math.pi * burst_hz * t) + 1) / 2 - burst_v / 2
    return ripple
