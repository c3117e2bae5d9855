import contextlib
import io
import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import model  # noqa: E402
from measure import MeasureError  # noqa: E402

VT_27C = model.K_OVER_Q * 300.15


def recharge(start, final, t_pd, t_bias, slew, tau, step=1e-9, stop=8e-6):
    """A filter waking: level start until t_pd + t_bias, then slew, then an exponential of tau."""
    time, values, value = [], [], start
    for i in range(int(stop / step) + 1):
        t = i * step
        if t > t_pd + t_bias:
            value += max(-slew * step, min(slew * step, (final - value) * (1 - math.exp(-step / tau))))
        time.append(t)
        values.append(value)
    return time, values


class Figures(unittest.TestCase):
    def test_reads_named_numbers(self):
        text = "Doing analysis\nalpha = 0.915\nnvt_mv = 39.6\nf3db   =  6.1e+05 from= 1 to= 2\n"
        found = model.figures(text, ["alpha", "nvt_mv"])
        self.assertEqual(found["alpha"], 0.915)
        self.assertEqual(found["nvt_mv"], 39.6)

    def test_missing_figure_fails(self):
        with self.assertRaises(MeasureError):
            model.figures("alpha = 0.9\n", ["alpha", "shift_mv"])

    def test_reads_a_measure_with_its_interval(self):
        found = model.figures("out_ceiling         =  6.565665e-01 from=  7.000000e-06 to=  8.000030e-06\n",
                              ["out_ceiling"])
        self.assertAlmostEqual(found["out_ceiling"], 0.6565665, delta=1e-9)

    def test_garbled_figure_fails(self):
        with self.assertRaises(MeasureError):
            model.figures("alpha = 0.9\nshift_mv = nan\n", ["alpha", "shift_mv"])
        with self.assertRaises(MeasureError):
            model.figures("alpha = 0.9\nshift_mv = 6.9mV\n", ["alpha", "shift_mv"])


class Detector(unittest.TestCase):
    def test_ln_bessel_i0_known_values(self):
        self.assertAlmostEqual(model.ln_bessel_i0(1.0), math.log(1.2660658777520082), places=12)
        self.assertAlmostEqual(model.ln_bessel_i0(20.0), math.log(4.355828255955353e7), places=9)
        self.assertAlmostEqual(model.ln_bessel_i0(40.0), math.log(1.4894774793419899e16), places=5)
        self.assertAlmostEqual(model.ln_bessel_i0(0.01), 0.01 ** 2 / 4, places=9)

    def test_slope_factor(self):
        self.assertAlmostEqual(model.slope_factor(1.5 * VT_27C, 27.0), 1.5, places=9)
        self.assertAlmostEqual(model.slope_factor(1.5 * VT_27C, 85.0), 1.5 * 300.15 / 358.15, places=9)

    def test_loading_known_answer(self):
        nvt, alpha = 1.5 * VT_27C, 0.9
        open_circuit = nvt * model.ln_bessel_i0(alpha * math.sqrt(2) * 0.03 / nvt)
        self.assertAlmostEqual(model.loading(0.8 * open_circuit, nvt, alpha, 0.03), 0.8, places=9)
        self.assertAlmostEqual(model.loading(1.6 * open_circuit, nvt, alpha, 0.03), 1.6, places=9)

    def test_loading_of_a_negative_shift_fails(self):
        with self.assertRaises(MeasureError):
            model.loading(-6e-3, 0.04, 0.9, 0.03)


class Wake(unittest.TestCase):
    def test_known_constants(self):
        time, values = recharge(0.11, 0.48, 0.2e-6, 0.05e-6, 0.3e6, 0.35e-6)
        start, t_bias, slew, tau = model.wake_constants(time, values, 0.2e-6, 0.48)
        self.assertAlmostEqual(start, 0.11, places=9)
        self.assertAlmostEqual(slew / 0.3e6, 1.0, delta=0.03)
        self.assertAlmostEqual(tau / 0.35e-6, 1.0, delta=0.03)
        self.assertAlmostEqual(t_bias, 0.05e-6, delta=0.01e-6)

    def test_slower_filter_reads_slower(self):
        fast = model.wake_constants(*recharge(0.11, 0.48, 0.2e-6, 0.0, 0.3e6, 0.2e-6), 0.2e-6, 0.48)
        slow = model.wake_constants(*recharge(0.11, 0.48, 0.2e-6, 0.0, 0.15e6, 0.4e-6), 0.2e-6, 0.48)
        self.assertGreater(fast[2], slow[2])
        self.assertLess(fast[3], slow[3])

    def test_unsettled_filter_fails(self):
        time, values = recharge(0.11, 0.48, 0.2e-6, 0.0, 0.3e6, 0.35e-6, stop=2e-6)
        with self.assertRaises(MeasureError):
            model.wake_constants(time, values, 0.2e-6, 0.48)

    def test_filter_that_never_wakes_fails(self):
        time = [i * 1e-8 for i in range(600)]
        with self.assertRaises(MeasureError):
            model.wake_constants(time, [0.11] * 600, 0.2e-6, 0.48)


class Clip(unittest.TestCase):
    PARAMETERS = {"TEMP_C": 27.0, "N_SLOPE": 1.5, "ALPHA": 0.9, "LOADING": 0.8, "GAIN": 10.0, "OFFSET": 0.0,
                  "OUT_MAX": 0.72, "OUT_MIN": 0.02}

    def shift(self, parameters, vrms):
        nvt = parameters["N_SLOPE"] * model.K_OVER_Q * (parameters["TEMP_C"] + 273.15)
        return parameters["LOADING"] * nvt * model.ln_bessel_i0(parameters["ALPHA"] * math.sqrt(2) * vrms / nvt)

    def test_level_meets_the_nearer_clip(self):
        level = model.unclipped_level(self.PARAMETERS, vref=0.36, bend=0.02)
        # the floor is nearer: 0.36 - 0.02 - 0.02 = 0.32 V of room, against 0.34 V to the ceiling
        self.assertAlmostEqual(10.0 * self.shift(self.PARAMETERS, level), 0.32, places=6)

    def test_ceiling_nearer_in_the_other_order(self):
        parameters = dict(self.PARAMETERS, OUT_MAX=0.66)
        level = model.unclipped_level(parameters, vref=0.36, bend=0.02)
        self.assertAlmostEqual(10.0 * self.shift(parameters, level), 0.28, places=6)

    def test_double_gain_lowers_the_level(self):
        single = model.unclipped_level(self.PARAMETERS, vref=0.36, bend=0.02)
        double = model.unclipped_level(dict(self.PARAMETERS, GAIN=20.0), vref=0.36, bend=0.02)
        self.assertLess(double, single / 1.3)

    def test_no_room_fails(self):
        with self.assertRaises(MeasureError):
            model.unclipped_level(dict(self.PARAMETERS, OUT_MAX=0.37), vref=0.36, bend=0.02)


class Record(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".dat", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.remove, handle.name)
        return handle.name

    def test_reads_each_level(self):
        path = self.write("level_mv reading_mv clean_mv\n5 2.5 1.9\n5 1.3 1.9\n30 70.1 69.2\n30 68.3 69.2\n")
        record = model.read_record(path)
        self.assertEqual(sorted(record), [5.0, 30.0])
        self.assertAlmostEqual(record[5.0][0][0], 2.5e-3, places=12)
        self.assertAlmostEqual(record[30.0][1][1], 69.2e-3, places=12)

    def test_known_spread_and_count(self):
        # errors of +-0.88 mV in turn: a sample sigma of 0.88 mV x sqrt(n / (n - 1))
        lines = [f"5 {1.9 + (0.88 if i % 2 else -0.88):.4f} 1.9" for i in range(10)]
        record = model.read_record(self.write("level_mv reading_mv clean_mv\n" + "\n".join(lines) + "\n"))
        found = model.record_figures(record, 0.88e-3, levels=(5,))[5]
        self.assertAlmostEqual(found["clean"], 1.9e-3, places=12)
        self.assertAlmostEqual(found["record_sigma"], 0.88e-3 * math.sqrt(10 / 9), places=9)
        self.assertEqual(found["averages"], 46)

    def test_level_missing_from_the_record_fails(self):
        record = model.read_record(self.write("level_mv reading_mv clean_mv\n5 2.5 1.9\n5 1.3 1.9\n"))
        with self.assertRaises(MeasureError):
            model.record_figures(record, 0.88e-3, levels=(5, 30))

    def test_missing_or_garbled_record_fails(self):
        for text in ("", "5 2.5 1.9\n", "level_mv reading_mv clean_mv\n5 2.5\n",
                     "level_mv reading_mv clean_mv\n5 x 1.9\n", "level_mv reading_mv clean_mv\n5 nan 1.9\n"):
            with self.subTest(text=text), self.assertRaises(MeasureError):
                model.read_record(self.write(text))
        with self.assertRaises(MeasureError):
            model.read_record(os.path.join(tempfile.gettempdir(), "no_such_record.dat"))


class OverRange(unittest.TestCase):
    def test_states_clear_of_both_bands(self):
        self.assertEqual(model.over_range([0.57, 0.07, 0.37, 0.36], 0.015, 0.70, 0.05, 0.12), 0)

    def test_either_clip_level_in_any_position(self):
        for states in ([0.59, 0.28, 0.37, 0.36], [0.36, 0.37, 0.28, 0.59], [0.45, 0.06, 0.37, 0.36],
                       [0.06, 0.45, 0.37, 0.36]):
            with self.subTest(states=states):
                self.assertEqual(model.over_range(states, 0.015, 0.70, 0.05, 0.12), 1)

    def test_each_band_on_its_own_side(self):
        # 0.12 V above the floor is clear of the floor's band, 0.05 V under the ceiling is inside the ceiling's
        self.assertEqual(model.over_range([0.135, 0.36, 0.36, 0.36], 0.015, 0.70, 0.05, 0.12), 0)
        self.assertEqual(model.over_range([0.65, 0.36, 0.36, 0.36], 0.015, 0.70, 0.05, 0.12), 1)

    def test_not_a_number_is_flagged(self):
        self.assertEqual(model.over_range([float("nan"), 0.36, 0.36, 0.36], 0.015, 0.70, 0.05, 0.12), 1)

    def test_bands_wider_than_the_range_fail(self):
        with self.assertRaises(MeasureError):
            model.over_range([0.3, 0.3, 0.3, 0.3], 0.015, 0.18, 0.05, 0.12)


def steps(swing, error, middle=0.36):
    """V1a, V1b, V0a, V0b: the RF pair +-swing about a zero pair at middle, both phases moved by error / 2."""
    return [middle + swing + error / 2, middle - swing + error / 2, middle, middle]


class Symmetry(unittest.TestCase):
    def test_known_sum_in_either_sign(self):
        self.assertAlmostEqual(model.symmetry_sum(0.50, 0.30, 0.40, 0.38), 0.02, delta=1e-12)
        self.assertAlmostEqual(model.symmetry_sum(0.42, 0.34, 0.40, 0.38), -0.02, delta=1e-12)

    def test_each_side_of_the_limit_in_both_signs(self):
        # 2% of a 200 mV reading and 8 mV: 12 mV
        for swing in (0.2, -0.2):
            for sign in (1, -1):
                with self.subTest(swing=swing, sign=sign):
                    self.assertEqual(model.asymmetric(steps(swing, sign * 0.0115)), 0)
                    self.assertEqual(model.asymmetric(steps(swing, sign * 0.0125)), 1)

    def test_limit_scales_with_the_reading(self):
        self.assertEqual(model.asymmetric(steps(0.4, 0.0155)), 0)
        self.assertEqual(model.asymmetric(steps(0.4, 0.0165)), 1)
        self.assertEqual(model.asymmetric(steps(0.0, 0.0075)), 0)
        self.assertEqual(model.asymmetric(steps(0.0, 0.0085)), 1)

    def test_a_clipped_phase_is_flagged_where_the_bands_are_not(self):
        # phase 0 held 60 mV short of its 250 mV step, phase 1 clear of the floor's band
        states = [0.36 + 0.19, 0.36 - 0.25, 0.36, 0.36]
        self.assertEqual(model.over_range(states, 0.016, 0.778, 0.05, 0.12), 0)
        self.assertEqual(model.asymmetric(states), 1)

    def test_not_a_number_is_flagged(self):
        self.assertEqual(model.asymmetric([float("nan"), 0.3, 0.36, 0.36]), 1)

    def test_three_states_fail(self):
        with self.assertRaises(MeasureError):
            model.asymmetric([0.4, 0.3, 0.36])


class Header(unittest.TestCase):
    def test_parameters_after_the_last_include(self):
        text = ("* ss_cold ibias=0.9u sample 2\n.param MC_MM_SWITCH=1\n.include models_fet.spice\n"
                ".include res_high__cap_high.spice\n.option seed=2\n.temp 0\n.param vdd=1.62\n.param ibias=0.9u\n")
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "header.spice")
            with open(path, "w") as handle:
                handle.write(text)
            self.assertEqual(model.header_parameters(path), [".param vdd=1.62", ".param ibias=0.9u"])


class Command(unittest.TestCase):
    def test_each_form_reaches_its_decks_and_fails_without_a_header(self):
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_CORNER")
        with tempfile.TemporaryDirectory() as folder:
            values = {"SIGNOFF_DIR": folder, "SIGNOFF_HEADER": os.path.join(folder, "no_header.spice"),
                      "SIGNOFF_NETLIST": os.path.join(folder, "no_netlist.spice"), "SIGNOFF_TEMP": "27",
                      "SIGNOFF_CORNER": "tt"}
            saved = {name: os.environ.get(name) for name in names}
            os.environ.update(values)
            try:
                for argv in (["model.py"], ["model.py", "--level", "50"], ["model.py", "--clip", "55"]):
                    with self.subTest(argv=argv), contextlib.redirect_stdout(io.StringIO()) as output:
                        self.assertEqual(model.main(argv), 1)
                        self.assertIn("Error: model:", output.getvalue())
            finally:
                for name, value in saved.items():
                    if value is None:
                        os.environ.pop(name, None)
                    else:
                        os.environ[name] = value

    def test_unknown_form_fails(self):
        with contextlib.redirect_stdout(io.StringIO()):
            self.assertEqual(model.main(["model.py", "--clip"]), 2)


class ClipFlags(unittest.TestCase):
    BANDS = (0.016, 0.778)

    def test_an_unclipped_part_is_clear(self):
        flags = model.clip_flags(steps(0.23, 0.002), 0.014, 0.70, self.BANDS)
        self.assertEqual(flags, {"clipped": 0, "over_range": 0, "asymmetric": 0, "bands_missed": 0,
                                 "unflagged_clipped": 0})

    def test_a_low_ceiling_caught_by_the_symmetry_test(self):
        # phase 0 held at the part's own 0.657 V ceiling, under the ceiling's band, phase 1 clear of the floor's
        flags = model.clip_flags([0.655, 0.10, 0.47, 0.33], 0.014, 0.657, self.BANDS)
        self.assertEqual(flags, {"clipped": 1, "over_range": 0, "asymmetric": 1, "bands_missed": 1,
                                 "unflagged_clipped": 0})

    def test_a_clip_that_neither_rule_sees_in_either_phase(self):
        for states, floor, ceiling in (([0.55, 0.17, 0.36, 0.36], 0.014, 0.552),
                                       ([0.55, 0.17, 0.36, 0.36], 0.166, 0.70)):
            with self.subTest(floor=floor, ceiling=ceiling):
                flags = model.clip_flags(states, floor, ceiling, self.BANDS)
                self.assertEqual((flags["clipped"], flags["unflagged_clipped"]), (1, 1))

    def test_the_floor_band_catches_a_deep_phase_1(self):
        flags = model.clip_flags([0.60, 0.03, 0.36, 0.36], 0.014, 0.70, self.BANDS)
        self.assertEqual((flags["over_range"], flags["unflagged_clipped"]), (1, 0))

    def test_own_levels_swapped_fail(self):
        with self.assertRaises(MeasureError):
            model.clip_flags(steps(0.1, 0.0), 0.70, 0.014, self.BANDS)


class Error(unittest.TestCase):
    def test_both_orders(self):
        self.assertAlmostEqual(model.model_error(73.5, 70.0), 5.0, places=9)
        self.assertAlmostEqual(model.model_error(66.5, 70.0), 5.0, places=9)
        self.assertAlmostEqual(model.model_error(70.0, 73.5), 100 * 3.5 / 73.5, places=9)

    def test_factor_of_two_and_sign(self):
        self.assertAlmostEqual(model.model_error(140.0, 70.0), 100.0, places=9)
        self.assertAlmostEqual(model.model_error(70.0, -70.0), 200.0, places=9)

    def test_zero_reference_fails(self):
        with self.assertRaises(MeasureError):
            model.model_error(70.0, 0.0)


class QuadError(unittest.TestCase):
    TRANSISTORS = {"reading0_mv": 2.0, "reading1_mv": 8.0, "reading2_mv": 32.0, "reading3_mv": 70.0}

    def test_worst_tap_in_either_place(self):
        for tap, other in ((0, 3), (3, 0)):
            model_readings = dict(self.TRANSISTORS)
            model_readings[f"reading{tap}_mv"] *= 1.08
            model_readings[f"reading{other}_mv"] *= 0.98
            errors, worst = model.quad_errors(model_readings, self.TRANSISTORS)
            self.assertAlmostEqual(worst, 8.0, places=9)
            self.assertAlmostEqual(errors[other], 2.0, places=9)

    def test_factor_of_two_and_sign(self):
        model_readings = dict(self.TRANSISTORS, reading1_mv=16.0)
        self.assertAlmostEqual(model.quad_errors(model_readings, self.TRANSISTORS)[1], 100.0, places=9)
        model_readings = dict(self.TRANSISTORS, reading2_mv=-32.0)
        self.assertAlmostEqual(model.quad_errors(model_readings, self.TRANSISTORS)[1], 200.0, places=9)

    def test_a_missing_tap_fails(self):
        model_readings = dict(self.TRANSISTORS)
        del model_readings["reading3_mv"]
        with self.assertRaises(MeasureError):
            model.quad_errors(model_readings, self.TRANSISTORS)
        with self.assertRaises(MeasureError):
            model.quad_errors(self.TRANSISTORS, model_readings)


if __name__ == "__main__":
    unittest.main()
