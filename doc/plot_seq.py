#!/usr/bin/env python3
"""VOUT and ELEC through wake-up, a pulse and recovery, from the seq testbench's wave file."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, "benches")
import measure  # noqa: E402


def main(source, target):
    wave = measure.read_wave(source)
    time_ms = 1e3 * measure.column(wave, "time")
    bath = measure.column(wave, "v(bath)")
    vout = measure.column(wave, "v(vout)") - bath
    elec = measure.column(wave, "v(elec)") - bath

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5), dpi=100)
    top.plot(time_ms, 1e3 * vout, linewidth=0.7)
    top.set_ylabel("VOUT - VREF (mV)")
    top.set_ylim(-40, 40)
    top.grid(alpha=0.3)
    bottom.plot(time_ms, elec, linewidth=0.7, color="tab:red")
    bottom.set_ylabel("ELEC - VREF (V)")
    bottom.set_xlabel("time (ms)")
    bottom.grid(alpha=0.3)
    top.set_title("seq testbench at tt, extracted core: 100 uV tone, wake-up and a pulse", fontsize=10)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_seq.py WAVE PNG")
    main(sys.argv[1], sys.argv[2])
