import contextlib
import io
import json
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import flow_figures  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "flow")


def write(name, text):
    path = os.path.join(CASES, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def sta_report(setup, hold):
    return ("Found 0 unannotated drivers.\n"
            f"worst slack max {setup}\n"
            f"worst slack min {hold}\n"
            "Startpoint: sync[0]$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk)\n"
            "                                  0.1577   slack (MET)\n")


def route_metrics(drc, antenna):
    return json.dumps({"detailedroute__route__net": 73, "detailedroute__route__drc_errors__iter:0": 9,
                       "detailedroute__route__drc_errors": drc,
                       "detailedroute__antenna__violating__nets": antenna}, indent=1)


def run_main(*args):
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        status = flow_figures.main(["flow_figures.py", *args])
    return status, output.getvalue()


class FlowFigures(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        os.makedirs(CASES, exist_ok=True)

    # route violations
    def test_route_violations_add_router_and_antenna_counts(self):
        path = write("route_3_2.json", route_metrics(3, 2))
        self.assertEqual(flow_figures.route_violations(path), 5)

    def test_route_clean(self):
        path = write("route_clean.json", route_metrics(0, 0))
        self.assertEqual(flow_figures.route_violations(path), 0)

    def test_route_repeated_key_must_agree(self):
        path = write("route_repeated.json", '{"detailedroute__route__drc_errors": 0, '
                     '"detailedroute__antenna__violating__nets": 0, "detailedroute__antenna__violating__nets": 0}')
        self.assertEqual(flow_figures.route_violations(path), 0)
        path = write("route_conflict.json", '{"detailedroute__route__drc_errors": 0, '
                     '"detailedroute__antenna__violating__nets": 4, "detailedroute__antenna__violating__nets": 0}')
        with self.assertRaises(flow_figures.FigureError):
            flow_figures.route_violations(path)

    def test_route_missing_or_garbled_fails(self):
        paths = [os.path.join(CASES, "absent_route.json"),
                 write("route_no_drc.json", json.dumps({"detailedroute__antenna__violating__nets": 0})),
                 write("route_no_antenna.json", json.dumps({"detailedroute__route__drc_errors": 0})),
                 write("route_text_count.json", route_metrics("0", 0)),
                 write("route_float_count.json", route_metrics(0.0, 0)),
                 write("route_negative_count.json", route_metrics(-1, 0)),
                 write("route_null_count.json", route_metrics(None, 0)),
                 write("route_truncated.json", route_metrics(0, 0)[:40]),
                 write("route_list.json", "[0, 0]"),
                 write("route_empty.json", "")]
        self.assertFalse(os.path.exists(paths[0]))
        for path in paths:
            with self.subTest(case=os.path.basename(path)):
                with self.assertRaises(flow_figures.FigureError):
                    flow_figures.route_violations(path)

    # slack of one corner
    def test_corner_slacks_known_answer(self):
        path = write("sta_known.rpt", sta_report("7.7450", "0.1577"))
        self.assertEqual(flow_figures.corner_slacks(path), (7.745, 0.1577))

    def test_negative_slack_stays_negative(self):
        path = write("sta_negative.rpt", sta_report("-0.2500", "-0.0300"))
        self.assertEqual(flow_figures.corner_slacks(path), (-0.25, -0.03))

    def test_corner_missing_or_garbled_fails(self):
        paths = [os.path.join(CASES, "absent_sta.rpt"),
                 write("sta_no_hold.rpt", "worst slack max 7.7450\n"),
                 write("sta_no_setup.rpt", "worst slack min 0.1577\n"),
                 write("sta_text.rpt", sta_report("abc", "0.1577")),
                 write("sta_infinite.rpt", sta_report("INF", "0.1577")),
                 write("sta_two_values.rpt", sta_report("7.7450 ns", "0.1577")),
                 write("sta_twice.rpt", sta_report("7.7450", "0.1577") + "worst slack min 0.0100\n"),
                 write("sta_error.rpt", "Error: cannot read file 6_final.spef.\n"),
                 write("sta_empty.rpt", "")]
        self.assertFalse(os.path.exists(paths[0]))
        for path in paths:
            with self.subTest(case=os.path.basename(path)):
                with self.assertRaises(flow_figures.FigureError):
                    flow_figures.corner_slacks(path)

    # worst over corners
    def test_worst_when_slow_is_worse(self):
        corners = {"slow": (5.1, 0.40), "fast": (9.3, 0.65)}
        self.assertEqual(flow_figures.worst_slacks(corners), (5.1, 0.40))

    def test_worst_when_fast_is_worse(self):
        corners = {"slow": (9.3, 0.65), "fast": (5.1, 0.40)}
        self.assertEqual(flow_figures.worst_slacks(corners), (5.1, 0.40))

    def test_worst_setup_and_hold_from_different_corners(self):
        corners = {"slow": (5.1, 0.65), "fast": (9.3, 0.40)}
        self.assertEqual(flow_figures.worst_slacks(corners), (5.1, 0.40))
        corners = {"slow": (9.3, 0.40), "fast": (5.1, 0.65)}
        self.assertEqual(flow_figures.worst_slacks(corners), (5.1, 0.40))

    def test_worst_keeps_negative_slack(self):
        corners = {"slow": (-0.25, 0.40), "fast": (9.3, -0.03)}
        self.assertEqual(flow_figures.worst_slacks(corners), (-0.25, -0.03))

    def test_worst_of_nothing_fails(self):
        with self.assertRaises(flow_figures.FigureError):
            flow_figures.worst_slacks({})

    # whole command
    def test_main_prints_the_figures(self):
        route = write("main_route.json", route_metrics(0, 0))
        slow = write("main_slow.rpt", sta_report("7.7450", "0.5778"))
        fast = write("main_fast.rpt", sta_report("11.2000", "0.1577"))
        status, output = run_main(route, f"slow={slow}", f"fast={fast}")
        self.assertEqual(status, 0)
        lines = output.splitlines()
        self.assertEqual(lines[:3], ["route_violations = 0", "setup_slack_ns = 7.7450", "hold_slack_ns = 0.1577"])
        self.assertIn("setup_slack_fast_ns = 11.2000", lines)
        self.assertIn("hold_slack_slow_ns = 0.5778", lines)

    def test_main_fails_on_a_missing_corner_report(self):
        route = write("main_route.json", route_metrics(0, 0))
        slow = write("main_slow.rpt", sta_report("7.7450", "0.5778"))
        status, output = run_main(route, f"slow={slow}", f"fast={os.path.join(CASES, 'absent_fast.rpt')}")
        self.assertNotEqual(status, 0)
        self.assertTrue(output.startswith("Error:"))
        self.assertNotIn("= 0", output)

    def test_main_fails_without_corners_or_twice_the_same(self):
        route = write("main_route.json", route_metrics(0, 0))
        slow = write("main_slow.rpt", sta_report("7.7450", "0.5778"))
        for args in [(route,), (route, slow), (route, f"slow={slow}", f"slow={slow}"), (route, f"={slow}")]:
            with self.subTest(args=len(args)):
                status, output = run_main(*args)
                self.assertNotEqual(status, 0)
                self.assertTrue(output.startswith("Error:"))


if __name__ == "__main__":
    unittest.main()
