import argparse
import bisect
import cmath
import math
import os
import sys
from pathlib import Path


class MeasureError(Exception):
    pass


# READING

def read_table(path):
    """Columns of a whitespace table whose first line names them (ngspice wrdata with wr_vecnames, or echo)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data below the header")
    names = lines[0].split()
    columns = {name: [] for name in names}
    if len(columns) != len(names):
        raise MeasureError(f"{path}: a column name is repeated in '{lines[0]}'")
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values under {len(names)} names")
        for name, word in zip(names, words):
            try:
                value = float(word)
            except ValueError:
                raise MeasureError(f"{path}:{number}: '{word}' is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {name} is {word}")
            columns[name].append(value)
    return columns


def column(table, name, path=""):
    if name not in table:
        raise MeasureError(f"{path}: no column {name} (there are {', '.join(table)})")
    return table[name]


def _same_length(*series):
    if len({len(values) for values in series}) != 1:
        raise MeasureError("series of different lengths")


# FITS

def best_fit(x, y):
    """Least-squares line y = slope * x + intercept."""
    _same_length(x, y)
    if len(x) < 3:
        raise MeasureError(f"a line needs 3 points or more, not {len(x)}")
    mean_x, mean_y = sum(x) / len(x), sum(y) / len(y)
    spread = sum((value - mean_x) ** 2 for value in x)
    if spread == 0:
        raise MeasureError("every point has the same x")
    slope = sum((a - mean_x) * (b - mean_y) for a, b in zip(x, y)) / spread
    return slope, mean_y - slope * mean_x


def staircase(current, output, full_scale, nominal):
    """Deviation from the best-fit line against the run's own full scale, and error against the nominal line,
    both in % FS. output is the held sample less VCM; the nominal line is nominal * current."""
    slope, intercept = best_fit(current, output)
    if slope <= 0:
        raise MeasureError(f"the transimpedance is {slope:.4g} ohm; the output does not follow the input")
    residuals = [volts - intercept - slope * amps for amps, volts in zip(current, output)]
    error = max(abs(volts - nominal * amps) for amps, volts in zip(current, output))
    # The sampler is reset to VDD before the even levels and to VSS before the odd ones, so an acquisition
    # that has not recovered shows as a difference between the two sets.
    even, odd = residuals[0::2], residuals[1::2]
    alternation = (sum(even) / len(even) - sum(odd) / len(odd)) / 2
    return {"dev_pct_fs": 100 * max(map(abs, residuals)) / (slope * full_scale),
            "err_pct_fs": 100 * error / (nominal * full_scale),
            "sampler_pct_fs": 100 * abs(alternation) / (slope * full_scale), "rt_kohm": slope / 1e3}


def settled(means, floor=0.0, ratio_limit=0.9):
    """Settled value of a first-order decay from three means over equal, consecutive windows (Aitken's
    extrapolation). Steps no larger than floor are numerical noise, and the last mean stands. A decay whose
    second step is ratio_limit of the first or more, a growing one and a ringing one have not settled, which
    also bounds the correction to ratio_limit / (1 - ratio_limit) times the last step."""
    if len(means) != 3:
        raise MeasureError(f"settling needs three window means, not {len(means)}")
    if floor < 0:
        raise MeasureError("the noise floor of a settling must not be negative")
    first, second, third = means
    step, next_step = second - first, third - second
    if abs(step) <= floor and abs(next_step) <= floor:
        return third
    if step == 0:
        raise MeasureError(f"the window means {first:.6g}, {second:.6g}, {third:.6g} start to move only in the last window")
    ratio = next_step / step
    if ratio < 0:
        if abs(next_step) <= floor:
            return third
        raise MeasureError(f"the window means {first:.6g}, {second:.6g}, {third:.6g} ring; the run has not settled")
    if ratio >= ratio_limit:
        raise MeasureError(f"the window means {first:.6g}, {second:.6g}, {third:.6g} step by a ratio of {ratio:.3g}; "
                           "the run has not settled")
    return third + next_step * ratio / (1 - ratio)


def transimpedance(zero, point, current):
    """Transimpedance (ohm) from the output at zero input and at one known input current."""
    if current == 0:
        raise MeasureError("the second point needs a current")
    found = (point - zero) / current
    if found <= 0:
        raise MeasureError(f"the transimpedance is {found:.4g} ohm; the output does not follow the input")
    return found


# WAVEFORMS

def _window(time, volts, start, stop):
    if not time or start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"the window {start:.6g} to {stop:.6g} s is not inside the run ({time[0] if time else 0:.6g} "
                           f"to {time[-1] if time else 0:.6g} s)")
    first, last = bisect.bisect_right(time, start), bisect.bisect_left(time, stop)
    inside = list(zip(time[first:last], volts[first:last]))
    return [(start, interpolate(time, volts, start)), *inside, (stop, interpolate(time, volts, stop))]


def interpolate(x, y, at):
    """Linear interpolation in x, which must rise."""
    if not x[0] <= at <= x[-1]:
        raise MeasureError(f"{at:.6g} lies outside {x[0]:.6g} to {x[-1]:.6g}")
    high = min(max(bisect.bisect_right(x, at), 1), len(x) - 1)
    low = high - 1
    if x[high] == x[low]:
        return y[high]
    return y[low] + (y[high] - y[low]) * (at - x[low]) / (x[high] - x[low])


def average(time, volts, start, stop):
    """Mean of a piecewise-linear waveform over [start, stop]."""
    points = _window(time, volts, start, stop)
    area = sum((t2 - t1) * (v1 + v2) / 2 for (t1, v1), (t2, v2) in zip(points, points[1:]))
    return area / (stop - start)


def detrended(time, volts, start, stop, period=10e-6, step=0.05e-6):
    """(time, waveform less its centred one-period mean) on a uniform grid inside [start, stop]."""
    kept_time, kept, t = [], [], start + period / 2
    while t <= stop - period / 2:
        kept_time.append(t)
        kept.append(interpolate(time, volts, t) - average(time, volts, t - period / 2, t + period / 2))
        t += step
    if not kept:
        raise MeasureError("the window is shorter than one chopping period")
    return kept_time, kept


def pair_error(time, volts, start, stop, half_period=5e-6, step=0.05e-6):
    """Largest error of the mean of two samples half a chopping period apart against the centred one-period
    mean at their midpoint, which is what an ADC sampling every n + 1/2 periods reads after averaging pairs.
    A slow drift cancels, as it does for such an ADC."""
    count = math.floor((stop - start - 3 * half_period) / step + 1e-6) + 1
    if count < 1:
        raise MeasureError(f"the window {start:.6g} to {stop:.6g} s is shorter than one and a half chopping periods")
    worst = 0.0
    for index in range(count):
        t = start + index * step
        pair = (interpolate(time, volts, t + half_period / 2) + interpolate(time, volts, t + 3 * half_period / 2)) / 2
        worst = max(worst, abs(pair - average(time, volts, t, t + 2 * half_period)))
    return worst


def edge_steps(time, volts, edges, settle=0.5e-6, span=1e-6):
    """Largest step of a waveform at any edge: the jump between the lines fitted over span before the edge and
    over span after settle, or the largest distance from the nearer line while it settles."""
    if not edges:
        raise MeasureError("no clock edge lies inside the window")
    worst = 0.0
    for edge in edges:
        before = _window(time, volts, edge - span, edge)
        after = _window(time, volts, edge + settle, edge + settle + span)
        slope_before, intercept_before = best_fit([t for t, _ in before], [v for _, v in before])
        slope_after, intercept_after = best_fit([t for t, _ in after], [v for _, v in after])
        worst = max(worst, abs(slope_before * edge + intercept_before - slope_after * edge - intercept_after))
        for t, v in _window(time, volts, edge, edge + settle):
            distance = min(abs(v - slope_before * t - intercept_before), abs(v - slope_after * t - intercept_after))
            worst = max(worst, distance)
    return worst


def clock_edge_step(time, volts, edges, average=10e-9):
    """edge_steps on a running mean over one clock edge (10 ns). Shorter spikes are left out: their height
    follows the solver's time step, and changed by a factor of 2.5 with the charge tolerance alone."""
    return edge_steps(*moving_average(time, volts, average), edges)


def harmonics(time, volts, frequency, start, periods, count):
    """Amplitudes of the first `count` harmonics over whole periods, by Fourier integrals."""
    stop = start + periods / frequency
    points = _window(time, volts, start, stop)
    found = []
    for order in range(1, count + 1):
        total = 0j
        for (t1, v1), (t2, v2) in zip(points, points[1:]):
            # The waveform is linear between points, so integrate v(t) exp(-j w t) exactly on each piece.
            omega = 2 * math.pi * frequency * order
            e1, e2 = cmath.exp(-1j * omega * t1), cmath.exp(-1j * omega * t2)
            width = t2 - t1
            if width == 0:
                continue
            slope = (v2 - v1) / width
            total += (v2 * e2 - v1 * e1) / (-1j * omega) - slope * (e2 - e1) / (-1j * omega) ** 2
        found.append(2 * abs(total) / (stop - start))
    return found


def moving_average(time, volts, period):
    """(time, mean over the preceding period) at every point one period after the start."""
    cumulative = [0.0]
    for (t1, v1), (t2, v2) in zip(zip(time, volts), zip(time[1:], volts[1:])):
        cumulative.append(cumulative[-1] + (t2 - t1) * (v1 + v2) / 2)
    kept_time, kept = [], []
    for t, total in zip(time, cumulative):
        if t >= time[0] + period * (1 - 1e-9):
            kept_time.append(t)
            kept.append((total - interpolate(time, cumulative, max(time[0], t - period))) / period)
    if not kept:
        raise MeasureError("the run is shorter than one averaging period")
    return kept_time, kept


def settle_time(time, volts, start, final, band):
    """Time after start until the waveform stays within final +- band. NaN if it is outside at the end."""
    if band <= 0:
        raise MeasureError("the settling band must be positive")
    after = [(t, v) for t, v in zip(time, volts) if t >= start]
    if not after:
        raise MeasureError(f"nothing after {start:.6g} s")
    if abs(after[-1][1] - final) > band:
        return math.nan
    last = start
    for t, v in after:
        if abs(v - final) > band:
            last = t
    return last - start


def first_crossing(time, volts, level):
    for (t1, v1), (t2, v2) in zip(zip(time, volts), zip(time[1:], volts[1:])):
        if v1 < level <= v2:
            return t1 + (t2 - t1) * (level - v1) / (v2 - v1)
    raise MeasureError(f"the waveform never rises through {level:.6g}")


# FREQUENCY RESPONSE

def bandwidth(frequency, magnitude):
    """-3 dB frequency against the response at the lowest frequency, by log interpolation."""
    _same_length(frequency, magnitude)
    if len(frequency) < 2 or magnitude[0] <= 0:
        raise MeasureError("a response needs two points and a positive reference")
    target = magnitude[0] / math.sqrt(2)
    for (f1, m1), (f2, m2) in zip(zip(frequency, magnitude), zip(frequency[1:], magnitude[1:])):
        if m1 > target >= m2:
            share = math.log(m1 / target) / math.log(m1 / m2)
            return f1 * (f2 / f1) ** share
    raise MeasureError(f"the response never falls 3 dB below its value at {frequency[0]:.4g} Hz")


def tian(voltage_ratio, current_ratio):
    """Loop gain at a break point from its voltage-injection and current-injection return ratios, with the
    loading of both sides taken into account: T = (Tv Ti - 1) / (Tv + Ti + 2)."""
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequency, real, imaginary):
    """Worst phase margin (deg) at the unity-gain crossings of a loop gain that is positive at low frequency."""
    _same_length(frequency, real, imaginary)
    gain = [complex(a, b) for a, b in zip(real, imaginary)]
    if abs(gain[0]) <= 1:
        raise MeasureError(f"the loop gain is {abs(gain[0]):.3g} at {frequency[0]:.4g} Hz, below 1")
    if math.cos(cmath.phase(gain[0]) + math.pi / 4) <= 0:
        raise MeasureError(f"the loop gain's phase is {math.degrees(cmath.phase(gain[0])):.0f} deg at the lowest frequency,"
                           " outside -135 to 45 deg: the feedback is not negative")
    phase = [cmath.phase(gain[0])]
    for value in gain[1:]:
        step = cmath.phase(value) - phase[-1]
        phase.append(phase[-1] + (step + math.pi) % (2 * math.pi) - math.pi)
    margins = []
    for index in range(len(gain) - 1):
        m1, m2 = abs(gain[index]), abs(gain[index + 1])
        if m1 >= 1 > m2:
            share = math.log(m1) / math.log(m1 / m2)
            margins.append(180 + math.degrees(phase[index] + share * (phase[index + 1] - phase[index])))
    if not margins:
        raise MeasureError(f"the loop gain never falls through 1 below {frequency[-1]:.4g} Hz")
    return min(margins)


# NOISE

def _log_interpolate(frequency, density, at):
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:.4g} Hz lies outside the spectrum ({frequency[0]:.4g} to {frequency[-1]:.4g} Hz)")
    logs = [math.log(f) for f in frequency]
    return math.exp(interpolate(logs, [math.log(d) for d in density], math.log(at)))


def integrate_power(frequency, power, low, high):
    """Integral of a power density from low to high, exact for a power law between points."""
    _same_length(frequency, power)
    if any(value <= 0 for value in power):
        raise MeasureError("a power density must be positive")
    if not frequency[0] <= low < high <= frequency[-1]:
        raise MeasureError(f"{low:.4g} to {high:.4g} Hz is not inside the spectrum")
    points = [(low, _log_interpolate(frequency, power, low))]
    points += [(f, p) for f, p in zip(frequency, power) if low < f < high]
    points.append((high, _log_interpolate(frequency, power, high)))
    total = 0.0
    for (f1, p1), (f2, p2) in zip(points, points[1:]):
        exponent = math.log(p2 / p1) / math.log(f2 / f1)
        if abs(exponent + 1) < 1e-9:
            total += p1 * f1 * math.log(f2 / f1)
        else:
            total += p1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1)
    return total


def noise_estimate(frequency, total, amplifier, transfer, floor_frequency=100e3, low=0.01, high=1e3):
    """RMS input current noise of the chopped loop from .noise with the chopper static.

    total is the loop's input-referred current density (A/rtHz), amplifier the amplifier's own input voltage
    density (V/rtHz) and transfer the gain from the amplifier's input to the loop's input current (A/V). The
    amplifier's part is replaced by its density at floor_frequency, where chopping moves its 1/f noise."""
    _same_length(frequency, total, amplifier, transfer)
    floor = _log_interpolate(frequency, amplifier, floor_frequency)
    power = []
    for f, whole, own, gain in zip(frequency, total, amplifier, transfer):
        rest = whole ** 2 - (own * gain) ** 2
        if rest < -1e-4 * whole ** 2:
            raise MeasureError(f"at {f:.4g} Hz the amplifier's part ({own * gain:.3g} A/rtHz) is not inside the total "
                               f"({whole:.3g} A/rtHz)")
        power.append(max(rest, 0.0) + (floor * gain) ** 2)
    return math.sqrt(integrate_power(frequency, power, low, high))


# BENCHES

# Steps between the offset benches' window means below 1 pA at the input are taken as numerical noise.
SETTLED_NOISE = 1e-12


def _directory():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def _say(name, value):
    print(f"{name} = {value:.6g}")


def run_staircase(arguments):
    path = _directory() / "samples.txt"
    table = read_table(path)
    figures = staircase(column(table, "current", path), column(table, "output", path), arguments.full_scale,
                        arguments.nominal)
    for name, value in figures.items():
        _say(name, value)


def run_offset(arguments):
    folder = _directory()
    path = folder / "points.txt"
    table = read_table(path)
    found = transimpedance(*(column(table, name, path)[0] for name in ("static_zero", "static_point", "static_current")))
    zero = settled([column(table, f"zero{index}", path)[0] for index in (1, 2, 3)], SETTLED_NOISE * found)
    _say("ios_na", 1e9 * zero / found)
    _say("rt_kohm", found / 1e3)
    wave_path = folder / "wave.txt"
    wave = read_table(wave_path)
    time, out, amplifier = column(wave, "time", wave_path), column(wave, "out", wave_path), column(wave, "oa", wave_path)
    start, stop = arguments.window
    _, ripple = detrended(time, out, start, stop)
    _say("ripple_mvpp", 1e3 * (max(ripple) - min(ripple)))
    _say("pair_na", 1e9 * pair_error(time, out, start, stop) / found)
    _say("oa_step_mv", 1e3 * clock_edge_step(time, amplifier, _clock_edges(start, stop, fall=arguments.fall)))


def run_level(arguments):
    path = _directory() / "level.txt"
    table = read_table(path)
    current = column(table, "current", path)[0]
    output = column(table, "ideal", path)[0] + settled([column(table, f"mean{index}", path)[0] for index in (1, 2, 3)],
                                                        SETTLED_NOISE * arguments.nominal)
    _say("in_ua", current * 1e6)
    _say("out_mv", output * 1e3)


def run_conversion(arguments):
    """Line through the levels of one range, each read from its own run's folder under the bench's folder."""
    paths = sorted(Path(arguments.folder).glob("*/level.txt"))
    if len(paths) < 3:
        raise MeasureError(f"{arguments.folder}: {len(paths)} runs with a level.txt; a line needs 3 or more")
    levels = []
    for path in paths:
        table = read_table(path)
        means = [column(table, f"mean{index}", path)[0] for index in (1, 2, 3)]
        output = column(table, "ideal", path)[0] + settled(means, SETTLED_NOISE * arguments.nominal)
        levels.append((column(table, "current", path)[0], output))
    levels.sort()
    for current, output in levels:
        print(f"* {current * 1e6:+8.3f} uA  {output * 1e3:+9.3f} mV")
    figures = staircase([current for current, _ in levels], [output for _, output in levels], arguments.full_scale,
                        arguments.nominal)
    for name in ("rt_kohm", "err_pct_fs", "dev_pct_fs"):
        _say(name, figures[name])


def _clock_edges(start, stop, half_period=5e-6, fall=4.89e-6):
    """Times at which a phase of the rig's clock starts to fall, opening the gap, with 2 us clear at both ends."""
    edges, edge = [], fall + math.floor(start / half_period) * half_period
    while edge <= stop - 2e-6:
        if edge >= start + 2e-6:
            edges.append(edge)
        edge += half_period
    return edges


def run_sine(arguments):
    folder = _directory()
    levels_path = folder / "levels.txt"
    levels = read_table(levels_path)
    current, output = column(levels, "current", levels_path), column(levels, "output", levels_path)
    if len(current) != 2 or current[0] == current[1]:
        raise MeasureError(f"{levels_path}: two different DC levels are needed")
    transimpedance = (output[0] - output[1]) / (current[0] - current[1])
    if transimpedance <= 0:
        raise MeasureError(f"the DC transimpedance is {transimpedance:.4g} ohm")
    wave_path = folder / "wave.txt"
    wave = read_table(wave_path)
    found = harmonics(column(wave, "time", wave_path), column(wave, "out", wave_path), arguments.frequency,
                      arguments.start, arguments.periods, 5)
    _say("gain_db", 20 * math.log10(found[0] / (arguments.amplitude * transimpedance)))
    _say("thd_db", 20 * math.log10(math.sqrt(sum(value ** 2 for value in found[1:])) / found[0]))
    _say("rt_kohm", transimpedance / 1e3)


def run_bandwidth(arguments):
    folder, found = _directory(), []
    for name in arguments.files:
        table = read_table(folder / name)
        found.append(bandwidth(column(table, "frequency", name), column(table, "magnitude", name)))
    _say("bw_khz", min(found) / 1e3)


def run_loop(arguments):
    folder, found, ratios_at_dc = _directory(), [], []
    for case in arguments.cases:
        tables = [read_table(folder / f"{case}_{kind}.txt") for kind in ("voltage", "current")]
        frequency = column(tables[0], "frequency", f"{case}_voltage.txt")
        _same_frequencies(frequency, column(tables[1], "frequency", f"{case}_current.txt"), f"{case} runs")
        ratios = [[complex(a, b) for a, b in zip(column(table, "real", case), column(table, "imaginary", case))]
                  for table in tables]
        gain = [tian(voltage, current) for voltage, current in zip(*ratios)]
        # Printed before the margin, so that a refused case still shows its ratio in the log
        print(f"* {case}: return ratio {gain[0].real:.4g} at {frequency[0]:.4g} Hz")
        margin = phase_margin(frequency, [g.real for g in gain], [g.imag for g in gain])
        print(f"* {case}: {margin:.2f} deg")
        found.append(margin)
        ratios_at_dc.append(gain[0].real)
    _say("return_dc", min(ratios_at_dc))
    _say("pm_deg", min(found))


def _same_frequencies(first, second, what):
    if len(first) != len(second) or any(abs(a - b) > 1e-6 * a for a, b in zip(first, second)):
        raise MeasureError(f"{what} are not on the same frequencies")


def run_noise(arguments):
    folder = _directory()
    amplifier = read_table(folder / "amplifier.txt")
    own_frequency, own = column(amplifier, "frequency", "amplifier.txt"), column(amplifier, "density", "amplifier.txt")
    found = []
    for case in arguments.cases:
        names = [f"{kind}_{case}.txt" for kind in ("noise", "current", "gate")]
        total, current, gate = (read_table(folder / name) for name in names)
        frequency = column(total, "frequency", names[0])
        _same_frequencies(frequency, own_frequency, f"{names[0]} and amplifier.txt")
        for table, name in ((current, names[1]), (gate, names[2])):
            _same_frequencies(frequency, column(table, "frequency", name), f"{names[0]} and {name}")
        response = column(current, "magnitude", names[1])
        if min(response) <= 0:
            raise MeasureError(f"{names[1]}: the response to the stimulus vanishes")
        transfer = [to_gate / to_input for to_gate, to_input in zip(column(gate, "magnitude", names[2]), response)]
        rms = noise_estimate(frequency, column(total, "density", names[0]), own, transfer)
        print(f"* {case} cell: {rms * 1e12:.3f} pA rms (estimate, amplifier floor taken at 100 kHz)")
        found.append(rms)
    _say("in_rms_pa", max(found) * 1e12)


def bias_settling(time, supply, bias, window=20e-6, share=0.02):
    """Settled bias current (mean over the last window) and the time from VDD at 90 % until the bias stays
    within share of it. With VDD at 90 % or more from the start, the time counts from the start."""
    level = 0.9 * max(supply)
    ready = time[0] if supply[0] >= level else first_crossing(time, supply, level)
    final = average(time, bias, time[-1] - window, time[-1])
    if final <= 0:
        raise MeasureError(f"the settled bias current is {final:.4g} A")
    return settle_time(time, bias, ready, final, share * final), final


def run_startup(arguments):
    folder, settles, ratios = _directory(), [], []
    for name in arguments.files:
        table = read_table(folder / name)
        settle, final = bias_settling(*(column(table, key, name) for key in ("time", "vdd", "bias")))
        print(f"* {name}: settled to 2 % after {settle * 1e6:.3g} us at {final * 1e6:.4g} uA")
        if math.isnan(settle):
            raise MeasureError(f"{name}: the bias current is outside the 2 % band at the end of the run")
        settles.append(settle)
        ratios.append(final / arguments.design)
    _say("settle_us", max(settles) * 1e6)
    _say("bias_ratio", min(ratios))
    _say("bias_ratio", max(ratios))


def held_settling(time, held, start, stop, reference, band):
    """Time from start to the first held sample in (start, stop] after which every held sample up to stop lies
    within reference +- band. NaN if the last one lies outside."""
    if band <= 0:
        raise MeasureError("the settling band must be positive")
    inside = [(t, value) for t, value in zip(time, held) if start < t <= stop]
    if len(inside) < 2:
        raise MeasureError(f"{len(inside)} held samples between {start:.6g} and {stop:.6g} s; settling needs two or more")
    if abs(inside[-1][1] - reference) > band:
        return math.nan
    first = inside[-1][0]
    for t, value in reversed(inside):
        if abs(value - reference) > band:
            break
        first = t
    return first - start


def held_band(point_path, share=1e-3):
    """Settling band (V) of share of the full-scale output, from the operating points at FS/2 and zero."""
    table = read_table(point_path)
    full_scale = column(table, "full_scale", point_path)[0]
    half, zero = column(table, "half", point_path)[0], column(table, "zero", point_path)[0]
    if full_scale <= 0:
        raise MeasureError(f"{point_path}: the full scale is {full_scale:.4g} A")
    transimpedance = (half - zero) / (full_scale / 2)
    if transimpedance <= 0:
        raise MeasureError(f"{point_path}: the transimpedance is {transimpedance:.4g} ohm; the output does not follow the input")
    return share * full_scale * transimpedance, transimpedance


def overload_recovery(time, held, events, band):
    """Recovery time (s) after each release to zero input, against the mean of the held samples before the first
    event. events holds (time, input current from then on) in order."""
    if not events or any(later[0] <= earlier[0] for earlier, later in zip(events, events[1:])):
        raise MeasureError("the events must be given in rising time")
    lead = [value for t, value in zip(time, held) if t < events[0][0]]
    if len(lead) < 2:
        raise MeasureError(f"{len(lead)} held samples before the first overload; the settled value needs two")
    reference = sum(lead[-2:]) / 2
    found = []
    for index, (start, current) in enumerate(events):
        if current != 0 or index == 0 or events[index - 1][1] == 0:
            continue
        stop = events[index + 1][0] if index + 1 < len(events) else time[-1]
        found.append((start, events[index - 1][1], held_settling(time, held, start, stop, reference, band)))
    if not found:
        raise MeasureError("no release to zero input among the events")
    return found


def powerup_reference(time, held, ready, band):
    """Settled value after VDD reached 90 %: the mean of the last two held samples, which must lie within the
    band of each other."""
    after = [(t, value) for t, value in zip(time, held) if t > ready]
    if len(after) < 3:
        raise MeasureError(f"{len(after)} held samples after VDD reached 90 %; the settled value needs three or more")
    (_, last_but_one), (_, last) = after[-2:]
    if abs(last - last_but_one) > band:
        raise MeasureError(f"the last two held samples differ by {abs(last - last_but_one) * 1e3:.3g} mV, more than the "
                           f"{band * 1e3:.3g} mV band: the output has not settled by the end of the run")
    return (last + last_but_one) / 2


def powerup_settling(time, held, ready, band, reference=None):
    """Settling time (s) from ready (VDD at 90 %) against reference, by default the run's own settled value."""
    if reference is None:
        reference = powerup_reference(time, held, ready, band)
    return held_settling(time, held, ready, time[-1], reference, band)


def range_settling(time, out, amplifier, events, window=50e-6, floor=10e-6):
    """Worst settling time (s) of OUT within 0.1 % of the new range's full scale after each RANGE edge, and the
    worst excursion of oa (V) beyond its levels before and after the edge, both on one-period means. out is OUT
    less VCM. events holds (time, range after it in uA of full scale, input current, 1 for a RANGE edge and 0 for
    a current step); each event's segment lasts until the next one or the end of the run.

    A segment's settled value is extrapolated from three window means at its end, so a segment that ends still
    moving is refused rather than judged against its own last value. Each range's transimpedance is the slope
    of the settled values against the input current in that range."""
    if not events:
        raise MeasureError("no events")
    if any(later[0] <= earlier[0] for earlier, later in zip(events, events[1:])):
        raise MeasureError("the events are not in time order")
    mean_time, mean = moving_average(time, out, 10e-6)
    amplifier_time, amplifier_mean = moving_average(time, amplifier, 10e-6)
    ends = [event[0] for event in events[1:]] + [time[-1]]
    finals = []
    for (edge, _, _, _), end in zip(events, ends):
        if end - edge < 3 * window + 10e-6:
            raise MeasureError(f"the segment from {edge:.6g} s is too short for three {window:.3g} s windows")
        means = [average(time, out, end - (3 - index) * window, end - (2 - index) * window) for index in range(3)]
        finals.append(settled(means, floor))

    slopes = {}
    for scale in {event[1] for event in events}:
        points = [(current, final) for (_, range_, current, _), final in zip(events, finals) if range_ == scale]
        currents = [current for current, _ in points]
        if max(currents) == min(currents):
            raise MeasureError(f"the {scale:g} uA range is seen at one input current only, so its transimpedance is unknown")
        mean_current = sum(currents) / len(currents)
        mean_final = sum(final for _, final in points) / len(points)
        slopes[scale] = (sum((current - mean_current) * (final - mean_final) for current, final in points)
                         / sum((current - mean_current) ** 2 for current in currents))
        if slopes[scale] <= 0:
            raise MeasureError(f"the transimpedance of the {scale:g} uA range is {slopes[scale]:.4g} ohm")

    worst_settle, worst_glitch, edges = 0.0, 0.0, 0
    for (edge, scale, _, kind), end, final in zip(events, ends, finals):
        if not kind:
            continue
        edges += 1
        band = 1e-3 * slopes[scale] * scale * 1e-6
        inside = [(t, v) for t, v in zip(mean_time, mean) if t < end]
        settle = settle_time([t for t, _ in inside], [v for _, v in inside], edge, final, band)
        if math.isnan(settle):
            raise MeasureError(f"OUT is outside {final:.6g} +- {band:.3g} V at the end of the segment after the RANGE edge at "
                               f"{edge:.6g} s")
        worst_settle = max(worst_settle, settle)
        before = interpolate(amplifier_time, amplifier_mean, edge - 1e-6)
        after = interpolate(amplifier_time, amplifier_mean, end - 1e-6)
        during = [v for t, v in zip(amplifier_time, amplifier_mean) if edge <= t < end]
        worst_glitch = max(worst_glitch, max(during) - max(before, after), min(before, after) - min(during))
    if not edges:
        raise MeasureError("no RANGE edge among the events")
    return worst_settle, worst_glitch


def run_rangestep(arguments):
    folder = _directory()
    events_path, path = folder / "events.txt", folder / "wave.txt"
    events = read_table(events_path)
    rows = list(zip(*(column(events, name, events_path) for name in ("time", "range", "current", "kind"))))
    table = read_table(path)
    settle, glitch = range_settling(column(table, "time", path), column(table, "out", path), column(table, "oa", path), rows)
    _say("settle_us", settle * 1e6)
    _say("glitch_mv", glitch * 1e3)


def _held_samples(folder, case):
    """Held samples of one case and the 0.1 % FS band from its operating points."""
    path = folder / f"held_{case}.txt"
    band, transimpedance = held_band(folder / f"point_{case}.txt")
    table = read_table(path)
    return column(table, "time", path), column(table, "held", path), band, transimpedance


def run_overload(arguments):
    folder, worst = _directory(), 0.0
    for case in arguments.cases:
        time, held, band, transimpedance = _held_samples(folder, case)
        events_path = folder / f"events_{case}.txt"
        events = read_table(events_path)
        rows = list(zip(column(events, "time", events_path), column(events, "current", events_path)))
        found = overload_recovery(time, held, rows, band)
        for release, current, recovery in found:
            print(f"* {case}: release from {current * 1e6:+.3g} uA at {release * 1e6:.1f} us, recovered after "
                  f"{recovery * 1e6:.1f} us (band {band * 1e3:.3f} mV, {transimpedance / 1e3:.4g} kOhm)")
            if math.isnan(recovery):
                raise MeasureError(f"{case}: the held samples are still outside the band at the end of the window "
                                   f"after the release at {release * 1e6:.1f} us")
            worst = max(worst, recovery)
    _say("recover_us", worst * 1e6)


def run_powerup(arguments):
    folder, runs = _directory(), {}
    for case in arguments.cases:
        time, held, band, _ = _held_samples(folder, case)
        ready_path = folder / f"ready_{case}.txt"
        runs[case] = time, held, column(read_table(ready_path), "time", ready_path)[0], band
    reference = None
    if arguments.settled is not None:
        if arguments.settled not in runs:
            raise MeasureError(f"the settled value is to come from {arguments.settled}, which is not among the cases")
        reference = powerup_reference(*runs[arguments.settled])
    worst = 0.0
    for case, (time, held, ready, band) in runs.items():
        settle = powerup_settling(time, held, ready, band, reference)
        print(f"* {case} ramp: VDD at 90 % at {ready * 1e6:.2f} us, settled after {settle * 1e6:.1f} us "
              f"(band {band * 1e3:.3f} mV)")
        if math.isnan(settle):
            raise MeasureError(f"{case} ramp: the held samples do not stay within the band")
        worst = max(worst, settle)
    if reference is not None:
        print(f"* settled value {reference:.6f} V from the last two held samples of the {arguments.settled} ramp")
    _say("settle_us", worst * 1e6)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.py")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("staircase")
    command.add_argument("--full-scale", type=float, required=True)
    command.add_argument("--nominal", type=float, required=True)
    command.set_defaults(run=run_staircase)
    command = commands.add_parser("offset")
    command.add_argument("--fall", type=float, default=4.89e-6, help="time in the period at which PH1 starts to fall")
    command.add_argument("--window", type=float, nargs=2, required=True)
    command.set_defaults(run=run_offset)
    command = commands.add_parser("level")
    command.add_argument("--nominal", type=float, required=True)
    command.set_defaults(run=run_level)
    command = commands.add_parser("conversion")
    command.add_argument("--full-scale", type=float, required=True)
    command.add_argument("--nominal", type=float, required=True)
    command.add_argument("folder")
    command.set_defaults(run=run_conversion)
    command = commands.add_parser("sine")
    command.add_argument("--frequency", type=float, required=True)
    command.add_argument("--amplitude", type=float, required=True)
    command.add_argument("--start", type=float, required=True)
    command.add_argument("--periods", type=int, required=True)
    command.set_defaults(run=run_sine)
    command = commands.add_parser("bandwidth")
    command.add_argument("files", nargs="+")
    command.set_defaults(run=run_bandwidth)
    command = commands.add_parser("loop")
    command.add_argument("cases", nargs="+")
    command.set_defaults(run=run_loop)
    command = commands.add_parser("noise")
    command.add_argument("cases", nargs="+")
    command.set_defaults(run=run_noise)
    command = commands.add_parser("startup")
    command.add_argument("--design", type=float, required=True)
    command.add_argument("files", nargs="+")
    command.set_defaults(run=run_startup)
    command = commands.add_parser("rangestep")
    command.set_defaults(run=run_rangestep)
    command = commands.add_parser("overload")
    command.add_argument("cases", nargs="+")
    command.set_defaults(run=run_overload)
    command = commands.add_parser("powerup")
    command.add_argument("--settled", help="case whose last two held samples give the settled value of every case")
    command.add_argument("cases", nargs="+")
    command.set_defaults(run=run_powerup)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except MeasureError as error:
        print(f"measure.py {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
