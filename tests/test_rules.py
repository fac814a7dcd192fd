"""LU.b and wide-metal spacing measured by layout/rules.py on small layouts."""

import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout/rules.py"

ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK, IND = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21), (27, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)
METALN = {2: METAL2, 3: METAL3, 4: (50, 0), 5: (67, 0)}


def tie(x, y, size=1.0):
    return [(ACTIV, (x, y, x + size, y + size)), (PSD, (x - 0.2, y - 0.2, x + size + 0.2, y + size + 0.2))]


def nplus(x, y, w=1.0, h=1.0):
    return [(ACTIV, (x, y, x + w, y + h))]


def line(layer, x, width, length, y=0.0):
    return [(layer, (x, y, x + width, y + length))]


def mirrored(shapes):
    return [(layer, (-x2, y1, -x1, y2)) for layer, (x1, y1, x2, y2) in shapes]


class Rules(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write(self, shapes, child=(), name="case.gds"):
        """GDS with shapes (layer, box in um) in the top cell, and child shapes in an instance."""
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell("TOP")
        cells = [(top, shapes)]
        if child:
            sub = layout.create_cell("SUB")
            top.insert(db.DCellInstArray(sub.cell_index(), db.DTrans(db.DVector(100, 0))))
            cells.append((sub, child))
        for cell, boxes in cells:
            for layer, box in boxes:
                cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        path = Path(self.folder.name) / name
        layout.write(str(path))
        return path

    def run_rules(self, path, *options):
        done = subprocess.run([sys.executable, str(SCRIPT), str(path), *options],
                              capture_output=True, text=True, timeout=300)
        return done.returncode, done.stdout, done.stderr

    def measure(self, shapes, child=()):
        code, out, err = self.run_rules(self.write(shapes, child))
        self.assertIn(code, (0, 1), err)
        self.assertRegex(out, r"verdict: (PASS|FAIL)")
        self.assertEqual(code == 1, "verdict: FAIL" in out, out)
        return code, out

    def lu_b(self, shapes, child=()):
        code, out = self.measure(shapes, child)
        found = re.search(r"lu_b_worst_um = (\S+) .* violating_areas = (\d+)", out)
        self.assertIsNotNone(found, out)
        return code, float(found.group(1)), int(found.group(2))

    def metal(self, shapes, rule):
        code, out = self.measure(shapes)
        found = re.search(rf"^{re.escape(rule)} +violations = (\d+)  min_space_um = (\S+)", out, re.M)
        self.assertIsNotNone(found, out)
        smallest = None if found.group(2) == "none" else float(found.group(2))
        return code, int(found.group(1)), smallest

    # LU.b: N+ in PWell within 20 um of a ptap

    def test_lu_b_tie_just_within_passes(self):
        code, worst, areas = self.lu_b(nplus(0, 0) + tie(19.5, 0))
        self.assertEqual((code, areas), (0, 0))
        self.assertAlmostEqual(worst, 19.5, delta=0.01)

    def test_lu_b_tie_just_beyond_fails(self):
        code, worst, areas = self.lu_b(nplus(0, 0) + tie(20.5, 0))
        self.assertEqual((code, areas), (1, 1))
        self.assertAlmostEqual(worst, 20.5, delta=0.01)

    def test_lu_b_near_tie_first_or_last(self):
        for shapes in (nplus(0, 0) + tie(-31, 0) + tie(19.5, 0),
                       tie(19.5, 0) + nplus(0, 0) + tie(-31, 0)):
            for case in (shapes, mirrored(shapes)):
                code, worst, areas = self.lu_b(case)
                self.assertEqual((code, areas), (0, 0))
                self.assertAlmostEqual(worst, 19.5, delta=0.01)

    def test_lu_b_worst_of_two_areas_in_either_order(self):
        near, far = nplus(0, 0), nplus(0, 50)
        for shapes in (near + far + tie(19.5, 0) + tie(20.5, 50),
                       tie(20.5, 50) + far + near + tie(19.5, 0)):
            for case in (shapes, mirrored(shapes)):
                code, worst, areas = self.lu_b(case)
                self.assertEqual((code, areas), (1, 1))
                self.assertAlmostEqual(worst, 20.5, delta=0.01)

    def test_lu_b_distance_is_euclidean_across_a_corner(self):
        # across a corner: 14.5 um on each axis is 20.5 um apart, 13.7 um is 19.37 um
        code, worst, _ = self.lu_b(nplus(0, 0) + tie(14.5, 14.5))
        self.assertEqual(code, 1)
        self.assertAlmostEqual(worst, 14.5 * 2 ** 0.5, delta=0.01)
        code, worst, _ = self.lu_b(nplus(0, 0) + tie(13.7, 13.7))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(worst, 13.7 * 2 ** 0.5, delta=0.01)

    def test_lu_b_every_part_of_a_long_area(self):
        # one end 1 um from the tie, the far end 25 um away
        code, worst, areas = self.lu_b(nplus(-25, 0, w=24) + tie(0, 0))
        self.assertEqual((code, areas), (1, 1))
        self.assertAlmostEqual(worst, 25.0, delta=0.01)

    def test_lu_b_tie_in_a_child_cell(self):
        code, worst, _ = self.lu_b(nplus(80, 0), child=tie(-0.5, 0))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(worst, 19.5, delta=0.01)

    def test_lu_b_wells_and_implants(self):
        # N+ in NWell is an ntap, and P+ in NWell is no substrate tie
        ntap = nplus(-40, 0) + [(NWELL, (-42, -2, -37, 3))]
        code, _, _ = self.lu_b(nplus(0, 0) + tie(19.5, 0) + ntap)
        self.assertEqual(code, 0)
        well_tie = tie(10, 0) + [(NWELL, (9, -1, 12, 2))]
        code, worst, _ = self.lu_b(nplus(0, 0) + well_tie + tie(20.5, 0))
        self.assertEqual(code, 1)
        self.assertAlmostEqual(worst, 20.5, delta=0.01)
        # PWell:block takes a tie out of the substrate; nSD:block leaves Activ undoped
        blocked = tie(10, 0) + [(PWELL_BLOCK, (9, -1, 12, 2))]
        self.assertEqual(self.lu_b(nplus(0, 0) + blocked + tie(20.5, 0))[0], 1)
        undoped = nplus(-40, 0) + [(NSD_BLOCK, (-41, -1, -38, 2))]
        self.assertEqual(self.lu_b(nplus(0, 0) + tie(19.5, 0) + undoped)[0], 0)

    def test_lu_b_no_tie_at_all_fails(self):
        code, out = self.measure(nplus(0, 0) + line(METAL1, 0, 1, 1))
        self.assertEqual(code, 1)
        self.assertIn("lu_b_worst_um = inf", out)

    # wide-metal spacing

    def test_metal2_neighbour_just_beyond_passes(self):
        code, violations, smallest = self.metal(
            line(METAL2, 0, 1.0, 5) + line(METAL2, 1.25, 0.2, 5), "M2.e")
        self.assertEqual((code, violations), (0, 0))
        self.assertAlmostEqual(smallest, 0.25, delta=0.001)

    def test_metal2_neighbour_just_within_fails(self):
        code, violations, smallest = self.metal(
            line(METAL2, 0, 1.0, 5) + line(METAL2, 1.23, 0.2, 5), "M2.e")
        self.assertEqual((code, violations), (1, 1))
        self.assertAlmostEqual(smallest, 0.23, delta=0.001)

    def test_metal2_close_neighbour_left_or_right(self):
        shapes = line(METAL2, -0.45, 0.2, 5) + line(METAL2, 0, 1.0, 5) + line(METAL2, 1.23, 0.2, 5)
        for case in (shapes, mirrored(shapes), shapes[::-1]):
            code, violations, smallest = self.metal(case, "M2.e")
            self.assertEqual((code, violations), (1, 1))
            self.assertAlmostEqual(smallest, 0.23, delta=0.001)

    def test_metaln_width_threshold(self):
        # a line just over 0.39 um is wide, one of exactly 0.39 um is not
        for n, layer in METALN.items():
            code, violations, _ = self.metal(line(layer, 0, 0.40, 5) + line(layer, 0.63, 0.2, 5), f"M{n}.e")
            self.assertEqual((code, violations), (1, 1), f"Metal{n}")
        code, violations, _ = self.metal(line(METAL2, 0, 0.39, 5) + line(METAL2, 0.62, 0.2, 5), "M2.e")
        self.assertEqual((code, violations), (0, 0))

    def test_metaln_parallel_run_threshold(self):
        for run, expected in ((1.1, 1), (0.9, 0)):
            shapes = line(METAL2, 0, 1.0, 5) + line(METAL2, 1.23, 0.2, run, y=2)
            self.assertEqual(self.metal(shapes, "M2.e")[1], expected, f"run {run} um")

    def test_metal1_wide_line(self):
        # 0.35 um is wide on Metal1, not on Metal2
        self.assertEqual(self.metal(line(METAL1, 0, 0.35, 5) + line(METAL1, 0.56, 0.2, 5), "M1.e")[:2], (1, 1))
        self.assertEqual(self.metal(line(METAL1, 0, 0.35, 5) + line(METAL1, 0.58, 0.2, 5), "M1.e")[:2], (0, 0))
        self.assertEqual(self.metal(line(METAL2, 0, 0.35, 5) + line(METAL2, 0.56, 0.2, 5), "M2.e")[:2], (0, 0))

    def test_very_wide_lines(self):
        wide = line(METAL3, 0, 12, 12)
        code, violations, smallest = self.metal(wide + line(METAL3, 12.55, 0.5, 12), "M3.f")
        self.assertEqual((code, violations), (1, 1))
        self.assertAlmostEqual(smallest, 0.55, delta=0.001)
        code, violations, _ = self.metal(wide + line(METAL3, 12.65, 0.5, 12), "M3.f")
        self.assertEqual((code, violations), (0, 0))
        # a run of 9 um needs only the 0.24 um of M3.e
        self.assertEqual(self.metal(wide + line(METAL3, 12.55, 0.5, 9), "M3.f")[:2], (0, 0))

    def test_topmetal2(self):
        wide = line(TOPMETAL2, 0, 6, 60)
        code, violations, smallest = self.metal(wide + line(TOPMETAL2, 10.8, 2, 60), "TM2.bR")
        self.assertEqual((code, violations), (1, 1))
        self.assertAlmostEqual(smallest, 4.8, delta=0.001)
        self.assertEqual(self.metal(wide + line(TOPMETAL2, 11.2, 2, 60), "TM2.bR")[:2], (0, 0))
        # not checked beside a wide line in an inductor
        inductor = [(IND, (-1, -1, 7, 61))]
        self.assertEqual(self.metal(wide + inductor + line(TOPMETAL2, 10.8, 2, 60), "TM2.bR")[:2], (0, 0))

    # inputs

    def test_missing_file_fails(self):
        code, _, err = self.run_rules(Path(self.folder.name) / "absent.gds")
        self.assertNotEqual(code, 0)
        self.assertIn("absent.gds", err)

    def test_garbled_file_fails(self):
        path = Path(self.folder.name) / "garbled.gds"
        path.write_bytes(b"\x00\x06\x00\x02 this is no stream \xff" * 20)
        code, _, err = self.run_rules(path)
        self.assertNotEqual(code, 0)
        self.assertIn("cannot read", err)

    def test_unknown_top_cell_fails(self):
        code, _, err = self.run_rules(self.write(nplus(0, 0) + tie(5, 0)), "--top", "nokit")
        self.assertNotEqual(code, 0)
        self.assertIn("nokit", err)

    def test_named_top_cell(self):
        code, out, _ = self.run_rules(self.write(nplus(0, 0) + tie(5, 0)), "--top", "TOP")
        self.assertEqual(code, 0, out)

    def test_layout_without_kit_layers_fails(self):
        code, _, err = self.run_rules(self.write([((63, 0), (0, 0, 1, 1))]))
        self.assertNotEqual(code, 0)
        self.assertIn("no Activ or metal", err)


if __name__ == "__main__":
    unittest.main()
