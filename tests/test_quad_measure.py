import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
from tests.tables import grid, write  # noqa: E402

VDD = 1.8
STEP = 10e-9
ZERO = 0.45  # filters and replica at rest


def core_columns(states, shift_of, t_state=3.5e-6, replica_of=lambda state: 0.0):
    """Lines held at each state's levels for t_state; FREP falls by replica_of(state) and FDETk by shift_of(state, k)
    more, from the zero at t = 0."""
    time = grid(t_state * len(states), STEP)
    columns = {"time": time}
    rows = [min(int(t // t_state), len(states) - 1) for t in time]
    for k in range(4):
        columns[f"fdet{k}"] = [ZERO - (shift_of(states[r], k) + replica_of(states[r]) if i else 0.0)
                               for i, r in enumerate(rows)]
    columns["frep"] = [ZERO - (replica_of(states[r]) if i else 0.0) for i, r in enumerate(rows)]
    for k in range(4):
        columns[f"lvl{k}"] = [states[r][k] for r in rows]
    return columns


def gain_shift(level, gain=7.0):
    return gain * (level * 1e-3) ** 2


CROSSTALK_STATES = [(30, 0, 0, 0), (0, 30, 0, 0), (0, 0, 30, 0), (0, 0, 0, 30), (30, 30, 30, 30)]


def select_columns(readings, zero_offsets, levels, order=(0, 1, 2, 3), period=2e-6):
    """Bench-driven CHOP and SEL: high for one phase, then a pair for each tap in order, low first.
    OUT is VREF plus the tap's reading and its zero offset in phase 0, and less both in phase 1."""
    time = grid(period * (1 + 2 * len(order)) + 0.05e-6, STEP)
    out, chop, sel0, sel1 = [], [], [], []
    for t in time:
        index = max(0, min(int((t - period) // (2 * period)), len(order) - 1))
        tap = order[index]
        phase = 1 if t < period else int(((t - period) // period) % 2)
        swing = readings[tap] + zero_offsets[tap]
        out.append(0.36 + (swing if phase == 0 else -swing))
        chop.append(VDD * phase)
        sel0.append(VDD * (tap & 1))
        sel1.append(VDD * (tap >> 1))
    columns = {"time": time, "out": out, "chop": chop, "sel0": sel0, "sel1": sel1}
    for k in range(4):
        columns[f"lvl{k}"] = [levels[k]] * len(time)
    columns["vdd"] = [VDD] * len(time)
    return columns


LEVELS = (5, 10, 20, 30)
K = 78.0  # reading over Vrms^2, 7.8 V^-1 over the nominal gain of 10


class Folder(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.TemporaryDirectory()
        self.folder = self.dir.name

    def tearDown(self):
        self.dir.cleanup()

    def core(self, columns):
        return measure.bench_quad_core(measure.read_table(write(self.folder, "quad_core.dat", columns)))

    def select(self, lit, zero):
        write(self.folder, "quad_select_zero.dat", zero)
        return measure.bench_quad_select(measure.read_pair(write(self.folder, "quad_select.dat", lit)))


class QuadCore(Folder):
    def test_gain_of_one_line(self):
        figures = self.core(core_columns([(0, 30, 0, 0)], lambda s, k: gain_shift(s[k])))
        self.assertAlmostEqual(figures["gain_v2"], 7.0, delta=0.01)
        self.assertAlmostEqual(figures["leak_pct"], 0.0, delta=1e-6)
        self.assertNotIn("xtalk_pct", figures)

    def test_leak_is_the_largest_in_either_order(self):
        for near, far in ((0.02, 0.005), (0.005, 0.02)):
            leaks = {0: near, 2: far, 3: 0.0}
            figures = self.core(core_columns([(0, 30, 0, 0)],
                                             lambda s, k: gain_shift(30) * (1 if k == 1 else leaks[k])))
            self.assertAlmostEqual(figures["leak_pct"], 2.0, delta=0.01)

    def test_crosstalk_from_the_move_of_each_tap(self):
        for worst in (0, 3):
            def shift_of(state, k):
                own = gain_shift(state[k])
                if all(state):
                    return own * (1.008 if k == worst else 1.002)
                return own
            figures = self.core(core_columns(CROSSTALK_STATES, shift_of))
            self.assertAlmostEqual(figures["xtalk_pct"], 0.8, delta=0.01)
            self.assertAlmostEqual(figures["gain_v2"], 7.0, delta=0.01)

    def loud_states(self, tap):
        rest = tuple(0 if k == tap else 300 for k in range(4))
        return CROSSTALK_STATES + [tuple(30 if k == tap else 300 for k in range(4)), rest]

    def test_louder_lines_in_either_place(self):
        # the cross term 2.6% of the own shift at 10 times the level, and the leak -0.4% of it; a drift that
        # moves FREP and every filter alike changes no figure
        for tap in (0, 3):
            def shift_of(state, k, tap=tap):
                own = gain_shift(state[k])
                if state[k] == 30 and state.count(300) == 3:
                    return own * (1 + 0.026 - 0.004)
                if state[k] == 0 and state.count(300) == 3:
                    return -0.004 * gain_shift(30)
                return own
            figures = self.core(core_columns(self.loud_states(tap), shift_of,
                                             replica_of=lambda state: 25e-6 if 300 in state else 0.0))
            self.assertEqual(figures["loud_tap"], tap)
            self.assertAlmostEqual(figures["loud_ratio_db"], 20.0, delta=1e-6)
            self.assertAlmostEqual(figures["xtalk_loud_pct"], 2.2, delta=0.01)
            self.assertAlmostEqual(figures["cross_ratio_pct"], 0.26, delta=0.001)
            self.assertAlmostEqual(figures["leak_loud_pct"], -0.4, delta=0.001)
            self.assertAlmostEqual(figures["leak_isolation_db"], 43.98, delta=0.01)
            self.assertAlmostEqual(figures["xtalk_pct"], 0.0, delta=1e-6)

    def test_louder_lines_without_the_rest_state_give_the_move_alone(self):
        def shift_of(state, k):
            return gain_shift(state[k]) * (1.031 if state[k] == 30 and state.count(300) == 3 else 1)
        figures = self.core(core_columns(self.loud_states(1)[:-1], shift_of))
        self.assertAlmostEqual(figures["xtalk_loud_pct"], 3.1, delta=0.01)
        self.assertNotIn("leak_loud_pct", figures)
        self.assertNotIn("cross_ratio_pct", figures)

    def test_louder_lines_without_the_tap_alone_fail(self):
        states = [state for state in self.loud_states(1) if state != (0, 30, 0, 0)]
        with self.assertRaises(measure.MeasureError):
            self.core(core_columns(states, lambda s, k: gain_shift(s[k])))

    def test_two_lines_under_two_fail(self):
        states = CROSSTALK_STATES + [(30, 30, 300, 300)]
        with self.assertRaises(measure.MeasureError):
            self.core(core_columns(states, lambda s, k: gain_shift(s[k])))

    def test_a_reversed_shift_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.core(core_columns([(0, 30, 0, 0)], lambda s, k: -gain_shift(s[k])))

    def test_a_missing_filter_fails(self):
        columns = core_columns([(0, 30, 0, 0)], lambda s, k: gain_shift(s[k]))
        del columns["fdet2"]
        with self.assertRaises(measure.MeasureError):
            self.core(columns)


class QuadSelect(Folder):
    def readings(self, order=(0, 1, 2, 3), levels=LEVELS):
        return [K * (levels[k] * 1e-3) ** 2 for k in order]

    def rest(self):
        return select_columns([0] * 4, [0] * 4, [0] * 4)

    def test_taps_on_one_square_law(self):
        offsets = [0.004, -0.003, 0.002, -0.001]
        lit = select_columns(self.readings(), offsets, LEVELS)
        zero = select_columns([0, 0, 0, 0], offsets, [0, 0, 0, 0])
        figures = self.select(lit, zero)
        self.assertAlmostEqual(figures["select_err_pct"], 0.0, delta=0.05)
        self.assertAlmostEqual(figures["select_fit_v2"], 7.8, delta=0.01)
        self.assertAlmostEqual(figures["reading3_mv"], 70.2, delta=0.01)

    def test_the_fit_follows_the_run(self):
        values = [2 * value for value in self.readings()]
        figures = self.select(select_columns(values, [0] * 4, LEVELS), self.rest())
        self.assertAlmostEqual(figures["select_err_pct"], 0.0, delta=0.05)
        self.assertAlmostEqual(figures["select_fit_v2"], 15.6, delta=0.02)

    def test_a_high_tap_in_either_place(self):
        # the fit is the geometric mean of R / Vrms^2, so one tap 10% high sits 1.1 / 1.1^(1/4) - 1 above it
        for tap in (0, 3):
            values = self.readings()
            values[tap] *= 1.1
            figures = self.select(select_columns(values, [0] * 4, LEVELS), self.rest())
            self.assertAlmostEqual(figures["select_err_pct"], 7.41, delta=0.02)
            self.assertAlmostEqual(figures[f"select_err{tap}_pct"], 7.41, delta=0.02)
            self.assertAlmostEqual(figures[f"select_err{3 - tap}_pct"], 2.35, delta=0.02)

    def test_swapped_taps_fail_by_far(self):
        figures = self.select(select_columns(self.readings((3, 1, 2, 0)), [0] * 4, LEVELS), self.rest())
        self.assertGreater(figures["select_err_pct"], 1000)

    def test_a_negative_reading_fails(self):
        values = self.readings()
        values[1] = -values[1]
        with self.assertRaises(measure.MeasureError):
            self.select(select_columns(values, [0] * 4, LEVELS), self.rest())

    def test_equal_levels_fail(self):
        levels = (5, 10, 20, 20)
        with self.assertRaises(measure.MeasureError):
            self.select(select_columns(self.readings(levels=levels), [0] * 4, levels), self.rest())

    def test_a_missing_zero_run_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.bench_quad_select(measure.read_pair(write(self.folder, "quad_select.dat",
                                                              select_columns(self.readings(), [0] * 4, LEVELS))))

    def test_a_tap_never_read_fails(self):
        lit = select_columns(self.readings(), [0] * 4, LEVELS, order=(0, 1, 2, 2))
        with self.assertRaises(measure.MeasureError):
            self.select(lit, self.rest())


def function_columns(reading=0.045, offset=0.004, r_next=0.010, lag=0.00035, ready_pulses=True):
    """The whole macro's run, 1 us steps of 10 ns: EN at 1 us, OUT at its zero level from 6 us, READY at 14 us
    with CHOP low, 3.6 us phases: tap 2's zero pair, its RF pair (30 mVrms), then SEL changes, READY falls for
    3.6 us with CHOP low, OUT at tap 3's level off by lag until READY rises again, and one more phase. SEL is
    written 30 ns after the CHOP edge that ends the RF pair, so READY falls then, as in the bench."""
    t_en, t_wake, t_ready, phase = 1e-6, 6e-6, 14e-6, 3.6e-6
    t_on, t_change = t_ready + 2 * phase, t_ready + 4 * phase
    t_again = t_change + phase
    time = grid(t_again + 2 * phase, STEP)
    columns = {k: [] for k in ("time", "out", "chop", "ready", "en", "lvl", "fghz", "vdd")}
    for t in time:
        if t < t_change:
            chop = 1 if t >= t_ready and int((t - t_ready) // phase) % 2 else 0
        else:
            chop = 1 if t >= t_again + phase else 0
        level = 30 if t >= t_on else 0
        sign = 1 if chop == 0 else -1
        if t < t_wake:
            out = 0.0
        elif t < t_change:
            out = 0.36 + sign * (offset + (reading if level else 0.0))
        elif t < t_again:
            out = 0.36 + offset + r_next + lag
        else:
            out = 0.36 + sign * (offset + r_next)
        ready = t_ready <= t < t_change + 30e-9 or t >= t_again
        columns["time"].append(t)
        columns["out"].append(out)
        columns["chop"].append(VDD * chop)
        columns["ready"].append(VDD * (ready if ready_pulses else t >= t_ready))
        columns["en"].append(VDD * (t >= t_en))
        columns["lvl"].append(level)
        columns["fghz"].append(2.4)
        columns["vdd"].append(VDD)
    return columns


class QuadFunction(Folder):
    def function(self, columns):
        return measure.bench_quad_function(measure.read_table(write(self.folder, "quad_function.dat", columns)))

    def test_reading_wake_and_tap_change(self):
        figures = self.function(function_columns())
        self.assertAlmostEqual(figures["reading_mv"], 45.0, delta=0.05)
        self.assertAlmostEqual(figures["gain_v2"], 5.0, delta=0.01)
        self.assertAlmostEqual(figures["t_wake_us"], 5.0, delta=0.02)
        self.assertAlmostEqual(figures["t_ready_us"], 13.0, delta=0.02)
        self.assertAlmostEqual(figures["settle_margin_us"], 8.0, delta=0.03)
        self.assertAlmostEqual(figures["t_switch_us"], 3.57, delta=0.01)
        self.assertAlmostEqual(figures["switch_step_mv"], -35.0, delta=0.05)
        self.assertAlmostEqual(figures["switch_drift_pct"], 1.0, delta=0.02)

    def test_drift_on_either_side(self):
        for lag in (0.0007, -0.0007):
            self.assertAlmostEqual(self.function(function_columns(lag=lag))["switch_drift_pct"], 2.0, delta=0.03)

    def test_a_reversed_reading_is_negative(self):
        self.assertAlmostEqual(self.function(function_columns(reading=-0.045))["gain_v2"], -5.0, delta=0.01)

    def test_ready_that_never_falls_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.function(function_columns(ready_pulses=False))

    def test_a_missing_column_fails(self):
        columns = function_columns()
        del columns["en"]
        with self.assertRaises(measure.MeasureError):
            self.function(columns)


if __name__ == "__main__":
    unittest.main()
