import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
from tests.tables import grid, write  # noqa: E402

VDD = 1.8
STEP = 2e-9


def chain_columns(v1a=0.55, v1b=0.41, v0a=0.49, v0b=0.47, tau=1e-6):
    """en at 1 us, ready at 13 us, CHOP edges every 6.4 us, RF off at the second edge."""
    time = grid(39e-6, STEP)
    t_en, t_ready, period = 1e-6, 13e-6, 6.4e-6
    edges = [t_ready + k * period for k in range(1, 5)]
    out, chop, lvl = [], [], []
    for t in time:
        state = sum(t >= e for e in edges) % 2
        rf_on = t < edges[1]
        if t < t_en:
            value = 0.0
        elif t < edges[0]:
            value = v1a * (1 - math.exp(-(t - t_en) / tau))
        else:
            value = (v1a, v1b)[state] if rf_on else (v0a, v0b)[state]
        out.append(value)
        chop.append(VDD * state)
        lvl.append(30.0 if rf_on else 0.0)
    return {"time": time, "out": out, "chop": chop, "ready": [VDD * (t >= t_ready) for t in time],
            "en": [VDD * (t >= t_en) for t in time], "lvl": lvl, "fghz": [2.4] * len(time), "vdd": [VDD] * len(time)}


def short_columns(states, out_of):
    """Bench-driven CHOP: phases of 2.5 us, the first pair from 8 us; states [(level, ghz)], one pair each."""
    period = 2.5e-6
    stop = 8e-6 + 2 * period * len(states) + 0.05e-6
    time = grid(stop, STEP)
    out, chop, lvl, ghz = [], [], [], []
    for t in time:
        index = int((t - 8e-6) // (2 * period)) if t >= 8e-6 else 0
        index = min(index, len(states) - 1)
        phase = 1 if t < 8e-6 else int(((t - 8e-6) // period) % 2)
        if t < 5.5e-6:
            phase = 0
        level, frequency = states[index]
        out.append(out_of(level, frequency, phase))
        chop.append(VDD * phase)
        lvl.append(level)
        ghz.append(frequency)
    return {"time": time, "out": out, "chop": chop, "lvl": lvl, "fghz": ghz, "vdd": [VDD] * len(time)}


class Folder(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.TemporaryDirectory()
        self.folder = self.dir.name

    def tearDown(self):
        self.dir.cleanup()

    def run_bench(self, bench, columns, name=None):
        path = write(self.folder, name or f"{bench}.dat", columns)
        return measure.BENCHES[bench](measure.read_table(path))


class Chain(Folder):
    def test_known_answer(self):
        figures = self.run_bench("chain", chain_columns())
        # reading = (0.55 - 0.41)/2 - (0.49 - 0.47)/2 = 0.06 V; gain = 0.06 / (10 x 0.03^2) = 6.667
        self.assertAlmostEqual(figures["gain_v2"], 6.6667, delta=0.01)
        self.assertAlmostEqual(figures["reading_mv"], 60.0, delta=0.1)
        # band 2% of (0.55 - 0.49) = 1.2 mV: 0.55 exp(-t/1us) = 1.2 mV at t = ln(0.55/1.2e-3) us = 6.128 us
        self.assertAlmostEqual(figures["t_wake_us"], math.log(0.55 / 1.2e-3), delta=0.01)
        self.assertAlmostEqual(figures["t_ready_us"], 12.0, delta=0.01)
        self.assertAlmostEqual(figures["settle_margin_us"], 12.0 - math.log(0.55 / 1.2e-3), delta=0.02)
        self.assertLess(figures["phase_drift_pct"], 0.01)
        # steps 0.06 and -0.06 V from the zero pair
        self.assertAlmostEqual(figures["symmetry_pct"], 0.0, delta=0.01)

    def test_symmetry_of_a_short_step_in_either_phase(self):
        # phase 0 steps by 0.05 V and phase 1 by -0.06 V: sum -10 mV on a 55 mV reading, and the other way
        figures = self.run_bench("chain", chain_columns(v1a=0.54))
        self.assertAlmostEqual(figures["symmetry_pct"], -10 / 55 * 100, delta=0.05)
        figures = self.run_bench("chain", chain_columns(v1b=0.42))
        self.assertAlmostEqual(figures["symmetry_pct"], 10 / 55 * 100, delta=0.05)

    def test_phase_drift(self):
        # phase 1 with RF still moving by 6 mV/us through its reading: the halves 1 us apart differ by 6 mV,
        # 10% of the RF's change (60 mV)
        columns = chain_columns()
        for i, t in enumerate(columns["time"]):
            if 19.4e-6 <= t < 25.8e-6:
                columns["out"][i] += 6e3 * (t - 19.4e-6)
        figures = self.run_bench("chain", columns)
        self.assertAlmostEqual(figures["phase_drift_pct"], 10.0, delta=0.1)

    def test_swapped_phases_give_a_negative_reading(self):
        figures = self.run_bench("chain", chain_columns(v1a=0.41, v1b=0.55, v0a=0.47, v0b=0.49))
        self.assertAlmostEqual(figures["gain_v2"], -6.6667, delta=0.01)

    def test_slower_wake(self):
        figures = self.run_bench("chain", chain_columns(tau=1.5e-6))
        self.assertAlmostEqual(figures["t_wake_us"], 1.5 * math.log(0.55 / 1.2e-3), delta=0.01)

    def test_unsettled_output_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.run_bench("chain", chain_columns(tau=8e-6))

    def test_missing_vector_fails(self):
        columns = chain_columns()
        del columns["ready"]
        with self.assertRaises(measure.MeasureError):
            self.run_bench("chain", columns)


class Wake(unittest.TestCase):
    def test_last_entry_counts_not_first(self):
        time = [i * 1e-7 for i in range(101)]
        # enters the band at 2 us, leaves at 5 us, enters for good at 6 us
        out = [1.0 if (2e-6 <= t < 5e-6 or t >= 6e-6) else 0.5 for t in time]
        self.assertAlmostEqual(measure.wake_time(time, out, 0, 9e-6, 1.0, 0.01), 5.9e-6, delta=1e-9)
        out = [1.0 if (t >= 6e-6 or 2e-6 <= t < 3e-6) else 0.5 for t in time]
        self.assertAlmostEqual(measure.wake_time(time, out, 0, 9e-6, 1.0, 0.01), 5.9e-6, delta=1e-9)

    def test_zero_band_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.wake_time([0, 1, 2], [0, 1, 1], 0, 2, 1, 0)


class SquareLaw(Folder):
    LEVELS = [0, 3, 5, 10, 20, 30]

    def test_exact_square_law(self):
        k = 75.0  # reading = k Vrms^2: 0.0675 V at 30 mVrms
        figures = self.run_bench("squarelaw", short_columns([(v, 2.4) for v in self.LEVELS],
                                 lambda v, f, phase: 0.5 + (1 - 2 * phase) * k * (v * 1e-3) ** 2 + 0.003 * phase))
        self.assertLess(figures["sq_err_db"], 1e-3)
        self.assertAlmostEqual(figures["fit_gain_v2"], k / 10, delta=0.01)
        self.assertAlmostEqual(figures["reading_30mv"], k * 0.9, delta=0.01)

    def test_known_error(self):
        # the 30 mVrms reading is 2x the law: the fit (mean of the logs over 5..30) splits it 1/4 : 3/4
        def out(v, f, phase):
            r = 75.0 * (v * 1e-3) ** 2 * (2 if v == 30 else 1)
            return 0.5 + (1 - 2 * phase) * r
        figures = self.run_bench("squarelaw", short_columns([(v, 2.4) for v in self.LEVELS], out))
        self.assertAlmostEqual(figures["sq_err_db"], 0.75 * 10 * math.log10(2), delta=0.01)
        self.assertAlmostEqual(figures["sq_err_3mv_db"], 0.8 * 10 * math.log10(2), delta=0.01)

    def test_worst_in_both_orders(self):
        levels, law = [5e-3, 10e-3, 20e-3, 30e-3], [1.0, 1.0, 1.0, 1.0]
        for factors in ([1.5, 1, 1, 1], [1, 1, 1, 1.5]):
            readings = [f * 75 * v ** 2 for f, v in zip(factors, levels)]
            error, _ = measure.square_law_error(levels, readings)
            self.assertAlmostEqual(error, 0.75 * 10 * math.log10(1.5), delta=1e-6)
        self.assertEqual(measure.square_law_error(levels, [75 * v ** 2 for v in levels])[0], 0.0 * sum(law))

    def test_non_positive_reading_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.run_bench("squarelaw", short_columns([(v, 2.4) for v in self.LEVELS],
                           lambda v, f, phase: 0.5 - (1 - 2 * phase) * 75.0 * (v * 1e-3) ** 2))

    def test_missing_level_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.run_bench("squarelaw", short_columns([(v, 2.4) for v in (0, 5, 10, 20, 30)],
                           lambda v, f, phase: 0.5 + (1 - 2 * phase) * 75.0 * (v * 1e-3) ** 2))


class Flatness(Folder):
    def bench(self, gains):
        states = [(0, 2.4)] + [(30, f) for f in gains]
        return self.run_bench("flatness", short_columns(states, lambda v, f, phase:
                              0.5 + (1 - 2 * phase) * 10 * gains.get(f, 0) * (v * 1e-3) ** 2))

    def test_known_answer(self):
        figures = self.bench({1.5: 6.0, 2.0: 7.0, 2.4: 8.0, 3.0: 7.0})
        self.assertAlmostEqual(figures["flat_dev_pct"], 1.0 / 7.0 * 100, delta=0.05)
        self.assertAlmostEqual(figures["gain_2p4ghz"], 8.0, delta=0.01)

    def test_worst_in_both_orders(self):
        self.assertAlmostEqual(measure.flatness([4.0, 5.0, 6.0, 5.0]), 20.0, delta=1e-9)
        self.assertAlmostEqual(measure.flatness([5.0, 6.0, 5.0, 4.0]), 20.0, delta=1e-9)
        self.assertAlmostEqual(measure.flatness([2.0, 6.0, 6.0, 6.0]), 60.0, delta=1e-9)
        self.assertAlmostEqual(measure.flatness([6.0, 6.0, 6.0, 2.0]), 60.0, delta=1e-9)

    def test_negative_mean_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.flatness([-1.0, -2.0])


class Current(Folder):
    def columns(self, i_on, i_off, pin=1e-6, v_pin=0.8):
        time = grid(35e-6, STEP)
        return {"time": time, "i_vdd": [pin + (i_on if t < 15e-6 else i_off) for t in time], "i_pin": [pin] * len(time),
                "pd_n": [VDD * (0.5e-6 <= t < 15e-6) for t in time], "ibias": [v_pin] * len(time), "vdd": [VDD] * len(time)}

    def test_known_answer(self):
        figures = self.run_bench("current", self.columns(80e-6, 0.1e-6))
        self.assertAlmostEqual(figures["idd_on_ua"], 80.0, delta=0.01)
        self.assertAlmostEqual(figures["idd_off_ua"], 0.1, delta=0.001)

    def test_pin_voltage_in_each_state(self):
        columns = self.columns(80e-6, 0.1e-6)
        columns["ibias"] = [0.75 if t < 15e-6 else 0.62 for t in columns["time"]]
        figures = self.run_bench("current", columns)
        self.assertAlmostEqual(figures["v_ibias_on_v"], 0.75, places=6)
        self.assertAlmostEqual(figures["v_ibias_off_v"], 0.62, places=6)

    def test_negative_current_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.run_bench("current", self.columns(80e-6, -5e-9))

    def test_pin_outside_rails_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.run_bench("current", self.columns(80e-6, 0.1e-6, v_pin=-0.2))


class Garbled(Folder):
    def test_missing_file(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_table(os.path.join(self.folder, "none.dat"))

    def assert_garbled(self, text):
        path = os.path.join(self.folder, "x.dat")
        with open(path, "w") as handle:
            handle.write(text)
        with self.assertRaises(measure.MeasureError):
            measure.read_table(path)

    def test_short_row(self):
        self.assert_garbled("time out\n0 1\n1e-9\n2e-9 1\n")

    def test_not_a_number(self):
        self.assert_garbled("time out\n0 1\n1e-9 nan\n2e-9 x\n")

    def test_empty_file(self):
        self.assert_garbled("")

    def test_time_not_rising(self):
        self.assert_garbled("time out\n0 1\n2e-9 1\n1e-9 1\n")

    def test_main_reports_error_and_fails(self):
        os.environ["SIGNOFF_DIR"] = self.folder
        self.assertEqual(measure.main(["measure.py", "chain"]), 1)
        self.assertEqual(measure.main(["measure.py", "nobench"]), 2)


if __name__ == "__main__":
    unittest.main()
