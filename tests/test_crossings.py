"""tools/crossings.py: reading signoff's tables, the drift's code hand-over and the document's parts."""

import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import crossings  # noqa: E402

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


class Folder(unittest.TestCase):

    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)
        self.corners, self.rows = crossings.load_config(crossings.CONFIG)

    def about(self, name):
        return self.rows[name]["about"]

    def run_folder(self, out, command, table_lines, value_lines, exit_code=0):
        """A run as run_all leaves it: the record beside the folder, signoff's two tables inside."""
        (out / "spec").mkdir(parents=True)
        Path(f"{out}.run").write_text(f"{command}\n{exit_code}\n12\n")
        (out / "spec/table.md").write_text(HEADER + "".join(line + "\n" for line in table_lines))
        (out / "spec/values.csv").write_text("row,where,value,unit,netlist\n"
                                             + "".join(line + "\n" for line in value_lines))


class Reading(Folder):

    def test_values_keep_sign_and_size(self):
        path = self.folder / "values.csv"
        path.write_text("row,where,value,unit,netlist\n"
                        "drift_hold_offset_signed,tt temp=105.0,-0.7192,mV,schematic\n"
                        "phase_margin,ss_cold_1v8 cload=0 iload=5e-05,86.84,deg,schematic\n"
                        "phase_margin,ss_cold_1v8 cload=0 iload=5e-05,16.29,deg,schematic\n")
        values = crossings.read_values(path)
        self.assertEqual(values["drift_hold_offset_signed"], [("tt temp=105.0", -0.7192, "mV")])
        self.assertEqual([value for _, value, _ in values["phase_margin"]], [86.84, 16.29])

    def test_garbled_value_fails(self):
        path = self.folder / "values.csv"
        path.write_text("row,where,value,unit,netlist\nregulate_all,tt,nan?,V,schematic\n")
        with self.assertRaises(crossings.ReportError):
            crossings.read_values(path)

    def test_values_without_columns_fail(self):
        path = self.folder / "values.csv"
        path.write_text("regulate_all;tt;1.2\n")
        with self.assertRaises(crossings.ReportError):
            crossings.read_values(path)

    def test_missing_files_fail(self):
        with self.assertRaises(crossings.ReportError):
            crossings.read_values(self.folder / "absent.csv")
        with self.assertRaises(crossings.ReportError):
            crossings.read_table(self.folder / "absent.md", self.rows)

    def test_table_rows_found_by_about(self):
        path = self.folder / "table.md"
        path.write_text(HEADER
                        + f"| {self.about('load_step')} | at most 80 | 18.089 | mV | ss_cold_1v8 | 18.089 | 18.089 "
                          "| met on the schematic |\n"
                        + f"| {self.about('small_step_ringing')} | at most 25 | 45.5 | % | ff_hot_1v5 | 45.5 | 45.5 "
                          "| missed on the schematic |\n")
        table = crossings.read_table(path, self.rows)
        self.assertEqual(table["load_step"]["Status"], "met on the schematic")
        self.assertEqual(table["small_step_ringing"]["Status"], "missed on the schematic")
        self.assertEqual(table["small_step_ringing"]["Where"], "ff_hot_1v5")

    def test_table_with_unknown_row_or_short_line_fails(self):
        path = self.folder / "table.md"
        path.write_text(HEADER + "| A row of no configuration | at most 1 | 0 | V | tt | 0 | 0 | met |\n")
        with self.assertRaises(crossings.ReportError):
            crossings.read_table(path, self.rows)
        path.write_text(HEADER + f"| {self.about('load_step')} | at most 80 | 18.089 |\n")
        with self.assertRaises(crossings.ReportError):
            crossings.read_table(path, self.rows)

    def test_code_must_be_a_code(self):
        self.assertEqual(crossings.integer_code(8.0), 8)
        self.assertEqual(crossings.integer_code(31.0), 31)
        for bad in (8.4, 32.0, -1.0):
            with self.assertRaises(crossings.ReportError):
                crossings.integer_code(bad)

    def test_setting_outside_the_rows_points(self):
        self.assertEqual(crossings.outside_points(self.rows["trim_residue_at_edges"], ["planted=-0.0155"]), [])
        self.assertEqual(crossings.outside_points(self.rows["trim_rails_beyond_range"], ["planted=-0.0155"]),
                         ["planted=-0.0155"])
        self.assertEqual(crossings.outside_points(self.rows["startup"], ["iload=5e-05"]), [])
        self.assertEqual(crossings.outside_points(self.rows["load_step"], ["iload=5e-05"]), [])


class Commands(unittest.TestCase):

    def test_crossing_command(self):
        command = crossings.sim_command("startup", "ff_hot_wcs", ["iload=5e-05"], Path("build/x"))
        self.assertEqual(command, ["signoff", "sim", "mk/crossings.toml", "startup", "--corner", "ff_hot_wcs",
                                   "-j", "1", "--out", "build/x", "--at", "iload=5e-05"])

    def test_planting_benches_run_extracted(self):
        # the planting benches reach the extracted core by net name, so nothing falls back to schematics
        self.assertNotIn("--schematic", crossings.sim_command("trim_edges", "ss_cold_bcs", [], Path("x")))
        self.assertNotIn("--schematic", crossings.sim_command("regulate", "ss_cold_bcs", [], Path("x")))
        saved = set(crossings.SCHEMATIC_ONLY)
        try:
            crossings.SCHEMATIC_ONLY.add("trim_edges")
            self.assertIn("--schematic", crossings.sim_command("trim_edges", "ss_cold_bcs", [], Path("x")))
        finally:
            crossings.SCHEMATIC_ONLY.clear()
            crossings.SCHEMATIC_ONLY.update(saved)

    def test_extracted_blocks_named(self):
        with tempfile.TemporaryDirectory() as folder:
            out = Path(folder)
            self.assertEqual(crossings.netlists(out), "configured netlists")
            (out / "netlists").mkdir()
            for name in ("bias.schematic.spice", "core.spice", "pass.schematic.spice"):
                (out / "netlists" / name).write_text("* netlist\n")
            self.assertEqual(crossings.netlists(out), "core extracted")
            (out / "netlists/core.spice").rename(out / "netlists/core.schematic.spice")
            self.assertEqual(crossings.netlists(out), "schematics")

    def test_hold_is_run_at_the_other_end_with_the_code(self):
        steps = {label: step for label, *step in crossings.drift_steps()}
        self.assertEqual(steps["hold_hot"], ["drift_hold", 105, -40, "trim_cold"])
        self.assertEqual(steps["hold_cold"], ["drift_hold", -40, 105, "trim_hot"])
        command = crossings.drift_command("drift_hold", 105, 0.008, 9, Path("out"))
        self.assertEqual(command[-8:], ["--out", "out", "--at", "temp=105", "--at", "planted=0.008", "--at", "code=9"])


class Document(unittest.TestCase):

    def test_part_replaced_and_hand_text_kept(self):
        text = ("# Title\n\nHand text before.\n\n<!-- begin generated: drift -->\nold figures\n"
                "<!-- end generated: drift -->\n\nHand text after.\n")
        new = crossings.replace_part(text, "drift", "new figures")
        self.assertIn("Hand text before.", new)
        self.assertIn("Hand text after.", new)
        self.assertIn("new figures", new)
        self.assertNotIn("old figures", new)

    def test_part_appended_once(self):
        new = crossings.replace_part("# Title\n", "crossings", "figures")
        self.assertTrue(new.startswith("# Title\n"))
        self.assertEqual(new.count("<!-- begin generated: crossings -->"), 1)
        self.assertEqual(crossings.replace_part(new, "crossings", "figures"), new)

    def test_broken_markers_fail(self):
        text = "<!-- end generated: drift -->\n<!-- begin generated: drift -->\n"
        with self.assertRaises(crossings.ReportError):
            crossings.replace_part(text, "drift", "figures")


class DriftReport(Folder):

    def drift_run(self, label, bench, temperature, code, vout, offset, mid=None, status="met on the schematic",
                  held=None):
        prefix = bench
        where = f"tt planted=0.008 temp={temperature}"
        table = [f"| {self.about(f'{prefix}_vout')} | at least 1.182, at most 1.218 | {vout} | V | {where} "
                 f"| {vout} | {vout} | {status} |",
                 f"| {self.about(f'{prefix}_offset')} | at most 2 | {abs(offset)} | mV | {where} "
                 f"| {abs(offset)} | {abs(offset)} | {status} |"]
        values = [f"{prefix}_vout,{where},{vout},V,schematic",
                  f"{prefix}_offset,{where},{abs(offset)},mV,schematic",
                  f"{prefix}_offset_signed,{where},{offset},mV,schematic"]
        if bench == "drift_trim":
            values.append(f"drift_trim_code,{where},{code},,schematic")
        else:
            values.append(f"drift_hold_untrimmed,{where},{mid},mV,schematic")
            values.append(f"drift_hold_code,{where},{held},,schematic")
        self.run_folder(self.folder / label, f"signoff sim mk/crossings.toml {bench}", table, values)

    def test_codes_cross_over_and_signs_kept(self):
        self.drift_run("trim_cold", "drift_trim", -40, 8.0, 1.1974, -0.8596)
        self.drift_run("trim_hot", "drift_trim", 105, 11.0, 1.1978, 0.41)
        self.drift_run("hold_hot", "drift_hold", 105, None, 1.2030, 2.6, mid=-8.961, held=8.0)
        self.drift_run("hold_cold", "drift_hold", -40, None, 1.1950, -3.1, mid=-7.5,
                       status="missed on the schematic", held=11.0)
        body, failures = crossings.drift_report(runs=self.folder)
        self.assertEqual(failures, [])
        lines = {line.split("|")[3].strip(): line for line in body.splitlines()
                 if line.startswith("| -40 C") or line.startswith("| 105 C")}
        self.assertEqual(len(lines), 4)
        self.assertIn("| -40 C | 8 | 105 C, code held | 1.203 | 2.6 | -8.961 |", lines["105 C, code held"])
        self.assertIn("| 105 C | 11 | -40 C, code held | 1.195 | -3.1 | -7.5 | missed", lines["-40 C, code held"])
        self.assertIn("| -40 C | 8 | -40 C | 1.197 | -0.8596 |", lines["-40 C"])

    def test_missing_hold_fails(self):
        self.drift_run("trim_cold", "drift_trim", -40, 8.0, 1.1974, -0.8596)
        self.drift_run("trim_hot", "drift_trim", 105, 11.0, 1.1978, 0.41)
        self.drift_run("hold_hot", "drift_hold", 105, None, 1.2030, 2.6, mid=-8.961, held=8.0)
        body, failures = crossings.drift_report(runs=self.folder)
        self.assertEqual(len(failures), 1)
        self.assertIn("hold_cold", failures[0])
        self.assertIn("Runs without a figure: hold_cold", body)


    def test_hold_of_another_code_fails(self):
        self.drift_run("trim_cold", "drift_trim", -40, 8.0, 1.1974, -0.8596)
        self.drift_run("trim_hot", "drift_trim", 105, 11.0, 1.1978, 0.41)
        self.drift_run("hold_hot", "drift_hold", 105, None, 1.2030, 2.6, mid=-8.961, held=16.0)
        self.drift_run("hold_cold", "drift_hold", -40, None, 1.1950, -3.1, mid=-7.5, held=11.0)
        _, failures = crossings.drift_report(runs=self.folder)
        self.assertEqual(len(failures), 1)
        self.assertIn("held code 16, not the 8", failures[0])


class CrossingsReport(Folder):

    def test_unmeasured_and_absent_runs_fail_and_misses_are_listed(self):
        corner = "ss_cold_1v8"
        out = self.folder / corner / "lstep"
        self.run_folder(out, "signoff sim mk/crossings.toml lstep --corner ss_cold_1v8",
                        [f"| {self.about('load_step')} | at most 80 | 18.089 | mV | {corner} | 18.089 | 18.089 "
                         "| met on the schematic |",
                         f"| {self.about('small_step_ringing')} | at most 25 | 45.5 | % | {corner} | 45.5 | 45.5 "
                         "| missed on the schematic |"],
                        [f"load_step,{corner},18.089,mV,schematic", f"small_step_ringing,{corner},45.5,%,schematic"])
        out = self.folder / corner / "ls_switch"
        self.run_folder(out, "signoff sim mk/crossings.toml ls_switch --corner ss_cold_1v8",
                        [f"| {self.about('level_shifter_delay')} | at most 20 | | ns | | | | not measured |",
                         f"| {self.about('level_shifter_forced_off')} | at least 1 | | | | | | not measured |"],
                        [], exit_code=1)
        body, failures = crossings.crossings_report(runs=self.folder)
        self.assertIn("| load_step | locked | at most 80 | 18.09 mV | met on the schematic |", body)
        self.assertIn("Rows missed: ss_cold_1v8 small_step_ringing.", body)
        self.assertIn("ss_cold_1v8 level_shifter_delay: not measured", failures)
        self.assertTrue(any(failure.startswith("ff_hot_wcs loop:") for failure in failures))
        self.assertNotIn("ss_cold_1v8 load_step", " ".join(failures))


if __name__ == "__main__":
    unittest.main()
