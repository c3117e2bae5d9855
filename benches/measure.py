#!/usr/bin/env python3
import cmath
import math
import os
import sys

NOMINAL_GAIN = 10.0  # the difference amplifier's nominal closed-loop gain, R2/R1
WINDOW_S = 1.0e-6  # chain: readings average the last 1 us of each 3.6 us phase
SHORT_WINDOW_S = 0.5e-6  # flatness, squarelaw: the last 0.5 us of each 2 us phase
WAKE_BAND = 0.02  # wake-up: within 2% of the output change that 30 mVrms causes
PHASE_S = 3.6e-6  # chain: 180 cycles of the 50 MHz clock, so reading windows end 3.6 us apart

# weights of the four windows V1a, V1b, V0a, V0b (x 1/2) for noise that CHOP inverts at OUT and for noise it does not
CHOPPED_PATTERN = (1, 1, -1, -1)
UNCHOPPED_PATTERN = (1, -1, -1, 1)

# instances of the noise bench ahead of the chopper (core, chopper, ibias sink) and after it (amplifier, load, vref)
CHOPPED_PARTS = {"xcore", "xchop", "xmr", "xms"}
UNCHOPPED_PARTS = {"xamp", "rload", "rvref"}

# parts of one device's density that ngspice lists beside the device's own total
NOISE_COMPONENTS = (".id", ".1overf", ".igb", ".igd", ".igs", ".rbdb", ".rbpb", ".rbpd", ".rbps", ".rbsb",
                    ".rd", ".rg", ".rs", "_thermal", "_1overf")


class MeasureError(Exception):
    """A figure that cannot be decided from the data."""


def read_table(path):
    """{name: [values]} from a wrdata file with a header line of vector names."""
    if not os.path.isfile(path):
        raise MeasureError(f"no data file {os.path.basename(path)}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{os.path.basename(path)} holds no waveform")
    names = [name.lower() for name in lines[0]]
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise MeasureError(f"{os.path.basename(path)} line {number}: {len(words)} values for {len(names)} names")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{os.path.basename(path)} line {number}: not a number") from None
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{os.path.basename(path)} line {number}: a value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns.get("time")
    if time is None or any(b <= a for a, b in zip(time, time[1:])):
        raise MeasureError(f"{os.path.basename(path)} has no rising time column")
    return columns


def read_raw(path):
    """{name: [values]} from an ngspice ASCII raw file holding one plot of real vectors."""
    name = os.path.basename(path)
    if not os.path.isfile(path):
        raise MeasureError(f"no raw file {name}")
    with open(path) as handle:
        lines = handle.read().splitlines()
    header = {}
    for number, line in enumerate(lines):
        key, _, value = line.partition(":")
        if key in ("Variables", "Values"):
            break
        header[key.strip()] = value.strip()
    else:
        raise MeasureError(f"{name} has no Variables section")
    if key != "Variables":
        raise MeasureError(f"{name} has no Variables section")
    if "complex" in header.get("Flags", ""):
        raise MeasureError(f"{name} holds complex vectors")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{name} does not state its numbers of variables and points") from None
    if count < 2 or points < 1:
        raise MeasureError(f"{name} holds {count} variables and {points} points")

    # variables
    names = []
    for line in lines[number + 1:number + 1 + count]:
        words = line.split()
        if len(words) < 3 or words[0] != str(len(names)):
            raise MeasureError(f"{name}: variable line '{line.strip()}' is not 'index name type'")
        names.append(words[1].lower())
    rest = lines[number + 1 + len(names):]
    if len(names) != count or not rest or rest[0].strip() != "Values:":
        raise MeasureError(f"{name} has no Values section after its {count} variables")

    # values, each point its index and then one value a variable
    words = " ".join(rest[1:]).split()
    if len(words) != points * (count + 1):
        raise MeasureError(f"{name} holds {len(words)} words of values for {points} points of {count} variables")
    columns = {vector: [] for vector in names}
    for point in range(points):
        row = words[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise MeasureError(f"{name}: point {point} is numbered '{row[0]}'")
        try:
            values = [float(word) for word in row[1:]]
        except ValueError:
            raise MeasureError(f"{name} point {point}: not a number") from None
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{name} point {point}: a value is not finite")
        for vector, value in zip(names, values):
            columns[vector].append(value)
    frequency = columns.get("frequency")
    if frequency is None or any(b <= a for a, b in zip(frequency, frequency[1:])):
        raise MeasureError(f"{name} has no rising frequency vector")
    return columns


def column(table, name):
    return table[column_name(table, name)]


def column_name(table, name):
    for key in (name, f"v({name})"):
        if key in table:
            return key
    raise MeasureError(f"the data have no vector {name}")


def window_mean(time, values, start, stop):
    """Time average of values over [start, stop], trapezoidal on the samples inside."""
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    points = [(t, v) for t, v in zip(time, values) if start <= t <= stop]
    if len(points) < 3:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s holds fewer than 3 samples")
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (points[-1][0] - points[0][0])


def edges(time, values, threshold):
    """[(time, rising)] where values cross threshold, interpolated."""
    found = []
    for i in range(1, len(values)):
        a, b = values[i - 1] - threshold, values[i] - threshold
        if (a < 0) != (b < 0):
            found.append((time[i - 1] + (time[i] - time[i - 1]) * a / (a - b), b >= 0))
    return found


def phases(time, chop, threshold):
    """Whole chopper phases [(start, stop, state)], state 0 or 1, between successive CHOP edges."""
    marks = edges(time, chop, threshold)
    return [(t0, t1, int(not rising)) for (t0, _), (t1, rising) in zip(marks, marks[1:])]


def reading(v1a, v1b, v0a, v0b):
    """The tester's reading: half the difference of the two phases, less the zero reading's."""
    return (v1a - v1b) / 2 - (v0a - v0b) / 2


def symmetry_sum(v1a, v1b, v0a, v0b):
    """The RF pair's steps from the zero pair, (V1a - V0a) + (V1b - V0b), which is zero in a linear part."""
    return (v1a - v0a) + (v1b - v0b)


def conversion_gain(value, vrms):
    """Reading over the nominal closed-loop gain and the square of the line voltage, in V^-1."""
    if vrms <= 0:
        raise MeasureError("the RF level must be positive")
    return value / (NOMINAL_GAIN * vrms ** 2)


def wake_time(time, out, t_en, t_end, settled, band):
    """Time from t_en until out last enters settled +- band before t_end (the output stays inside after it)."""
    if band <= 0:
        raise MeasureError("the settling band must be positive: the RF changes nothing at the output")
    inside = [(t, v) for t, v in zip(time, out) if t_en <= t <= t_end]
    if len(inside) < 2:
        raise MeasureError("no samples between enable and the reading window")
    if abs(inside[-1][1] - settled) > band:
        raise MeasureError("the output is still outside its settling band at the reading window")
    last_out = None
    for t, v in inside:
        if abs(v - settled) > band:
            last_out = t
    if last_out is None:
        return 0.0
    return last_out - t_en


def square_law_error(levels, readings):
    """Largest |10 log10(R / (k V^2))| after the least-squares fit of k in dB, and k."""
    if len(levels) != len(readings) or len(levels) < 2:
        raise MeasureError("a square-law fit needs two or more levels, each with a reading")
    for level, value in zip(levels, readings):
        if level <= 0:
            raise MeasureError(f"level {level} is not positive")
        if not value > 0:
            raise MeasureError(f"the reading at {level * 1e3:g} mVrms is {value:.4g} V, not positive")
    logs = [math.log10(value / level ** 2) for level, value in zip(levels, readings)]
    log_k = sum(logs) / len(logs)  # least squares of the dB error: the mean of the logs
    return max(abs(10 * (value - log_k)) for value in logs), 10 ** log_k


def flatness(gains):
    """Largest deviation of the gain from its mean, in % of the mean."""
    if len(gains) < 2:
        raise MeasureError("flatness needs two or more frequencies")
    mean = sum(gains) / len(gains)
    if not mean > 0:
        raise MeasureError(f"the mean gain is {mean:.4g}, not positive")
    return max(abs(g - mean) for g in gains) / mean * 100


def supply_current(i_vdd, i_pin, v_pin, vdd):
    """Supply current less the bench's own bias current (both in A, flowing out of VDD, into the pin).
    Fails on a figure below -1 nA (a current that cannot be) or a pin outside the rails."""
    if not (-1e-3 <= v_pin <= vdd + 1e-3):
        raise MeasureError(f"V(IBIAS) = {v_pin:.4g} V lies outside VSS..VDD")
    value = i_vdd - i_pin
    if value < -1e-9:
        raise MeasureError(f"supply current {value * 1e6:.4g} uA is below -1 nA")
    return value


def noise_groups(vectors):
    """Frequency, and the output densities (V^2/Hz) that CHOP inverts and that it does not, from a noise1 plot."""
    if "onoise_spectrum" not in vectors:
        raise MeasureError("the noise plot has no onoise_spectrum")
    frequency = vectors.get("frequency")
    if frequency is None:
        raise MeasureError("the noise plot has no frequency")
    chopped, unchopped = [0.0] * len(frequency), [0.0] * len(frequency)
    found = {"chopped": 0, "unchopped": 0}
    for name, values in vectors.items():
        if not name.startswith("onoise") or name == "onoise_spectrum" or name.endswith(NOISE_COMPONENTS):
            continue
        path = set(name[len("onoise"):].lstrip("._").split("."))
        if path & CHOPPED_PARTS and not path & UNCHOPPED_PARTS:
            group, key = chopped, "chopped"
        elif path & UNCHOPPED_PARTS and not path & CHOPPED_PARTS:
            group, key = unchopped, "unchopped"
        else:
            raise MeasureError(f"{name} lies neither ahead of the chopper nor after it")
        found[key] += 1
        for i, value in enumerate(values):
            group[i] += value ** 2
    if not found["chopped"] or not found["unchopped"]:
        raise MeasureError(f"the noise plot has {found['chopped']} devices ahead of the chopper and {found['unchopped']} after it")
    for f, a, b, total in zip(frequency, chopped, unchopped, vectors["onoise_spectrum"]):
        if abs(a + b - total ** 2) > 0.01 * total ** 2:
            raise MeasureError(f"the devices' densities at {f:.4g} Hz add up to {math.sqrt(a + b):.4g} V/rtHz, "
                               f"not onoise_spectrum {total:.4g} V/rtHz")
    return frequency, chopped, unchopped


def reading_weight(f, pattern, window, spacing):
    """|W(f)|^2 of one reading for a density that weighs its windows by pattern (x 1/2)."""
    x = math.pi * f * window
    average = (math.sin(x) / x) ** 2 if x else 1.0
    comb = sum(sign * cmath.exp(-2j * math.pi * f * k * spacing) for k, sign in enumerate(pattern))
    return average * abs(comb) ** 2 / 4


def reading_variance(frequency, density, pattern, window, spacing):
    """Integral of density |W(f)|^2 from the first to the last frequency, the density interpolated log-log."""
    if not any(density):
        return 0.0

    # the weight ripples with a period of 1/spacing in frequency, far finer than 20 points a decade
    step = 1 / (64 * max(window, spacing))
    total, node = 0.0, 0
    last = frequency[-1]
    steps = max(1, math.ceil((last - frequency[0]) / step))
    previous = None
    for i in range(steps + 1):
        f = min(frequency[0] + i * step, last)
        while frequency[node + 1] < f:
            node += 1
        f0, f1, s0, s1 = frequency[node], frequency[node + 1], density[node], density[node + 1]
        if s0 > 0 and s1 > 0:
            value = s0 * (s1 / s0) ** (math.log(f / f0) / math.log(f1 / f0))
        else:
            value = s0 + (s1 - s0) * (f - f0) / (f1 - f0)
        current = (f, value * reading_weight(f, pattern, window, spacing))
        if previous:
            total += (current[0] - previous[0]) * (current[1] + previous[1]) / 2
        previous = current
    return total


def reading_sigma(freq, chopped, unchopped, window=WINDOW_S, spacing=PHASE_S):
    """Sigma in V of one reading (V1a - V1b)/2 - (V0a - V0b)/2 from output densities in V^2/Hz."""
    if len(freq) < 2 or len(chopped) != len(freq) or len(unchopped) != len(freq):
        raise MeasureError("a reading's sigma needs two or more frequencies, each with both densities")
    if any(b <= a for a, b in zip(freq, freq[1:])) or freq[0] <= 0:
        raise MeasureError("the frequencies must be positive and rise")
    if min(chopped) < 0 or min(unchopped) < 0:
        raise MeasureError("a noise density is negative")
    if not (window > 0 and spacing > 0):
        raise MeasureError("the window and the spacing must be positive")
    return math.sqrt(reading_variance(freq, chopped, CHOPPED_PATTERN, window, spacing)
                     + reading_variance(freq, unchopped, UNCHOPPED_PATTERN, window, spacing))


def averaging_count(sigma, reading, db=1.0, sigmas=3.0):
    """Least number of readings whose mean lies within +-db dB of reading at sigmas sigma."""
    if not reading > 0:
        raise MeasureError(f"the reading {reading:.4g} V is not positive")
    if sigma < 0:
        raise MeasureError(f"sigma {sigma:.4g} V is negative")
    if not (db > 0 and sigmas > 0):
        raise MeasureError("the dB band and the number of sigmas must be positive")
    # the reading goes as Vrms^2, so -db dB is the nearer side
    margin = (1 - 10 ** (-db / 10)) * reading
    return max(1, math.ceil((sigmas * sigma / margin) ** 2 - 1e-9))


# benches

def states(table, windows, window_s):
    """{(level, ghz, chop state): mean OUT over the last window_s of each whole phase}, the last such phase."""
    time, out = table["time"], column(table, "out")
    level, ghz = column(table, "lvl"), column(table, "fghz")
    found = {}
    for start, stop, state in windows:
        if stop - start < 2 * window_s:
            raise MeasureError(f"a phase of {(stop - start) * 1e6:.3g} us is too short for its window")
        middle = (start + stop) / 2
        key = (round(sample(time, level, middle), 3), round(sample(time, ghz, middle), 3), state)
        found[key] = window_mean(time, out, stop - window_s, stop)
    return found


def sample(time, values, at):
    for i in range(1, len(time)):
        if time[i] >= at:
            return values[i - 1] + (values[i] - values[i - 1]) * (at - time[i - 1]) / (time[i] - time[i - 1])
    raise MeasureError(f"no sample at {at:.4g} s")


def state_reading(found, level, ghz, zero):
    try:
        return reading(found[(level, ghz, 0)], found[(level, ghz, 1)], found[zero + (0,)], found[zero + (1,)])
    except KeyError as missing:
        raise MeasureError(f"no whole phase at {missing.args[0]} (mVrms, GHz, chop)") from None


def threshold(table):
    return max(column(table, "vdd")) / 2


def bench_chain(table):
    time, out, chop = table["time"], column(table, "out"), column(table, "chop")
    half = threshold(table)
    en = edges(time, column(table, "en"), half)
    ready = edges(time, column(table, "ready"), half)
    if not en or not en[0][1] or not ready or not ready[0][1]:
        raise MeasureError("enable or ready never rises")
    t_en, t_ready = en[0][0], ready[0][0]
    marks = [(t, rising) for t, rising in edges(time, chop, half) if t > t_ready]
    windows = [(t_ready, marks[0][0], 0)] + [(t0, t1, int(not rising)) for (t0, _), (t1, rising) in zip(marks, marks[1:])]
    found = states(table, windows, WINDOW_S)
    levels = sorted({key[0] for key in found})
    if len(levels) != 2 or levels[0] != 0:
        raise MeasureError(f"the chain needs phases at zero and at one RF level, found {levels}")
    ghz = sorted({key[1] for key in found if key[0] == levels[1]})[0]
    zero_ghz = sorted({key[1] for key in found if key[0] == 0})[0]
    on, zero = (levels[1], ghz), (0, zero_ghz)
    value = state_reading(found, *on, zero)
    vrms = levels[1] * 1e-3
    # wake-up, from en until OUT last enters 2% of the RF's change around the settled phase-0 output
    first = windows[0]
    settled, change = found[on + (0,)], found[on + (0,)] - found[zero + (0,)]
    t_wake = wake_time(time, out, t_en, first[1] - WINDOW_S, settled, WAKE_BAND * abs(change))
    # phase drift, the last half of each reading window against the last half of the window before it
    drift = max(abs(window_mean(time, out, stop - WINDOW_S / 2, stop) - window_mean(time, out, stop - 1.5 * WINDOW_S, stop - WINDOW_S))
                for _, stop, _ in windows)
    steps = symmetry_sum(found[on + (0,)], found[on + (1,)], found[zero + (0,)], found[zero + (1,)])
    return {"gain_v2": conversion_gain(value, vrms), "reading_mv": value * 1e3, "t_wake_us": t_wake * 1e6,
            "t_ready_us": (t_ready - t_en) * 1e6, "settle_margin_us": (t_ready - t_en - t_wake) * 1e6,
            "out_change_mv": change * 1e3, "phase_drift_pct": drift / abs(change) * 100,
            "symmetry_pct": steps / value * 100}


def bench_quad_function(table):
    """Tap 2's reading, the wake-up with SEL written inside the settle count, and the change to tap 3."""
    time, out, chop = table["time"], column(table, "out"), column(table, "chop")
    half = threshold(table)
    en = edges(time, column(table, "en"), half)
    ready = edges(time, column(table, "ready"), half)
    if not en or not en[0][1]:
        raise MeasureError("enable never rises")
    if [rising for _, rising in ready] != [True, False, True]:
        raise MeasureError("READY must rise, fall at the tap change and rise again")
    t_en, (t_ready, _), (t_change, _), (t_again, _) = en[0][0], *ready
    marks = [(t, rising) for t, rising in edges(time, chop, half) if t_ready < t < t_change]
    windows = [(t_ready, marks[0][0], 0)] + [(t0, t1, int(not rising)) for (t0, _), (t1, rising) in zip(marks, marks[1:])]
    found = states(table, windows, WINDOW_S)
    levels = sorted({key[0] for key in found})
    if len(levels) != 2 or levels[0] != 0:
        raise MeasureError(f"tap 2 needs phases at zero and at one RF level, found {levels}")
    ghz = sorted({key[1] for key in found})[-1]
    on, zero = (levels[1], ghz), (0, sorted({key[1] for key in found if key[0] == 0})[0])
    value = state_reading(found, *on, zero)

    # wake-up, with the line at rest until tap 2's zero pair is read
    settled, change = found[zero + (0,)], found[on + (0,)] - found[zero + (0,)]
    t_wake = wake_time(time, out, t_en, windows[0][1] - WINDOW_S, settled, WAKE_BAND * abs(change))

    # tap change: OUT when READY rises again against the end of the phase that follows
    after = [t for t, _ in edges(time, chop, half) if t > t_again]
    if not after:
        raise MeasureError("no whole phase after the tap change")
    final = window_mean(time, out, after[0] - WINDOW_S, after[0])
    step = final - found[on + (0,)]
    drift = abs(window_mean(time, out, t_again - WINDOW_S, t_again) - final)
    return {"gain_v2": conversion_gain(value, levels[1] * 1e-3), "reading_mv": value * 1e3,
            "t_wake_us": t_wake * 1e6, "t_ready_us": (t_ready - t_en) * 1e6,
            "settle_margin_us": (t_ready - t_en - t_wake) * 1e6, "t_switch_us": (t_again - t_change) * 1e6,
            "switch_step_mv": step * 1e3, "switch_drift_pct": drift / abs(step) * 100}


def short_phases(table):
    time, chop = table["time"], column(table, "chop")
    return states(table, phases(time, chop, threshold(table)), SHORT_WINDOW_S)


def bench_flatness(table):
    found = short_phases(table)
    zero = sorted({key[:2] for key in found if key[0] == 0})
    if len(zero) != 1:
        raise MeasureError("flatness needs one zero reading")
    lit = sorted({key[:2] for key in found if key[0] != 0}, key=lambda key: key[1])
    if len({key[0] for key in lit}) != 1:
        raise MeasureError("flatness needs one RF level at every frequency")
    gains = [conversion_gain(state_reading(found, level, ghz, zero[0]), level * 1e-3) for level, ghz in lit]
    figures = {f"gain_{ghz:g}ghz".replace(".", "p"): gain for (_, ghz), gain in zip(lit, gains)}
    figures["flat_dev_pct"] = flatness(gains)
    return figures


def bench_squarelaw(table):
    found = short_phases(table)
    zero = sorted({key[:2] for key in found if key[0] == 0})
    if len(zero) != 1:
        raise MeasureError("the square-law bench needs one zero reading")
    lit = sorted({key[:2] for key in found if key[0] != 0})
    values = {level: state_reading(found, level, ghz, zero[0]) for level, ghz in lit}
    figures = {f"reading_{level:g}mv".replace(".", "p"): value * 1e3 for level, value in values.items()}
    for low, name in ((5, "sq_err_db"), (3, "sq_err_3mv_db")):
        chosen = [level for level in values if level >= low]
        if min(chosen, default=None) != low:
            raise MeasureError(f"no reading at {low} mVrms")
        figures[name], k = square_law_error([level * 1e-3 for level in chosen], [values[level] for level in chosen])
        if low == 5:
            figures["fit_gain_v2"] = k / NOMINAL_GAIN
    return figures


def bench_current(table):
    time, vdd = table["time"], max(column(table, "vdd"))
    pd_n = column(table, "pd_n")
    marks = edges(time, pd_n, vdd / 2)
    if [rising for _, rising in marks] != [True, False]:
        raise MeasureError("the current bench needs PD_N to rise once and then fall once")
    figures = {}
    for name, stop in (("idd_on_ua", marks[1][0]), ("idd_off_ua", time[-1])):
        start = stop - WINDOW_S
        means = [window_mean(time, column(table, vector), start, stop) for vector in ("i_vdd", "i_pin", "ibias")]
        for t, v in zip(time, column(table, "ibias")):
            if start <= t <= stop and not (-1e-3 <= v <= vdd + 1e-3):
                raise MeasureError(f"V(IBIAS) = {v:.4g} V at {t:.4g} s lies outside VSS..VDD")
        figures[name] = supply_current(means[0], means[1], means[2], vdd) * 1e6
        figures[name.replace("idd", "v_ibias").replace("_ua", "_v")] = means[2]
    return figures


def bench_noise(vectors):
    frequency, chopped, unchopped = noise_groups(vectors)
    silent = [0.0] * len(frequency)
    core = reading_sigma(frequency, chopped, silent)
    amplifier = reading_sigma(frequency, silent, unchopped)
    return {"reading_sigma_mv": math.hypot(core, amplifier) * 1e3, "reading_sigma_chopped_mv": core * 1e3,
            "reading_sigma_amp_mv": amplifier * 1e3}


def level_states(table, names, window_s):
    """{(level of each name): mean of every column over the last window_s of each stretch at those levels}."""
    time = table["time"]
    levels = [column(table, name) for name in names]
    keys = [tuple(round(values[i], 3) for values in levels) for i in range(len(time))]
    stretches, start = [], 0
    for i in range(1, len(time) + 1):
        if i == len(time) or keys[i] != keys[start]:
            stretches.append((keys[start], time[start], time[i - 1]))
            start = i
    found = {}
    for key, begin, end in stretches:
        if end - begin < 2 * window_s:
            continue
        if key in found:
            raise MeasureError(f"the levels {key} come twice")
        found[key] = {name: window_mean(time, values, end - window_s, end) for name, values in table.items()
                      if name != "time"}
    return found


def bench_quad_core(table):
    """Each tap's loaded shift against the zero at the operating point: gain, leak and crosstalk."""
    lines = [f"lvl{k}" for k in range(4)]
    filters = [f"fdet{k}" for k in range(4)]
    zero = {name: column(table, name)[0] for name in filters + ["frep"]}
    found = level_states(table, lines, WINDOW_S)

    def shifts(key):
        means = found[key]
        return [(means[column_name(table, "frep")] - means[column_name(table, f)]) - (zero["frep"] - zero[f])
                for f in filters]

    alone = {}
    for key in found:
        lit = [k for k, level in enumerate(key) if level != 0]
        if len(lit) == 1:
            alone[lit[0]] = (key[lit[0]], shifts(key))
    if not alone:
        raise MeasureError("no state with one line alone")
    figures, leak = {}, 0.0
    for line, (level, values) in sorted(alone.items()):
        own = values[line]
        if own <= 0:
            raise MeasureError(f"line {line} alone lowers its own filter by {own * 1e3:.4g} mV")
        figures[f"gain{line}_v2"] = own / (level * 1e-3) ** 2
        leak = max([leak] + [abs(value) / own * 100 for k, value in enumerate(values) if k != line])
    figures["gain_v2"] = min(figures[f"gain{line}_v2"] for line in alone)
    figures["leak_pct"] = leak
    equal = [key for key in found if key[0] != 0 and len(set(key)) == 1]
    if equal:
        if len(equal) != 1 or sorted(alone) != [0, 1, 2, 3]:
            raise MeasureError("crosstalk needs each line alone and all four at one level")
        values = shifts(equal[0])
        figures["xtalk_pct"] = max(abs(values[k] - alone[k][1][k]) / alone[k][1][k] * 100 for k in range(4))
    loud = [key for key in found if 0 not in key and len(set(key)) == 2]
    if loud:
        figures.update(loud_figures(loud, alone, shifts, found))
    unknown = [key for key in found if 0 not in key and key not in equal + loud]
    if unknown:
        raise MeasureError(f"the lines' levels {unknown[0]} are neither all equal nor one line under the other three")
    return figures


def loud_figures(loud, alone, shifts, found):
    """The selected line at x under the other three at y: the reading's move; and where the other three also
    ran alone, the cross term per unit of y / x, the tap's shift with its own line at rest (the leak), and
    that leak as the isolation from y."""
    if len(loud) != 1:
        raise MeasureError(f"{len(loud)} states with the other lines louder, not one")
    key = loud[0]
    x, y = sorted(set(key), key=key.count)
    if key.count(x) != 1:
        raise MeasureError(f"the lines' levels {key} are not one line under the other three")
    tap = key.index(x)
    if tap not in alone or alone[tap][0] != x:
        raise MeasureError(f"the louder lines need line {tap} alone at {x:g} mVrms")
    own, with_others = alone[tap][1][tap], shifts(key)[tap]
    figures = {"loud_tap": tap, "loud_ratio_db": 20 * math.log10(y / x), "xtalk_loud_pct": (with_others - own) / own * 100}
    rest = tuple(0 if k == tap else y for k in range(4))
    if rest not in found:
        return figures
    leak = shifts(rest)[tap]
    if leak == 0:
        raise MeasureError("the other lines leave the tap's shift exactly unchanged, so no isolation can be given")
    figures.update({"cross_ratio_pct": (with_others - own - leak) / own / (y / x) * 100, "leak_loud_pct": leak / own * 100,
                    "leak_isolation_db": 20 * math.log10(y / (x * math.sqrt(abs(leak) / own)))})
    return figures


def read_pair(path):
    """The RF run's table and the zero run's, which sits beside it with _zero before the extension."""
    stem, extension = os.path.splitext(path)
    return read_table(path), read_table(stem + "_zero" + extension)


def tap_phases(table, window_s):
    """{(tap, chop state): mean OUT over the last window_s of the whole phase}, tap from SEL1 and SEL0."""
    time, out = table["time"], column(table, "out")
    sel0, sel1 = column(table, "sel0"), column(table, "sel1")
    half = threshold(table)
    found = {}
    for start, stop, state in phases(time, column(table, "chop"), half):
        middle = (start + stop) / 2
        tap = 2 * (sample(time, sel1, middle) > half) + (sample(time, sel0, middle) > half)
        if (tap, state) in found:
            raise MeasureError(f"tap {tap} is read twice in chopper state {state}")
        found[(tap, state)] = window_mean(time, out, stop - window_s, stop)
    return found


def bench_quad_select(tables):
    """Each tap's reading against the square law fitted to the four taps of the same run, k Vrms^2."""
    lit, zero = (tap_phases(table, SHORT_WINDOW_S) for table in tables)
    levels, values = [], []
    for tap in range(4):
        try:
            values.append(reading(lit[(tap, 0)], lit[(tap, 1)], zero[(tap, 0)], zero[(tap, 1)]))
        except KeyError as missing:
            raise MeasureError(f"no whole phase of tap {missing.args[0][0]} in chopper state {missing.args[0][1]}") from None
        levels.append(round(column(tables[0], f"lvl{tap}")[-1], 3))
    if len(set(levels)) != 4:
        raise MeasureError(f"the lines' levels {levels} mVrms must all differ, so that each code finds its own line")

    _, k = square_law_error([level * 1e-3 for level in levels], values)
    figures = {f"reading{tap}_mv": value * 1e3 for tap, value in enumerate(values)}
    errors = [abs(value / (k * (level * 1e-3) ** 2) - 1) * 100 for level, value in zip(levels, values)]
    figures.update({f"select_err{tap}_pct": error for tap, error in enumerate(errors)})
    figures["select_fit_v2"] = k / NOMINAL_GAIN
    figures["select_err_pct"] = max(errors)
    return figures


BENCHES = {"chain": bench_chain, "flatness": bench_flatness, "squarelaw": bench_squarelaw, "current": bench_current,
           "noise": bench_noise, "quad_core": bench_quad_core, "quad_function": bench_quad_function,
           "quad_select": bench_quad_select}
INPUTS = {"noise": ("noise_out.raw", read_raw), "quad_select": ("quad_select.dat", read_pair)}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"Error: usage: measure.py {{{'|'.join(BENCHES)}}} [FILE]")
        return 2
    file_name, reader = INPUTS.get(argv[1], (f"{argv[1]}.dat", read_table))
    path = argv[2] if len(argv) == 3 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), file_name)
    try:
        figures = BENCHES[argv[1]](reader(path))
    except MeasureError as error:
        print(f"Error: {argv[1]}: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
