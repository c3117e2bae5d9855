#!/usr/bin/env python3
import contextlib
import math
import os
import re
import subprocess
import sys

from measure import (MeasureError, averaging_count, bench_quad_select, edges, noise_groups, read_pair, read_raw,
                     read_table, reading, reading_sigma, sample, short_phases, state_reading, symmetry_sum)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
K_OVER_Q = 1.380649e-23 / 1.602176634e-19
VRMS = 0.030  # the core's shift is taken here, and the model row compares here
VREF = 0.36  # as bench_env.inc sets it
BEND = 0.020  # the amplifier leaves its linear range within this of each clip level
FLOOR_BAND = 0.050  # over range: a state within this of the floor
CEILING_BAND = 0.120  # or within this of the ceiling, which spreads over mismatch and the floor does not
SYMMETRY_FRACTION = 0.02  # or the RF pair's steps unequal by more than this of the reading
SYMMETRY_ALLOWANCE = 0.008  # and this, 4 sigma of the two steps' sum in one reading at ff_hot
TESTER_RULES = {"FLOOR_BAND": FLOOR_BAND, "CEILING_BAND": CEILING_BAND, "SYMMETRY_FRACTION": SYMMETRY_FRACTION,
                "SYMMETRY_ALLOWANCE": SYMMETRY_ALLOWANCE}
WINDOW_S = 1.0e-6  # the tester's reading window
RECORD = 100  # readings at each level of the model's noise record
RECORD_LEVELS_MV = (3, 5, 10, 30)
SEED = 1
# a figure, or a measure as ngspice prints it with its interval after the value
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)(?:\s+from=.*)?\s*$")

# decks and what each includes ahead of its body, besides the corner's header and netlist
DECKS = {
    "core": ("benches/model_core.sp", ["benches/bench_env.inc"]),
    "amp": ("benches/model_amp.sp", ["cells/amp.spice", "benches/bench_env.inc"]),
    "ref": ("benches/model_ref.sp", ["cells/acardet.spice", "cells/amp.spice", "benches/bench_env.inc",
                                     "benches/short_phase.inc"]),
    "noise": ("benches/noise.sp", ["cells/amp.spice", "benches/bench_env.inc"]),
    "quad_core": ("benches/model_quad_core.sp", ["benches/bench_env.inc"]),
    "quad_amp": ("benches/model_amp.sp", ["cells/amp.spice", "benches/bench_env.inc"]),
    "quad_select": ("benches/quad_select.sp", ["cells/quad.spice", "cells/amp.spice", "benches/bench_env.inc"]),
    "headroom": ("benches/headroom.sp", ["cells/acardet.spice", "cells/amp.spice", "benches/bench_env.inc"]),
}
# lines of a deck's body that another deck replaces: the four-tap amplifier is biased by the quad core
REPLACE = {
    "quad_amp": {"Xcore vdd 0 rf ibias pd_n fdet frep ib_amp acardet_core":
                 "Xcore vdd 0 rf rf rf rf ibias pd_n fdet0 fdet1 fdet2 fdet3 frep ib_amp acardet_quad_core"},
}
# the datasheet's floor and ceiling of each corner, at which a tester sets the over-range bands
DATASHEET_CLIP_LEVELS = {"tt": (0.016, 0.800), "ss_cold": (0.016, 0.778), "ff_hot": (0.018, 0.790)}
HARD_CLIP = 0.005  # a state this close to the part's own clip level has stopped following the RF
SOURCES = ["benches/model_tester.sv", "model/acardet_model.sv", "rtl/acardet_seq.sv"]
QUAD_SOURCES = ["benches/quad_model_tester.sv", "model/acardet_quad_model.sv"]


def figures(text, names):
    """{name: value} of the 'name = number' lines; every name asked for must be there and finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise MeasureError(f"no figure {', '.join(missing)}")
    return found


def ln_bessel_i0(x):
    if x > 30:
        return x - 0.5 * math.log(2 * math.pi * x) + math.log(1 + 1 / (8 * x) + 9 / (128 * x * x))
    term = total = 1.0
    for k in range(1, 120):
        term *= (x / 2) ** 2 / k ** 2
        total += term
    return math.log(total)


def slope_factor(nvt, temp_c):
    return nvt / (K_OVER_Q * (temp_c + 273.15))


def open_circuit_shift(nvt, alpha, vrms):
    """The diode's rectified shift with no load, n Vt ln I0(alpha sqrt(2) Vrms / n Vt)."""
    return nvt * ln_bessel_i0(alpha * math.sqrt(2) * vrms / nvt)


def loading(shift, nvt, alpha, vrms):
    """R1/(R1 + Rs) from the loaded shift against the open-circuit one."""
    if not (shift > 0 and nvt > 0 and alpha > 0):
        raise MeasureError(f"shift {shift:.4g} V, n Vt {nvt:.4g} V and alpha {alpha:.4g} must be positive")
    return shift / open_circuit_shift(nvt, alpha, vrms)


def wake_constants(time, values, t_pd, final):
    """Level at power-down, bias delay, slew and time constant of a filter recharging toward final."""
    start = sample(time, values, t_pd)
    swing = final - start
    if not swing > 10e-3:
        raise MeasureError(f"the filter recharges by {swing * 1e3:.3g} mV, too little to time")
    rising = [t for t, up in edges(time, values, start + 0.2 * swing) if up and t > t_pd]
    middle = [t for t, up in edges(time, values, start + 0.6 * swing) if up and t > t_pd]
    if not rising or not middle:
        raise MeasureError("the filter never recharges to 60% of its swing")
    slew = 0.4 * swing / (middle[0] - rising[0])
    t_bias = max(0.0, rising[0] - t_pd - 0.2 * swing / slew)
    outside = {band: [t for t, v in zip(time, values) if abs(v - final) > band] for band in (10e-3, 1e-3)}
    if not outside[1e-3] or outside[1e-3][-1] >= time[-1]:
        raise MeasureError("the filter does not settle within 1 mV of its level")
    tau = (outside[1e-3][-1] - outside[10e-3][-1]) / math.log(10)
    if not tau > 0:
        raise MeasureError("no time constant in the filter's tail")
    return start, t_bias, slew, tau


def model_error(model, transistors):
    """Distance of the model's reading from the transistors', in % of the transistors'."""
    if transistors == 0:
        raise MeasureError("the transistors' reading is zero")
    return abs(model - transistors) / abs(transistors) * 100


def level_for_swing(parameters, swing):
    """Highest line voltage whose swing of OUT in a phase, G L n Vt ln I0(...), stays within swing."""
    if not swing > 0:
        raise MeasureError("no room for the RF: OUT at zero RF already lies within the bend of a clip level")
    nvt = parameters["N_SLOPE"] * K_OVER_Q * (parameters["TEMP_C"] + 273.15)

    def phase_swing(vrms):
        return parameters["GAIN"] * parameters["LOADING"] * open_circuit_shift(nvt, parameters["ALPHA"], vrms)

    low, high = 0.0, 1.0
    if phase_swing(high) <= swing:
        raise MeasureError("no clipping below 1 Vrms: the swing or the gain is wrong")
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if phase_swing(middle) <= swing else (low, middle)
    return low


def unclipped_level(parameters, vref=VREF, bend=BEND):
    """Highest line voltage at which OUT stays a bend away from both clip levels in either phase."""
    centre = vref + parameters["OFFSET"]
    return level_for_swing(parameters, min(parameters["OUT_MAX"] - bend - centre, centre - parameters["OUT_MIN"] - bend))


def header_parameters(path):
    """The .param lines that follow the last .include of signoff's header: the supply and any parameter that a
    row or --at sets, which a deck's own includes (the bias of bench_env.inc) must not override."""
    with open(path) as handle:
        lines = [line.strip() for line in handle]
    includes = [i for i, line in enumerate(lines) if line.lower().startswith(".include")]
    start = includes[-1] + 1 if includes else 0
    return [line for line in lines[start:] if line.lower().startswith(".param")]


def start_deck(name, env, parameters=None):
    """Writes the deck with the corner's header and netlist ahead of its body, and starts ngspice on it.
    The body's own includes give way to the listed ones, as signoff replaces a deck's cells with its netlists."""
    body_path, includes = DECKS[name]
    with open(body_path) as handle:
        title, body = handle.read().split("\n", 1)
    body = "\n".join(line for line in body.splitlines() if not line.lower().startswith(".include"))
    for old, new in REPLACE.get(name, {}).items():
        if old not in body:
            raise MeasureError(f"{body_path} has no line '{old}' to replace")
        body = body.replace(old, new)
    lines = [title, f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    lines += [f".include {os.path.abspath(path)}" for path in includes]
    lines += header_parameters(env["SIGNOFF_HEADER"])
    lines += [f".param {key}={value!r}" for key, value in (parameters or {}).items()]
    deck = os.path.join(env["SIGNOFF_DIR"], f"model_{name}.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n" + body)
    log = open(deck[:-3] + ".log", "w")
    return subprocess.Popen(["ngspice", "-b", deck], cwd=env["SIGNOFF_DIR"], stdout=log, stderr=subprocess.STDOUT), log


def finish_deck(run):
    process, log = run
    status = process.wait()
    log.close()
    with open(log.name) as handle:
        text = handle.read()
    errors = [line for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    if status != 0 or errors:
        raise MeasureError(f"ngspice failed on {os.path.basename(log.name)[:-4]}.sp: {(errors or ['exit ' + str(status)])[0]}")
    return text


def run_deck(name, env, parameters=None):
    return finish_deck(start_deck(name, env, parameters))


def run_model(folder, parameters, names=("reading_mv", "gain_v2", "t_wake_us"), label="model_tester", timeout=None,
              sources=SOURCES):
    """The figures that the model's tester prints, compiled with parameters and run in folder."""
    binary = os.path.join(folder, f"{label}.vvp")
    top = os.path.splitext(os.path.basename(sources[0]))[0]
    command = ["iverilog", "-g2012", "-I", os.path.join(ROOT, "benches"), "-I", os.path.join(ROOT, "model"), "-o", binary]
    command += [f"-P{top}.{key}={value!r}" for key, value in parameters.items()]
    command += [os.path.join(ROOT, path) for path in sources]
    for step in (command, ["vvp", "-n", binary]):
        try:
            result = subprocess.run(step, cwd=folder, capture_output=True, text=True, timeout=timeout)
        except subprocess.TimeoutExpired as error:
            raise MeasureError(f"{step[0]}: {error}") from None
        if result.returncode != 0 or "Error" in result.stdout:
            raise MeasureError(f"{step[0]} failed: {(result.stdout + result.stderr).strip()[:300]}")
    return figures(result.stdout, list(names))


def read_record(path):
    """{level in mV: [(reading, noiseless reading)]} from the model tester's record, in V."""
    if not os.path.isfile(path):
        raise MeasureError(f"no record {os.path.basename(path)}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or [word.lower() for word in lines[0]] != ["level_mv", "reading_mv", "clean_mv"]:
        raise MeasureError(f"{os.path.basename(path)} lacks its header line 'level_mv reading_mv clean_mv'")
    found = {}
    for number, words in enumerate(lines[1:], 2):
        try:
            level, value, clean = (float(word) for word in words)
        except ValueError:
            raise MeasureError(f"{os.path.basename(path)} line {number}: not three numbers") from None
        if not all(map(math.isfinite, (level, value, clean))):
            raise MeasureError(f"{os.path.basename(path)} line {number}: a value is not finite")
        found.setdefault(level, []).append((value * 1e-3, clean * 1e-3))
    return found


def noise_sigma(path):
    """One reading's sigma at OUT from the noise run's densities."""
    return reading_sigma(*noise_groups(read_raw(path)))


def record_figures(record, sigma, levels=RECORD_LEVELS_MV):
    """Per level: the noiseless reading, the record's sigma of a reading, and the readings to average
    for +-1 dB at 3 sigma with the .noise estimate sigma."""
    found = {}
    for level in levels:
        pairs = record.get(float(level), [])
        if len(pairs) < 2:
            raise MeasureError(f"the record holds fewer than two readings at {level} mVrms")
        clean = sum(c for _, c in pairs) / len(pairs)
        errors = [value - c for value, c in pairs]
        mean = sum(errors) / len(errors)
        spread = math.sqrt(sum((e - mean) ** 2 for e in errors) / (len(errors) - 1))
        found[level] = {"clean": clean, "record_sigma": spread, "averages": averaging_count(sigma, clean)}
    return found


def over_range(states, out_min, out_max, floor_band=FLOOR_BAND, ceiling_band=CEILING_BAND):
    """1 when any of the four states lies within its band of the floor or of the ceiling, else 0."""
    if not out_max - ceiling_band > out_min + floor_band:
        raise MeasureError(f"clip levels {out_min:.4g} and {out_max:.4g} V leave no range outside the bands")
    return int(any(not out_min + floor_band < value < out_max - ceiling_band for value in states))


def asymmetric(states, fraction=SYMMETRY_FRACTION, allowance=SYMMETRY_ALLOWANCE):
    """1 when the RF pair's steps from the zero pair differ by more than fraction of the reading and allowance."""
    if len(states) != 4:
        raise MeasureError(f"{len(states)} states, not the four V1a, V1b, V0a, V0b")
    return int(not abs(symmetry_sum(*states)) <= fraction * abs(reading(*states)) + allowance)


def block_parameters(env, temp_c, core_deck, amp_deck, wake_file, node):
    """The model's parameters from the core's and the amplifier's decks: the core's level, n Vt, tap divider,
    shift at 30 mVrms and wake-up, the detector's filter named node; the amplifier at the filters' level."""
    core = figures(run_deck(core_deck, env), ["v_fdet", "v_frep", "nvt_mv", "alpha", "shift_mv"])
    nvt, alpha, shift = core["nvt_mv"] * 1e-3, core["alpha"], core["shift_mv"] * 1e-3
    wake = read_table(os.path.join(env["SIGNOFF_DIR"], wake_file))
    pd_n = [t for t, up in edges(wake["time"], wake["pd_n"], max(wake["pd_n"]) / 2) if up]
    if not pd_n:
        raise MeasureError("PD_N never rises in the wake-up run")
    constants = [wake_constants(wake["time"], wake[name], pd_n[0], core[f"v_{kind}"])
                 for name, kind in ((node, "fdet"), ("frep", "frep"))]
    v_off, t_bias, slew, tau_filter = (sum(values) / 2 for values in zip(*constants))

    v_filter = (core["v_fdet"] + core["v_frep"]) / 2
    amp = figures(run_deck(amp_deck, env, {"vfilter": v_filter}),
                  ["gain_ina", "gain_inb", "offset_mv", "tau_amp_ns", "out_max", "out_min", "idd_on_ua", "idd_off_ua"])
    if amp["idd_off_ua"] < -1e-3:
        raise MeasureError(f"powered-down supply current {amp['idd_off_ua']:.4g} uA is below -1 nA")
    return {
        "TEMP_C": temp_c, "N_SLOPE": slope_factor(nvt, temp_c), "ALPHA": alpha,
        "LOADING": loading(shift, nvt, alpha, VRMS), "GAIN": (amp["gain_ina"] - amp["gain_inb"]) / 2,
        "OFFSET": amp["offset_mv"] * 1e-3, "V_FILTER": v_filter, "OUT_MAX": amp["out_max"],
        "OUT_MIN": amp["out_min"], "V_OFF": v_off, "T_BIAS": t_bias, "SLEW_FILTER": slew, "TAU_FILTER": tau_filter,
        "TAU_AMP": amp["tau_amp_ns"] * 1e-9, "IDD_ON": amp["idd_on_ua"] * 1e-6,
        "IDD_OFF": max(amp["idd_off_ua"], 0.0) * 1e-6,
    }


# the four-tap macro's parameter keys that its model takes, and the levels of quad_select.sp in Vrms
QUAD_KEYS = ("TEMP_C", "N_SLOPE", "ALPHA", "LOADING", "GAIN", "OFFSET", "V_FILTER", "OUT_MAX", "OUT_MIN", "V_OFF",
             "T_BIAS", "SLEW_FILTER", "TAU_FILTER", "TAU_AMP")
QUAD_LEVELS = (5e-3, 10e-3, 20e-3, 30e-3)


@contextlib.contextmanager
def background_decks():
    """A list for the decks started beside the block simulations; any still running at the end is killed."""
    runs = []
    try:
        yield runs
    finally:
        for run in runs:
            if run[0].poll() is None:
                run[0].kill()


def quad_errors(model, transistors):
    """{tap: % distance of the model's reading from the transistors'} over the four taps, and the worst."""
    missing = [k for k in range(4) if f"reading{k}_mv" not in model or f"reading{k}_mv" not in transistors]
    if missing:
        raise MeasureError(f"no reading of tap {missing[0]}")
    errors = {k: model_error(model[f"reading{k}_mv"], transistors[f"reading{k}_mv"]) for k in range(4)}
    return errors, max(errors.values())


def quad_main(env):
    """quad_select's transistors with the four-tap model beside them, read on the same schedule."""
    with background_decks() as runs:
        try:
            temp_c = float(env["SIGNOFF_TEMP"])
            runs.append(start_deck("quad_select", env))
            parameters = block_parameters(env, temp_c, "quad_core", "quad_amp", "quad_core_wake.dat", "fdet2")
            settings = {key: parameters[key] for key in QUAD_KEYS}
            settings.update({f"LEVEL_{k}": level for k, level in enumerate(QUAD_LEVELS)})
            model = run_model(env["SIGNOFF_DIR"], settings, [f"reading{k}_mv" for k in range(4)],
                              label="quad_model_tester", sources=QUAD_SOURCES)
            finish_deck(runs.pop())
            transistors = bench_quad_select(read_pair(os.path.join(env["SIGNOFF_DIR"], "quad_select.dat")))
            errors, worst = quad_errors(model, transistors)
        except (MeasureError, OSError) as error:
            print(f"Error: model: {error}")
            return 1

    for name, value in parameters.items():
        print(f"{name.lower()} = {value:.6g}")
    for name, value in transistors.items():
        print(f"{name} = {value:.6g}")
    for k in range(4):
        print(f"reading{k}_model_mv = {model[f'reading{k}_mv']:.6g}")
        print(f"model_err{k}_pct = {errors[k]:.6g}")
    print(f"model_err_pct = {worst:.6g}")
    return 0


def clip_flags(states, own_floor, own_ceiling, band_levels):
    """The tester's two rules on one part's states, with the bands at the datasheet's levels, against whether a
    state sits at the part's own clip level: {clipped, over_range, asymmetric, bands_missed, unflagged_clipped}."""
    if not own_ceiling > own_floor:
        raise MeasureError(f"the part's own floor {own_floor:.4g} V is not under its ceiling {own_ceiling:.4g} V")
    v1a, v1b = states[0], states[1]
    clipped = int(v1a >= own_ceiling - HARD_CLIP or v1b <= own_floor + HARD_CLIP)
    bands = over_range(states, *band_levels)
    unequal = asymmetric(states)
    return {"clipped": clipped, "over_range": bands, "asymmetric": unequal,
            "bands_missed": int(clipped and not bands), "unflagged_clipped": int(clipped and not (bands or unequal))}


def clip_main(env, level):
    """One part's RF pair at level against its own clip levels, from the headroom deck on the same part."""
    with background_decks() as runs:
        try:
            band_levels = DATASHEET_CLIP_LEVELS.get(env["SIGNOFF_CORNER"])
            if band_levels is None:
                raise MeasureError(f"the datasheet gives no clip levels at corner {env['SIGNOFF_CORNER']}")
            runs.append(start_deck("ref", env, {"vrms_mv": level * 1e3}))
            own = figures(run_deck("headroom", env), ["out_a", "out_b", "out_ceiling", "out_floor"])
            finish_deck(runs.pop())
            found = short_phases(read_table(os.path.join(env["SIGNOFF_DIR"], "model_ref.dat")))
            on, zero = (round(level * 1e3, 3), 2.4), (0, 2.4)
            states = [found[on + (0,)], found[on + (1,)], found[zero + (0,)], found[zero + (1,)]]
            flags = clip_flags(states, own["out_floor"], own["out_ceiling"], band_levels)
            value = reading(*states)
            steps = symmetry_sum(*states)
        except KeyError as missing:
            print(f"Error: model: no whole phase at {missing.args[0]} (mVrms, GHz, chop)")
            return 1
        except (MeasureError, OSError) as error:
            print(f"Error: model: {error}")
            return 1

    for name, state in zip(("v1a", "v1b", "v0a", "v0b"), states):
        print(f"out_{name} = {state:.6g}")
    print(f"own_ceiling = {own['out_ceiling']:.6g}")
    print(f"own_floor = {own['out_floor']:.6g}")
    print(f"own_zero_a = {own['out_a']:.6g}")
    print(f"own_zero_b = {own['out_b']:.6g}")
    print(f"reading_mv = {value * 1e3:.6g}")
    print(f"symmetry_sum_mv = {steps * 1e3:.6g}")
    print(f"symmetry_pct = {steps / value * 100 if value else float('nan'):.6g}")
    for name, flag in flags.items():
        print(f"{name} = {flag}")
    return 0


def main(argv):
    env = {key: os.environ.get(key) for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP",
                                                "SIGNOFF_CORNER")}
    clip = len(argv) == 3 and argv[1] == "--clip"
    if len(argv) == 3 and argv[1] in ("--level", "--clip"):
        level = float(argv[2]) * 1e-3
    elif len(argv) == 1:
        level = VRMS
    elif len(argv) == 2 and argv[1] == "--quad":
        level = None
    else:
        print("Error: usage: model.py [--level MVRMS | --clip MVRMS | --quad]")
        return 2
    if not all(env.values()):
        print("Error: model: run through signoff, which sets SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_TEMP "
              "and SIGNOFF_CORNER")
        return 2
    if level is None:
        return quad_main(env)
    if clip:
        return clip_main(env, level)
    with background_decks() as runs:
        try:
            temp_c = float(env["SIGNOFF_TEMP"])

            # the transistor reference and the noise run go beside the block simulations, one thread each
            runs.append(start_deck("ref", env, {"vrms_mv": level * 1e3}))
            recording = level == VRMS
            if recording:
                runs.append(start_deck("noise", env))

            parameters = block_parameters(env, temp_c, "core", "amp", "core_wake.dat", "fdet")
            parameters["VRMS"] = level

            # one reading's noise at OUT, and the white density at OUT that gives the model the same
            settings = dict(TESTER_RULES)
            if recording:
                finish_deck(runs.pop())
                sigma = noise_sigma(os.path.join(env["SIGNOFF_DIR"], "noise_out.raw"))
                parameters["OUT_NOISE"] = sigma * math.sqrt(2 * WINDOW_S)
                settings.update(RECORD=RECORD, SEED=SEED)
            model = run_model(env["SIGNOFF_DIR"], {**parameters, **settings},
                              ("reading_mv", "gain_v2", "t_wake_us", "over_range", "asymmetric"))
            if recording:
                record = record_figures(read_record(os.path.join(env["SIGNOFF_DIR"], "model_record.dat")), sigma)

            # the transistors' reading, by the same half-difference with the zero subtracted
            finish_deck(runs.pop())
            found = short_phases(read_table(os.path.join(env["SIGNOFF_DIR"], "model_ref.dat")))
            on, zero = (round(level * 1e3, 3), 2.4), (0, 2.4)
            reference = state_reading(found, *on, zero) * 1e3
            states = {"v1a": found[on + (0,)], "v1b": found[on + (1,)], "v0a": found[zero + (0,)], "v0b": found[zero + (1,)]}
            flagged = over_range(states.values(), parameters["OUT_MIN"], parameters["OUT_MAX"])
            steps = symmetry_sum(*states.values())
            unequal = asymmetric(list(states.values()))
            unclipped = unclipped_level(parameters)
            error_pct = model_error(model["reading_mv"], reference)
        except (MeasureError, OSError) as error:
            print(f"Error: model: {error}")
            return 1

    for name, value in parameters.items():
        print(f"{name.lower()} = {value:.6g}")
    print(f"reading_model_mv = {model['reading_mv']:.6g}")
    print(f"reading_transistors_mv = {reference:.6g}")
    print(f"gain_v2 = {model['gain_v2']:.6g}")
    print(f"t_wake_us = {model['t_wake_us']:.6g}")
    print(f"unclipped_mv = {unclipped * 1e3:.6g}")
    for name, value in states.items():
        print(f"out_{name}_transistors = {value:.6g}")
    print(f"over_range_model = {model['over_range']:g}")
    print(f"over_range_transistors = {flagged}")
    print(f"symmetry_sum_transistors_mv = {steps * 1e3:.6g}")
    print(f"symmetry_pct_transistors = {steps * 1e3 / reference * 100:.6g}")
    print(f"asymmetric_model = {model['asymmetric']:g}")
    print(f"asymmetric_transistors = {unequal}")
    if recording:
        print(f"reading_sigma_mv = {sigma * 1e3:.6g}")
        for level_mv, values in record.items():
            print(f"reading_{level_mv}mv_mv = {values['clean'] * 1e3:.6g}")
            print(f"record_sigma_{level_mv}mv_mv = {values['record_sigma'] * 1e3:.6g}")
            print(f"averages_{level_mv}mv = {values['averages']}")
    print(f"model_err_pct = {error_pct:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
