"""Known answers for the behavioural model and the model testbench's readers."""

import importlib.util
import json
import math
import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
from model import channel  # noqa: E402

# the testbench is benches/model.py, loaded under another name so that it does not hide the package
_spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

CI = 7.5e-12
CF = 150e-15
GM_NORMAL = 2 * math.pi * CF * 40.0
GM_FAST = 6e-9


def parameters(**changes):
    """A plausible parameter set with round numbers, and edges that put no charge anywhere."""
    quiet = {"time_s": [0.0, 1e-6], "vx_c": [0.0, 0.0], "vout_c": [0.0, 0.0]}
    p = {
        "ci_f": CI, "cf_f": CF, "cin_f": 0.4e-12, "cl_f": 2e-12,
        "fc_gm_s": 60e-6, "fc_out_s": 1e-12, "fc_offset_v": 0.0, "fc_max_a": 2e-6, "init_switch_s": 40e-6,
        "fb_fast_gm_s": GM_FAST, "fb_fast_offset_v": 0.0, "fb_fast_max_a": 1e-9,
        "fb_normal_gm_s": GM_NORMAL, "fb_normal_offset_v": 0.0, "fb_normal_max_a": 5e-12, "fb_hold_a": 0.0,
        "dis_gm_s": 22e-6, "dis_offset_v": 0.0, "dis_source_a": 10e-6, "dis_sink_a": 5e-6,
        "stim_source_a": 80e-6, "stim_sink_a": 40e-6, "stim_pos_v": 0.5, "stim_neg_v": -0.5,
        "electrode_rs_ohm": 10e3, "electrode_ce_f": 3e-9, "electrode_leak_ohm": 1e9, "electrode_offset_v": 0.1,
        "vdd_v": 3.3, "vref_v": 1.5, "temp_c": 27.0,
        "block_hz": [1.0, 1e6], "fc_noise_v_rthz": [10e-9, 10e-9], "fb_noise_a_rthz": [1e-15, 1e-15],
        "edges": {name: dict(quiet) for name in channel.EDGE_NAMES},
    }
    for name in channel.SUPPLY_PATHS:
        p[name + "_re"], p[name + "_im"] = [0.0, 0.0], [0.0, 0.0]
    p.update(changes)
    return p


def flat(value):
    """A complex block spectrum that is the same at every frequency, as its two parts."""
    return {"re": [value.real, value.real], "im": [value.imag, value.imag]}


def with_paths(**paths):
    changes = {}
    for name, value in paths.items():
        parts = flat(complex(value))
        changes[name + "_re"], changes[name + "_im"] = parts["re"], parts["im"]
    return parameters(**changes)


def thermal(p, resistance):
    return 4 * channel.BOLTZMANN * (p["temp_c"] + 273.15) * resistance


def controls():
    with open(os.path.join(ROOT, "rtl", "seq.sv")) as handle:
        return channel.read_sequencer(handle.read())


class Equations(unittest.TestCase):
    def test_gain_is_ci_over_cf_with_a_large_open_loop_gain(self):
        self.assertAlmostEqual(channel.midband_gain(parameters(fc_out_s=1e-20)), CI / CF, delta=1e-6 * CI / CF)

    def test_finite_open_loop_gain_lowers_the_gain(self):
        p = parameters(fc_out_s=60e-6 / 1000)
        expected = CI / (CF + (CI + CF + 0.4e-12) / 1000)
        self.assertAlmostEqual(channel.midband_gain(p), expected, delta=1e-9 * expected)

    def test_high_pass_corner_and_fast_tau(self):
        p = parameters()
        self.assertAlmostEqual(channel.high_pass_hz(p), 40.0, places=9)
        self.assertAlmostEqual(channel.fast_tau_s(p), CF / GM_FAST, places=15)

    def test_low_pass_corner_follows_the_load(self):
        light, heavy = parameters(cl_f=1e-12), parameters(cl_f=4e-12)
        self.assertGreater(channel.low_pass_hz(light), 1.9 * channel.low_pass_hz(heavy) * 0.99)
        total = CI + CF + 0.4e-12
        expected = 60e-6 * CF / (2 * math.pi * (2e-12 * total + CF * (CI + 0.4e-12)))
        self.assertAlmostEqual(channel.low_pass_hz(parameters()), expected, delta=1e-9 * expected)

    def test_electrode_zero_and_pole(self):
        p = parameters()
        self.assertAlmostEqual(channel.electrode_zero_hz(p), 1 / (2 * math.pi * 10e3 * 3e-9), places=6)
        self.assertAlmostEqual(channel.electrode_pole_hz(p), 1 / (2 * math.pi * 10e3 * CI), places=3)

    def test_slew_picks_the_limit_of_each_direction(self):
        p = parameters()
        self.assertAlmostEqual(channel.discharge_slew_s(p, 1e-9), 1e-9 / 10e-6)
        self.assertAlmostEqual(channel.discharge_slew_s(p, -1e-9), 1e-9 / 5e-6)

    def test_flat_density_over_the_band(self):
        rms = channel.band_noise([1.0, 1e5], [50e-9, 50e-9], 100, 5e3)
        self.assertAlmostEqual(rms, 50e-9 * math.sqrt(4900), delta=1e-3 * rms)

    def test_band_outside_the_spectrum_fails(self):
        with self.assertRaises(channel.ModelError):
            channel.band_noise([200.0, 1e5], [50e-9, 50e-9], 100, 5e3)


class Noise(unittest.TestCase):
    TOTAL = CI + CF + 0.4e-12

    def test_forward_noise_is_referred_by_the_capacitor_ratio(self):
        p = parameters(fb_noise_a_rthz=[1e-30, 1e-30])
        frequency = np.array([1e3, 4e3])
        electrode = channel.electrode_noise_density(p, frequency)
        expected = np.sqrt((self.TOTAL / CI * 10e-9) ** 2 + electrode ** 2)
        np.testing.assert_allclose(channel.input_noise_density(p, frequency), expected, rtol=1e-3)

    def test_electrode_noise_is_4kt_re_z(self):
        p = parameters()
        omega = 2 * math.pi * 1e3
        real = 10e3 + 1e9 / (1 + (omega * 1e9 * 3e-9) ** 2)
        self.assertAlmostEqual(channel.electrode_noise_density(p, [1e3])[0], math.sqrt(thermal(p, real)),
                               delta=1e-6 * math.sqrt(thermal(p, real)))

    def test_feedback_noise_at_the_output_follows_equation_7(self):
        p = parameters(fc_noise_v_rthz=[1e-30, 1e-30])
        for f in (10.0, 40.0, 1e3):
            expected = 1e-15 / abs(GM_NORMAL + 2j * math.pi * f * CF)
            self.assertAlmostEqual(channel.output_noise_density(p, [f])[0], expected, delta=1e-6 * expected)

    def test_feedback_noise_at_the_input_is_the_current_over_2_pi_f_ci(self):
        p = parameters(fc_noise_v_rthz=[1e-30, 1e-30], electrode_rs_ohm=1e-9, electrode_leak_ohm=1e-9)
        for f in (100.0, 1e3, 5e3):
            expected = 1e-15 / (2 * math.pi * f * CI) / (channel.midband_gain(p) * CF / CI)
            self.assertAlmostEqual(channel.input_noise_density(p, [f])[0], expected, delta=1e-3 * expected)

    def test_band_noise_on_known_numbers(self):
        # 10 nV/rtHz at ota_fc, 1 fA/rtHz from ota_fb and the 10 kohm electrode, 100 Hz to 5 kHz
        p = parameters()
        grid = np.geomspace(100, 5e3, 4000)
        rms = channel.band_noise(grid, channel.input_noise_density(p, grid), 100, 5e3)
        gain = channel.midband_gain(p) * CF / CI
        feedback = (1e-15 / (2 * math.pi * CI * gain)) ** 2 * (1 / 100 - 1 / 5e3)
        leak = thermal(p, 1e9) / (2 * math.pi * 1e9 * 3e-9) * (
            math.atan(2 * math.pi * 5e3 * 1e9 * 3e-9) - math.atan(2 * math.pi * 100 * 1e9 * 3e-9))
        expected = math.sqrt(((self.TOTAL / CI * 10e-9) ** 2 + thermal(p, 10e3)) * 4900 + feedback + leak)
        self.assertAlmostEqual(rms, expected, delta=2e-3 * expected)

    def test_block_spectrum_is_held_flat_beyond_its_ends(self):
        p = parameters(fc_noise_v_rthz=[10e-9, 20e-9])
        self.assertAlmostEqual(channel.block_spectrum(p, "fc_noise_v_rthz", [0.1])[0], 10e-9)
        self.assertAlmostEqual(channel.block_spectrum(p, "fc_noise_v_rthz", [1e7])[0], 20e-9)
        self.assertAlmostEqual(channel.block_spectrum(p, "fc_noise_v_rthz", [1e3])[0], 15e-9)


class Supply(unittest.TestCase):
    def test_bias_paths_add_to_the_blocks_own(self):
        p = with_paths(ib_fc_per_vdd=1e-6, ib_fb_per_vdd=2e-7j, vx_per_vdd=1e-13, vout_per_vdd=3e-9,
                       vx_per_ib_fc=1e-6, vout_per_ib_fc=0.01, vx_per_ib_fb=1e-5, vout_per_ib_fb=0.02)
        into_vx, into_vout = channel.supply_currents(p, [1e3])
        self.assertAlmostEqual(into_vx[0], 1e-13 + 1e-12 + 2e-12j, delta=1e-20)
        self.assertAlmostEqual(into_vout[0], 3e-9 + 1e-8 + 4e-9j, delta=1e-16)

    def test_referred_path_matches_the_models_linear_system(self):
        _, table = controls()
        for paths in ({"vx_per_vdd": 1e-12}, {"vout_per_vdd": 1e-9}, {"vx_per_vdd": 2e-12j, "vout_per_vdd": -1e-9}):
            p = with_paths(**paths)
            model = channel.Channel(p, table, 1e-6)
            frequency = np.array([250.0, 1e3, 4e3])
            into_vx, into_vout = channel.supply_currents(p, frequency)
            system = np.array([model.record_transfer([f], (x, o))[0] / model.record_transfer([f])[0]
                               for f, x, o in zip(frequency, into_vx, into_vout)])
            np.testing.assert_allclose(channel.supply_referred(p, frequency), system, rtol=0.02)

    def test_current_into_vx_is_referred_over_2_pi_f_ci(self):
        p = with_paths(vx_per_vdd=1e-12)
        referred = channel.supply_referred(p, [1e3])[0]
        self.assertAlmostEqual(abs(referred), 1e-12 / (2 * math.pi * 1e3 * CI), delta=1e-9)

    def test_ripple_tone_comes_through_at_the_referred_gain(self):
        p = with_paths(vout_per_vdd=6e-9)
        step = 5e-6
        time = np.arange(200000) * step
        ripple = 10e-3 * np.sin(2 * math.pi * 1e3 * time)
        referred = channel.through_supply(ripple, step, p)
        expected = 10e-3 * abs(channel.supply_referred(p, [1e3])[0])
        self.assertAlmostEqual(math.sqrt(2) * referred.std(), expected, delta=1e-3 * expected)


class Measures(unittest.TestCase):
    STEP = 1e-6

    def decay(self, initial):
        time = np.arange(0, 2e-3, self.STEP)
        value = np.where(time >= 0.5e-3, initial * np.exp(-(time - 0.5e-3) / 50e-6), 0.0)
        value[(time >= 0.2e-3) & (time < 0.5e-3)] = initial
        return time, value

    def test_last_exit_of_a_decay_in_both_signs(self):
        for initial in (20e-3, -20e-3):
            time, value = self.decay(initial)
            exit = channel.last_exit(time, value, 0.0, 5e-3, 0.1e-3, 1.5e-3)
            self.assertAlmostEqual(exit, 0.4e-3 + 50e-6 * math.log(4), delta=2 * self.STEP)

    def test_still_outside_at_the_end_fails(self):
        time, value = self.decay(20e-3)
        with self.assertRaises(channel.ModelError):
            channel.last_exit(time, value + 10e-3, 0.0, 5e-3, 0.1e-3, 1.5e-3)

    def test_generated_noise_has_its_density(self):
        generator = np.random.default_rng(1)
        step = 5e-6
        noise = channel.noise_from_density(np.array([1.0, 1e5]), np.array([100e-9, 100e-9]), 200000, step, generator)
        rms = math.sqrt(channel.band_power(noise, step, 100, 5e3))
        self.assertAlmostEqual(rms, 100e-9 * math.sqrt(4900), delta=0.05 * rms)

    def test_record_noise_is_referred_through_the_transfer(self):
        generator = np.random.default_rng(2)
        step = 5e-6
        noise = channel.noise_from_density(np.array([1.0, 1e5]), np.array([100e-9, 100e-9]), 200000, step, generator)
        modes = np.array(["RECORD"] * 200000)
        modes[:20000] = "SETTLE"
        unity = channel.record_noise(noise, modes, step, 100, 5e3, lambda f: np.ones_like(f), 4000)
        doubled = channel.record_noise(2 * noise, modes, step, 100, 5e3, lambda f: 2 * np.ones_like(f), 4000)
        self.assertAlmostEqual(unity, 100e-9 * math.sqrt(4900), delta=0.05 * unity)
        self.assertAlmostEqual(doubled, unity, delta=1e-9 * unity)

    def test_no_record_stretch_fails(self):
        with self.assertRaises(channel.ModelError):
            channel.record_noise(np.zeros(1000), np.array(["SETTLE"] * 1000), 5e-6, 100, 5e3, None, 100)


class Sequencer(unittest.TestCase):
    def test_durations_and_controls_from_the_rtl(self):
        durations, table = controls()
        self.assertEqual((durations["bias"], durations["init"], durations["restore"], durations["settle"],
                          durations["stim"], durations["discharge"]), (5, 15, 30, 20, 25, 50))
        self.assertEqual(table["RECORD"]["ready"], 1)
        self.assertEqual(table["SETTLE"]["fast"], 1)
        self.assertEqual(table["SETTLE"]["hold"], 0)

    def test_wake_up_timing(self):
        durations, _ = controls()
        modes = dict((name, time) for time, name in channel.sequence(
            durations, 5e-6, 10e-6, 15.0005e-6, [(200e-6, 1)], [], 2e-3))
        self.assertAlmostEqual(modes["BIAS"], 225e-6)
        self.assertAlmostEqual(modes["INIT"], 275e-6)
        self.assertAlmostEqual(modes["RESTORE"], 435e-6)
        self.assertAlmostEqual(modes["SETTLE"], 745e-6)
        self.assertAlmostEqual(modes["RECORD"], 945e-6)

    def test_pulse_timing(self):
        durations, _ = controls()
        modes = channel.sequence(durations, 5e-6, 10e-6, 15.0005e-6, [(200e-6, 1)], [(2e-3, 1), (2.1e-3, 0)], 5e-3)
        starts = {name: time for time, name in modes if time > 1.5e-3}
        self.assertAlmostEqual(starts["STIM_NEG"] - starts["STIM_POS"], 250e-6)
        self.assertAlmostEqual(starts["DISCHARGE_END"] - starts["DISCHARGE"], 500e-6)


class TimeDomain(unittest.TestCase):
    def run_mode(self, mode, source, initial_vout=0.0, step=0.25e-6, stop=200e-6, **changes):
        _, table = controls()
        model = channel.Channel(parameters(**changes), table, step)
        count = int(round(stop / step))
        return model.run([(0.0, mode)], stop, np.full(count, 0.1) + source, 0.0, initial_vout)

    def test_fast_state_settles_with_cf_over_gm(self):
        time, vout, _, _ = self.run_mode("SETTLE", np.zeros(1), initial_vout=2e-3)
        tau = CF / GM_FAST
        self.assertAlmostEqual(np.interp(tau, time, vout), 2e-3 / math.e, delta=0.05 * 2e-3 / math.e)

    def test_record_gain_and_sign(self):
        _, table = controls()
        model = channel.Channel(parameters(), table, 1e-6)
        response = model.record_transfer([1e3, 40.0])
        gain = channel.midband_gain(parameters())
        self.assertAlmostEqual(abs(response[0]), gain, delta=0.01 * gain)
        self.assertLess(response[0].real, 0)
        self.assertAlmostEqual(abs(response[1]), gain / math.sqrt(2), delta=0.03 * gain)

    def test_discharge_slews_at_each_limit(self):
        step = 0.25e-6
        count = int(round(200e-6 / step))
        for jump, limit in ((0.3, -5e-6), (-0.3, 10e-6)):
            source = np.full(count, jump)
            source[0] = 0.0
            time, _, electrode, _ = self.run_mode("DISCHARGE", source, step=step)
            inside = (time > 20e-6) & (time < 60e-6)
            slope = np.polyfit(time[inside], electrode[inside], 1)[0]
            self.assertAlmostEqual(slope, limit / 3e-9, delta=0.05 * abs(limit / 3e-9))

    def test_vout_stops_at_the_rails(self):
        step = 0.25e-6
        count = int(round(200e-6 / step))
        for jump in (0.3, -0.3):
            source = np.full(count, jump)
            source[0] = 0.0
            _, vout, _, _ = self.run_mode("DISCHARGE", source, step=step)
            self.assertLess(vout.max(), 3.3 - 1.5 + 0.05)
            self.assertGreater(vout.min(), -1.5 - 0.05)

    def test_edge_charge_moves_vout_by_q_over_cf(self):
        edges = {name: {"time_s": [0.0, 1e-6], "vx_c": [0.0, 0.0], "vout_c": [0.0, 0.0]}
                 for name in channel.EDGE_NAMES}
        edges["hold_fall"] = {"time_s": [0.0, 1e-6], "vx_c": [0.0, -0.15e-15], "vout_c": [0.0, 0.0]}
        _, table = controls()
        step = 0.25e-6
        model = channel.Channel(parameters(edges=edges, fb_fast_gm_s=1e-15), table, step)
        count = int(round(100e-6 / step))
        time, vout, _, _ = model.run([(0.0, "RESTORE_END"), (10e-6, "SETTLE")], 100e-6, np.full(count, 0.1), 0.0, 0.0)
        self.assertAlmostEqual(vout[-1], 0.15e-15 / CF, delta=0.05 * 0.15e-15 / CF)


class Parameters(unittest.TestCase):
    def write(self, folder, content):
        path = os.path.join(folder, "parameters.json")
        with open(path, "w") as handle:
            handle.write(content)
        return path

    def test_good_file_loads(self):
        with tempfile.TemporaryDirectory() as folder:
            loaded = channel.load_parameters(self.write(folder, json.dumps(parameters())))
            self.assertEqual(loaded["ci_f"], CI)

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            channel.load_parameters("/nonexistent/parameters.json")

    def test_missing_parameter_fails(self):
        p = parameters()
        del p["fb_fast_gm_s"]
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(channel.ModelError):
                channel.load_parameters(self.write(folder, json.dumps(p)))

    def test_garbled_values_fail(self):
        for name, value in (("cf_f", "abc"), ("cf_f", float("nan")), ("cf_f", -1e-13), ("block_hz", [5.0]),
                            ("block_hz", [10.0, 1.0]), ("fc_noise_v_rthz", [-1e-9, 1e-9]),
                            ("vx_per_vdd_re", [0.0, 0.0, 0.0])):
            with tempfile.TemporaryDirectory() as folder:
                with self.assertRaises(channel.ModelError, msg=name):
                    channel.load_parameters(self.write(folder, json.dumps(parameters(**{name: value}))))

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(channel.ModelError):
                channel.load_parameters(self.write(folder, '{"ci_f": 7.5e-12,'))

    def test_missing_edge_fails(self):
        p = parameters()
        del p["edges"]["hold_fall"]
        with self.assertRaises(channel.ModelError):
            channel.check_parameters(p)


class BenchReaders(unittest.TestCase):
    def test_line_fit_slope_and_zero(self):
        x = np.linspace(1.4, 1.6, 21)
        slope, zero = bench.line_fit(x, 3e-9 * (x - 1.5 - 2e-3), 1.5)
        self.assertAlmostEqual(slope, 3e-9, delta=1e-15)
        self.assertAlmostEqual(zero, 2e-3, delta=1e-9)
        slope, zero = bench.line_fit(x, -3e-9 * (x - 1.5 + 2e-3), 1.5)
        self.assertAlmostEqual(slope, -3e-9, delta=1e-15)
        self.assertAlmostEqual(zero, -2e-3, delta=1e-9)

    def test_missing_or_garbled_figure_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.figures_of("fc_gm_s = 6e-5\n", ["fc_gm_s", "cf_f"], "log")
        with self.assertRaises(bench.BenchError):
            bench.figures_of("fc_gm_s = nan\n", ["fc_gm_s"], "log")
        self.assertEqual(bench.figures_of("fc_gm_s = 6e-5\n", ["fc_gm_s"], "log"), {"fc_gm_s": 6e-5})

    def test_table_with_wrong_columns_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "sweep.txt"), "w") as handle:
                handle.write(" v-sweep i(vvx)\n 1.5 1e-12\n 1.6 2e-12\n")
            self.assertEqual(len(bench.table(folder, "sweep.txt", 1)), 2)
            with self.assertRaises(bench.BenchError):
                bench.table(folder, "sweep.txt", 2)

    def preamp_line(self, ports):
        with tempfile.TemporaryDirectory() as folder:
            netlist = os.path.join(folder, "cells.spice")
            with open(netlist, "w") as handle:
                handle.write(f".subckt preamp {ports}\nR1 vx vout 1\n.ends preamp\n")
            previous = os.environ.get("SIGNOFF_NETLIST")
            os.environ["SIGNOFF_NETLIST"] = netlist
            try:
                return bench.preamp_line()
            finally:
                if previous is None:
                    del os.environ["SIGNOFF_NETLIST"]
                else:
                    os.environ["SIGNOFF_NETLIST"] = previous

    def test_core_instance_follows_the_ports_by_name(self):
        line = self.preamp_line("elec vout vref vdd vss ib_fc ib_fb en_amp en_amp_n en_fb en_fb_n init_n hold\n"
                                "+ hold_n fast fast_n")
        self.assertEqual(line.split(), ["Xpre", "elec", "vout", "vref", "vdd", "0", "ib_fc", "ib_fb", "en", "0", "en",
                                        "0", "init_n", "hold", "hold_n", "fast", "fast_n", "vx", "preamp_probe"])
        line = self.preamp_line("elec vout vref vdd vss ib_fc ib_fb en_amp en_amp_n en_fb en_fb_n init init_n hold "
                                "hold_n fast fast_n")
        self.assertEqual(line.split()[12:14], ["init", "init_n"])

    def test_unknown_core_port_fails(self):
        with self.assertRaises(bench.BenchError):
            self.preamp_line("elec vout vref vdd vss trim")

    def test_spice_numbers(self):
        self.assertEqual(channel.spice_number("10k"), 10e3)
        self.assertAlmostEqual(channel.spice_number("3n"), 3e-9)
        self.assertEqual(channel.spice_number("1g"), 1e9)
        self.assertEqual(channel.spice_number("1meg"), 1e6)
        self.assertAlmostEqual(channel.spice_number("0.200001m"), 200.001e-6)
        with self.assertRaises(channel.ModelError):
            channel.spice_number("abc")


class ElectrodeDrift(unittest.TestCase):
    def record(self, shifts, step=1e-5):
        time = np.arange(0, 0.5, step)
        pulses = np.arange(1, len(shifts) + 1) * 0.1
        held = np.full_like(time, 0.1)
        for start, shift in zip(pulses, shifts):
            held[time > start + 1e-3] += shift
        return {"time": time, "held": held, "pulses": pulses}

    def test_mean_shift_and_its_steady_drift_in_both_signs(self):
        p = parameters()
        relaxation = p["electrode_leak_ohm"] * p["electrode_ce_f"]
        for sign in (1, -1):
            shift, drift, current = bench.electrode_drift(self.record([sign * 0.4e-3, sign * 0.6e-3]), p)
            self.assertAlmostEqual(shift, sign * 0.5e-3, delta=1e-9)
            expected = sign * 0.5e-3 / (1 - math.exp(-bench.PULSE_EVERY / relaxation))
            self.assertAlmostEqual(drift, expected, delta=1e-9)
            self.assertAlmostEqual(current, expected / p["electrode_leak_ohm"], delta=1e-18)

    def test_pulse_without_quiet_electrode_after_it_fails(self):
        record = self.record([0.5e-3])
        record["pulses"] = np.array([0.495])
        with self.assertRaises(bench.BenchError):
            bench.electrode_drift(record, parameters())


if __name__ == "__main__":
    unittest.main()
