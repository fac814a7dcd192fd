"""tools/datasheet.py and tools/plots.py: reading a run's tables and curves, and writing the plots."""

import hashlib
import json
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/datasheet"
sys.path.insert(0, str(ROOT / "tools"))

import datasheet  # noqa: E402
import plots  # noqa: E402

# loop_bode.txt: T = 1e4 / ((1 + jf/100)(1 + jf/2e6)), by bisection on the formula
BODE_CROSSING_HZ = 910179.7
BODE_MARGIN_DEG = 65.536


class Folder(unittest.TestCase):

    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)
        self.corners, rows = datasheet.load_config(ROOT)
        self.rows = {row["name"]: row for row in rows}

    def write(self, name, text):
        path = self.folder / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        return path


class Values(Folder):

    def summaries(self, path):
        values = datasheet.read_values(path)
        return {name: datasheet.summarize(self.rows[name], row_values) for name, row_values in values.items()}

    def test_least_typical_greatest_and_status(self):
        summaries = self.summaries(CASES / "values.csv")
        load_step = summaries["load_step"]
        self.assertEqual((load_step["least"], load_step["typical"], load_step["greatest"]),
                         (18.9, (18.9, 18.9), 19.661))
        self.assertEqual(load_step["status"], "met")
        margin = summaries["phase_margin"]
        self.assertEqual((margin["least"], margin["typical"], margin["greatest"]), (18.531, (19.3, 80.5), 81.0))
        self.assertEqual(margin["status"], "missed")
        self.assertEqual(summaries["vout_low"]["typical"], (1.19773, 1.19889))
        self.assertEqual(summaries["vout_low"]["status"], "met")
        self.assertEqual(summaries["vout_high"]["status"], "missed")
        self.assertEqual(summaries["offset_untrimmed"]["status"], "measured")

    def test_both_orders_agree(self):
        lines = (CASES / "values.csv").read_text().splitlines()
        reversed_path = self.write("values.csv", "\n".join([lines[0]] + lines[:0:-1]) + "\n")
        self.assertEqual(self.summaries(reversed_path), self.summaries(CASES / "values.csv"))

    def test_one_value_outside_misses_in_either_place(self):
        header = "row,where,value,unit,netlist\n"
        for lines in (["load_step,tt,81,mV,schematic", "load_step,ss_cold,20,mV,schematic"],
                      ["load_step,tt,20,mV,schematic", "load_step,ss_cold,81,mV,schematic"]):
            path = self.write("values.csv", header + "\n".join(lines) + "\n")
            summary = self.summaries(path)["load_step"]
            self.assertEqual(summary["status"], "missed")
            self.assertEqual((summary["least"], summary["greatest"]), (20, 81))

    def test_lower_limit_on_the_limit_is_met(self):
        path = self.write("values.csv", "row,where,value,unit,netlist\nphase_margin,tt,45,deg,schematic\n")
        self.assertEqual(self.summaries(path)["phase_margin"]["status"], "met")

    def test_row_without_values_is_not_yet_run(self):
        self.assertEqual(datasheet.summarize(self.rows["model_load_step"], [])["status"], "not yet run")

    def test_missing_or_garbled_values_fail(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_values(self.folder / "absent.csv")
        for text in ("regulate_all;tt;1.2\n",
                     "name,corner,value,unit,netlist\nregulate_all,tt,1.2,V,schematic\n",
                     "row,where,value,unit,netlist\nregulate_all,tt,1.2?,V,schematic\n",
                     "row,where,value,unit,netlist\nregulate_all,tt,1.2,V\n",
                     "row,where,value,unit,netlist\nregulate_all,tt,nan,V,schematic\n",
                     "row,where,value,unit,netlist\n"):
            with self.subTest(text=text), self.assertRaises(datasheet.DatasheetError):
                datasheet.read_values(self.write("values.csv", text))

    def test_statuses_checked_against_the_run(self):
        summaries = self.summaries(CASES / "values.csv")
        rows = [self.rows["load_step"], self.rows["phase_margin"]]
        agreeing = {"checks": {"spec": {"items": [{"name": "load_step", "status": "pass"},
                                                  {"name": "phase_margin", "status": "fail"}]}}}
        datasheet.check_statuses(rows, summaries, agreeing)
        self.assertEqual(summaries["load_step"]["status"], "met")
        passed = {"checks": {"spec": {"items": [{"name": "phase_margin", "status": "pass"}]}}}
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.check_statuses(rows, summaries, passed)
        failed = {"checks": {"spec": {"items": [{"name": "load_step", "status": "fail"}]}}}
        datasheet.check_statuses(rows, summaries, failed)
        self.assertEqual(summaries["load_step"]["status"], "failed in the run (see open items)")


class Netlists(Folder):

    def test_extracted_core_schematic_and_model(self):
        self.write("spec/lstep/tt/cells.spice", "* The cells of bench lstep\n* core, extracted by Magic\n* bias\n")
        self.write("spec/biasup/tt/cells.spice", "* The cells of bench biasup\n* bias\n")
        values = [("tt", 19.0, "mV", "schematic")]
        self.assertEqual(datasheet.netlist_of(self.folder, self.rows["load_step"], values), "extracted core")
        self.assertEqual(datasheet.netlist_of(self.folder, self.rows["bias_startup"], values), "schematic")
        self.assertEqual(datasheet.netlist_of(self.folder, self.rows["model_load_step"], []), "model")
        self.assertEqual(datasheet.netlist_of(self.folder, self.rows["flow_setup"], []), "flow")
        self.assertEqual(datasheet.netlist_of(self.folder, self.rows["cal_logic_reset"], []), "RTL")

    def test_missing_run_folder_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.netlist_of(self.folder, self.rows["load_step"], [("ss_cold", 19.0, "mV", "schematic")])

    def test_run_folder_names(self):
        self.assertEqual(datasheet.run_folder("r", "loop", "ss_cold cload=1e-10 iload=0.001").name,
                         "ss_cold_cload_1e-10_iload_0.001")
        self.assertEqual(datasheet.settings_of("ss_cold_cload_1e-10_iload_0.001"),
                         ("ss_cold", {"cload": 1e-10, "iload": 0.001}))
        self.assertEqual(datasheet.settings_of("ff_hot_planted_-0.0155"), ("ff_hot", {"planted": -0.0155}))
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.settings_of("tt sample 1")


class Bode(Folder):

    def test_known_crossing(self):
        bode = datasheet.read_bode(CASES / "loop_bode.txt")
        frequency, margin = datasheet.unity_crossing(bode["frequency"], bode["fb_db"], bode["fb_deg"])
        self.assertAlmostEqual(frequency / BODE_CROSSING_HZ, 1, delta=0.01)
        self.assertAlmostEqual(margin, BODE_MARGIN_DEG, delta=0.5)
        frequency, margin = datasheet.unity_crossing(bode["frequency"], bode["pg_db"], bode["pg_deg"], last=True)
        self.assertAlmostEqual(frequency / BODE_CROSSING_HZ, 1, delta=0.01)

    def test_first_and_last_crossing(self):
        frequency = np.array([1e3, 1e4, 1e5, 1e6, 1e7])
        gain = np.array([20.0, -10.0, 10.0, -10.0, -30.0])
        phase = np.array([-90.0, -100.0, -120.0, -160.0, -200.0])
        first = datasheet.unity_crossing(frequency, gain, phase)
        last = datasheet.unity_crossing(frequency, gain, phase, last=True)
        self.assertAlmostEqual(first[0], 10 ** (3 + 2 / 3), delta=1)
        self.assertAlmostEqual(first[1], 180 - 90 - 20 / 3, delta=1e-6)
        self.assertAlmostEqual(last[0], 10 ** 5.5, delta=1)
        self.assertAlmostEqual(last[1], 40, delta=1e-6)
        self.assertIsNone(datasheet.unity_crossing(frequency, -np.abs(gain) - 1, phase))

    def test_phase_wrapped_as_the_bench_reads_it(self):
        self.assertEqual(datasheet.wrapped(-300.0), 60.0)
        self.assertEqual(datasheet.wrapped(100.0), -260.0)
        self.assertEqual(datasheet.wrapped(-150.0), -150.0)

    def test_missing_or_garbled_bode_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_bode(self.folder / "absent.txt")
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_bode(CASES / "loop_bode_garbled.txt")
        six_columns = "\n".join(" ".join(line.split()[:6]) for line in
                                (CASES / "loop_bode.txt").read_text().splitlines())
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_bode(self.write("six.txt", six_columns))
        shifted = "\n".join(" ".join([fields[0], fields[1], str(2 * float(fields[2]))] + fields[3:]) for fields in
                            (line.split() for line in (CASES / "loop_bode.txt").read_text().splitlines()))
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_bode(self.write("shifted.txt", shifted))


class Curves(Folder):

    def test_psr_curve(self):
        curve = datasheet.read_psr_curve(CASES / "psr_curve.txt")
        self.assertEqual(list(curve["frequency"][[0, -1]]), [1.0, 1e8])
        self.assertAlmostEqual(curve["rejection_db"][2], 44.327)
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_psr_curve(self.write("psr.txt", "frequency gain\n1 2\n2 3\n3 4\n"))
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_psr_curve(self.write("psr.txt", "frequency rejection\n1 2\n3 4\n2 3\n"))

    def test_startup_wave_and_edges(self):
        wave = datasheet.read_startup_wave(CASES / "startup_wave.txt")
        self.assertAlmostEqual(datasheet.first_rise(wave["time"], wave["enable"]), 1.5e-6)
        self.assertAlmostEqual(datasheet.first_rise(wave["time"], wave["aok"]), 2.5e-6)
        self.assertAlmostEqual(datasheet.first_rise(wave["time"], wave["ready"]), 8.5e-6)
        self.assertIsNone(datasheet.first_rise(wave["time"], 1 - wave["ready"]))
        # high from the start: no rise of its own, even when it dips and comes back
        self.assertIsNone(datasheet.first_rise(np.arange(4.0), np.array([1.0, 0.0, 1.0, 1.0])))
        self.assertEqual(wave["code"][-1], 19)
        text = (CASES / "startup_wave.txt").read_text().replace("ready ", "rdy ", 1)
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_startup_wave(self.write("wave.txt", text))

    def test_printed_code(self):
        figures = datasheet.printed_figures(CASES / "trim_run.log")
        self.assertEqual(datasheet.figure(figures, "code", "trim_run.log"), 24)
        self.assertAlmostEqual(datasheet.figure(figures, "fb", "trim_run.log"), 0.3991087)
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.figure(figures, "t_settle_us", "trim_run.log")


class Model(Folder):

    def test_records_read(self):
        step = datasheet.read_lstep_compare(CASES / "lstep_compare.csv")
        self.assertAlmostEqual(step["vout_model"][3] - step["vout_transistors"][3], 0.002)
        self.assertAlmostEqual(step["iload"][-1], 0.01)
        self.assertEqual(datasheet.read_flat_json(CASES / "fit.json")["cm1_f"], 2.4e-12)
        line = datasheet.read_flat_json(CASES / "line_summary.json", ("vout_dev_mv", "record_ms"))
        self.assertEqual(line["vout_dev_mv"], 9.4)

    def test_missing_model_is_not_yet_run(self):
        self.assertIsNone(datasheet.model_folder(self.folder, "model"))
        self.assertIsNone(datasheet.read_lstep_compare(self.folder / "lstep_compare.csv"))
        self.assertIsNone(datasheet.read_flat_json(self.folder / "fit.json"))

    def test_model_folder_at_tt(self):
        for name in ("tt", "ss_cold"):
            (self.folder / "spec/model" / name).mkdir(parents=True)
        self.assertEqual(datasheet.model_folder(self.folder, "model").name, "tt")

    def test_garbled_model_records_fail(self):
        for name, text in (("lstep_compare.csv", "t,iload,vout\n0,1,2\n"),
                           ("lstep_compare.csv", "t_s,iload_a,vout_transistor_v,vout_model_v\n0,1,2\n1,1,2,3\n"),
                           ("lstep_compare.csv", "t_s,iload_a,vout_transistor_v,vout_model_v\n0,1,2,3\n"),
                           ("fit.json", '{"gm1_s": "fast"}'),
                           ("fit.json", "[1, 2]"),
                           ("fit.json", '{"gm1_s": 1e-4'),
                           ("line_summary.json", '{"record_ms": 2.0}')):
            path = self.write(name, text)
            with self.subTest(name=name, text=text), self.assertRaises(datasheet.DatasheetError):
                if name == "lstep_compare.csv":
                    datasheet.read_lstep_compare(path)
                else:
                    datasheet.read_flat_json(path, ("vout_dev_mv", "record_ms") if name.startswith("line") else ())


class Provenance(Folder):

    def git(self, *arguments):
        subprocess.run(["git", "-C", str(self.folder), "-c", "user.name=test", "-c", "user.email=test@localhost",
                        *arguments], check=True, capture_output=True)

    def make_run(self, digest):
        self.write("cells/pass.spice", "* pass\n")
        self.git("init", "-q")
        self.git("add", "cells/pass.spice")
        self.git("commit", "-q", "-m", "pass")
        report = {"verdict": "OPEN", "checks": {}, "inputs": {"benches/../cells/pass.spice": digest,
                                                            "build/gds/core.gds": "0" * 64}}
        self.write("build/signoff/zamreg/report.json", json.dumps(report))
        return self.folder / "build/signoff/zamreg"

    def test_commit_matching_the_inputs(self):
        record = datasheet.run_record(self.make_run(hashlib.sha256(b"* pass\n").hexdigest()))
        self.assertIn("match all 1 tracked inputs", record["provenance"])
        self.assertEqual(record["verdict"], "OPEN")

    def test_commit_differing_from_the_inputs(self):
        record = datasheet.run_record(self.make_run(hashlib.sha256(b"* other\n").hexdigest()))
        self.assertEqual(record["differing"], ["cells/pass.spice"])
        self.assertIn("made from other files", record["provenance"])

    def test_missing_report_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.run_record(self.folder)


class Texts(Folder):

    def test_pins_match_the_top(self):
        pins, logic = datasheet.pin_table(ROOT)
        self.assertIn("| VOUT | output |", pins)
        self.assertIn("| trim[4:0] | output |", logic)

    def test_limits_and_conditions(self):
        self.assertEqual(datasheet.limit_text(self.rows["regulate_all"]), "1.182 to 1.218")
        self.assertEqual(datasheet.limit_text(self.rows["phase_margin"]), "at least 45")
        self.assertEqual(datasheet.limit_text(self.rows["offset_untrimmed"]), "none")
        self.assertEqual(datasheet.conditions_text(self.rows["phase_margin"], self.corners),
                         "tt, ss_cold, ff_hot; load 50 uA, 1 mA, 20 mA; capacitance 0 pF, 100 pF")
        self.assertEqual(datasheet.conditions_text(self.rows["rail_start_hot"], self.corners),
                         "tt, ss_cold; case 7, 8; temperature 105 C; rail 1.5 V")
        self.assertEqual(datasheet.conditions_text(self.rows["analog_ready_rising_spread"], self.corners),
                         "tt, ss_cold; temperature 105 C; 200 mismatch samples")
        self.assertEqual(datasheet.si(5e-5, "A"), "50 uA")
        self.assertEqual(datasheet.si(1.5128e7, "Hz"), "15.128 MHz")


class Plots(Folder):

    def test_plots_written(self):
        curve = datasheet.read_psr_curve(CASES / "psr_curve.txt")
        bode = datasheet.read_bode(CASES / "loop_bode.txt")
        wave = datasheet.read_startup_wave(CASES / "startup_wave.txt")
        step = datasheet.read_lstep_compare(CASES / "lstep_compare.csv")
        written = [plots.plot_psr([("tt, 0 pF", curve)], [("at_100k_db", 26, False)], self.folder / "psr.png"),
                   plots.plot_loop([("tt, 1 mA, 100 pF", bode, (9.1e5, 65.5), None)], self.folder / "loop.png"),
                   plots.plot_startup([("tt, 20 mA", "tt_iload_0.02", wave)], wave, "tt, 20 mA",
                                      self.folder / "startup.png"),
                   plots.plot_trim({"tt": [(-8.1, 24), (7.9, 8)]}, 1.0, self.folder / "trim.png"),
                   plots.plot_load_step(step, self.folder / "lstep.png")]
        for path in written:
            with self.subTest(path=path.name):
                data = path.read_bytes()
                self.assertEqual(data[:8], b"\x89PNG\r\n\x1a\n")
                self.assertLess(len(data), 100_000)
                self.assertGreater(len(data), 5_000)


if __name__ == "__main__":
    unittest.main()
