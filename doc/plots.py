#!/usr/bin/env python3
import argparse
import datetime
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from measure import NOMINAL_GAIN, MeasureError, column, edges, read_table, square_law_error  # noqa: E402
import model as model_bench  # noqa: E402
from model import figures  # noqa: E402

CONFIG = "signoff/acardet.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
COLORS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
FIT_MV = (5.0, 30.0)
SWEEP_C = [0.0, 10.0, 20.0, 30.0, 40.0, 50.0, 60.0, 70.0, 80.0, 85.0]
TESTER = "benches/model_tester.sv"

# the tester's own settings, which the model bench does not print
TESTER_SETTINGS = {"VREF", "CLOCK_NS", "OUT_NOISE", *model_bench.TESTER_RULES}

# the model bench prints its parameters to 6 digits, so its own gain is met only this closely
MODEL_TOLERANCE = 1e-3

SIZE_IN = (6.4, 4.2)
DPI = 100


class PlotError(Exception):
    """An input that a plot needs is missing or disagrees with itself."""


def read_figures(path, names=()):
    """{name: value} of a log's 'name = number' lines; the file and every name asked for must be there."""
    if not os.path.isfile(path):
        raise PlotError(f"no file {path}")
    with open(path) as handle:
        text = handle.read()
    try:
        return figures(text, list(names))
    except MeasureError as error:
        raise PlotError(f"{path}: {error}") from None


def number_in_name(name, prefix, suffix):
    """The number that a figure's name carries, with p for the point: gain_2p4ghz gives 2.4."""
    match = re.fullmatch(re.escape(prefix) + r"(\d+(?:p\d+)?)" + re.escape(suffix), name)
    if not match:
        return None
    return float(match.group(1).replace("p", "."))


def series(found, prefix, suffix):
    """[(number, value)] of the figures named prefix NUMBER suffix, in rising order of the number."""
    points = sorted((number_in_name(name, prefix, suffix), value) for name, value in found.items()
                    if number_in_name(name, prefix, suffix) is not None)
    if len(points) < 2:
        raise PlotError(f"fewer than two figures named {prefix}N{suffix}")
    return points


def checked_fit(levels_mv, readings_mv, fit_gain, error_db):
    """The fit's k (V^-1) over the fitting range, after checking it against the bench's own figures."""
    chosen = [(level, value) for level, value in zip(levels_mv, readings_mv) if FIT_MV[0] <= level <= FIT_MV[1]]
    if len(chosen) < 2:
        raise PlotError(f"fewer than two readings from {FIT_MV[0]:g} to {FIT_MV[1]:g} mVrms")
    try:
        worst, k = square_law_error([level * 1e-3 for level, _ in chosen], [value * 1e-3 for _, value in chosen])
    except MeasureError as error:
        raise PlotError(str(error)) from None
    if abs(k - NOMINAL_GAIN * fit_gain) > 1e-4 * k:
        raise PlotError(f"fit_gain_v2 = {fit_gain:g} disagrees with the readings' fit, {k / NOMINAL_GAIN:.6g}")
    if abs(worst - error_db) > 1e-3:
        raise PlotError(f"sq_err_db = {error_db:g} disagrees with the readings' fit, {worst:.6g}")
    return k


def netlist_words(text):
    """How a run's cells were simulated, from the comments above each subcircuit in its cells.spice."""
    extracted, schematic = [], []
    marked = False
    for line in text.splitlines():
        words = line.split()
        if line.startswith("*") and "extracted" in line.lower():
            marked = True
        elif len(words) > 1 and words[0].lower() == ".subckt":
            name = words[1].removeprefix("acardet_")
            (extracted if marked else schematic).append(name)
            marked = False
    if not extracted and not schematic:
        raise PlotError("the run's cells.spice holds no subcircuit")
    if not extracted:
        return "schematic"
    if not schematic:
        return "extracted"
    return f"extracted {listed(extracted)}, {listed(schematic)} from the schematic"


def listed(names):
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def run_netlist(spec, bench, corners):
    """The netlist words of a bench's runs, which must agree over the corners."""
    found = set()
    for corner in corners:
        path = os.path.join(spec, bench, corner, "cells.spice")
        if not os.path.isfile(path):
            raise PlotError(f"no file {path}")
        with open(path) as handle:
            found.add(netlist_words(handle.read()))
    if len(found) != 1:
        raise PlotError(f"the {bench} runs differ in their netlists: {'; '.join(sorted(found))}")
    return found.pop()


def tester_parameters(text):
    """The real parameters of the model's tester, by name."""
    names = re.findall(r"parameter\s+real\s+([A-Z][A-Z0-9_]*)\s*=", text)
    if not names:
        raise PlotError(f"{TESTER} declares no real parameter")
    return names


def model_parameters(found, names):
    """The tester's parameters that the model bench printed; all but the tester's own settings must be there."""
    missing = [name for name in names if name not in TESTER_SETTINGS and name.lower() not in found]
    if missing:
        raise PlotError(f"no model parameter {', '.join(name.lower() for name in missing)}")
    return {name: found[name.lower()] for name in names if name.lower() in found}


def caption(bench, corners, netlist, date):
    return f"{bench} bench at {', '.join(corners)}, {CONFIG}, run {date}\n{netlist}, drawn by doc/plots.py"


def rf_states(spec, bench):
    """The (mVrms, GHz) pairs with the RF on in a bench's runs, which must agree over the corners."""
    found = set()
    for corner in CORNERS:
        path = os.path.join(spec, bench, corner, f"{bench}.dat")
        try:
            table = read_table(path)
            pairs = zip(column(table, "lvl"), column(table, "fghz"))
        except MeasureError as error:
            raise PlotError(f"{path}: {error}") from None
        lit = {(round(level, 3), round(ghz, 3)) for level, ghz in pairs}
        found.add(tuple(sorted(pair for pair in lit if pair[0] > 0)))
    if len(found) != 1 or not next(iter(found)):
        raise PlotError(f"the {bench} runs differ in their RF states, or the RF is never on")
    return found.pop()


def single(values, what):
    values = sorted(set(values))
    if len(values) != 1:
        raise PlotError(f"more than one {what}: {values}")
    return values[0]


def squarelaw_data(spec):
    data = {}
    for corner in CORNERS:
        found = read_figures(os.path.join(spec, "squarelaw", corner, "post.log"), ["fit_gain_v2", "sq_err_db"])
        points = series(found, "reading_", "mv")
        levels, readings = [p[0] for p in points], [p[1] for p in points]
        try:
            k = checked_fit(levels, readings, found["fit_gain_v2"], found["sq_err_db"])
        except PlotError as error:
            raise PlotError(f"squarelaw at {corner}: {error}") from None
        data[corner] = {"levels": levels, "readings": readings, "k": k, "error_db": found["sq_err_db"]}
    return data, single((ghz for _, ghz in rf_states(spec, "squarelaw")), "squarelaw frequency")


def flatness_data(spec):
    data = {}
    for corner in CORNERS:
        found = read_figures(os.path.join(spec, "flatness", corner, "post.log"), ["flat_dev_pct"])
        data[corner] = {"points": series(found, "gain_", "ghz"), "deviation": found["flat_dev_pct"]}
    return data, single((level for level, _ in rf_states(spec, "flatness")), "flatness level")


def wakeup_data(spec):
    folder = os.path.join(spec, "chain", "tt")
    found = read_figures(os.path.join(folder, "post.log"), ["t_wake_us"])
    try:
        table = read_table(os.path.join(folder, "chain.dat"))
        half = max(column(table, "vdd")) / 2
        traces = {name: column(table, name) for name in ("out", "en", "ready", "chop", "lvl", "fghz")}
        rising = [t for t, up in edges(table["time"], traces["en"], half) if up]
    except MeasureError as error:
        raise PlotError(f"{folder}: {error}") from None
    if not rising:
        raise PlotError(f"{folder}: EN never rises")
    lit = [(round(level, 3), round(ghz, 3)) for level, ghz in zip(traces["lvl"], traces["fghz"]) if level > 0]
    if not lit:
        raise PlotError(f"{folder}: the RF is never on")
    return {"time": table["time"], "traces": traces, "high": 2 * half, "t_en": rising[0],
            "t_wake": found["t_wake_us"] * 1e-6, "rf": max(lit)}


def run_model(parameters, temp_c, folder, label):
    """gain_v2 of the model's tester with the corner's parameters at temp_c."""
    try:
        return model_bench.run_model(folder, {**parameters, "TEMP_C": temp_c}, ["gain_v2"], label, timeout=60)["gain_v2"]
    except (MeasureError, OSError) as error:
        raise PlotError(f"model at {label}: {error}") from None


def model_data(spec, work):
    with open(os.path.join(ROOT, TESTER)) as handle:
        names = tester_parameters(handle.read())
    data, absent = {}, []
    for corner in CORNERS:
        path = os.path.join(spec, "model", corner, "command.log")
        if not os.path.isfile(path):
            absent.append(corner)
            continue
        found = read_figures(path, ["temp_c", "gain_v2"])
        try:
            parameters = model_parameters(found, names)
        except PlotError as error:
            raise PlotError(f"{path}: {error}") from None
        own_c = parameters["TEMP_C"]
        folder = os.path.join(work, "model", corner)
        os.makedirs(folder, exist_ok=True)
        gains = [run_model(parameters, temp_c, folder, f"{corner}_{temp_c:g}c") for temp_c in SWEEP_C]
        if own_c in SWEEP_C:
            own = gains[SWEEP_C.index(own_c)]
        else:
            own = run_model(parameters, own_c, folder, f"{corner}_{own_c:g}c")

        # the tester at the corner's own temperature must give the bench's own gain again
        if abs(own - found["gain_v2"]) > MODEL_TOLERANCE * found["gain_v2"]:
            raise PlotError(f"model at {corner}: {own:.6g} V^-1 at {own_c:g} C, "
                            f"where the model bench printed {found['gain_v2']:g}")
        data[corner] = {"gains": gains, "own_c": own_c, "own": own, "vrms": parameters["VRMS"]}
    if not data:
        raise PlotError(f"no model log under {os.path.join(spec, 'model')}")
    return data, absent


def figure(title, note):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7, "lines.linewidth": 1.2})
    fig = plt.figure(figsize=SIZE_IN, dpi=DPI)
    fig.suptitle(title, fontsize=9, y=0.97)
    fig.text(0.01, 0.012, note, fontsize=6.5, color="0.3")
    return fig


def save(fig, path):
    import matplotlib.pyplot as plt

    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(fig)
    print(f"{path}: {os.path.getsize(path) // 1024} kB")


def draw_squarelaw(data, ghz, note, path):
    from matplotlib.ticker import FixedLocator, FuncFormatter, NullFormatter

    fig = figure(f"Tester's reading against line voltage at {ghz:g} GHz, with the square-law fit", note)
    ax = fig.add_axes([0.1, 0.19, 0.86, 0.71])
    for corner, run in data.items():
        color = COLORS[corner]
        for level, value in zip(run["levels"], run["readings"]):
            inside = FIT_MV[0] <= level <= FIT_MV[1]
            ax.plot([level], [value], "o", color=color, markersize=4, markerfacecolor=color if inside else "white")
        span = [min(run["levels"]) * 0.85, max(run["levels"]) * 1.15]
        fit = [run["k"] * (level * 1e-3) ** 2 * 1e3 for level in span]
        label = f"{corner}: 10 x {run['k'] / NOMINAL_GAIN:.3f} V$^{{-1}}$ x Vrms$^2$, worst {run['error_db']:.2f} dB"
        ax.plot(span, fit, "-", color=color, linewidth=0.9, label=label)
    ax.set_xscale("log")
    ax.set_yscale("log")
    levels = sorted({level for run in data.values() for level in run["levels"]})
    ax.xaxis.set_major_locator(FixedLocator(levels))
    for axis in (ax.xaxis, ax.yaxis):
        axis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
        axis.set_minor_formatter(NullFormatter())
    ax.set_xlabel("line voltage (mVrms)")
    ax.set_ylabel("reading (mV)")
    ax.grid(True, which="major", color="0.9")
    ax.legend(loc="upper left", title=f"fit over {FIT_MV[0]:g} to {FIT_MV[1]:g} mVrms (filled dots)",
              title_fontsize=7)
    save(fig, path)


def draw_flatness(data, level, note, path):
    fig = figure(f"Conversion gain against frequency at {level:g} mVrms", note)
    ax = fig.add_axes([0.1, 0.19, 0.86, 0.71])
    for corner, run in data.items():
        ax.plot([p[0] for p in run["points"]], [p[1] for p in run["points"]], "o-", color=COLORS[corner],
                markersize=4, label=f"{corner}: within {run['deviation']:.2f} % of its mean")
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("conversion gain (V$^{-1}$)")
    ax.grid(True, color="0.9")
    ax.legend(loc="best")
    save(fig, path)


def draw_wakeup(data, note, path):
    level, ghz = data["rf"]
    fig = figure(f"Wake-up and the tester's readings at {level:g} mVrms, {ghz:g} GHz, tt", note)
    top = fig.add_axes([0.1, 0.44, 0.86, 0.46])
    bottom = fig.add_axes([0.1, 0.19, 0.86, 0.22], sharex=top)
    time_us = [t * 1e6 for t in data["time"]]
    traces = data["traces"]
    top.plot(time_us, traces["out"], color="black", linewidth=0.9)
    top.set_ylabel("OUT (V)")
    top.grid(True, color="0.9")
    top.tick_params(labelbottom=False)

    # wake-up and ready marks
    t_wake_us = (data["t_en"] + data["t_wake"]) * 1e6
    for axis in (top, bottom):
        axis.axvline(data["t_en"] * 1e6, color="0.5", linestyle=":", linewidth=0.8)
        axis.axvline(t_wake_us, color="tab:red", linestyle="--", linewidth=0.8)
    top.annotate(f"wake-up {data['t_wake'] * 1e6:g} us", xy=(t_wake_us, 0.5), xycoords=("data", "axes fraction"),
                 xytext=(4, 0), textcoords="offset points", color="tab:red", fontsize=7)

    # logic traces
    rows = [("EN", traces["en"], data["high"]), ("READY", traces["ready"], data["high"]),
            ("CHOP", traces["chop"], data["high"]), ("RF", traces["lvl"], level)]
    for i, (name, values, high) in enumerate(rows):
        base = len(rows) - 1 - i
        bottom.plot(time_us, [base + 0.7 * v / high for v in values], color="tab:blue", linewidth=0.7)
    bottom.set_yticks([len(rows) - 1 - i + 0.35 for i in range(len(rows))], [row[0] for row in rows])
    bottom.set_ylim(-0.2, len(rows))
    bottom.tick_params(axis="y", length=0)
    bottom.set_xlabel("time (us)")
    bottom.set_xlim(time_us[0], time_us[-1])
    save(fig, path)


def draw_model(data, note, path):
    level = single((run["vrms"] * 1e3 for run in data.values()), "model level")
    fig = figure(f"Conversion gain against temperature at {level:g} mVrms, real-number model", note)
    ax = fig.add_axes([0.1, 0.19, 0.86, 0.71])
    for corner, run in data.items():
        ax.plot(SWEEP_C, run["gains"], "-", color=COLORS[corner], label=f"{corner} parameters")
        ax.plot([run["own_c"]], [run["own"]], "o", color=COLORS[corner], markersize=5)
        # the label at the hot end goes below its dot and inward, to stay clear of the other lines
        right = run["own_c"] == SWEEP_C[-1]
        ax.annotate(f"{run['own_c']:g} C", xy=(run["own_c"], run["own"]), xytext=(-5, -4) if right else (5, 4),
                    textcoords="offset points", ha="right" if right else "left", va="top" if right else "bottom",
                    fontsize=7, color=COLORS[corner])
    ax.margins(y=0.1)
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("conversion gain (V$^{-1}$)")
    ax.grid(True, color="0.9")
    ax.legend(loc="best", title="dot: the corner's own temperature", title_fontsize=7)
    save(fig, path)


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.print_usage(sys.stdout)
        print(f"Error: {message}")
        sys.exit(2)


def run_date(text):
    try:
        return datetime.date.fromisoformat(text).isoformat()
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a date of the form 2026-12-24: {text}") from None


def main(argv):
    parser = Parser(description="Draw the datasheet's curves from a signoff spec folder.")
    parser.add_argument("spec", help="the spec folder of a signoff run of " + CONFIG)
    parser.add_argument("output", help="folder for the PNG files")
    parser.add_argument("--date", required=True, type=run_date, help="date of the signoff run, 2026-12-24")
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "plots"), help="scratch for the model's runs")
    args = parser.parse_args(argv[1:])

    try:
        import matplotlib  # noqa: F401
    except ImportError:
        print("Error: matplotlib is not installed; make datasheet-plots installs it in build/venv")
        return 1

    # every input is read before any picture is drawn, so a missing one leaves the old pictures alone
    try:
        if not os.path.isdir(args.spec):
            raise PlotError(f"no spec folder {args.spec}")
        squarelaw, ghz = squarelaw_data(args.spec)
        flatness, level = flatness_data(args.spec)
        wakeup = wakeup_data(args.spec)
        notes = {bench: caption(bench, corners, run_netlist(args.spec, bench, corners), args.date)
                 for bench, corners in (("squarelaw", CORNERS), ("flatness", CORNERS), ("chain", ["tt"]))}
        model, absent = model_data(args.spec, os.path.abspath(args.work))
    except (PlotError, OSError) as error:
        print(f"Error: {error}")
        return 1
    if absent:
        print(f"note: no model log at {', '.join(absent)}, so the model is drawn at {', '.join(model)} only")

    os.makedirs(args.output, exist_ok=True)

    draw_squarelaw(squarelaw, ghz, notes["squarelaw"], os.path.join(args.output, "squarelaw.png"))
    draw_flatness(flatness, level, notes["flatness"], os.path.join(args.output, "flatness.png"))
    draw_wakeup(wakeup, notes["chain"], os.path.join(args.output, "wakeup.png"))
    model_note = (f"model bench at {', '.join(model)}, {CONFIG}, run {args.date}\n"
                  f"model, each corner's parameters with TEMP_C swept in {TESTER}, drawn by doc/plots.py")
    draw_model(model, model_note, os.path.join(args.output, "gain_temperature.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
