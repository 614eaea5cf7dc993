#!/usr/bin/env python3
"""Datasheet curves at tt from the run folders of the ac, noise, psrr, wake and recovery testbenches."""

import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, "benches")
import measure  # noqa: E402

CORNER = "tt"
SOURCE = "tt, extracted core"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)


def run_folder(runs, bench):
    return os.path.join(runs, bench, "spec", bench, CORNER)


def printed(path):
    """The figures that a log prints as 'name = number'."""
    with open(path) as handle:
        found = {}
        for name, value in FIGURE.findall(handle.read()):
            try:
                found[name] = float(value)
            except ValueError:
                pass
    return found


def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, sharex=True, figsize=(7, 4.5), dpi=100)
    return figure, axes


def finish(figure, axes, title, target):
    for axis in np.atleast_1d(axes):
        axis.grid(alpha=0.3, which="both")
    np.atleast_1d(axes)[0].set_title(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def band_marks(axis, low, high):
    axis.axvspan(low, high, color="tab:green", alpha=0.08, label="100 Hz to 5 kHz")


# gain and phase
def plot_ac(runs, target):
    folder = run_folder(runs, "ac")
    curve = measure.read_wave(os.path.join(folder, "ac_curve.txt"))
    figures = printed(os.path.join(folder, "command.log"))
    frequency = measure.column(curve, "frequency")
    gain = measure.column(curve, "vdb(vout)")
    phase = np.degrees(measure.column(curve, "cph(vout)"))

    figure, (top, bottom) = new_figure(2)
    top.semilogx(frequency, gain, linewidth=1)
    band_marks(top, 100, 5e3)
    top.axhline(figures["gain_db"] - 3, color="tab:gray", linestyle=":", linewidth=0.8)
    for corner in (figures["fhp_hz"], figures["flp_hz"]):
        top.axvline(corner, color="tab:gray", linestyle=":", linewidth=0.8)
    top.set_ylabel("VOUT / source (dB)")
    top.set_ylim(figures["gain_db"] - 30, figures["gain_db"] + 5)
    top.legend(loc="lower center", fontsize=8)
    bottom.semilogx(frequency, phase, linewidth=1, color="tab:red")
    band_marks(bottom, 100, 5e3)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    finish(figure, (top, bottom), f"ac testbench, {SOURCE}: gain {figures['gain_db']:.2f} dB, "
           f"-3 dB at {figures['fhp_hz']:.1f} Hz and {figures['flp_hz'] / 1e3:.1f} kHz", target)


# input-referred noise density
def plot_noise(runs, target):
    folder = run_folder(runs, "noise")
    curve = measure.read_wave(os.path.join(folder, "noise_curve.txt"))
    figures = printed(os.path.join(folder, "command.log"))
    frequency = measure.column(curve, "frequency")
    density = measure.column(curve, "inoise_spectrum")

    figure, axis = new_figure()
    axis.loglog(frequency, 1e9 * density, linewidth=1)
    band_marks(axis, 100, 5e3)
    axis.set_ylabel("input-referred noise (nV/rtHz)")
    axis.set_xlabel("frequency (Hz)")
    axis.legend(loc="upper right", fontsize=8)
    finish(figure, axis, f"noise testbench, {SOURCE}: {figures['vn_uvrms']:.2f} uVrms "
           "from 100 Hz to 5 kHz", target)


# supply rejection
def plot_psrr(runs, target):
    folder = run_folder(runs, "psrr")
    curve = measure.read_wave(os.path.join(folder, "psrr_curve.txt"))
    figures = printed(os.path.join(folder, "command.log"))
    frequency = measure.column(curve, "frequency")
    rejection = measure.column(curve, "psrr_curve")

    figure, axis = new_figure()
    axis.semilogx(frequency, rejection, linewidth=1)
    band_marks(axis, 100, 5e3)
    axis.axhline(50, color="tab:red", linestyle="--", linewidth=0.8, label="limit at 1 kHz")
    axis.plot([1e3], [figures["psrr_db"]], "o", markersize=4, color="tab:blue")
    axis.set_ylabel("input-referred supply rejection (dB)")
    axis.set_xlabel("frequency (Hz)")
    axis.legend(loc="lower left", fontsize=8)
    finish(figure, axis, f"psrr testbench, {SOURCE}: {figures['psrr_db']:.1f} dB at 1 kHz", target)


def settled(folder):
    """The wave file with the settled output and the gain that set the band, as the run measured them."""
    wave = measure.read_wave(os.path.join(folder, "wave.txt"))
    values = measure.read_values(os.path.join(folder, "values.txt"))
    values["vout_settled"] = printed(os.path.join(folder, "record.log"))["vout_settled"]
    values["gain_db"] = printed(os.path.join(folder, "command.log"))["gain_db"]
    return wave, values


def band_axis(axis, values, watch_ms):
    band_mv = 1e3 * measure.band_of(values)
    axis.axhspan(-band_mv, band_mv, color="tab:green", alpha=0.15, label="+/-100 uV input-referred")
    axis.set_ylim(-4 * band_mv, 4 * band_mv)
    axis.set_xlim(0, watch_ms)
    axis.set_ylabel("VOUT - settled (mV)")
    axis.set_xlabel("time (ms)")


# wake-up, both requests of the run
def plot_wake(runs, target):
    wave, values = settled(run_folder(runs, "wake"))
    time = measure.column(wave, "time")
    vout = measure.column(wave, "v(vout)") - values["vout_settled"]
    requests = measure.edges(time, measure.column(wave, "v(wake)"), True, values["vddd"] / 2)
    result = measure.wake(wave, values)
    watch_ms = 1e3 * values["watch"]

    figure, axis = new_figure()
    styles = (("cold, vx at ground", "-"), ("after 2 ms in OFF", "--"))
    for request, (label, style) in zip(requests, styles):
        inside = (time >= request) & (time <= request + values["watch"])
        axis.plot(1e3 * (time[inside] - request), 1e3 * vout[inside], style, linewidth=0.8, label=label)
    axis.axvline(result["wake_ms"], color="tab:gray", linestyle=":", linewidth=0.8)
    band_axis(axis, values, watch_ms)
    axis.set_xlabel("time from the wake request (ms)")
    axis.legend(loc="upper right", fontsize=8)
    finish(figure, axis, f"wake testbench, {SOURCE}: in the band from {result['wake_ms']:.3f} ms", target)


# recovery after the biphasic pulse
def plot_recovery(runs, target):
    wave, values = settled(run_folder(runs, "recovery"))
    time = measure.column(wave, "time")
    vout = measure.column(wave, "v(vout)") - values["vout_settled"]
    end = measure.edges(time, measure.column(wave, "v(stim_en)"), False, values["vddd"] / 2)[0]
    result = measure.recovery(wave, values)
    watch_ms = 1e3 * values["watch"]

    figure, axis = new_figure()
    inside = (time >= end) & (time <= end + values["watch"])
    axis.plot(1e3 * (time[inside] - end), 1e3 * vout[inside], linewidth=0.8)
    axis.axvline(result["recovery_ms"], color="tab:gray", linestyle=":", linewidth=0.8)
    band_axis(axis, values, watch_ms)
    axis.set_xlabel("time from the end of the pulse (ms)")
    axis.legend(loc="upper right", fontsize=8)
    finish(figure, axis, f"recovery testbench, {SOURCE}: in the band from {result['recovery_ms']:.4f} ms",
           target)


PLOTS = {"ac": plot_ac, "noise": plot_noise, "psrr": plot_psrr, "wake": plot_wake, "recovery": plot_recovery}


def main(runs, plots):
    for bench, plot in PLOTS.items():
        plot(runs, os.path.join(plots, f"{bench}_{CORNER}.png"))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_curves.py RUNS PLOTS")
    main(sys.argv[1], sys.argv[2])
