"""tools/logic_log.py, and the logic benches built on it: figures read from Icarus logs, planted faults."""

import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/logic"
sys.path.insert(0, str(ROOT / "tools"))

import logic_log  # noqa: E402


class Reading(unittest.TestCase):

    def read(self, name, figure="failures"):
        return logic_log.read_figure((CASES / name).read_text(), figure)

    def test_passing_log(self):
        self.assertEqual(self.read("cal_bench_pass.log"), 0)

    def test_three_failures(self):
        self.assertEqual(self.read("cal_bench_three_failures.log"), 3)

    def test_two_unknown_outputs(self):
        self.assertEqual(self.read("cal_reset_two_unknown.log", "unknown_outputs"), 2)

    def test_figure_of_the_other_bench_is_missing(self):
        with self.assertRaisesRegex(logic_log.LogError, "no 'unknown_outputs = N' line"):
            self.read("cal_bench_pass.log", "unknown_outputs")

    def test_missing_summary_fails(self):
        with self.assertRaisesRegex(logic_log.LogError, "did not finish"):
            self.read("cal_bench_truncated.log")

    def test_doubled_summary_fails(self):
        with self.assertRaisesRegex(logic_log.LogError, "2 'failures = N' lines"):
            self.read("cal_bench_doubled.log")

    def test_non_numeric_summary_fails(self):
        with self.assertRaisesRegex(logic_log.LogError, "garbled"):
            self.read("cal_bench_not_a_number.log")

    def test_negative_and_fractional_summaries_fail(self):
        for value in ("-3", "3.0", "nan", ""):
            with self.subTest(value=value), self.assertRaises(logic_log.LogError):
                logic_log.read_figure(f"failures = {value}\n", "failures")

    def test_summary_against_item_lines_fails(self):
        with self.assertRaisesRegex(logic_log.LogError, "failures = 2 but 3 'FAIL:' lines"):
            self.read("cal_bench_count_mismatch.log")

    def test_simulator_error_fails(self):
        with self.assertRaisesRegex(logic_log.LogError, "reported an error: ERROR: tb/zamreg_cal_tb.sv:300"):
            self.read("cal_bench_simulator_error.log")

    def test_empty_log_fails(self):
        with self.assertRaises(logic_log.LogError):
            logic_log.read_figure("", "failures")

    def test_unknown_figure_fails(self):
        with self.assertRaisesRegex(logic_log.LogError, "unknown figure"):
            logic_log.read_figure("slack = 0\n", "slack")


class Command(unittest.TestCase):

    def run_tool(self, *args):
        return subprocess.run([sys.executable, str(ROOT / "tools/logic_log.py"), *args],
                              capture_output=True, text=True)

    def test_prints_the_figure_only(self):
        done = self.run_tool("failures", str(CASES / "cal_bench_three_failures.log"))
        self.assertEqual((done.returncode, done.stdout), (0, "failures = 3\n"))

    def test_bad_log_prints_no_figure(self):
        done = self.run_tool("failures", str(CASES / "cal_bench_doubled.log"))
        self.assertEqual((done.returncode, done.stdout), (1, ""))
        self.assertIn("expected one", done.stderr)

    def test_missing_file_prints_no_figure(self):
        done = self.run_tool("failures", str(CASES / "no_such.log"))
        self.assertEqual((done.returncode, done.stdout), (1, ""))
        self.assertIn("can't read", done.stderr)


class Benches(unittest.TestCase):
    """The bench scripts in a copy of the logic's files, whole or with a deliberate bug applied."""

    def setUp(self):
        for tool in ("iverilog", "vvp", "patch"):
            if shutil.which(tool) is None:
                self.fail(f"{tool} is not installed: the logic benches can't run")
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.copy = Path(folder.name) / "project"
        for part in ("rtl", "tb", "tools"):
            shutil.copytree(ROOT / part, self.copy / part)
        (self.copy / "benches").mkdir()
        shutil.copy(ROOT / "benches" / "logic.sh", self.copy / "benches")

    def apply(self, patch):
        done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=self.copy,
                              capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stdout + done.stderr)

    def edit(self, path, old, new, count=1):
        text = (self.copy / path).read_text()
        self.assertEqual(text.count(old), count, f"{old!r} in {path}")
        (self.copy / path).write_text(text.replace(old, new))

    def bench(self, name):
        run = self.copy / "run" / name
        return subprocess.run(["bash", "benches/logic.sh", name], cwd=self.copy, capture_output=True, text=True,
                              env={"PATH": os.environ["PATH"], "SIGNOFF_DIR": str(run)})

    def figure(self, name, figure):
        done = self.bench(name)
        self.assertEqual(done.returncode, 0, done.stderr)
        lines = done.stdout.splitlines()
        self.assertEqual(len(lines), 1, done.stdout)
        word, equals, value = lines[0].split()
        self.assertEqual((word, equals), (figure, "="))
        return int(value), (self.copy / "run" / name / f"{name}.log").read_text()

    def fails_without_figure(self, name, reason):
        done = self.bench(name)
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")
        self.assertIn(reason, done.stderr)

    def test_benches_print_their_figures(self):
        self.figure("cal_bench", "failures")
        self.figure("cal_reset", "unknown_outputs")

    def test_planted_fault_is_caught(self):
        self.apply(ROOT / "tests/faults/cal_read_in_strobe.patch")
        failures, log = self.figure("cal_bench", "failures")
        self.assertGreater(failures, 0)
        self.assertIn("held in the strobe clock (cmp not read before its decision)", log)

    def test_register_out_of_reset_counts_as_unknown(self):
        self.apply(CASES / "reset_without_ready.patch")
        unknown, log = self.figure("cal_reset", "unknown_outputs")
        self.assertGreater(unknown, 0)
        items = [line for line in log.splitlines() if line.startswith("UNKNOWN:")]
        self.assertEqual(len(items), unknown)
        self.assertTrue(all(line.endswith("ready = x") for line in items), items)

    def test_compile_error_gives_no_figure(self):
        self.edit("rtl/zamreg_cal.sv", "endmodule", "endmodul")
        self.fails_without_figure("cal_bench", "compilation failed")
        self.fails_without_figure("cal_reset", "compilation failed")

    def test_simulation_failure_gives_no_figure(self):
        self.edit("tb/zamreg_cal_tb.sv", "        model_known_answers();\n",
                  '        model_known_answers();\n        $fatal(1, "deliberate test failure");\n')
        self.fails_without_figure("cal_bench", "the simulation exited with status")

    def test_missing_summary_gives_no_figure(self):
        self.edit("tb/zamreg_cal_reset_tb.sv", '$display("unknown_outputs = %0d", unknown_outputs);', "")
        self.fails_without_figure("cal_reset", "did not finish")

    def test_error_reported_in_the_log_gives_no_figure(self):
        self.edit("tb/zamreg_cal_tb.sv", "        model_known_answers();\n",
                  '        model_known_answers();\n        $error("deliberate test error");\n')
        self.fails_without_figure("cal_bench", "reported an error")


if __name__ == "__main__":
    unittest.main()
