#!/usr/bin/env python3
"""Sequencer testbench in Icarus and in Verilator, built from source in the run folder."""

import os
import re
import subprocess
import sys

SOURCES = ["tests/rtl/seq_tb.sv", "rtl/seq.sv"]
FAILURES = re.compile(r"^failures = (\d+)$", re.M)


def run(command, log):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise RuntimeError(f"{' '.join(command)} exited with {result.returncode}, see {log}")
    return text


def failures(text, log):
    counts = FAILURES.findall(text)
    if len(counts) != 1:
        raise RuntimeError(f"no single 'failures = N' line in {log}")
    return int(counts[0])


def main():
    folder = os.environ.get("SIGNOFF_DIR", "build/rtl/bench")
    os.makedirs(folder, exist_ok=True)

    # Icarus
    image = os.path.join(folder, "seq_tb.vvp")
    run(["iverilog", "-g2012", "-o", image, *SOURCES], os.path.join(folder, "iverilog.log"))
    log = os.path.join(folder, "icarus.log")
    text = run(["vvp", "-n", image], log)
    icarus = failures(text, log)
    unknowns = text.count("unknown in reset")

    # Verilator, two-state, with timing
    objects = os.path.join(folder, "verilator")
    run(["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style", "--top-module", "seq_tb",
         "-Mdir", objects, *SOURCES], os.path.join(folder, "verilator_build.log"))
    log = os.path.join(folder, "verilator.log")
    verilator = failures(run([os.path.join(objects, "Vseq_tb")], log), log)

    print(f"failures = {icarus}")
    print(f"reset_unknowns = {unknowns}")
    print(f"verilator_failures = {verilator}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, OSError) as error:
        print(f"rtl: {error}", file=sys.stderr)
        sys.exit(1)
