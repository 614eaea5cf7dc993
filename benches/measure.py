#!/usr/bin/env python3
"""Figures of the transient testbenches, from the files that their decks write in the run folder."""

import math
import os
import sys

import numpy as np

BAND_INPUT_V = 100e-6
TONE_V = 100e-6
TONE_HZ = 1e3
NOMINAL_GAIN_DB = 34.0
PULSE_V = 0.5
PULSE_TOLERANCE_V = 0.05
MISSED_PULSE_DB = 99.0


class MeasureError(Exception):
    pass


def read_values(path):
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise MeasureError(f"{path}:{number}: expected 'name value', got {line.strip()!r}")
            try:
                values[fields[0]] = float(fields[1])
            except ValueError:
                raise MeasureError(f"{path}:{number}: {fields[1]!r} is not a number") from None
    return values


def read_wave(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        names = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, 2):
            fields = line.split()
            if len(fields) != len(names):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: no samples")
    data = np.array(rows)
    return {name: data[:, column] for column, name in enumerate(names)}


def column(wave, name):
    for key in wave:
        if key.lower() == name.lower():
            return wave[key]
    raise MeasureError(f"no column {name!r} among {sorted(wave)}")


def edges(time, logic, rising, threshold):
    """Times at which a logic waveform crosses its threshold in the given direction."""
    above = logic > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    times = []
    for i in index:
        fraction = (threshold - logic[i]) / (logic[i + 1] - logic[i])
        times.append(time[i] + fraction * (time[i + 1] - time[i]))
    return times


def last_exit(time, signal, center, band, start, stop):
    """Time after start of the last sample outside center +/- band, up to stop.

    An output still outside the band at stop has not settled within the watch, and the figure is then the
    watch's length, a lower bound. The testbenches watch for 3 ms, longer than the limit of any row that
    reads this figure, so such a run fails its row with a figure rather than leaving it without one."""
    if band <= 0:
        raise MeasureError(f"band {band} is not positive")
    if stop > time[-1] or start < time[0] or stop <= start:
        raise MeasureError(f"watch {start}..{stop} s is not inside the run {time[0]}..{time[-1]} s")
    inside = (time >= start) & (time <= stop)
    window_time = time[inside]
    outside = np.abs(signal[inside] - center) > band
    if outside[-1]:
        print(f"not settled: still {signal[inside][-1] - center:+.4g} V from the settled value at {stop} s",
              file=sys.stderr)
        return float(window_time[-1] - start)
    if not outside.any():
        return 0.0
    return float(window_time[np.nonzero(outside)[0][-1]] - start)


def tone_amplitude(time, signal, frequency, start, stop):
    """Amplitude of a tone, fitted with an offset and a linear drift over the window."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 20:
        raise MeasureError(f"too few samples in {start}..{stop} s")
    t = time[inside] - start
    phase = 2 * math.pi * frequency * t
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(t), t])
    coefficients, *_ = np.linalg.lstsq(basis, signal[inside], rcond=None)
    return float(math.hypot(coefficients[0], coefficients[1]))


def band_of(values):
    """100 uV at the input, times the gain of the RECORD operating point of the same circuit and sample."""
    gain = 10 ** (values["gain_db"] / 20)
    if not gain > 1:
        raise MeasureError(f"gain {gain} of the RECORD operating point is implausible")
    return BAND_INPUT_V * gain


def electrode_shift(wave, values):
    """Largest move of ELEC against the bath from the start of BIAS to the end of SETTLE, over every wake-up."""
    time = column(wave, "time")
    threshold = values["vddd"] / 2
    starts = edges(time, column(wave, "v(en_bias)"), True, threshold)
    ends = edges(time, column(wave, "v(fast)"), False, threshold)
    electrode = column(wave, "v(elec)") - column(wave, "v(bath)")
    shifts = []
    for start in starts:
        later = [t for t in ends if t > start]
        if not later:
            raise MeasureError(f"the wake-up from {start} s has no end of SETTLE")
        shifts.append(abs(np.interp(later[0], time, electrode) - np.interp(start, time, electrode)))
    if not shifts:
        raise MeasureError("no wake-up in the wave file")
    return max(shifts)


CONTROL_COLUMNS = ("v(en_bias)", "v(en_amp)", "v(init)", "v(hold)", "v(fast)", "v(dis)", "v(stim_en)", "v(stim_ph)")
PIN_COLUMN = "i(vpin_vref)"
# A stretch shorter than a clock cycle lies between the edges of one cycle, which land within the
# bridges' 20 ns of each other, or is the deck's own start before reset has set the controls.
SHORTEST_MODE_S = 5e-6
# When en_amp or dis switches, ota_fc's pair and the discharge amplifier's input move up to 0.6 pC
# through the pin within about 9 us. That charge comes back at the opposite edge, so each mode is
# averaged from one clock cycle after its start, and the one-cycle gaps, which hold nothing else, drop out.
# The recovery testbench writes 1 us steps, so a change found there can lie a step after its own spike,
# and the last microsecond of each mode goes too.
EDGE_CYCLE_S = 10e-6
EDGE_MARGIN_S = 1e-6


def mode_bounds(wave, values):
    """Start and end of each stretch over which no control changes."""
    time = column(wave, "time")
    threshold = values["vddd"] / 2
    changes = sorted(t for name in CONTROL_COLUMNS for rising in (True, False)
                     for t in edges(time, column(wave, name), rising, threshold))
    bounds = [float(time[0])] + changes + [float(time[-1])]
    return [(start, stop) for start, stop in zip(bounds, bounds[1:]) if stop - start >= SHORTEST_MODE_S]


def mean_over(time, signal, start, stop):
    """Time average of a sampled signal from start to stop, with the ends interpolated."""
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    y = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]))
    return float(np.sum((y[1:] + y[:-1]) * np.diff(t)) / 2 / (stop - start))


def vref_pin(wave, values):
    """Largest magnitude of the mean current into the VREF pin over one mode, in A, each mode taken from
    one clock cycle after its start to a microsecond before its end."""
    time = column(wave, "time")
    current = column(wave, PIN_COLUMN)
    modes = [(start + EDGE_CYCLE_S, stop - EDGE_MARGIN_S) for start, stop in mode_bounds(wave, values)
             if stop - start > 1.5 * EDGE_CYCLE_S]
    if len(modes) < 2:
        raise MeasureError(f"only {len(modes)} modes in the wave file")
    return max(abs(mean_over(time, current, start, stop)) for start, stop in modes)


def wake(wave, values):
    time = column(wave, "time")
    requests = edges(time, column(wave, "v(wake)"), True, values["vddd"] / 2)
    if len(requests) != 2:
        raise MeasureError(f"expected two wake requests, found {len(requests)}")
    watch = values["watch"]
    vout = column(wave, "v(vout)")
    band = band_of(values)
    times = [last_exit(time, vout, values["vout_settled"], band, t, t + watch) for t in requests]
    return {"wake_ms": 1e3 * max(times), "elec_shift_mv": 1e3 * electrode_shift(wave, values),
            "vref_pin_na": 1e9 * vref_pin(wave, values)}


# the same figures from the long run with 20 ms in OFF
wake_long = wake


def held_shift(wave, start, stop, average=20e-6):
    """ELEC against the bath at stop, less its mean over the time just before start."""
    time = column(wave, "time")
    if stop > time[-1]:
        raise MeasureError(f"the wave file ends at {time[-1]} s, before {stop} s")
    electrode = column(wave, "v(elec)") - column(wave, "v(bath)")
    before = (time >= start - average) & (time < start)
    if not before.any():
        raise MeasureError(f"no samples before {start} s")
    return float(np.interp(stop, time, electrode) - electrode[before].mean())


def recovery(wave, values):
    time = column(wave, "time")
    threshold = values["vddd"] / 2
    starts = edges(time, column(wave, "v(stim_en)"), True, threshold)
    ends = edges(time, column(wave, "v(stim_en)"), False, threshold)
    if len(starts) != 1 or len(ends) != 1:
        raise MeasureError(f"expected one pulse, found {len(starts)} starts and {len(ends)} ends")
    watch = values["watch"]
    vout = column(wave, "v(vout)")
    delay = last_exit(time, vout, values["vout_settled"], band_of(values), ends[0], ends[0] + watch)
    shift = held_shift(wave, starts[0], ends[0] + watch)
    return {"recovery_ms": 1e3 * delay, "elec_held_shift_mv": 1e3 * shift, "vref_pin_na": 1e9 * vref_pin(wave, values)}


def pulse_levels(wave, values, average=20e-6):
    """Electrode voltage against the bath over the last part of each stimulation phase."""
    time = column(wave, "time")
    threshold = values["vddd"] / 2
    starts = edges(time, column(wave, "v(stim_en)"), True, threshold)
    ends = edges(time, column(wave, "v(stim_en)"), False, threshold)
    changes = edges(time, column(wave, "v(stim_ph)"), False, threshold)
    if len(starts) != 1 or len(ends) != 1:
        raise MeasureError(f"expected one pulse, found {len(starts)} starts and {len(ends)} ends")
    middle = [t for t in changes if starts[0] < t < ends[0]]
    if len(middle) != 1:
        raise MeasureError(f"expected one phase change inside the pulse, found {len(middle)}")
    electrode = column(wave, "v(elec)") - column(wave, "v(bath)")
    levels = []
    for stop in (middle[0], ends[0]):
        inside = (time >= stop - average) & (time < stop)
        if not inside.any():
            raise MeasureError(f"no samples before {stop} s")
        levels.append(float(electrode[inside].mean()))
    return levels


def seq(wave, values):
    """Tone gain error in a window after the wake request and one after the pulse, each as late as the
    specification allows the channel to be recording again."""
    time = column(wave, "time")
    vout = column(wave, "v(vout)")
    threshold = values["vddd"] / 2
    requests = edges(time, column(wave, "v(wake)"), True, threshold)
    ends = edges(time, column(wave, "v(stim_en)"), False, threshold)
    if len(requests) != 1 or len(ends) != 1:
        raise MeasureError(f"expected one wake request and one pulse, found {len(requests)} and {len(ends)}")
    positive, negative = pulse_levels(wave, values)
    window = values["window"]
    errors = []
    for start in (requests[0] + values["wake_delay"], ends[0] + values["recovery_delay"]):
        if start + window > time[-1]:
            raise MeasureError(f"window {start}..{start + window} s runs past the end of the run")
        amplitude = tone_amplitude(time, vout, TONE_HZ, start, start + window)
        if amplitude <= 0:
            raise MeasureError(f"no tone in the window from {start} s")
        errors.append(abs(20 * math.log10(amplitude / TONE_V) - NOMINAL_GAIN_DB))
    missed = abs(positive - PULSE_V) > PULSE_TOLERANCE_V or abs(negative + PULSE_V) > PULSE_TOLERANCE_V
    return {
        "tone_err_db": MISSED_PULSE_DB if missed else max(errors),
        "pulse_pos_v": positive,
        "pulse_neg_v": negative,
    }


def settle_time(time, signal, start, tolerance):
    """Time after start of the last sample further than tolerance (relative) from the final value."""
    final = signal[-1]
    if final == 0:
        raise MeasureError("final value is zero, so no relative band")
    after = time >= start
    outside = np.abs(signal[after] - final) > tolerance * abs(final)
    if not outside.any():
        return 0.0
    return float(time[after][np.nonzero(outside)[0][-1]] - start)


def startup(wave, values):
    """Bias start-up: the slowest of the watched branches, from the en_bias edge."""
    time = column(wave, "time")
    enables = edges(time, column(wave, "v(en_bias)"), True, values["vddd"] / 2)
    if len(enables) != 1:
        raise MeasureError(f"expected one en_bias edge, found {len(enables)}")
    branches = [name for name in wave if name.lower().startswith("ib_")]
    if not branches:
        raise MeasureError("no branch currents in the wave file")
    return {"bias_settle_us": 1e6 * max(settle_time(time, wave[name], enables[0], 0.05) for name in branches)}


STIM_LOADS = ("electrode", "1k", "100")
# least current that a phase into a shunt must carry at its end to count as driven
DRIVEN_A = 10e-6


def stim(wave, values):
    """Largest current at the electrode pin over every load that the deck applied. A run counts only if the
    buffer drove: ELEC ends each phase within 50 mV of VSTP and VSTN on the electrode alone, and each phase
    into a shunt ends with at least 10 uA of the phase's sign."""
    peaks = []
    for load in STIM_LOADS:
        for edge in ("high", "low"):
            name = f"ielec_{load}_{edge}"
            if name not in values:
                raise MeasureError(f"no {name}")
            peaks.append(abs(values[name]))
    for phase, level in (("pos", PULSE_V), ("neg", -PULSE_V)):
        name = f"level_electrode_{phase}"
        if name not in values:
            raise MeasureError(f"no {name}")
        if abs(values[name] - level) > PULSE_TOLERANCE_V:
            raise MeasureError(f"{name} = {values[name]:.4g} V, not within {PULSE_TOLERANCE_V} V of {level} V")
        for load in STIM_LOADS[1:]:
            name = f"drive_{load}_{phase}"
            if name not in values:
                raise MeasureError(f"no {name}")
            if not math.copysign(1, level) * values[name] >= DRIVEN_A:
                raise MeasureError(f"{name} = {values[name]:.4g} A: the buffer did not drive the {load} load")
    return {"ipeak_ua": 1e6 * max(peaks),
            "pulse_pos_v": values["level_electrode_pos"], "pulse_neg_v": values["level_electrode_neg"]}


# the buffer counts as driving ELEC while more than this flows at the pin
RELEASED_A = 1e-6


def clock_stop(wave, values):
    """How long the buffer drives ELEC after the clock's last rising edge, the last one the sequencer
    acts on. The run counts only if the pulse started, stim_en stays high to the end and the buffer drove
    at least 10 uA after that edge. A buffer still driving at the end of the watch gives the watch's
    length, a lower bound."""
    time = column(wave, "time")
    threshold = values["vddd"] / 2
    clock = edges(time, column(wave, "v(clk)"), True, threshold)
    if not clock:
        raise MeasureError("no clock edge in the wave file")
    last = clock[-1]
    watch = values["watch"]
    if last + watch > time[-1]:
        raise MeasureError(f"the run ends at {time[-1]} s, before the watch of {watch} s from {last} s")
    enable = column(wave, "v(stim_en)")
    starts = edges(time, enable, True, threshold)
    if len(starts) != 1 or edges(time, enable, False, threshold) or not enable[-1] > threshold:
        raise MeasureError("stim_en must rise once and stay high to the end of the run")
    current = np.abs(column(wave, "i(vpin_elec)"))
    after = (time >= last) & (time <= last + watch)
    if not current[after].max() >= DRIVEN_A:
        raise MeasureError(f"at most {current[after].max():.3g} A at ELEC after the last edge: no pulse")
    driven = np.nonzero(current[after] > RELEASED_A)[0]
    window = time[after]
    if driven[-1] == len(window) - 1:
        print(f"not released: {current[after][-1]:.3g} A at ELEC at {window[-1]} s", file=sys.stderr)
    return {"stim_drive_us": 1e6 * float(window[driven[-1]] - last)}


BENCHES = {"seq": seq, "startup": startup}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: {argv[0]} {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        wave = read_wave(os.path.join(folder, "wave.txt"))
        values = read_values(os.path.join(folder, "values.txt"))
        figures = BENCHES[argv[1]](wave, values)
    except (MeasureError, KeyError, OSError) as error:
        print(f"measure {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
