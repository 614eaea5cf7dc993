#!/usr/bin/env python3
"""Plot of one model spike record (record.npz from the model testbench): the electrode's input and VOUT."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ZOOM = 0.03


def main(argv):
    if len(argv) != 3:
        print(f"usage: {argv[0]} RECORD.npz OUT.png", file=sys.stderr)
        return 2
    record = np.load(argv[1])
    time = record["time"]
    raw = 1e6 * record["source"]
    recorded = 1e3 * (record["vout"] - record["settled"])
    referred = 1e6 * (record["vout"] - record["settled"]) / float(record["gain"])

    figure, axes = plt.subplots(3, 1, figsize=(8, 6), dpi=100)
    axes[0].plot(time, raw, lw=0.4, color="tab:blue")
    axes[0].set_ylabel("input (uV)")
    axes[0].set_title("Model record: spikes, input noise and supply ripple, through wake-up and 9 pulses")

    axes[1].plot(time, recorded, lw=0.4, color="tab:red")
    axes[1].set_ylim(-60, 20)
    axes[1].set_ylabel("VOUT - settled (mV)")

    # the largest spike while recording, input-referred (the channel inverts)
    spikes = np.where(record["record"], record["spikes"], 0.0)
    center = time[np.argmin(spikes)]
    inside = (time >= center - ZOOM / 2) & (time <= center + ZOOM / 2)
    axes[2].plot(1e3 * time[inside], raw[inside], lw=0.6, color="tab:blue", label="input")
    axes[2].plot(1e3 * time[inside], -referred[inside], lw=0.6, color="tab:red", label="-VOUT / gain")
    axes[2].set_ylim(-400, 400)
    axes[2].set_xlabel("time (ms)")
    axes[2].set_ylabel("uV")
    axes[2].legend(loc="upper right", fontsize=8)
    axes[1].set_xlabel("time (s)")

    figure.tight_layout()
    figure.savefig(argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
