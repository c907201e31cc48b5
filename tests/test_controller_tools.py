"""Tests of the report parsing in tools/flow.py and tools/logic.py."""
import pathlib
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import flow  # noqa: E402
import logic  # noqa: E402

ROUTE_LOG = """[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = {first}.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 6.
[INFO DRT-0195] Start 3rd optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""


class RouteViolations(unittest.TestCase):
    def test_last_count_in_either_order(self):
        self.assertEqual(flow.route_violations(ROUTE_LOG.format(first=22, last=3)), 3)
        self.assertEqual(flow.route_violations(ROUTE_LOG.format(first=0, last=14)), 14)
        self.assertEqual(flow.route_violations(ROUTE_LOG.format(first=14, last=0)), 0)

    def test_missing_line_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")

    def test_garbled_count_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.route_violations(ROUTE_LOG.format(first=2, last="l2"))


class Slack(unittest.TestCase):
    def test_values_keep_their_sign_in_either_order(self):
        self.assertEqual(flow.slack("setup_slack = 64.9425\nhold_slack = -0.0123\n"), (64.9425, -0.0123))
        self.assertEqual(flow.slack("hold_slack = 0.3669\nsetup_slack = -2.5\n"), (-2.5, 0.3669))

    def test_missing_slack_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.slack("setup_slack = 64.9\n")

    def test_garbled_slack_fails(self):
        for text in ("setup_slack = 64.9\nhold_slack = 0.3x\n", "setup_slack = 1e30\nhold_slack = 0.3\n",
                     "setup_slack = INF\nhold_slack = 0.3\n"):
            with self.subTest(text=text), self.assertRaises(flow.FlowError):
                flow.slack(text)

    def test_repeated_slack_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.slack("setup_slack = 1.0\nhold_slack = 0.3\nhold_slack = 0.2\n")


class LogicCounts(unittest.TestCase):
    def test_known_counts(self):
        output = "mismatch at 150 ns\ncommands = 12\nfailures = 3\n"
        self.assertEqual(logic.counts(output, ("failures", "commands")), {"failures": 3, "commands": 12})

    def test_missing_count_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.counts("commands = 12\n", ("failures", "commands"))

    def test_garbled_count_fails(self):
        for value in ("-1", "1.5", "x", ""):
            with self.subTest(value=value), self.assertRaises(logic.LogicError):
                logic.counts(f"failures = {value}\n", ("failures",))

    def test_repeated_count_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.counts("failures = 0\nfailures = 0\n", ("failures",))

    def test_missing_bench_fails(self):
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(logic.LogicError):
            logic.simulate("no_such_tb", pathlib.Path(folder))


if __name__ == "__main__":
    unittest.main()
