#!/usr/bin/env python3
"""Runs a testbench that needs the channel's RECORD operating point, which Newton cannot find alone.

A settling run of the same circuit, corner and sample writes its node voltages with wrnodev, and the
testbench reads them back as .nodeset lines. A testbench that includes one of the *_mode.sp control sets
is settled first, from INIT through the rest of the wake-up (wakeup.sp) and then into its own mode. A
testbench that includes the sequencer is a transient that ends in RECORD and is itself the settling run,
and a RECORD operating point then gives its settled output and gain. A testbench with its own control
set (*_controls.sp) starts in INIT, from node sets of a run held in INIT. Every operating point that a
figure at VOUT rests on must come from plain Newton."""

import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

BENCHES = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(BENCHES)
GROUPS = {"stab": ("stab_preamp", "stab_init", "stab_discharge", "stab_stim")}
SETTLED = ("wake", "wake_long", "recovery")
MAX_OFFSET_V = 0.05
FALLBACKS = ("singular matrix", "gmin stepping", "source stepping", "transient op")
FAILURES = ("timestep too small", "error", "fatal", "no convergence", "unable to open", "mismatched",
            "iteration limit reached", "simulation(s) aborted", "solution failed")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.M | re.I)
INITIAL = re.compile(r"^\.ic\s.*$\n?", re.M | re.I)
PARAMETER = re.compile(r"^\.param\s+(\w+)\s*=", re.M | re.I)
CONTROL = re.compile(r"^\.control\s*$.*?^\.endc\s*$\n?", re.M | re.S | re.I)
SAVE = re.compile(r"^\.save\s.*$\n?", re.M | re.I)
UIC_TRAN = re.compile(r"^(tran\s+)(\S+)(\s.*\buic\s*)$", re.M | re.I)
STALL = re.compile(r"timestep too small; time = ([-+0-9.eE]+)", re.I)
STALL_START_S = 1e-6
UIC_FIRST_STEPS = ("10n", "20n", "5n")

CONTROLS = ("en_bias", "en_amp", "init", "hold", "fast", "dis", "stim_en", "stim_ph")
MODE_START = ("800u", "800.001u")
SOURCE = re.compile(r"^Vc_(\w+)\s+c_\w+\s+0\s+(.*)$", re.M)

# The seed run's operating point in INIT usually needs gmin stepping, so Newton gets 100 iterations
# before it rather than the configured 1000. Where the fallbacks fail too (a mismatch sample at the slow
# corner ran into a transient operating point that diverged), a second attempt finds the point with gmin
# raised to 0.1 nS. Either is only a guess for the runs that follow.
SEED_CONTROL = """.control
set num_threads=1
{options}tran 1u 100u
wrnodev {nodes}
.endc
"""
SEED_OPTIONS = ("option itl1=100\n", "option gmin=1e-10\n")

# The run held in INIT ends near the INIT point but not on it: nodes that only femtoamperes define (the
# off stimulation buffer and its timer) are still moving after 100 us, and from there plain Newton can miss
# the point at the slow corner. An operating point from that run's node sets, with the fallbacks allowed,
# lands on the point itself (ngspice ends every fallback with a Newton solve at the configured gmin), so
# the testbench's own plain Newton starts at its solution.
POINT_CONTROL = """.control
set num_threads=1
op
wrnodev {nodes}
.endc
"""

# The settling run only brings every node close to the point that the testbench then finds by plain
# Newton, so its steps may be up to 5 us long, which nearly halves its time. Where that run stops or needs
# a fallback, a second attempt takes 1 us steps and allows the fallbacks, since its end is again only the
# start for Newton.
SETTLE_CONTROL = """.control
set num_threads=1
tran {step} 1m
wrnodev {nodes}
.endc
"""
SETTLE_ATTEMPTS = (("5u", True), ("1u", False))

RECORD_CONTROL = """.control
set num_threads=1
op
let offset = v(vout) - v(vref)
let vout_settled = v(vout)
echo "vout_minus_vref_v = $&offset"
echo "vout_settled = $&vout_settled"
ac lin 1 1k 1k
let gain = vm(vout)
echo "gain = $&gain"
.endc
"""


class BenchError(Exception):
    pass


def body(path):
    """The deck without its title line and .end, with every include made absolute."""
    with open(path) as handle:
        lines = handle.read().splitlines()[1:]
    folder = os.path.dirname(os.path.abspath(path))
    text = "\n".join(line for line in lines if line.strip().lower() != ".end") + "\n"
    return INCLUDE.sub(lambda found: ".include " + os.path.normpath(os.path.join(folder, found.group(1))), text)


def inline(text):
    """The project's own included files written out in place, with $ROOT set, as signoff does for a deck."""
    def expand(found):
        path = found.group(1)
        if not path.startswith(ROOT + os.sep):
            return found.group(0)
        with open(path) as handle:
            return inline(INCLUDE.sub(lambda inner: ".include " + os.path.normpath(
                os.path.join(os.path.dirname(path), inner.group(1))), handle.read()))
    return INCLUDE.sub(expand, text).replace("$ROOT", ROOT)


def included(text):
    return [os.path.basename(name) for name in INCLUDE.findall(text)]


def swap(text, old, new):
    pattern = re.compile(r"^\.include\s+\S*/" + re.escape(old) + r"\s*$", re.M)
    if len(pattern.findall(text)) != 1:
        raise BenchError(f"the deck does not include {old} exactly once")
    return pattern.sub(".include " + os.path.join(BENCHES, new), text)


def analyses_removed(text):
    """The deck without its analyses. Its .save lines go with them, because another analysis reads
    other nodes."""
    return SAVE.sub("", CONTROL.sub("", text))


def without_analyses(text):
    """The deck's circuit alone, with the project's included files written out."""
    return analyses_removed(inline(text))


def with_control(text, control):
    """The deck's circuit with its own analyses, also those of included files, replaced."""
    return without_analyses(text) + control


def without_initial_conditions(text):
    """An operating point holds every .ic node at its value, so a start-up's .ic lines must go."""
    return INITIAL.sub("", inline(text))


def without_header_parameters(text, header):
    """A deck's own default of a parameter that the header sets (a corner's, or one given with --at)
    would override it, since ngspice keeps the last .param, so the deck's line goes, as signoff does."""
    names = set(PARAMETER.findall(header))
    return "".join(line for line in text.splitlines(True)
                   if not any(name.lower() in names for name in PARAMETER.findall(line)))


def run(folder, name, title, text, newton=True):
    """One ngspice run in the run folder. Unless newton is false, its operating point must come from
    plain Newton: the fallbacks leave conductances of about 1 pS on every node, which put picoamperes
    into vx for the whole transient."""
    deck = os.path.join(folder, name + ".sp")
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        header = handle.read().lower()
    with open(deck, "w") as handle:
        handle.write(f"* {title}\n.include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n")
        handle.write(without_header_parameters(inline(text), header))
        handle.write(".end\n")
    log = os.path.join(folder, name + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        output = handle.read()
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {log}")
    check_log(output, log, newton)
    return output, log


def check_log(output, log, newton):
    lowered = output.lower()
    for failure in FAILURES + (FALLBACKS if newton else ()):
        if failure in lowered:
            raise BenchError(f"'{failure}' in {log}")


def nodesets(folder, nodes):
    """wrnodev's .ic lines as .nodeset lines, which .op, .ac and .noise respect."""
    path = os.path.join(folder, nodes)
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.startswith(".ic ")]
    if not lines:
        raise BenchError(f"no node voltages in {path}")
    target = os.path.splitext(path)[0] + "_nodeset.sp"
    with open(target, "w") as handle:
        handle.write("\n".join(".nodeset" + line[3:] for line in lines) + "\n")
    return ".include " + target + "\n"


def figures_of(output, log):
    figures = {name: float(value) for name, value in FIGURE.findall(output)}
    if not any(name.endswith("_minus_vref_v") or name.endswith("_minus_vstp_v") for name in figures):
        raise BenchError(f"no operating point printed in {log}")
    return figures


def newton_point(output, log):
    """The operating point must lie in the preamplifier's linear range (run has checked for Newton)."""
    figures = figures_of(output, log)
    for name, value in figures.items():
        if name.endswith("_minus_vref_v") and not abs(value) < MAX_OFFSET_V:
            raise BenchError(f"{name} = {value:.4g} V is more than {MAX_OFFSET_V} V from VREF, see {log}")
    return figures


def settling_controls(folder, mode):
    """The controls of wakeup.sp from INIT into RECORD, then the deck's own mode from 800 us on."""
    with open(os.path.join(BENCHES, "wakeup.sp")) as handle:
        wakeup = dict(SOURCE.findall(handle.read()))
    with open(os.path.join(BENCHES, mode)) as handle:
        held = dict(SOURCE.findall(handle.read()))
    lines = [f"* wake-up, then the controls of {mode}"]
    for name in CONTROLS:
        points = wakeup.get(name, "PWL(0 0)")
        if points == "{vddd}":
            points = "PWL(0 {vddd})"
        if not points.startswith("PWL(") or held.get(name, "{vddd}") != "{vddd}":
            raise BenchError(f"cannot read the control {name} of wakeup.sp or {mode}")
        level = "{vddd}" if name in held else "0"
        last = points[4:-1].split()[-1]
        lines.append(f"Vc_{name} c_{name} 0 {points[:-1]} {MODE_START[0]} {last} {MODE_START[1]} {level})")
        lines.append(f"Rc_{name} c_{name} {name} 2k")
    path = os.path.join(folder, "settling_controls.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def seeded(bench, folder, text, controls):
    """The deck with node sets for its first operating point, which is in INIT, from a run held in INIT.
    That run's own operating point may need ngspice's fallbacks, but 100 us in INIT, where every node is
    defined, brings its nodes close to the point, and an operating point from there, fallbacks allowed,
    gives the point itself. Where that operating point fails, the held run's end is the start instead."""
    seed = without_initial_conditions(swap(text, controls, "init_mode.sp"))
    nodes = bench + "_init_nodes.txt"
    attempt(folder, bench + "_init", f"{bench}: held in INIT",
            [(with_control(seed, SEED_CONTROL.format(options=options, nodes=nodes)), False)
             for options in SEED_OPTIONS])
    point = bench + "_init_point_nodes.txt"
    try:
        run(folder, bench + "_init_point", f"{bench}: INIT point from the held run's end",
            with_control(seed, POINT_CONTROL.format(nodes=point)) + nodesets(folder, nodes), newton=False)
    except BenchError as error:
        print(f"{bench}: no INIT point from the held run's end ({error}); starting from that end", file=sys.stderr)
        return text + nodesets(folder, nodes)
    return text + nodesets(folder, point)


def attempt(folder, name, title, decks):
    """Runs each (deck, newton) in turn until one ends without an error; the last error stands."""
    for number, (text, newton) in enumerate(decks, 1):
        try:
            return run(folder, f"{name}_{number}" if number > 1 else name, title, text, newton)
        except BenchError as error:
            failure = error
    raise failure


def settle_first(bench, folder, text):
    modes = [name for name in included(text) if name.endswith("_mode.sp")]
    if len(modes) != 1:
        raise BenchError(f"{bench}: expected one *_mode.sp control set, found {modes}")
    controls = settling_controls(folder, modes[0])
    settling = seeded(bench, folder, swap(text, modes[0], controls), os.path.basename(controls))
    nodes = bench + "_nodes.txt"
    attempt(folder, bench + "_settle", f"{bench}: settling run through the wake-up",
            [(with_control(settling, SETTLE_CONTROL.format(step=step, nodes=nodes)), newton)
             for step, newton in SETTLE_ATTEMPTS])
    output, log = run(folder, bench, f"{bench} from the settled operating point", text + nodesets(folder, nodes))
    return newton_point(output, log)


def subcircuits(netlist):
    """Each subcircuit of a netlist file as its ports and its instances (name, nets, subcircuit)."""
    with open(netlist) as handle:
        lines = re.sub(r"\n\+", " ", handle.read().lower()).splitlines()
    found, current = {}, None
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0] == ".subckt":
            current = found.setdefault(fields[1], ([field for field in fields[2:] if "=" not in field], []))
        elif fields[0] == ".ends":
            current = None
        elif current is not None and fields[0].startswith("x"):
            nodes = [field for field in fields[1:] if "=" not in field]
            current[1].append((fields[0], nodes[:-1], nodes[-1]))
    return found


def electrode_side_nodes(netlist, top="preamp", path="xch.xpre"):
    """Inner nodes of the cap_cmim units from elec to vx in the core, schematic or extracted. Each unit's
    series resistor leaves one inner node on the electrode's side, which a cold start with uic must set
    to the electrode's voltage too, or the unit starts discharged."""
    cells = subcircuits(netlist)
    if top not in cells:
        raise BenchError(f"no subcircuit {top} in {netlist}")
    found = []

    def walk(cell, prefix, nets):
        for name, nodes, kind in cells[cell][1]:
            mapped = [nets.get(node, prefix + "." + node) for node in nodes]
            if kind == "cap_cmim" and mapped == ["elec", "vx"]:
                found.append(f"{prefix}.{name}.1")
            elif kind in cells:
                walk(kind, f"{prefix}.{name}", dict(zip(cells[kind][0], mapped)))

    walk(top, path, {"elec": "elec", "vx": "vx"})
    if not found:
        raise BenchError(f"no cap_cmim from elec to vx under {top} in {netlist}")
    return found


def record_point(bench, folder, text):
    """The RECORD operating point of the transient's circuit and sample, by plain Newton from the node
    voltages at the transient's end. A channel that has not settled by then (a sequencer that skips
    SETTLE, say) ends too far from that point for Newton, and the point then comes from a settling run
    through the testbench's own wake-up (wakeup.sp) into RECORD instead: the point does not depend on
    how the channel got there, and the figure is then judged against it."""
    deck = swap(text, "sequencer.sp", "record_mode.sp")
    deck = re.sub(r"^\.include\s+\S*/cold_vx\.sp\s*$\n?", "", deck, flags=re.M)
    deck = re.sub(r"^\.include\s+\S*_nodeset\.sp\s*$\n?", "", INITIAL.sub("", deck), flags=re.M)
    try:
        output, log = run(folder, "record", f"{bench}: RECORD operating point",
                          with_control(deck, RECORD_CONTROL) + nodesets(folder, "nodes.txt"))
        return newton_point(output, log)
    except BenchError as error:
        print(f"{bench}: no RECORD point from the transient's end ({error}); settling through the wake-up",
              file=sys.stderr)
    # the deck keeps its includes here, because settle_first looks for the control set among them
    return settle_first("record", folder, analyses_removed(deck) + RECORD_CONTROL)


def stalled_at_start(log):
    """Whether a run stopped with 'timestep too small' within its first microsecond."""
    with open(log) as handle:
        found = STALL.search(handle.read())
    return bool(found) and float(found.group(1)) < STALL_START_S


def cold_start(folder, bench, text):
    """A transient from uic. Its first step decides whether the cold start converges, and which one does
    changes with the corner and the netlist, so a stall within the first microsecond is retried with
    the next first step. Any other failure stands."""
    for number, step in enumerate(UIC_FIRST_STEPS, 1):
        name = bench if number == 1 else f"{bench}_{number}"
        try:
            deck = UIC_TRAN.sub(lambda found: found.group(1) + step + found.group(3), text)
            return run(folder, name, bench, deck)
        except BenchError as error:
            if not stalled_at_start(os.path.join(folder, name + ".log")):
                raise
            failure = error
    raise failure


def transient_first(bench, folder, text):
    """A transient driven by the sequencer. It starts cold with uic, or in INIT from seeded node sets.
    Where its figure is measured against the settled output, a RECORD operating point from its last
    node voltages gives that value and the gain."""
    if "cold_vx.sp" in included(text):
        nodes = electrode_side_nodes(os.environ["SIGNOFF_NETLIST"])
        text += "".join(f".ic v({node})={{vref+0.1}}\n" for node in nodes)
    if UIC_TRAN.search(text):
        output, log = cold_start(folder, bench, text)
    else:
        text = seeded(bench, folder, text, "sequencer.sp")
        output, log = run(folder, bench, bench, text)
    figures = {name: float(value) for name, value in FIGURE.findall(output)}
    values = {}
    if bench in SETTLED:
        point = record_point(bench, folder, text)
        if not point.get("gain", 0) > 1:
            raise BenchError(f"no plausible gain in {log}")
        values = {"vout_settled": point["vout_settled"], "gain_db": 20 * math.log10(point["gain"])}
        figures.update(vout_minus_vref_v=point["vout_minus_vref_v"], gain_db=values["gain_db"])
    if hasattr(measure, bench):
        values.update(measure.read_values(os.path.join(folder, "values.txt")))
        figures.update(getattr(measure, bench)(measure.read_wave(os.path.join(folder, "wave.txt")), values))
    if not figures:
        raise BenchError(f"no figures from {log}")
    return figures


def seeded_first(bench, folder, text):
    """A transient that starts in INIT from its own control set (*_controls.sp) and needs no settled
    state. Its operating points start from the node sets of a run held in INIT. Its figure is a current
    into the electrode, which the picoamperes that a fallback may leave at vx do not move, so gmin
    stepping is allowed there (a slow sample needed it even from the node sets); a failed run still fails."""
    controls = [name for name in included(text) if name.endswith("_controls.sp")]
    if len(controls) != 1:
        raise BenchError(f"{bench}: expected one *_controls.sp control set, found {controls}")
    output, log = run(folder, bench, bench, seeded(bench, folder, text, controls[0]), newton=False)
    if not hasattr(measure, bench):
        raise BenchError(f"{bench}: no measure for it in measure.py")
    return getattr(measure, bench)({}, measure.read_values(os.path.join(folder, "values.txt")))


def probe_cell(netlist, folder):
    """The core with vx as one more port (preamp_probe), so that a deck can reach vx. Works on the extracted
    core and on the schematic alike, since both name the node vx."""
    with open(netlist) as handle:
        text = handle.read()
    found = re.search(r"^\.subckt\s+preamp\s+([^\n]*(?:\n\+[^\n]*)*)\n(.*?)^\.ends\b[^\n]*$", text,
                      re.M | re.S | re.I)
    if not found:
        raise BenchError(f"no subcircuit preamp in {netlist}")
    ports = found.group(1).replace("\n+", " ").split()
    if "vx" in [port.lower() for port in ports]:
        raise BenchError("vx is already a port of preamp")
    if not re.search(r"\bvx\b", found.group(2), re.I):
        raise BenchError(f"no node vx inside preamp in {netlist}")
    path = os.path.join(folder, "preamp_probe.sp")
    with open(path, "w") as handle:
        handle.write(f".subckt preamp_probe {' '.join(ports)} vx\n{found.group(2)}.ends preamp_probe\n")
    return path


def with_probe(text, folder):
    """A deck that instantiates preamp_probe gets its definition from the netlist that signoff gives."""
    if not re.search(r"^x\S*\s.*\bpreamp_probe\s*$", re.sub(r"\n\+", " ", text), re.M | re.I):
        return text
    return f".include {probe_cell(os.environ['SIGNOFF_NETLIST'], folder)}\n" + text


def kind(text):
    """How a testbench reaches its operating point, from the control set that it includes."""
    names = included(text)
    if "sequencer.sp" in names:
        return transient_first
    if any(name.endswith("_mode.sp") for name in names):
        return settle_first
    return seeded_first


def main(argv):
    if len(argv) != 2:
        print(f"usage: {argv[0]} BENCH", file=sys.stderr)
        return 2
    bench = argv[1]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not os.environ.get(name):
                raise BenchError(f"{name} is not set")
        figures = {}
        for deck in GROUPS.get(bench, (bench,)):
            text = with_probe(body(os.path.join(BENCHES, deck + ".sp")), folder)
            found = kind(text)(deck, folder, text)
            if deck != bench:
                # each deck of a group reports under its own prefix, so that no figure is overwritten
                prefix = deck.split("_", 1)[1] + "_"
                found = {name: value for name, value in found.items() if name.startswith(prefix)}
            figures.update(found)
    except (BenchError, measure.MeasureError, OSError, KeyError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
