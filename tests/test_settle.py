"""Known answers for the settling runs' node sets, controls and operating-point checks."""

import os
import sys
import tempfile
import unittest
from unittest import mock

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import settle  # noqa: E402

GOOD = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
vout_minus_vref_v = -4.3e-03
gain_db             =  3.395499e+01
"""


def written(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


class NodeSets(unittest.TestCase):
    def test_ic_lines_become_nodesets(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "nodes.txt"), "w") as handle:
                handle.write("* Intermediate Transient Solution\n.ic v(vout) = 1.49568\n.ic v(xch.xpre.vx) = 1.5\n")
            line = settle.nodesets(folder, "nodes.txt")
            with open(line.split()[1]) as handle:
                text = handle.read()
        self.assertEqual(text, ".nodeset v(vout) = 1.49568\n.nodeset v(xch.xpre.vx) = 1.5\n")

    def test_empty_node_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "nodes.txt"), "w") as handle:
                handle.write("* Intermediate Transient Solution\n")
            with self.assertRaises(settle.BenchError):
                settle.nodesets(folder, "nodes.txt")

    def test_missing_node_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(OSError):
                settle.nodesets(folder, "nodes.txt")


class NewtonPoint(unittest.TestCase):
    def test_plain_newton_gives_the_figures(self):
        figures = settle.newton_point(GOOD, "log")
        self.assertAlmostEqual(figures["vout_minus_vref_v"], -4.3e-3)
        self.assertAlmostEqual(figures["gain_db"], 33.95499)

    def test_every_fallback_fails(self):
        for note in ("Note: Starting dynamic gmin stepping", "Note: Starting source stepping",
                     "Note: Transient op started"):
            with self.assertRaises(settle.BenchError):
                settle.check_log(note + "\n" + GOOD, "log", newton=True)

    def test_fallback_allowed_where_asked(self):
        settle.check_log("Note: Transient op started\n" + GOOD, "log", newton=False)

    def test_aborted_run_fails_either_way(self):
        for note in ("Warning: iteration limit reached", "run simulation(s) aborted",
                     "tran: solution failed"):
            for newton in (True, False):
                with self.assertRaises(settle.BenchError):
                    settle.check_log(note + "\n" + GOOD, "log", newton)

    def test_stalled_run_fails_either_way(self):
        for newton in (True, False):
            with self.assertRaises(settle.BenchError):
                settle.check_log("doAnalyses: TRAN:  Timestep too small\n", "log", newton)

    def test_point_off_vref_fails_in_both_signs(self):
        for offset in ("0.051", "-0.051"):
            with self.assertRaises(settle.BenchError):
                settle.newton_point(GOOD.replace("-4.3e-03", offset), "log")

    def test_point_just_inside_passes(self):
        self.assertIn("gain_db", settle.newton_point(GOOD.replace("-4.3e-03", "0.049"), "log"))

    def test_missing_point_fails(self):
        with self.assertRaises(settle.BenchError):
            settle.newton_point("gain_db = 34\n", "log")


class Controls(unittest.TestCase):
    def test_mode_follows_the_wake_up(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(settle.settling_controls(folder, "stim_mode.sp")) as handle:
                lines = {line.split()[0]: line for line in handle if line.startswith("Vc_")}
        # en_bias stays high, en_amp falls, stim_en rises, all at 800 us
        self.assertTrue(lines["Vc_en_bias"].rstrip().endswith("800u {vddd} 800.001u {vddd})"))
        self.assertTrue(lines["Vc_en_amp"].rstrip().endswith("800u {vddd} 800.001u 0)"))
        self.assertTrue(lines["Vc_stim_en"].rstrip().endswith("PWL(0 0 800u 0 800.001u {vddd})"))
        self.assertEqual(len(lines), len(settle.CONTROLS))


class Swap(unittest.TestCase):
    def test_include_swapped_once(self):
        text = ".include /a/benches/record_mode.sp\nR1 a b 1\n"
        swapped = settle.swap(text, "record_mode.sp", "wakeup.sp")
        self.assertIn(os.path.join(settle.BENCHES, "wakeup.sp"), swapped)
        self.assertNotIn("record_mode.sp", swapped)

    def test_missing_include_fails(self):
        with self.assertRaises(settle.BenchError):
            settle.swap("R1 a b 1\n", "record_mode.sp", "wakeup.sp")


class Analyses(unittest.TestCase):
    def test_saves_go_with_the_analyses(self):
        deck = "R1 a b 1\n.save v(a)\n.control\ntran 1u 1m\n.endc\n"
        replaced = settle.with_control(deck, ".control\nop\n.endc\n")
        self.assertEqual(replaced, "R1 a b 1\n.control\nop\n.endc\n")


class RecordFallback(unittest.TestCase):
    def test_settling_run_keeps_the_control_set(self):
        deck = ".include /a/benches/sequencer.sp\nR1 a b 1\n.save v(a)\n.control\ntran 1u 1m\n.endc\n"
        taken = []

        def no_point(*arguments, **keywords):
            raise settle.BenchError("no convergence")

        with tempfile.TemporaryDirectory() as folder:
            written(folder, "nodes.txt", ".ic v(a) = 1\n")
            with mock.patch.object(settle, "run", no_point), \
                    mock.patch.object(settle, "settle_first", lambda bench, folder, text: taken.append(text)):
                settle.record_point("recovery", folder, deck)
        self.assertEqual(settle.included(taken[0]), ["record_mode.sp"])
        self.assertNotIn(".save", taken[0])
        self.assertNotIn("tran 1u", taken[0])


class ColdStart(unittest.TestCase):
    DECK = "R1 a b 1\n.control\ntran 10n 8.25m 0 2u uic\n.endc\n"

    def runs(self, logs):
        """cold_start with run() replaced: each call writes the next log and fails if it holds a stall."""
        decks = []

        def fake_run(folder, name, title, text, newton=True):
            decks.append(text)
            with open(os.path.join(folder, name + ".log"), "w") as handle:
                handle.write(logs[len(decks) - 1])
            if "too small" in logs[len(decks) - 1]:
                raise settle.BenchError("'timestep too small'")
            return "figure = 1\n", name + ".log"

        with tempfile.TemporaryDirectory() as folder, mock.patch.object(settle, "run", fake_run):
            try:
                settle.cold_start(folder, "wake", self.DECK)
            finally:
                steps = [settle.UIC_TRAN.search(deck).group(2) for deck in decks]
        return steps

    def test_stall_at_the_start_takes_the_next_step(self):
        stall = "doAnalyses: TRAN:  Timestep too small; time = 1e-10, timestep = 2.5e-18\n"
        self.assertEqual(self.runs([stall, "ok\n"]), ["10n", "20n"])

    def test_stall_later_stands(self):
        stall = "doAnalyses: TRAN:  Timestep too small; time = 0.00123, timestep = 1e-18\n"
        with self.assertRaises(settle.BenchError):
            self.runs([stall, "ok\n"])

    def test_every_step_stalling_fails(self):
        stall = "doAnalyses: TRAN:  Timestep too small; time = 1e-10, timestep = 2.5e-18\n"
        with self.assertRaises(settle.BenchError):
            self.runs([stall] * len(settle.UIC_FIRST_STEPS))


class Attempts(unittest.TestCase):
    def setUp(self):
        self.saved = settle.run
        self.calls = []

    def tearDown(self):
        settle.run = self.saved

    def fake(self, failing):
        """Runs that fail where their deck's text or their name is in failing."""
        def run(folder, name, title, text, newton=True):
            self.calls.append((name, text, newton))
            if text in failing or name in failing:
                raise settle.BenchError(f"'gmin stepping' in {name}.log")
            return "ok", name + ".log"
        settle.run = run

    def test_second_deck_after_a_failure(self):
        self.fake({"first"})
        self.assertEqual(settle.attempt(".", "x", "t", [("first", True), ("second", False)]), ("ok", "x_2.log"))
        self.assertEqual(self.calls, [("x", "first", True), ("x_2", "second", False)])

    def test_first_deck_that_runs_stops_the_attempts(self):
        self.fake(set())
        settle.attempt(".", "x", "t", [("first", True), ("second", False)])
        self.assertEqual(len(self.calls), 1)

    def test_last_error_stands_when_every_deck_fails(self):
        self.fake({"first", "second"})
        with self.assertRaisesRegex(settle.BenchError, "x_2"):
            settle.attempt(".", "x", "t", [("first", True), ("second", False)])

    def seed_folder(self, folder):
        """A folder where each fake run's wrnodev file already exists."""
        for name in ("b_init_nodes.txt", "b_init_point_nodes.txt"):
            written(folder, name, ".ic v(vout) = 1.5\n")

    def test_bench_starts_from_the_init_point(self):
        self.fake(set())
        with tempfile.TemporaryDirectory() as folder:
            self.seed_folder(folder)
            text = settle.seeded("b", folder, ".include /b/x_controls.sp\n", "x_controls.sp")
        self.assertEqual([name for name, _, _ in self.calls], ["b_init", "b_init_point"])
        self.assertIn("b_init_nodes_nodeset.sp", self.calls[1][1])
        self.assertIn("op\n", self.calls[1][1])
        self.assertFalse(self.calls[1][2], "the point run may use the fallbacks")
        self.assertIn("b_init_point_nodes_nodeset.sp", text)
        self.assertNotIn("b_init_nodes_nodeset.sp", text)

    def test_failed_point_leaves_the_held_end(self):
        self.fake({"b_init_point"})
        with tempfile.TemporaryDirectory() as folder:
            self.seed_folder(folder)
            with mock.patch("sys.stderr"):
                text = settle.seeded("b", folder, ".include /b/x_controls.sp\n", "x_controls.sp")
        self.assertIn("b_init_nodes_nodeset.sp", text)
        self.assertNotIn("b_init_point_nodes_nodeset.sp", text)

    def test_no_run_loosens_the_configured_tolerances(self):
        for control in (settle.RECORD_CONTROL, settle.SEED_CONTROL, settle.SETTLE_CONTROL, settle.POINT_CONTROL):
            self.assertNotIn("tol", control)
        self.assertTrue(settle.SETTLE_ATTEMPTS[0][1], "the first settling attempt must need plain Newton")


class Parameters(unittest.TestCase):
    def test_header_value_wins_over_the_deck_default(self):
        deck = ".param rvref=100\nRvref bath vref_r {rvref}\n.param vx_start=0\n"
        header = ".param vdd=3.3\n.param rvref=10000\n"
        self.assertEqual(settle.without_header_parameters(deck, header),
                         "Rvref bath vref_r {rvref}\n.param vx_start=0\n")

    def test_deck_default_stays_without_a_header_value(self):
        deck = ".PARAM Rvref = 100\nR1 a b 1k\n"
        self.assertEqual(settle.without_header_parameters(deck, ".param vdd=3.3\n"), deck)


class Kind(unittest.TestCase):
    def test_control_set_chooses_the_start(self):
        self.assertIs(settle.kind(".include /b/sequencer.sp\n.include /b/board.sp\n"), settle.transient_first)
        self.assertIs(settle.kind(".include /b/record_mode.sp\n"), settle.settle_first)
        self.assertIs(settle.kind(".include /b/stim_controls.sp\n"), settle.seeded_first)

    def test_seeded_bench_needs_one_control_set(self):
        with self.assertRaises(settle.BenchError):
            settle.seeded_first("stim", ".", ".include /b/board.sp\n")


SCHEMATIC = """.subckt cap_array elec vx vout vss
XCi1 elec vx cap_cmim w=10u l=10u
XCi2 elec vx cap_cmim w=10u l=10u
XCf vout vx cap_cmim w=10u l=10u
.ends cap_array
.subckt preamp elec vout vref vdd vss
Xcap elec vx vout vss cap_array
XMinit_out vout init init_mid vss sg13_hv_nmos w=0.6u l=0.45u
XMinit_in init_mid init vx vss sg13_hv_nmos w=0.6u l=0.45u
XMinit_shunt init_mid init_n vref vss sg13_hv_nmos w=0.3u l=0.45u
.ends preamp
"""

EXTRACTED = """.subckt preamp elec vout vref vdd vss
X0 vss vss cap_cmim l=10u w=10u
X2 elec vx cap_cmim l=10u w=10u
X3 vout vx cap_cmim l=10u w=10u
X7 vx elec cap_cmim l=10u w=10u
X12 elec
+ vx cap_cmim l=10u w=10u
.ends preamp
"""


class ElectrodeSide(unittest.TestCase):
    def nodes(self, text):
        with tempfile.TemporaryDirectory() as folder:
            return settle.electrode_side_nodes(written(folder, "cells.spice", text))

    def test_schematic_units_through_the_array(self):
        self.assertEqual(self.nodes(SCHEMATIC), ["xch.xpre.xcap.xci1.1", "xch.xpre.xcap.xci2.1"])

    def test_extracted_units_and_no_reversed_or_feedback_unit(self):
        self.assertEqual(self.nodes(EXTRACTED), ["xch.xpre.x2.1", "xch.xpre.x12.1"])

    def test_core_without_units_fails(self):
        with self.assertRaises(settle.BenchError):
            self.nodes(".subckt preamp elec vout\nR1 elec vout 1k\n.ends preamp\n")


class Main(unittest.TestCase):
    def test_missing_header_fails(self):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        with tempfile.TemporaryDirectory() as folder:
            environment["SIGNOFF_DIR"] = folder
            saved = dict(os.environ)
            os.environ.clear()
            os.environ.update(environment)
            try:
                self.assertEqual(settle.main(["settle.py", "ac"]), 1)
            finally:
                os.environ.clear()
                os.environ.update(saved)



NETLIST = """* extracted core
.subckt preamp elec vout vref
+ vdd vss
XC1 elec vx cap_cmim w=10u l=10u
XM1 vout vref vx vss sg13_hv_nmos w=1u l=1u
.ends preamp
"""


class Probe(unittest.TestCase):
    def probe(self, netlist):
        with tempfile.TemporaryDirectory() as folder:
            with open(settle.probe_cell(written(folder, "netlist.sp", netlist), folder)) as handle:
                return handle.read()

    def test_vx_becomes_the_last_port(self):
        text = self.probe(NETLIST)
        self.assertTrue(text.startswith(".subckt preamp_probe elec vout vref vdd vss vx\n"))
        self.assertIn("XM1 vout vref vx vss", text)
        self.assertTrue(text.rstrip().endswith(".ends preamp_probe"))

    def test_missing_core_or_node_fails(self):
        for netlist in (NETLIST.replace("preamp", "core"), NETLIST.replace(" vx ", " vy ")):
            with self.assertRaises(settle.BenchError):
                self.probe(netlist)

    def test_vx_already_a_port_fails(self):
        with self.assertRaises(settle.BenchError):
            self.probe(NETLIST.replace("vref\n+", "vref vx\n+"))

    def test_deck_without_the_probe_is_unchanged(self):
        self.assertEqual(settle.with_probe("XDIS a b c discharge_amp\n", "."), "XDIS a b c discharge_amp\n")

    def test_instance_over_two_lines_gets_the_cell(self):
        deck = "XPRE elec vout vref\n+ vdd vss vx preamp_probe\n"
        with tempfile.TemporaryDirectory() as folder:
            netlist = written(folder, "netlist.sp", NETLIST)
            with mock.patch.dict(os.environ, {"SIGNOFF_NETLIST": netlist}):
                text = settle.with_probe(deck, folder)
        self.assertTrue(text.startswith(".include "))
        self.assertTrue(text.endswith(deck))


if __name__ == "__main__":
    unittest.main()
