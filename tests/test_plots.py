import argparse
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import plots  # noqa: E402

CELLS = """* The cells of bench chain
* acardet_core, extracted by Magic
.subckt acardet_core VDD VSS RF IBIAS PD_N FDET FREP IB_AMP
.ends
* acardet_chopper
.subckt acardet_chopper VDD VSS CHOP PD_N FDET FREP INA INB
.ends
* acardet_opamp
.subckt acardet_opamp VDD VSS INP INN OUT IB PD_N
.ends
"""


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def table(columns):
    names = list(columns)
    rows = zip(*columns.values())
    return " ".join(names) + "\n" + "".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows)


def squarelaw_log(k, levels=(3, 5, 10, 20, 30)):
    """A post.log of readings exactly on k Vrms^2, in mV."""
    lines = [f"reading_{level:g}mv = {k * (level * 1e-3) ** 2 * 1e3:.6g}" for level in levels]
    return "\n".join(lines + ["sq_err_db = 0", f"fit_gain_v2 = {k / 10:.6g}"]) + "\n"


class NumberInName(unittest.TestCase):
    def test_point_written_as_p(self):
        self.assertEqual(plots.number_in_name("gain_2p4ghz", "gain_", "ghz"), 2.4)
        self.assertEqual(plots.number_in_name("gain_1p5ghz", "gain_", "ghz"), 1.5)

    def test_whole_numbers(self):
        self.assertEqual(plots.number_in_name("gain_3ghz", "gain_", "ghz"), 3.0)
        self.assertEqual(plots.number_in_name("reading_30mv", "reading_", "mv"), 30.0)

    def test_other_names_are_not_read(self):
        for name in ("flat_dev_pct", "gain_ghz", "gain_2p4ghz_x", "xgain_2ghz", "gain_2.4ghz", "gain_p4ghz"):
            self.assertIsNone(plots.number_in_name(name, "gain_", "ghz"), name)


class Series(unittest.TestCase):
    def test_rising_order(self):
        found = {"gain_3ghz": 7.7, "gain_1p5ghz": 7.5, "flat_dev_pct": 1.1, "gain_2p4ghz": 7.6}
        self.assertEqual(plots.series(found, "gain_", "ghz"), [(1.5, 7.5), (2.4, 7.6), (3.0, 7.7)])

    def test_fewer_than_two_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.series({"gain_2p4ghz": 7.6, "flat_dev_pct": 1.1}, "gain_", "ghz")


class ReadFigures(unittest.TestCase):
    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(plots.PlotError):
                plots.read_figures(os.path.join(folder, "post.log"))

    def test_missing_figure_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write(os.path.join(folder, "post.log"), "gain_2ghz = 7.6\n")
            with self.assertRaises(plots.PlotError):
                plots.read_figures(path, ["gain_2ghz", "flat_dev_pct"])

    def test_failed_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write(os.path.join(folder, "post.log"), "Error: flatness: no whole phase\n")
            with self.assertRaises(plots.PlotError):
                plots.read_figures(path, ["flat_dev_pct"])

    def test_reads_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write(os.path.join(folder, "post.log"), "t_wake_us = 2.675\nt_ready_us = 12.04\n")
            self.assertEqual(plots.read_figures(path, ["t_wake_us"]), {"t_wake_us": 2.675, "t_ready_us": 12.04})


class CheckedFit(unittest.TestCase):
    LEVELS = [3.0, 5.0, 10.0, 20.0, 30.0]

    def readings(self, k, bend_3mv=1.0):
        values = [k * (level * 1e-3) ** 2 * 1e3 for level in self.LEVELS]
        values[0] *= bend_3mv
        return values

    def test_exact_square_law(self):
        k = plots.checked_fit(self.LEVELS, self.readings(78.8), 7.88, 0.0)
        self.assertAlmostEqual(k, 78.8, places=6)

    def test_point_below_the_range_is_left_out(self):
        k = plots.checked_fit(self.LEVELS, self.readings(78.8, bend_3mv=1.5), 7.88, 0.0)
        self.assertAlmostEqual(k, 78.8, places=6)

    def test_fit_gain_disagreeing_fails(self):
        for fit_gain in (7.80, 78.8, 3.94):
            with self.assertRaises(plots.PlotError):
                plots.checked_fit(self.LEVELS, self.readings(78.8), fit_gain, 0.0)

    def test_error_disagreeing_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.checked_fit(self.LEVELS, self.readings(78.8), 7.88, 0.5)

    def test_bench_figures_agree(self):
        levels = [3, 5, 10, 20, 30]
        readings = [0.720367, 2.00435, 7.98026, 31.4225, 69.1899]
        self.assertAlmostEqual(plots.checked_fit(levels, readings, 7.8842, 0.109576), 78.842, places=2)

    def test_one_level_in_range_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.checked_fit([3.0, 30.0], [0.7, 70.0], 7.8, 0.0)


class NetlistWords(unittest.TestCase):
    def test_extracted_core(self):
        self.assertEqual(plots.netlist_words(CELLS), "extracted core, chopper and opamp from the schematic")

    def test_project_netlist_with_its_own_comment(self):
        cells = CELLS.replace("* acardet_opamp\n", "* acardet_opamp, extracted by the project\n* acardet_opamp\n")
        self.assertEqual(plots.netlist_words(cells), "extracted core and opamp, chopper from the schematic")

    def test_three_extracted(self):
        cells = CELLS.replace("* acardet_opamp\n", "* acardet_opamp, extracted by the project\n")
        cells += "* acardet_amp_net, extracted by Magic\n.subckt acardet_amp_net VSS INA INB INP INN VREF OUT\n.ends\n"
        self.assertEqual(plots.netlist_words(cells), "extracted core, opamp and amp_net, chopper from the schematic")

    def test_all_schematic(self):
        self.assertEqual(plots.netlist_words(CELLS.replace(", extracted by Magic", "")), "schematic")

    def test_no_subcircuit_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.netlist_words("* nothing\n")

    def test_corners_must_agree(self):
        with tempfile.TemporaryDirectory() as spec:
            write(os.path.join(spec, "flatness", "tt", "cells.spice"), CELLS)
            write(os.path.join(spec, "flatness", "ff_hot", "cells.spice"), CELLS.replace(", extracted by Magic", ""))
            with self.assertRaises(plots.PlotError):
                plots.run_netlist(spec, "flatness", ["tt", "ff_hot"])
            with self.assertRaises(plots.PlotError):
                plots.run_netlist(spec, "flatness", ["tt", "ss_cold"])


class ModelParameters(unittest.TestCase):
    def setUp(self):
        with open(os.path.join(plots.ROOT, plots.TESTER)) as handle:
            self.names = plots.tester_parameters(handle.read())

    def log(self):
        return {name.lower(): 1.0 for name in self.names if name not in plots.TESTER_SETTINGS}

    def test_tester_declares_the_sweep_and_settings(self):
        for name in ("TEMP_C", "N_SLOPE", "ALPHA", "VRMS", "VREF"):
            self.assertIn(name, self.names)

    def test_settings_may_be_absent(self):
        found = dict(self.log(), gain_v2=7.7, reading_model_mv=69.0)
        parameters = plots.model_parameters(found, self.names)
        self.assertEqual(set(parameters), set(self.names) - plots.TESTER_SETTINGS)

    def test_missing_parameter_fails(self):
        found = self.log()
        del found["alpha"]
        with self.assertRaises(plots.PlotError):
            plots.model_parameters(found, self.names)

    def test_no_parameters_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.tester_parameters("module model_tester;\nendmodule\n")


class RunStates(unittest.TestCase):
    def spec(self, folder, ghz_ff=2.4):
        for corner, ghz in (("tt", 2.4), ("ss_cold", 2.4), ("ff_hot", ghz_ff)):
            columns = {"time": [0.0, 1e-9, 2e-9, 3e-9], "out": [0.0] * 4, "lvl": [0.0, 1e-15, 30.0, 30.0],
                       "fghz": [ghz] * 4}
            write(os.path.join(folder, "squarelaw", corner, "squarelaw.dat"), table(columns))

    def test_rf_on_states(self):
        with tempfile.TemporaryDirectory() as folder:
            self.spec(folder)
            self.assertEqual(plots.rf_states(folder, "squarelaw"), ((30.0, 2.4),))

    def test_corners_must_agree(self):
        with tempfile.TemporaryDirectory() as folder:
            self.spec(folder, ghz_ff=3.0)
            with self.assertRaises(plots.PlotError):
                plots.rf_states(folder, "squarelaw")

    def test_missing_data_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(plots.PlotError):
                plots.rf_states(folder, "squarelaw")

    def test_squarelaw_figures_checked(self):
        with tempfile.TemporaryDirectory() as folder:
            self.spec(folder)
            for corner, k in (("tt", 78.8), ("ss_cold", 84.8), ("ff_hot", 66.5)):
                write(os.path.join(folder, "squarelaw", corner, "post.log"), squarelaw_log(k))
            data, ghz = plots.squarelaw_data(folder)
            self.assertEqual(ghz, 2.4)
            self.assertAlmostEqual(data["ss_cold"]["k"], 84.8, places=3)
            self.assertEqual(data["tt"]["levels"], [3.0, 5.0, 10.0, 20.0, 30.0])

            os.remove(os.path.join(folder, "squarelaw", "ff_hot", "post.log"))
            with self.assertRaises(plots.PlotError):
                plots.squarelaw_data(folder)


class Wakeup(unittest.TestCase):
    def chain(self, folder, names=("time", "out", "chop", "ready", "en", "lvl", "fghz", "vdd")):
        time = [i * 1e-7 for i in range(100)]
        columns = {"time": time, "out": [0.4 * (t > 1e-6) for t in time], "chop": [0.0] * 100,
                   "ready": [1.8 * (t > 6e-6) for t in time], "en": [1.8 * (t > 1.05e-6) for t in time],
                   "lvl": [30.0] * 100, "fghz": [2.4] * 100, "vdd": [1.8] * 100}
        write(os.path.join(folder, "chain", "tt", "chain.dat"), table({name: columns[name] for name in names}))
        write(os.path.join(folder, "chain", "tt", "post.log"), "t_wake_us = 2.5\nt_ready_us = 5\n")

    def test_enable_edge_and_marks(self):
        with tempfile.TemporaryDirectory() as folder:
            self.chain(folder)
            data = plots.wakeup_data(folder)
            self.assertAlmostEqual(data["t_en"], 1.05e-6, delta=1e-9)
            self.assertAlmostEqual(data["t_wake"], 2.5e-6, delta=1e-15)
            self.assertEqual(data["rf"], (30.0, 2.4))

    def test_missing_vector_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.chain(folder, names=("time", "out", "chop", "ready", "lvl", "fghz", "vdd"))
            with self.assertRaises(plots.PlotError):
                plots.wakeup_data(folder)


class RunDate(unittest.TestCase):
    def test_iso_date(self):
        self.assertEqual(plots.run_date("2026-12-24"), "2026-12-24")

    def test_other_forms_fail(self):
        for text in ("24.12.2026", "2026-13-01", "today", ""):
            with self.assertRaises(argparse.ArgumentTypeError):
                plots.run_date(text)


if __name__ == "__main__":
    unittest.main()
