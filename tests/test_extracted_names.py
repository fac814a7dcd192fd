"""The benches that print a device's current read one finger of the extracted core by its instance name
(loop and lstep: M4; trim_edges: MP4). A redrawn core renumbers the instances, so each name is checked
here against the extraction of the core as drawn: its drain, gate and source nets and its size."""

import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# bench -> (device, drain, gate, source, w, l) of the finger its prints name
EXPECTED = {
    "loop.spice": ("M4", "PG", "xdfc_g4", "VIN", "1u", "1u"),
    "lstep.spice": ("M4", "PG", "xdfc_g4", "VIN", "1u", "1u"),
    "trim_edges.spice": ("MP4", "PG", "xss_d3", "VIN", "5u", "0.5u"),
}


def bench_names(text):
    """Instance numbers of the extracted core that a bench reads (xcore.xNNN.), as a set of 'XNNN'."""
    return {f"X{n}" for n in re.findall(r"xcore\.x(\d+)\.", text)}


def instances(netlist):
    """Instance name -> (nets, w, l) of every device line of an extracted netlist."""
    found = {}
    for line in netlist.splitlines():
        if not line.startswith("X") or " sg13_" not in line:
            continue
        words = line.split()
        model = next(i for i, w in enumerate(words) if w.startswith("sg13_"))
        params = dict(w.split("=", 1) for w in words[model + 1:] if "=" in w)
        if "w" not in params or "l" not in params:
            raise ValueError(f"device line without w or l: {line}")
        found[words[0]] = (tuple(words[1:model]), params["w"], params["l"])
    if not found:
        raise ValueError("no device lines in the netlist")
    return found


def check(bench_text, expected, devices):
    """Problems with the instances a bench names, against the device it means; empty when right."""
    device, drain, gate, source, w, l = expected
    names = bench_names(bench_text)
    if not names:
        return [f"names no extracted instance of {device}"]
    problems = []
    for name in sorted(names):
        if name not in devices:
            problems.append(f"{name} is not in the extraction")
            continue
        nets, dw, dl = devices[name]
        if nets[:3] != (drain, gate, source) or (dw, dl) != (w, l):
            problems.append(f"{name} is {nets[:3]} w={dw} l={dl}, not {device} ({drain} {gate} {source} w={w} l={l})")
    return problems


LINES = ("X6 PG xdfc_g4 VIN VIN sg13_hv_pmos ad=0.19p w=1u l=1u pre_layout=0\n"
         "X77 PG xss_d3 VIN VIN sg13_hv_pmos ad=1.7p w=5u l=0.5u pre_layout=0\n"
         "X9 xdfc_g4 PG VIN VIN sg13_hv_pmos w=1u l=1u\n")


class Parsing(unittest.TestCase):

    def test_right_names_pass(self):
        devices = instances(LINES)
        self.assertEqual(check("@n.xreg.xcore.x6.nsg13_hv_pmos[ids]", EXPECTED["loop.spice"], devices), [])
        self.assertEqual(check("@n.xreg.xreg.xcore.x77.nsg13_hv_pmos[ids]", EXPECTED["trim_edges.spice"],
                               devices), [])

    def test_swapped_drain_and_gate_fails(self):
        problems = check("@n.xreg.xcore.x9.nsg13_hv_pmos[ids]", EXPECTED["loop.spice"], instances(LINES))
        self.assertEqual(len(problems), 1)
        self.assertIn("X9", problems[0])

    def test_other_device_fails(self):
        # M4's bench naming MP4's finger, and MP4's naming M4's: both wrong, in both orders
        self.assertTrue(check("xcore.x77.", EXPECTED["loop.spice"], instances(LINES)))
        self.assertTrue(check("xcore.x6.", EXPECTED["trim_edges.spice"], instances(LINES)))

    def test_missing_instance_fails(self):
        self.assertIn("not in the extraction", check("xcore.x3.", EXPECTED["loop.spice"], instances(LINES))[0])

    def test_bench_without_a_name_fails(self):
        self.assertTrue(check("save VOUT", EXPECTED["lstep.spice"], instances(LINES)))

    def test_garbled_netlist_fails(self):
        with self.assertRaises(ValueError):
            instances("* nothing here\n")
        with self.assertRaises(ValueError):
            instances("X1 A B C D sg13_hv_pmos ad=1p\n")


class Extraction(unittest.TestCase):
    """The core as drawn (build/gds/core.gds, from make layout), extracted by signoff."""

    def test_bench_names_mean_their_devices(self):
        with tempfile.TemporaryDirectory() as folder:
            run = subprocess.run(["signoff", "extract", "signoff/zamreg.toml", "core", "--to", folder],
                                 cwd=ROOT, capture_output=True, text=True, timeout=600)
            self.assertEqual(run.returncode, 0, run.stdout + run.stderr)
            netlist = Path(folder, "core.spice")
            self.assertTrue(netlist.exists(), "signoff extract wrote no core.spice")
            devices = instances(netlist.read_text())
        for bench, expected in EXPECTED.items():
            with self.subTest(bench=bench):
                self.assertEqual(check((ROOT / "benches" / bench).read_text(), expected, devices), [])


if __name__ == "__main__":
    unittest.main(argv=sys.argv)
