"""Every MOS of the circuits lies inside the sg13_hv PSP cards' valid range: L from 0.45 um (NMOS) or
0.40 um (PMOS) to 10 um, and W from 0.3 to 10 um a finger (sg13g2_moshv_parm.lib)."""

import glob
import os
import re
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
LENGTH_UM = {"sg13_hv_nmos": (0.45, 10.0), "sg13_hv_pmos": (0.40, 10.0)}
WIDTH_UM = (0.3, 10.0)
SCALE = {"m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}
SLACK = 1e-9


def number_um(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([munp]?)", text.strip().lower())
    if not found:
        raise ValueError(f"{text!r} is not a plain size")
    value = float(found.group(1))
    return value * SCALE[found.group(2)] if found.group(2) else value * 1e6


def devices(text):
    """(name, model, l_um, w_um per finger) of every hv MOS instance of a SPICE file."""
    joined = re.sub(r"\n\+", " ", text)
    found = []
    for line in joined.splitlines():
        fields = line.split(";")[0].split("$")[0].split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        models = [field for field in fields if field.lower() in LENGTH_UM]
        if not models:
            continue
        parameters = dict(field.lower().split("=", 1) for field in fields if "=" in field)
        if "w" not in parameters or "l" not in parameters:
            raise ValueError(f"{fields[0]}: no w or l")
        fingers = int(parameters.get("ng", "1"))
        if "m" in parameters:
            raise ValueError(f"{fields[0]}: m= on a device")
        found.append((fields[0], models[0].lower(), number_um(parameters["l"]),
                      number_um(parameters["w"]) / fingers))
    return found


def outside(text):
    misses = []
    for name, model, length, width in devices(text):
        low, high = LENGTH_UM[model]
        if not low - SLACK <= length <= high + SLACK:
            misses.append(f"{name}: L = {length:g} um")
        if not WIDTH_UM[0] - SLACK <= width <= WIDTH_UM[1] + SLACK:
            misses.append(f"{name}: W = {width:g} um a finger")
    return misses


class KnownAnswers(unittest.TestCase):
    def test_inside_passes(self):
        self.assertEqual(outside("XM1 d g s b sg13_hv_nmos w=20u l=10u ng=2\n"
                                 "XM2 d g s b sg13_hv_pmos w=0.3u l=0.4u\n"), [])

    def test_long_nmos_and_short_pmos_fail(self):
        self.assertEqual(outside("XM1 d g s b sg13_hv_nmos w=1u l=25u\n"), ["XM1: L = 25 um"])
        self.assertEqual(outside("XM2 d g s b sg13_hv_nmos w=1u l=0.4u\n"), ["XM2: L = 0.4 um"])
        self.assertEqual(outside("XM3 d g s b sg13_hv_pmos w=1u l=0.35u\n"), ["XM3: L = 0.35 um"])

    def test_wide_finger_fails_and_fingers_count(self):
        self.assertEqual(outside("XM1 d g s b sg13_hv_nmos w=98u l=10u ng=7\n"), ["XM1: W = 14 um a finger"])
        self.assertEqual(outside("XM1 d g s b sg13_hv_nmos w=98u l=10u ng=10\n"), [])
        self.assertEqual(outside("XM1 d g s b sg13_hv_pmos w=0.5u l=1u ng=2\n"), ["XM1: W = 0.25 um a finger"])

    def test_continuation_and_comment(self):
        self.assertEqual(outside("XM1 d g s b sg13_hv_nmos\n+ w=1u l=12u ; long\n"), ["XM1: L = 12 um"])

    def test_garbled_size_fails(self):
        with self.assertRaises(ValueError):
            outside("XM1 d g s b sg13_hv_nmos w=1q l=1u\n")
        with self.assertRaises(ValueError):
            outside("XM1 d g s b sg13_hv_nmos w=1u\n")


class Circuits(unittest.TestCase):
    def test_every_circuit_inside_the_range(self):
        files = sorted(glob.glob(os.path.join(ROOT, "circuits", "*.sp")))
        self.assertTrue(files)
        misses = []
        count = 0
        for path in files:
            with open(path) as handle:
                text = handle.read()
            count += len(devices(text))
            misses += [f"{os.path.basename(path)} {miss}" for miss in outside(text)]
        self.assertGreater(count, 50)
        self.assertEqual(misses, [])


if __name__ == "__main__":
    unittest.main()
