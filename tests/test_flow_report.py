"""tools/flow_report.py: violations and worst slack from the flow's reports."""

import contextlib
import io
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/flow"
sys.path.insert(0, str(ROOT / "tools"))

import flow_report  # noqa: E402


def sta_report(corner, setup, hold):
    return f"corner {corner}\n\nworst slack max {setup}\nworst slack min {hold}\n"


class Work(unittest.TestCase):
    """A work folder laid out as flow/run.sh leaves it, filled from the cases."""

    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.work = Path(folder.name)
        self.logs = self.work / "logs" / flow_report.PLACE
        self.reports = self.work / "reports" / flow_report.PLACE
        self.logs.mkdir(parents=True)
        self.reports.mkdir(parents=True)
        shutil.copy(CASES / "route_clean.json", self.logs / "5_2_route.json")
        shutil.copy(CASES / "route_check_clean.rpt", self.reports / "6_route_check.rpt")
        shutil.copy(CASES / "sta_slow.rpt", self.reports / "6_sta_slow.rpt")
        shutil.copy(CASES / "sta_fast.rpt", self.reports / "6_sta_fast.rpt")

    def write(self, name, text):
        (self.reports / name).write_text(text)

    def assertFails(self):
        with self.assertRaises(flow_report.ReportError):
            flow_report.figures(self.work)

    def run_main(self):
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            code = flow_report.main(["flow_report.py", str(self.work)])
        return code, out.getvalue()


class KnownAnswers(Work):

    def test_clean_run(self):
        result = flow_report.figures(self.work)
        self.assertEqual(result["violations"], 0)
        self.assertEqual((result["setup_slack_ns"], result["setup_corner"]), (4.6367, "slow"))
        self.assertEqual((result["hold_slack_ns"], result["hold_corner"]), (0.0949, "fast"))

    def test_violations_add_up(self):
        shutil.copy(CASES / "route_drc.json", self.logs / "5_2_route.json")
        shutil.copy(CASES / "route_check_faults.rpt", self.reports / "6_route_check.rpt")
        result = flow_report.figures(self.work)
        self.assertEqual((result["drc"], result["antennas"], result["unrouted"]), (3, 1, 2))
        self.assertEqual(result["violations"], 6)

    def test_negative_slack_keeps_its_sign(self):
        self.write("6_sta_fast.rpt", sta_report("fast", "-0.1234", "-0.0071"))
        result = flow_report.figures(self.work)
        self.assertEqual((result["setup_slack_ns"], result["setup_corner"]), (-0.1234, "fast"))
        self.assertEqual((result["hold_slack_ns"], result["hold_corner"]), (-0.0071, "fast"))

    def test_worst_corner_in_either_order(self):
        for slow, fast, setup, hold in (((1.5, 0.2), (2.5, 0.4), (1.5, "slow"), (0.2, "slow")),
                                        ((2.5, 0.4), (1.5, 0.2), (1.5, "fast"), (0.2, "fast")),
                                        ((1.5, 0.4), (2.5, 0.2), (1.5, "slow"), (0.2, "fast"))):
            with self.subTest(slow=slow, fast=fast):
                self.write("6_sta_slow.rpt", sta_report("slow", *slow))
                self.write("6_sta_fast.rpt", sta_report("fast", *fast))
                result = flow_report.figures(self.work)
                self.assertEqual((result["setup_slack_ns"], result["setup_corner"]), setup)
                self.assertEqual((result["hold_slack_ns"], result["hold_corner"]), hold)

    def test_main_prints_three_figures(self):
        code, out = self.run_main()
        self.assertEqual(code, 0)
        self.assertEqual(out.splitlines(),
                         ["violations = 0", "setup_slack_ns = 4.6367", "hold_slack_ns = 0.0949"])


class BrokenInputs(Work):

    def test_missing_reports_fail(self):
        for path in (self.logs / "5_2_route.json", self.reports / "6_route_check.rpt",
                     self.reports / "6_sta_slow.rpt", self.reports / "6_sta_fast.rpt"):
            with self.subTest(path=path.name):
                saved = path.read_bytes()
                path.unlink()
                self.assertFails()
                path.write_bytes(saved)

    def test_main_prints_no_figure_on_failure(self):
        (self.reports / "6_sta_fast.rpt").unlink()
        code, out = self.run_main()
        self.assertEqual(code, 1)
        self.assertEqual(out, "")

    def test_garbled_metrics_fail(self):
        for text in ('{"detailedroute__route__drc_errors": ', '{"detailedroute__route__drc_errors__iter:0": 0}',
                     '{"detailedroute__route__drc_errors": "0"}', '{"detailedroute__route__drc_errors": -1}', "[0]"):
            with self.subTest(text=text):
                (self.logs / "5_2_route.json").write_text(text)
                self.assertFails()

    def test_garbled_route_check_fails(self):
        clean = (CASES / "route_check_clean.rpt").read_text()
        for text in (clean.replace("Found 0 net", "Found no net"),
                     clean.replace("design_is_routed 1\n", ""),
                     clean + clean,
                     clean + "[WARNING ODB-0232] Net _041_ is not routed.\n",
                     clean.replace("design_is_routed 1", "design_is_routed 0")):
            with self.subTest(text=text):
                self.write("6_route_check.rpt", text)
                self.assertFails()

    def test_garbled_timing_fails(self):
        for text in (sta_report("slow", "INF", "0.3685"),
                     sta_report("slow", "4.6367", "nan"),
                     sta_report("slow", "4.6367", "0.36.85"),
                     sta_report("fast", "4.6367", "0.3685"),
                     "corner slow\nworst slack max 4.6367\n",
                     sta_report("slow", "4.6367", "0.3685") + "worst slack min 0.1\n",
                     "Warning: There are 2 unconstrained endpoints.\n" + sta_report("slow", "4.6367", "0.3685"),
                     ""):
            with self.subTest(text=text):
                self.write("6_sta_slow.rpt", text)
                self.assertFails()


if __name__ == "__main__":
    unittest.main()
