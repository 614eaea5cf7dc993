"""Known answers for the testbench measurements."""

import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

VDDD = 1.2
STEP = 1e-6


def logic(time, rises, falls=()):
    level = np.zeros_like(time)
    for t in rises:
        level[time >= t] = VDDD
    for t in falls:
        level[time >= t] = 0.0
    return level


def decay(time, start, initial, tau):
    out = np.zeros_like(time)
    after = time >= start
    out[after] = initial * np.exp(-(time[after] - start) / tau)
    return out


class Edges(unittest.TestCase):
    def test_rising_and_falling_are_not_swapped(self):
        time = np.arange(0, 1e-3, STEP)
        level = logic(time, [0.2e-3], [0.7e-3])
        self.assertAlmostEqual(measure.edges(time, level, True, 0.6)[0], 0.2e-3, delta=STEP)
        self.assertAlmostEqual(measure.edges(time, level, False, 0.6)[0], 0.7e-3, delta=STEP)


class LastExit(unittest.TestCase):
    def test_exponential_leaves_band_at_known_time(self):
        time = np.arange(0, 4e-3, STEP)
        signal = 1.5 + decay(time, 1e-3, 0.1, 0.2e-3)
        # 0.1 exp(-t / tau) = 5 mV at t = tau ln 20
        expected = 0.2e-3 * math.log(20)
        self.assertAlmostEqual(measure.last_exit(time, signal, 1.5, 5e-3, 1e-3, 3.9e-3), expected, delta=2 * STEP)

    def test_twice_the_band_gives_a_shorter_time(self):
        time = np.arange(0, 4e-3, STEP)
        signal = 1.5 + decay(time, 1e-3, 0.1, 0.2e-3)
        wide = measure.last_exit(time, signal, 1.5, 10e-3, 1e-3, 3.9e-3)
        self.assertAlmostEqual(wide, 0.2e-3 * math.log(10), delta=2 * STEP)

    def test_negative_excursion_counts(self):
        time = np.arange(0, 4e-3, STEP)
        signal = 1.5 - decay(time, 1e-3, 0.1, 0.2e-3)
        self.assertAlmostEqual(measure.last_exit(time, signal, 1.5, 5e-3, 1e-3, 3.9e-3),
                               0.2e-3 * math.log(20), delta=2 * STEP)

    def test_late_excursion_is_the_last_exit(self):
        time = np.arange(0, 4e-3, STEP)
        signal = np.full_like(time, 1.5)
        signal[(time > 2.5e-3) & (time < 2.6e-3)] = 1.52
        self.assertAlmostEqual(measure.last_exit(time, signal, 1.5, 5e-3, 1e-3, 3.9e-3), 1.6e-3, delta=2 * STEP)

    def test_unsettled_output_gives_the_whole_watch(self):
        time = np.arange(0, 4e-3, STEP)
        for sign in (1, -1):
            signal = 1.5 + sign * decay(time, 1e-3, 0.1, 5e-3)
            self.assertAlmostEqual(measure.last_exit(time, signal, 1.5, 5e-3, 1e-3, 3.9e-3), 2.9e-3, delta=STEP)

    def test_watch_past_the_run_fails(self):
        time = np.arange(0, 4e-3, STEP)
        with self.assertRaises(measure.MeasureError):
            measure.last_exit(time, np.full_like(time, 1.5), 1.5, 5e-3, 1e-3, 5e-3)


class Tone(unittest.TestCase):
    def test_amplitude_with_offset_and_drift(self):
        time = np.arange(0, 4e-3, STEP)
        signal = 1.4 + 30.0 * time + 5e-3 * np.sin(2 * math.pi * 1e3 * time + 0.7)
        amplitude = measure.tone_amplitude(time, signal, 1e3, 1e-3, 3e-3)
        self.assertAlmostEqual(amplitude, 5e-3, delta=5e-3 * 1e-3)

    def test_half_amplitude_is_seen(self):
        time = np.arange(0, 4e-3, STEP)
        signal = 2.5e-3 * np.sin(2 * math.pi * 1e3 * time)
        self.assertAlmostEqual(measure.tone_amplitude(time, signal, 1e3, 1e-3, 3e-3), 2.5e-3, delta=1e-6)


def wake_wave(first_tau, second_tau, gain=50.0, first_shift=3e-3, second_shift=1e-3):
    """Two wake-ups at 0.2 ms and 5.2 ms, each a decay towards the settled value, with the electrode
    moved by a known amount during each wake-up."""
    time = np.arange(0, 8.3e-3, STEP)
    settled = 1.5
    vout = settled + decay(time, 0.2e-3, 0.2, first_tau) - decay(time, 5.2e-3, 0.2, second_tau)
    vout[time < 0.2e-3] = settled
    vout[(time >= 3.2e-3) & (time < 5.2e-3)] = settled
    wake = logic(time, [0.2e-3, 5.2e-3], [3.2e-3])
    wake[time >= 5.2e-3] = VDDD
    en_bias = VDDD * (((time >= 0.23e-3) & (time < 3.25e-3)) | (time >= 5.23e-3))
    fast = VDDD * (((time >= 0.23e-3) & (time < 0.96e-3)) | ((time >= 5.23e-3) & (time < 5.96e-3)))
    bath = np.full_like(time, 1.5)
    elec = bath + 0.1
    elec[time >= 0.5e-3] += first_shift
    elec[time >= 5.5e-3] += second_shift
    values = {"vddd": VDDD, "watch": 3e-3, "vout_settled": settled, "gain_db": 20 * math.log10(gain)}
    wave = {"time": time, "v(vout)": vout, "v(wake)": wake, "v(en_bias)": en_bias, "v(fast)": fast,
            "v(elec)": elec, "v(bath)": bath}
    return with_pin(wave), values


def with_pin(wave, current=0.0):
    """The VREF pin's current and the controls that a wave file from the channel also holds."""
    time = wave["time"]
    for name in measure.CONTROL_COLUMNS:
        wave.setdefault(name, np.zeros_like(time))
    wave[measure.PIN_COLUMN] = np.full_like(time, current)
    return wave


def modes_wave(levels, step=0.1e-6):
    """Controls that change at 0.1, 0.3 and 0.6 ms, with a known pin current in each of the four modes."""
    time = np.arange(0, 1e-3, step)
    changes = (0.1e-3, 0.3e-3, 0.6e-3)
    wave = with_pin({"time": time})
    wave["v(en_bias)"] = logic(time, [changes[0]])
    wave["v(hold)"] = logic(time, [changes[1]], [changes[2]])
    wave["v(init)"] = logic(time, [changes[1] + 20e-9])
    current = np.select([time < t for t in changes], levels[:3], levels[3])
    wave[measure.PIN_COLUMN] = current
    return wave, {"vddd": VDDD}


class VrefPin(unittest.TestCase):
    def test_largest_mode_in_both_orders_and_signs(self):
        for levels in ((1e-9, 4e-9, -9e-9, 2e-9), (1e-9, -9e-9, 4e-9, 2e-9), (9e-9, 1e-9, 4e-9, -2e-9)):
            wave, values = modes_wave(levels)
            self.assertAlmostEqual(measure.vref_pin(wave, values), 9e-9, delta=0.05e-9)

    def test_mean_not_peak(self):
        wave, values = modes_wave((0.0, 0.0, 0.0, 0.0))
        time = wave["time"]
        # 2 pC in a 1 us spike inside the mode from 0.3 to 0.6 ms, averaged from 0.31 to 0.599 ms
        spike = (time > 0.5e-3 - 0.05e-6) & (time < 0.501e-3 - 0.05e-6)
        wave[measure.PIN_COLUMN] = np.where(spike, 2e-6, 0.0)
        self.assertAlmostEqual(measure.vref_pin(wave, values), 2e-12 / 0.289e-3, delta=0.2e-9)

    def test_switching_charge_is_left_out(self):
        wave, values = modes_wave((1e-9, 1e-9, 1e-9, 1e-9))
        time = wave["time"]
        current = wave[measure.PIN_COLUMN]
        # 1 pC just after the change at 0.3 ms, and the next change's spike half a step early
        current[(time >= 0.3e-3) & (time < 0.302e-3)] = 0.5e-6
        current[(time >= 0.5995e-3) & (time < 0.6e-3)] = -2e-6
        self.assertAlmostEqual(measure.vref_pin(wave, values), 1e-9, delta=0.01e-9)

    def test_clamp_early_in_a_long_mode_counts(self):
        wave, values = modes_wave((0.0, 0.0, 0.0, 0.0))
        time = wave["time"]
        # 2 uA for 150 us from 20 us into the mode from 0.3 to 0.6 ms, as the INIT switch's well once took
        wave[measure.PIN_COLUMN] = np.where((time > 0.32e-3) & (time < 0.47e-3), 2e-6, 0.0)
        self.assertGreater(measure.vref_pin(wave, values), 500e-9)

    def test_edges_of_one_cycle_are_one_change(self):
        wave, values = modes_wave((1e-9, 2e-9, 3e-9, 4e-9))
        bounds = measure.mode_bounds(wave, values)
        self.assertEqual(len(bounds), 4)
        self.assertAlmostEqual(bounds[2][0], 0.3e-3, delta=0.2e-6)

    def test_start_before_reset_is_left_out(self):
        wave, values = modes_wave((1e-9, 2e-9, 3e-9, 4e-9))
        time = wave["time"]
        wave["v(en_amp)"] = logic(time, [], [1e-6])
        wave["v(en_amp)"][time < 1e-6] = VDDD
        wave[measure.PIN_COLUMN] = np.where(time < 0.9e-6, 1e-3, wave[measure.PIN_COLUMN])
        self.assertAlmostEqual(measure.vref_pin(wave, values), 4e-9, delta=0.05e-9)

    def test_missing_column_fails(self):
        for name in (measure.PIN_COLUMN, "v(dis)"):
            wave, values = modes_wave((1e-9, 2e-9, 3e-9, 4e-9))
            del wave[name]
            with self.assertRaises(measure.MeasureError):
                measure.vref_pin(wave, values)

    def test_no_mode_change_fails(self):
        time = np.arange(0, 1e-3, 1e-6)
        with self.assertRaises(measure.MeasureError):
            measure.vref_pin(with_pin({"time": time}, 1e-9), {"vddd": VDDD})

    def test_wake_and_recovery_report_it(self):
        wave, values = wake_wave(0.15e-3, 0.05e-3)
        wave[measure.PIN_COLUMN] = np.where(wave["v(fast)"] > VDDD / 2, 21.5e-9, 0.1e-9)
        self.assertAlmostEqual(measure.wake(wave, values)["vref_pin_na"], 21.5, delta=0.1)
        wave, values = Recovery.held_wave(None, 0.1)
        wave[measure.PIN_COLUMN] = np.where(wave["v(stim_en)"] > VDDD / 2, -3e-9, 1e-9)
        self.assertAlmostEqual(measure.recovery(wave, values)["vref_pin_na"], 3.0, delta=0.05)


class Wake(unittest.TestCase):
    def test_later_wake_wins_in_both_orders(self):
        # 0.2 exp(-t / tau) leaves a 5 mV band at tau ln 40
        slow, fast = 0.15e-3, 0.05e-3
        for first, second in ((slow, fast), (fast, slow)):
            wave, values = wake_wave(first, second)
            figure = measure.wake(wave, values)["wake_ms"]
            self.assertAlmostEqual(figure, 1e3 * slow * math.log(40), delta=0.01)

    def test_band_follows_the_measured_gain(self):
        wave, values = wake_wave(0.15e-3, 0.05e-3, gain=100.0)
        self.assertAlmostEqual(measure.wake(wave, values)["wake_ms"], 0.15 * math.log(20), delta=0.01)

    def test_implausible_gain_fails(self):
        wave, values = wake_wave(0.15e-3, 0.05e-3)
        values["gain_db"] = -6.0
        with self.assertRaises(measure.MeasureError):
            measure.wake(wave, values)

    def test_largest_electrode_shift_in_both_orders(self):
        for first, second in ((3e-3, -1e-3), (-1e-3, 3e-3)):
            wave, values = wake_wave(0.15e-3, 0.05e-3, first_shift=first, second_shift=second)
            self.assertAlmostEqual(measure.wake(wave, values)["elec_shift_mv"], 3.0, delta=1e-6)

    def test_shift_after_settle_is_not_counted(self):
        wave, values = wake_wave(0.15e-3, 0.05e-3, first_shift=0.0, second_shift=0.0)
        late = wave["time"] >= 1.2e-3
        wave["v(elec)"] = wave["v(elec)"] + 20e-3 * (late & (wave["time"] < 5.0e-3))
        self.assertAlmostEqual(measure.wake(wave, values)["elec_shift_mv"], 0.0, delta=1e-6)

    def test_wake_up_without_end_of_settle_fails(self):
        wave, values = wake_wave(0.15e-3, 0.05e-3)
        wave["v(fast)"] = VDDD * ((wave["time"] >= 0.23e-3) & (wave["time"] < 0.96e-3))
        with self.assertRaises(measure.MeasureError):
            measure.wake(wave, values)


class Recovery(unittest.TestCase):
    def test_exit_after_the_end_of_the_pulse(self):
        time = np.arange(0, 5e-3, STEP)
        vout = 1.5 + decay(time, 2e-3, 0.2, 0.1e-3)
        stim_en = logic(time, [1.5e-3], [2e-3])
        values = {"vddd": VDDD, "watch": 2.5e-3, "vout_settled": 1.5, "gain_db": 20 * math.log10(50.0)}
        bath = np.full_like(time, 1.5)
        figure = measure.recovery(with_pin({"time": time, "v(vout)": vout, "v(stim_en)": stim_en,
                                            "v(elec)": bath + 0.1, "v(bath)": bath}), values)
        self.assertAlmostEqual(figure["recovery_ms"], 0.1 * math.log(40), delta=0.01)

    def held_wave(self, after):
        time = np.arange(0, 5e-3, STEP)
        bath = np.full_like(time, 1.5)
        elec = bath + np.where(time < 1.5e-3, 0.1, after)
        elec[(time >= 1.5e-3) & (time < 2e-3)] = 1.0
        wave = with_pin({"time": time, "v(vout)": np.full_like(time, 1.5), "v(stim_en)": logic(time, [1.5e-3], [2e-3]),
                         "v(elec)": elec, "v(bath)": bath})
        values = {"vddd": VDDD, "watch": 2.5e-3, "vout_settled": 1.5, "gain_db": 20 * math.log10(50.0)}
        return wave, values

    def test_held_shift_has_its_sign(self):
        for after, shift_mv in ((0.0865, -13.5), (0.1009, 0.9)):
            wave, values = self.held_wave(after)
            self.assertAlmostEqual(measure.recovery(wave, values)["elec_held_shift_mv"], shift_mv, delta=1e-6)

    def test_watch_past_the_wave_fails(self):
        wave, values = self.held_wave(0.1)
        values["watch"] = 4e-3
        with self.assertRaises(measure.MeasureError):
            measure.recovery(wave, values)


def seq_wave(gain_db_after, pulse_positive=0.5):
    time = np.arange(0, 7.8e-3, STEP)
    pulse_start, phase_change, pulse_end = 3.14e-3, 3.39e-3, 3.64e-3
    amplitude = np.where(time < pulse_end, 100e-6 * 10 ** (34.0 / 20), 100e-6 * 10 ** (gain_db_after / 20))
    vout = 1.5 - amplitude * np.sin(2 * math.pi * 1e3 * time)
    bath = np.full_like(time, 1.5)
    elec = bath + 0.1
    elec[(time >= pulse_start) & (time < phase_change)] = 1.5 + pulse_positive
    elec[(time >= phase_change) & (time < pulse_end)] = 1.5 - 0.5
    wave = {
        "time": time, "v(vout)": vout, "v(elec)": elec, "v(bath)": bath,
        "v(wake)": logic(time, [0.1e-3]),
        "v(stim_en)": logic(time, [pulse_start], [pulse_end]),
        "v(stim_ph)": logic(time, [pulse_start - 10e-6], [phase_change]),
    }
    values = {"vddd": VDDD, "wake_delay": 1e-3, "recovery_delay": 2e-3, "window": 2e-3}
    return wave, values


class Seq(unittest.TestCase):
    def test_worst_window_is_reported(self):
        wave, values = seq_wave(33.0)
        self.assertAlmostEqual(measure.seq(wave, values)["tone_err_db"], 1.0, delta=0.01)

    def test_missed_pulse_gives_99(self):
        wave, values = seq_wave(34.0, pulse_positive=0.4)
        self.assertEqual(measure.seq(wave, values)["tone_err_db"], 99.0)

    def test_pulse_levels_have_their_signs(self):
        wave, values = seq_wave(34.0, pulse_positive=0.45)
        positive, negative = measure.pulse_levels(wave, values)
        self.assertAlmostEqual(positive, 0.45, delta=1e-9)
        self.assertAlmostEqual(negative, -0.5, delta=1e-9)


class Startup(unittest.TestCase):
    def test_slowest_branch_in_both_orders(self):
        time = np.arange(0, 200e-6, 0.1e-6)
        enable = logic(time, [10e-6])
        quick = 1e-6 * (1 - decay(time, 10e-6, 1.0, 2e-6) / 1.0)
        quick[time < 10e-6] = 0
        slow = 1e-7 * (1 - decay(time, 10e-6, 1.0, 10e-6))
        slow[time < 10e-6] = 0
        for first, second in ((quick, slow), (slow, quick)):
            wave = {"time": time, "v(en_bias)": enable, "ib_a": first, "ib_b": second}
            figure = measure.startup(wave, {"vddd": VDDD})["bias_settle_us"]
            self.assertAlmostEqual(figure, 10 * math.log(20), delta=0.2)


def stim_values(**changes):
    values = {}
    for load in ("electrode", "1k", "100"):
        values.update({f"ielec_{load}_high": 80e-6, f"ielec_{load}_low": -80e-6,
                       f"drive_{load}_pos": 80e-6, f"drive_{load}_neg": -80e-6})
    values.update(level_electrode_pos=0.499, level_electrode_neg=-0.498, drive_electrode_pos=1e-9,
                  drive_electrode_neg=-1e-9)
    values.update(changes)
    return values


class Stim(unittest.TestCase):
    def test_largest_magnitude_in_both_orders(self):
        for first, second in ((80e-6, -95e-6), (-95e-6, 80e-6)):
            values = stim_values(ielec_1k_high=first, ielec_100_low=second)
            self.assertAlmostEqual(measure.stim({}, values)["ipeak_ua"], 95.0)

    def test_levels_are_reported_with_their_signs(self):
        figures = measure.stim({}, stim_values())
        self.assertAlmostEqual(figures["pulse_pos_v"], 0.499)
        self.assertAlmostEqual(figures["pulse_neg_v"], -0.498)

    def test_every_current_must_be_present(self):
        for name in ("ielec_electrode_high", "ielec_1k_low", "ielec_100_high"):
            values = stim_values()
            del values[name]
            with self.assertRaises(measure.MeasureError):
                measure.stim({}, values)

    def test_electrode_level_off_or_swapped_fails(self):
        for changes in ({"level_electrode_pos": 0.42}, {"level_electrode_neg": -0.25},
                        {"level_electrode_pos": -0.5, "level_electrode_neg": 0.5}):
            with self.assertRaises(measure.MeasureError):
                measure.stim({}, stim_values(**changes))

    def test_undriven_shunt_fails(self):
        for changes in ({"drive_1k_pos": 2e-6}, {"drive_100_neg": 80e-6}, {"drive_100_pos": -80e-6}):
            with self.assertRaises(measure.MeasureError):
                measure.stim({}, stim_values(**changes))


def clock_stop_wave(last_edge=805e-6, release=1.3e-3, end=1.86e-3, enable_fall=None, drive=50e-6):
    """A clock whose last rising edge starts the phase, and a buffer that drives until release."""
    time = np.arange(0, end + STEP / 2, STEP)
    clock = np.zeros_like(time)
    for edge in np.arange(5e-6, last_edge + STEP / 2, 10e-6):
        clock[(time >= edge) & (time < edge + 5e-6)] = VDDD
    enable = logic(time, [last_edge + 0.5e-6], [enable_fall] if enable_fall else [])
    current = np.where((time > last_edge) & (time < release), drive, 1e-10)
    return {"time": time, "v(clk)": clock, "v(stim_en)": enable, "i(vpin_elec)": current}


CLOCK_STOP_VALUES = {"vddd": VDDD, "watch": 1.05e-3}


class ClockStop(unittest.TestCase):
    def test_drive_counts_from_the_last_edge(self):
        figures = measure.clock_stop(clock_stop_wave(), CLOCK_STOP_VALUES)
        self.assertAlmostEqual(figures["stim_drive_us"], 1300 - 805, delta=2)

    def test_sinking_current_counts_too(self):
        figures = measure.clock_stop(clock_stop_wave(drive=-50e-6, release=1.2e-3), CLOCK_STOP_VALUES)
        self.assertAlmostEqual(figures["stim_drive_us"], 1200 - 805, delta=2)

    def test_buffer_never_released_gives_the_watch(self):
        figures = measure.clock_stop(clock_stop_wave(release=2e-3), CLOCK_STOP_VALUES)
        self.assertGreater(figures["stim_drive_us"], 1000)

    def test_no_drive_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.clock_stop(clock_stop_wave(drive=2e-6), CLOCK_STOP_VALUES)

    def test_run_shorter_than_the_watch_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.clock_stop(clock_stop_wave(end=1.5e-3), CLOCK_STOP_VALUES)

    def test_pulse_that_ended_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.clock_stop(clock_stop_wave(enable_fall=1.06e-3), CLOCK_STOP_VALUES)


class Files(unittest.TestCase):
    def run_main(self, bench, wave_text, values_text):
        with tempfile.TemporaryDirectory() as folder:
            if wave_text is not None:
                with open(os.path.join(folder, "wave.txt"), "w") as handle:
                    handle.write(wave_text)
            with open(os.path.join(folder, "values.txt"), "w") as handle:
                handle.write(values_text)
            script = os.path.join(os.path.dirname(__file__), "..", "benches", "measure.py")
            return subprocess.run([sys.executable, script, bench], capture_output=True, text=True,
                                  env=dict(os.environ, SIGNOFF_DIR=folder))

    def test_missing_wave_fails(self):
        result = self.run_main("seq", None, "vddd 1.2\n")
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("tone_err_db", result.stdout)

    def test_garbled_wave_fails(self):
        result = self.run_main("startup", "time v(en_bias) ib_a\n0 0\n1e-6 0 7e-7 1\n", "vddd 1.2\n")
        self.assertNotEqual(result.returncode, 0)

    def test_garbled_value_fails(self):
        text = "time v(en_bias) ib_a\n" + "\n".join(f"{t:.9g} {1.2 * (t > 10e-6)} {1e-6 * (t > 12e-6)}"
                                                      for t in np.arange(0, 50e-6, 1e-6))
        result = self.run_main("startup", text, "vddd 1.2x\n")
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("bias_settle_us", result.stdout)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "values.txt")
            with open(path, "w") as handle:
                handle.write("ielec_electrode_high 8e-5x\n")
            with self.assertRaises(measure.MeasureError):
                measure.read_values(path)

    def test_missing_value_fails(self):
        text = "time v(en_bias) ib_a\n" + "\n".join(f"{t:.9g} {1.2 * (t > 10e-6)} {1e-6 * (t > 12e-6)}"
                                                      for t in np.arange(0, 50e-6, 1e-6))
        result = self.run_main("startup", text, "window 2e-3\n")
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("bias_settle_us", result.stdout)


if __name__ == "__main__":
    unittest.main()
