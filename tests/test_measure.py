import cmath
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def write(path, text):
    path.write_text(text)
    return path


# READING

def test_table_reads_named_columns(tmp_path):
    table = measure.read_table(write(tmp_path / "t.txt", "time out\n0 1.5\n1e-6 1.25e+00\n"))
    assert table == {"time": [0.0, 1e-6], "out": [1.5, 1.25]}


@pytest.mark.parametrize("text", ["", "time out\n", "time out\n0 1 2\n", "time out\n0 abc\n", "time out\n0 nan\n",
                                  "time time\n0 1\n"])
def test_garbled_table_fails(tmp_path, text):
    with pytest.raises(MeasureError):
        measure.read_table(write(tmp_path / "t.txt", text))


def test_missing_table_and_column_fail(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "absent.txt")
    table = measure.read_table(write(tmp_path / "t.txt", "time out\n0 1\n"))
    with pytest.raises(MeasureError):
        measure.column(table, "oa")


# STAIRCASE

def steps(full_scale=1e-6):
    return [full_scale * (index - 10) / 10 for index in range(21)]


def test_staircase_known_bump_at_centre():
    current = steps()
    output = [1.2e6 * amps for amps in current]
    output[10] += 1e-3
    figures = measure.staircase(current, output, 1e-6, 1e6)
    # A lone bump d at the centre of n symmetric points leaves d (1 - 1/n) from the fitted line.
    assert figures["dev_pct_fs"] == pytest.approx(100 * 1e-3 * 20 / 21 / 1.2, rel=1e-9)
    assert figures["err_pct_fs"] == pytest.approx(20.0, rel=1e-9)
    assert figures["rt_kohm"] == pytest.approx(1200, rel=1e-6)


@pytest.mark.parametrize("first, second", [(0.4e-3, -0.9e-3), (-0.9e-3, 0.4e-3)])
def test_staircase_takes_the_larger_deviation_in_either_order(first, second):
    current = steps(10e-6)
    output = [1e5 * amps for amps in current]
    output[3] += first
    output[17] += second
    deviations = []
    slope, intercept = measure.best_fit(current, output)
    for amps, volts in zip(current, output):
        deviations.append(abs(volts - intercept - slope * amps))
    figures = measure.staircase(current, output, 10e-6, 1e5)
    assert figures["dev_pct_fs"] == pytest.approx(100 * max(deviations) / (slope * 10e-6))
    assert figures["err_pct_fs"] == pytest.approx(100 * 0.9e-3 / 1.0)


@pytest.mark.parametrize("sign", [1, -1])
def test_staircase_sees_a_sampler_that_alternates_with_the_reset_rail(sign):
    current = steps()
    output = [1e6 * amps + sign * (0.3e-3 if index % 2 == 0 else -0.3e-3) for index, amps in enumerate(current)]
    figures = measure.staircase(current, output, 1e-6, 1e6)
    assert figures["sampler_pct_fs"] == pytest.approx(0.03, rel=1e-6)
    assert measure.staircase(current, [1e6 * amps for amps in current], 1e-6, 1e6)["sampler_pct_fs"] == pytest.approx(0)


def test_staircase_refuses_a_falling_output():
    current = steps()
    with pytest.raises(MeasureError):
        measure.staircase(current, [-1e6 * amps for amps in current], 1e-6, 1e6)
    with pytest.raises(MeasureError):
        measure.staircase(current[:2], [0, 1], 1e-6, 1e6)


# OFFSET

def test_transimpedance_of_the_fast_corner():
    transimpedance = 65.5e3
    zero = 1e-9 * transimpedance
    assert measure.transimpedance(zero, zero + 5e-6 * transimpedance, 5e-6) == pytest.approx(transimpedance, rel=1e-9)
    assert measure.transimpedance(zero, zero - 5e-6 * transimpedance, -5e-6) == pytest.approx(transimpedance, rel=1e-9)


def test_transimpedance_needs_a_rising_second_point():
    with pytest.raises(MeasureError):
        measure.transimpedance(1e-4, 1e-4, 5e-6)
    with pytest.raises(MeasureError):
        measure.transimpedance(1e-4, -0.3, 5e-6)
    with pytest.raises(MeasureError):
        measure.transimpedance(1e-4, 0.3, 0)


def exponential_means(final, start, tau, windows=(150e-6, 200e-6, 250e-6, 300e-6)):
    """Means over consecutive windows of final + start exp(-t / tau)."""
    return [final + start * tau * (math.exp(-a / tau) - math.exp(-b / tau)) / (b - a) for a, b in zip(windows, windows[1:])]


@pytest.mark.parametrize("start", [-10e-3, 4e-3])
def test_settled_value_of_an_exponential_from_three_windows(start):
    means = exponential_means(65.5e-6, start, 50e-6)
    assert measure.settled(means) == pytest.approx(65.5e-6, abs=1e-12)
    assert abs(means[-1] - 65.5e-6) > 1e-5


def test_settled_takes_steps_inside_the_floor_as_noise():
    assert measure.settled([1.0, 1.0, 1.0]) == 1.0
    assert measure.settled([1.0, 1.0 + 2e-9, 1.0 - 1e-9], floor=5e-9) == 1.0 - 1e-9
    # A decayed overshoot: the last step is inside the floor and of the other sign.
    assert measure.settled([1.0, 1.1, 1.1 - 1e-9], floor=5e-9) == 1.1 - 1e-9
    with pytest.raises(MeasureError):
        measure.settled([1.0, 1.0 + 2e-9, 1.0 - 1e-9], floor=1e-9)
    with pytest.raises(MeasureError):
        measure.settled([1.0, 1.0, 1.0], floor=-1)


@pytest.mark.parametrize("means", [[1.0, 1.1, 1.3], [0.0, 1.0, 1.95], [0.0, -1.0, -1.92], [1.0, 1.1, 1.2],
                                   [1.0, 1.1, 1.05], [1.0, 0.9, 0.95], [1.0, 1.0, 1.1]])
def test_settled_refuses_growing_slow_and_ringing_steps(means):
    # Steps grow, decay by 0.95 or 0.92 a window, run on as a line, ring, or start in the last window.
    with pytest.raises(MeasureError):
        measure.settled(means)


def test_settled_bounds_its_correction_to_nine_last_steps():
    # Just under the ratio limit the correction is below nine times the last step, never an extrapolation to 1e10.
    means = [0.0, 1e-3, 1e-3 + 0.89e-3]
    found = measure.settled(means)
    assert found == pytest.approx(means[-1] + 0.89e-3 * 0.89 / 0.11, rel=1e-9)
    assert found - means[-1] < 9 * 0.89e-3
    with pytest.raises(MeasureError):
        measure.settled([0.0, 1e-3, 1e-3 + 1e-3 * (1 - 1e-7)])
    with pytest.raises(MeasureError):
        measure.settled([1.0, 1.1])


# WAVEFORMS

def test_average_of_a_triangle():
    time = [index * 1e-6 for index in range(21)]
    volts = [1.0 + (0.01 if index % 2 else -0.01) for index in range(21)]
    assert measure.average(time, volts, 2e-6, 18e-6) == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        measure.average(time, volts, 2e-6, 30e-6)


def test_detrended_ripple_ignores_a_drift():
    time = [index * 0.1e-6 for index in range(1001)]
    volts = [1.5 + 2.0 * t + 0.2e-3 * math.sin(2 * math.pi * 1e5 * t) for t in time]
    _, ripple = measure.detrended(time, volts, 10e-6, 90e-6)
    assert max(ripple) - min(ripple) == pytest.approx(0.4e-3, rel=1e-2)


def test_pair_error_cancels_the_chopping_fundamental_and_a_drift_only():
    time = [index * 0.1e-6 for index in range(1001)]
    fundamental = [1.5 + 1.0 * t + 0.4e-3 * math.sin(2 * math.pi * 1e5 * t) for t in time]
    assert measure.pair_error(time, fundamental, 10e-6, 90e-6) == pytest.approx(0, abs=1e-7)
    second = [v + 0.05e-3 * math.cos(2 * math.pi * 2e5 * t) for t, v in zip(time, fundamental)]
    assert measure.pair_error(time, second, 10e-6, 90e-6) == pytest.approx(0.05e-3, rel=1e-2)


def test_edge_steps_see_a_jump_and_ignore_a_corner():
    time = [index * 10e-9 for index in range(2001)]
    corner = [abs(t - 10e-6) * 1e3 for t in time]
    assert measure.edge_steps(time, corner, [10e-6]) == pytest.approx(0, abs=1e-9)
    jump = [value + (0.02 if t > 10e-6 else 0) for t, value in zip(time, corner)]
    assert measure.edge_steps(time, jump, [10e-6]) == pytest.approx(0.02, rel=1e-3)
    spike = [value + (0.05 if 10.1e-6 < t < 10.2e-6 else 0) for t, value in zip(time, corner)]
    assert measure.edge_steps(time, spike, [10e-6]) == pytest.approx(0.05, rel=0.05)


@pytest.mark.parametrize("width, height, expected", [(0.3e-9, 5e-3, 0.15e-3), (200e-9, 5e-3, 5e-3), (200e-9, -8e-3, 8e-3)])
def test_clock_edge_step_leaves_out_spikes_shorter_than_an_edge(width, height, expected):
    time = sorted({index * 50e-9 for index in range(401)} | {10.1e-6 + index * 0.1e-9 for index in range(-20, 2021)})
    volts = [1.5 + (height if 10.1e-6 <= t < 10.1e-6 + width else 0) for t in time]
    assert measure.edge_steps(time, volts, [10e-6]) == pytest.approx(abs(height), rel=0.02)
    assert measure.clock_edge_step(time, volts, [10e-6]) == pytest.approx(expected, rel=0.05)


def test_edge_steps_and_pair_error_refuse_what_they_cannot_judge():
    time = [index * 10e-9 for index in range(2001)]
    flat = [1.5] * len(time)
    with pytest.raises(MeasureError):
        measure.edge_steps(time, flat, [])
    with pytest.raises(MeasureError):
        measure.edge_steps(time, flat, [19.5e-6])
    with pytest.raises(MeasureError):
        measure.pair_error(time, flat, 2e-6, 16e-6)
    assert measure.pair_error(time, flat, 2e-6, 17e-6) == pytest.approx(0, abs=1e-12)
    assert measure._clock_edges(200e-6, 203e-6) == []


def test_clock_edges_fall_every_half_period_inside_the_window():
    edges = measure._clock_edges(200e-6, 300e-6)
    assert edges[0] == pytest.approx(204.89e-6)
    assert edges[-1] == pytest.approx(294.89e-6)
    assert len(edges) == 19
    assert measure._clock_edges(200e-6, 300e-6, fall=3.99e-6)[0] == pytest.approx(203.99e-6)


def test_harmonics_on_an_uneven_grid():
    time, t = [], 0.0
    while t <= 3e-3:
        time.append(t)
        t += 1e-6 if len(time) % 3 else 2.5e-6
    volts = [1.5 + 0.8 * math.sin(2 * math.pi * 1e3 * t + 0.3) + 0.024 * math.sin(2 * math.pi * 3e3 * t) for t in time]
    found = measure.harmonics(time, volts, 1e3, 0.5e-3, 2, 5)
    assert found[0] == pytest.approx(0.8, rel=1e-4)
    assert found[1] == pytest.approx(0, abs=1e-5)
    assert found[2] == pytest.approx(0.024, rel=1e-3)


def test_settle_time_of_an_exponential():
    time = [index * 1e-6 for index in range(2001)]
    volts = [0.5 + 0.2 * math.exp(-t / 100e-6) for t in time]
    assert measure.settle_time(time, volts, 0, 0.5, 1e-3) == pytest.approx(100e-6 * math.log(200), abs=2e-6)
    assert math.isnan(measure.settle_time(time, volts, 0, 0.6, 1e-3))
    with pytest.raises(MeasureError):
        measure.settle_time(time, volts, 0, 0.5, 0)


def test_moving_average_removes_a_whole_period_of_ripple():
    time = [index * 0.5e-6 for index in range(201)]
    volts = [1.0 + 0.01 * math.sin(2 * math.pi * t / 10e-6) for t in time]
    kept_time, kept = measure.moving_average(time, volts, 10e-6)
    assert kept_time[0] == pytest.approx(10e-6)
    assert max(abs(value - 1.0) for value in kept) < 2e-5


# FREQUENCY RESPONSE

def frequencies(low=1.0, high=1e7, per_decade=40):
    count = int(round(per_decade * math.log10(high / low)))
    return [low * 10 ** (index / per_decade) for index in range(count + 1)]


def test_bandwidth_of_one_and_of_two_poles():
    frequency = frequencies()
    single = [1 / abs(1 + 1j * f / 2e3) for f in frequency]
    assert measure.bandwidth(frequency, single) == pytest.approx(2e3, rel=2e-3)
    double = [1 / abs((1 + 1j * f / 2e3) ** 2) for f in frequency]
    assert measure.bandwidth(frequency, double) == pytest.approx(2e3 * math.sqrt(math.sqrt(2) - 1), rel=2e-3)
    with pytest.raises(MeasureError):
        measure.bandwidth(frequency[:10], single[:10])


def test_phase_margin_of_an_integrator_with_a_second_pole():
    frequency = frequencies()
    gain = [1e6 / (1j * f + 1e-2) / (1 + 1j * f / 1e6) for f in frequency]
    # With the second pole at the unity frequency, x^2 (1 + x^2) = 1 gives the crossing.
    crossing = math.sqrt((math.sqrt(5) - 1) / 2)
    expected = 90 - math.degrees(math.atan(crossing))
    margin = measure.phase_margin(frequency, [g.real for g in gain], [g.imag for g in gain])
    assert margin == pytest.approx(expected, abs=0.2)


def two_crossings(first_lag, second_lag):
    """A loop gain that falls through 1 at 10 kHz, rises above it again and falls through 1 at 200 kHz, with the
    given phase lags (deg) at the two crossings."""
    frequency = frequencies(1, 1e7, 40)
    gain = []
    for f in frequency:
        if f < 1e4:
            magnitude = 1e4 / f
        elif f < 1e5:
            magnitude = 1e4 / f if f < 3e4 else 3e-1 * (f / 3e4) ** 1.2
        else:
            magnitude = max(1e-3, (3e-1 * (1e5 / 3e4) ** 1.2) * (1e5 / f) ** 2)
        lag = first_lag * min(1.0, f / 1e3) if f < 1e5 else second_lag
        gain.append(magnitude * cmath.exp(-1j * math.radians(lag)))
    return frequency, gain


@pytest.mark.parametrize("lags", [(100, 150), (150, 100)])
def test_phase_margin_takes_the_worse_crossing_in_either_order(lags):
    frequency, gain = two_crossings(*lags)
    margin = measure.phase_margin(frequency, [g.real for g in gain], [g.imag for g in gain])
    assert margin == pytest.approx(180 - max(lags), abs=1e-6)


def test_phase_margin_refuses_positive_feedback():
    frequency, gain = two_crossings(100, 100)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, [-g.real for g in gain], [-g.imag for g in gain])


def test_phase_margin_fails_without_a_crossing():
    frequency = frequencies(high=1e3)
    gain = [1e6 / (1 + 1j * f / 1e6) for f in frequency]
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, [g.real for g in gain], [g.imag for g in gain])


# NOISE

def test_power_law_integral_is_exact():
    frequency = frequencies(0.001, 1e6, 5)
    assert measure.integrate_power(frequency, [1 / f for f in frequency], 0.01, 1e3) == pytest.approx(math.log(1e5), rel=1e-9)
    assert measure.integrate_power(frequency, [4.0] * len(frequency), 0.01, 1e3) == pytest.approx(4 * (1e3 - 0.01))
    with pytest.raises(MeasureError):
        measure.integrate_power(frequency, [0.0] * len(frequency), 0.01, 1e3)


def test_noise_estimate_puts_the_chopped_floor_in_place_of_1_over_f():
    frequency = frequencies(0.001, 1e6, 20)
    amplifier = [20e-9 * math.sqrt(1 + 1e3 / f) for f in frequency]
    transfer = [1e-5] * len(frequency)
    other = 0.5e-12
    total = [math.sqrt(other ** 2 + (en * 1e-5) ** 2) for en in amplifier]
    floor = 20e-9 * math.sqrt(1 + 1e3 / 1e5)
    expected = math.sqrt((other ** 2 + (floor * 1e-5) ** 2) * (1e3 - 0.01))
    assert measure.noise_estimate(frequency, total, amplifier, transfer) == pytest.approx(expected, rel=1e-6)


def test_noise_estimate_refuses_an_amplifier_above_the_total():
    frequency = frequencies(0.001, 1e6, 20)
    amplifier = [20e-9] * len(frequency)
    with pytest.raises(MeasureError):
        measure.noise_estimate(frequency, [0.1e-12] * len(frequency), [30e-9 * math.sqrt(1 + 1e3 / f) for f in frequency],
                               [1e-5] * len(frequency))
    with pytest.raises(MeasureError):
        measure.noise_estimate(frequency[:50], [1e-12] * 50, amplifier[:50], [1e-5] * 50)


# BENCH COMMANDS

def table_text(names, rows):
    return " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n"


def printed(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines()
                                                   if " = " in line)}


def staircase_inputs(folder, transimpedance=1e6):
    write(folder / "samples.txt", table_text(["current", "output"], [(amps, transimpedance * amps) for amps in steps()]))
    return ["staircase", "--full-scale", "1e-6", "--nominal", "1e6"]


def offset_inputs(folder, offset_current=1e-9, transimpedance=65.5e3, oa_step=0.0, fall=4.89e-6):
    # The static points carry an un-chopped offset of 0.3 mV, which the chopped windows must not see.
    static_zero = 0.3e-3
    zeros = exponential_means(offset_current * transimpedance, 2e-3, 50e-6)
    write(folder / "points.txt", table_text(["zero1", "zero2", "zero3", "static_zero", "static_point", "static_current"],
                                            [zeros + [static_zero, static_zero + 5e-6 * transimpedance, 5e-6]]))
    rows = []
    for index in range(3001):
        t = index * 0.1e-6
        # oa moves by oa_step 50 ns after every clock edge, up and down in turn.
        edges = math.floor((t - fall - 50e-9) / 5e-6) + 1
        rows.append((t, 1.5 + 0.0002 * math.sin(2 * math.pi * 1e5 * t), 1.5 + oa_step * (edges % 2)))
    write(folder / "wave.txt", table_text(["time", "out", "oa"], rows))
    return ["offset", "--window", "200e-6", "300e-6", "--fall", str(fall)]


def level_text(current, transimpedance, start=2e-3, nominal=None):
    # The means are written against the ideal output, as the deck does.
    ideal = current * (nominal or transimpedance)
    means = exponential_means(transimpedance * current - ideal, start, 50e-6)
    return table_text(["mean1", "mean2", "mean3", "current", "ideal"], [means + [current, ideal]])


def sine_inputs(folder, gain=1.0, transimpedance=1.2e6, third=0.0, levels=(0.5e-6, -0.5e-6)):
    write(folder / "levels.txt", table_text(["current", "output"], [(amps, transimpedance * amps) for amps in levels]))
    rows = []
    for index in range(3001):
        t = index * 1e-6
        fundamental = gain * transimpedance * 1e-6 * math.sin(2 * math.pi * 1e3 * t)
        rows.append((t, 1.5 + fundamental + third * math.sin(2 * math.pi * 3e3 * t)))
    write(folder / "wave.txt", table_text(["time", "out"], rows))
    return ["sine", "--frequency", "1e3", "--amplitude", "1e-6", "--start", "1e-3", "--periods", "2"]


def one_pole(corner):
    return [(f, 1e6 / abs(1 + 1j * f / corner)) for f in frequencies(1, 1e6)]


def bandwidth_inputs(folder, corners=(2e3, 3e3)):
    for name, corner in zip(("phase1.txt", "phase2.txt"), corners):
        write(folder / name, table_text(["frequency", "magnitude"], one_pole(corner)))
    return ["bandwidth", "phase1.txt", "phase2.txt"]


def loop_inputs(folder, seconds=(1e6, 3e6)):
    frequency = frequencies(0.001, 1e7, 10)
    cases = []
    for index, second in enumerate(seconds):
        # Split the loop gain into the two ratios that a 1 kOhm source into a 1 MOhm input would give.
        ratio = 1e3 / 1e6
        for kind in ("voltage", "current"):
            rows = []
            for f in frequency:
                gain = 1e6 / (1j * f + 1e-2) / (1 + 1j * f / second) * (1 + ratio)
                value = gain + ratio if kind == "voltage" else (1 + gain) / ratio
                rows.append((f, value.real, value.imag))
            write(folder / f"case{index}_{kind}.txt", table_text(["frequency", "real", "imaginary"], rows))
        cases.append(f"case{index}")
    return ["loop", *cases]


def noise_inputs(folder, levels=(1e-12, 3e-12)):
    frequency = frequencies(0.001, 1e7, 10)
    write(folder / "amplifier.txt", table_text(["frequency", "density"], [(f, 2e-8) for f in frequency]))
    cases = []
    for index, level in enumerate(levels):
        write(folder / f"noise_case{index}.txt", table_text(["frequency", "density"], [(f, level) for f in frequency]))
        write(folder / f"current_case{index}.txt", table_text(["frequency", "magnitude"], [(f, 1e6) for f in frequency]))
        write(folder / f"gate_case{index}.txt", table_text(["frequency", "magnitude"], [(f, 1) for f in frequency]))
        cases.append(f"case{index}")
    return ["noise", *cases]


# A short RANGE schedule: (time, range after it in uA, input current, 1 for a RANGE edge).
SCHEDULE = [(0.0, 1, 0.5e-6, 0), (1e-3, 10, 0.5e-6, 1), (2e-3, 1, 0.5e-6, 1), (3e-3, 1, -0.5e-6, 0),
            (4e-3, 10, -0.5e-6, 1), (5e-3, 1, -0.5e-6, 1)]


def range_run(schedule=SCHEDULE, taus=None, end=6e-3, offset=0.2e-3, bumps=()):
    """(time, OUT less VCM, oa) of a run that moves to R_T x current + offset exponentially after every event.
    taus gives each event's time constant; bumps are (start, height) of 50 us plateaus added to oa."""
    taus = taus or [50e-6] * len(schedule)
    time = [index * 0.5e-6 for index in range(int(round(end / 0.5e-6)) + 1)]
    out, level = [], None
    for t in time:
        past = [index for index, event in enumerate(schedule) if event[0] <= t][-1]
        targets = [offset + event[2] * (1e6 if event[1] == 1 else 1e5) for event in schedule]
        start = targets[past - 1] if past else targets[0]
        out.append(targets[past] + (start - targets[past]) * math.exp(-(t - schedule[past][0]) / taus[past]))
    oa = [v + sum(height for begin, height in bumps if begin <= t < begin + 50e-6) for t, v in zip(time, out)]
    return time, out, oa


def rangestep_inputs(folder, **options):
    time, out, oa = range_run(**options)
    write(folder / "events.txt", table_text(["time", "range", "current", "kind"], SCHEDULE))
    write(folder / "wave.txt", table_text(["time", "out", "oa"], zip(time, out, oa)))
    return ["rangestep"]


def level_inputs(folder):
    write(folder / "level.txt", level_text(0.5e-6, 1e6))
    return ["level", "--nominal", "1e6"]


COMMANDS = {"staircase": staircase_inputs, "offset": offset_inputs, "level": level_inputs, "sine": sine_inputs, "bandwidth": bandwidth_inputs,
            "loop": loop_inputs, "noise": noise_inputs, "rangestep": rangestep_inputs}


@pytest.mark.parametrize("command", sorted(COMMANDS))
def test_every_command_fails_on_a_missing_or_garbled_input(tmp_path, monkeypatch, capsys, command):
    arguments = COMMANDS[command](tmp_path)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(arguments) == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(arguments) == 0
    for path in sorted(tmp_path.iterdir()):
        text = path.read_text()
        lines = text.splitlines()
        header, first = lines[0].split(), lines[1].split()
        garbled = [
            "",
            lines[0] + "\n",
            text.replace(lines[1], " ".join(["x"] + first[1:]), 1),
            text.replace(lines[1], " ".join(first[:-1]), 1),
            text.replace(lines[0], " ".join(["renamed"] + header[1:]), 1),
        ]
        path.unlink()
        assert measure.main(arguments) == 1, f"{path.name} missing"
        for version in garbled:
            path.write_text(version)
            assert measure.main(arguments) == 1, f"{path.name} garbled as {version[:40]!r}"
        path.write_text(text)
    assert measure.main(arguments) == 0
    capsys.readouterr()


def test_staircase_command_prints_the_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(staircase_inputs(tmp_path, 1.02e6)) == 0
    figures = printed(capsys)
    assert figures["rt_kohm"] == pytest.approx(1020, rel=1e-6)
    assert figures["err_pct_fs"] == pytest.approx(2.0, rel=1e-6)
    assert figures["dev_pct_fs"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("offset_current, oa_step", [(1e-9, 0.0), (-0.4e-9, 3e-3)])
def test_offset_command_prints_the_figures(tmp_path, monkeypatch, capsys, offset_current, oa_step):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(offset_inputs(tmp_path, offset_current, oa_step=oa_step)) == 0
    figures = printed(capsys)
    assert figures["ios_na"] == pytest.approx(offset_current * 1e9, rel=1e-5)
    assert figures["rt_kohm"] == pytest.approx(65.5, rel=1e-6)
    assert figures["ripple_mvpp"] == pytest.approx(0.4, rel=1e-2)
    assert figures["pair_na"] == pytest.approx(0, abs=1e-3)
    assert figures["oa_step_mv"] == pytest.approx(oa_step * 1e3, abs=1e-3)


def test_offset_command_refuses_a_run_that_has_not_settled(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    arguments = offset_inputs(tmp_path)
    path = tmp_path / "points.txt"
    table = measure.read_table(path)
    # A near-linear drift of 1 uV a window, which once extrapolated to 1e10.
    drift = [table["zero1"][0], table["zero1"][0] + 1e-6, table["zero1"][0] + 2e-6 - 1e-15]
    table.update(zero1=[drift[0]], zero2=[drift[1]], zero3=[drift[2]])
    write(path, table_text(list(table), [[values[0] for values in table.values()]]))
    assert measure.main(arguments) == 1
    assert "not settled" in capsys.readouterr().err


def test_offset_command_finds_the_edges_of_a_longer_gap(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(offset_inputs(tmp_path, oa_step=2e-3, fall=3.99e-6)) == 0
    assert printed(capsys)["oa_step_mv"] == pytest.approx(2.0, abs=1e-3)


@pytest.mark.parametrize("gain, third", [(1.0, 0.0), (0.5, 0.012), (0.708, 0.0)])
def test_sine_command_against_the_run_own_transimpedance(tmp_path, monkeypatch, capsys, gain, third):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(sine_inputs(tmp_path, gain, third=third)) == 0
    figures = printed(capsys)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(gain), abs=1e-3)
    assert figures["rt_kohm"] == pytest.approx(1200, rel=1e-9)
    if third:
        assert figures["thd_db"] == pytest.approx(20 * math.log10(third / (gain * 1.2)), abs=0.01)


@pytest.mark.parametrize("levels", [(0.5e-6, -0.5e-6), (-0.5e-6, 0.5e-6)])
def test_sine_command_takes_the_levels_in_either_order(tmp_path, monkeypatch, capsys, levels):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(sine_inputs(tmp_path, 0.9, levels=levels)) == 0
    assert printed(capsys)["gain_db"] == pytest.approx(20 * math.log10(0.9), abs=1e-3)


def test_sine_command_reads_the_gain_against_the_stated_amplitude(tmp_path, monkeypatch, capsys):
    # The same wave judged against twice the amplitude reads 6 dB low; an inverted sine has the same gain.
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    arguments = sine_inputs(tmp_path)
    arguments[arguments.index("--amplitude") + 1] = "2e-6"
    assert measure.main(arguments) == 0
    assert printed(capsys)["gain_db"] == pytest.approx(-20 * math.log10(2), abs=1e-3)
    assert measure.main(sine_inputs(tmp_path, -1.0)) == 0
    assert printed(capsys)["gain_db"] == pytest.approx(0, abs=1e-3)


def test_sine_command_refuses_a_falling_or_single_level(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    arguments = sine_inputs(tmp_path)
    write(tmp_path / "levels.txt", table_text(["current", "output"], [(0.5e-6, -0.6), (-0.5e-6, 0.6)]))
    assert measure.main(arguments) == 1
    write(tmp_path / "levels.txt", table_text(["current", "output"], [(0.5e-6, 0.6), (0.5e-6, 0.6)]))
    assert measure.main(arguments) == 1
    write(tmp_path / "levels.txt", table_text(["current", "output"], [(0.5e-6, 0.6)]))
    assert measure.main(arguments) == 1
    capsys.readouterr()


@pytest.mark.parametrize("corners", [(2e3, 3e3), (3e3, 2e3)])
def test_bandwidth_command_takes_the_lower_phase(tmp_path, monkeypatch, capsys, corners):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(bandwidth_inputs(tmp_path, corners)) == 0
    assert printed(capsys)["bw_khz"] == pytest.approx(2.0, rel=2e-3)


def test_bandwidth_is_taken_at_3_db_of_the_lowest_frequency():
    # A shelf that falls by 6 dB in all: -3 dB lies at sqrt(2) kHz, and -6 dB is never reached.
    frequency = frequencies(1, 1e6)
    shelf = [abs((1 + 1j * f / 2e3) / (1 + 1j * f / 1e3)) for f in frequency]
    assert measure.bandwidth(frequency, shelf) == pytest.approx(1e3 * math.sqrt(2), rel=2e-3)
    with pytest.raises(MeasureError):
        measure.bandwidth(frequency, [0.0] + shelf[1:])


def test_bandwidth_refuses_a_response_that_falls_less_than_3_db():
    frequency = frequencies(1, 1e6)
    shelf = [abs((1 + 1j * f / 1.4e3) / (1 + 1j * f / 1e3)) for f in frequency]
    assert 20 * math.log10(shelf[-1]) == pytest.approx(-2.92, abs=0.01)
    with pytest.raises(MeasureError):
        measure.bandwidth(frequency, shelf)


def test_tian_removes_the_loading_error():
    # An amplifier of gain 100 with 100 kOhm input behind a 4 kOhm source: T = 100 / 1.04.
    gain, into, source = 100.0, 1e5, 4e3
    voltage = gain + source / into
    current = (1 + gain) * into / source
    assert measure.tian(voltage, current) == pytest.approx(gain * into / (into + source), rel=1e-12)
    assert measure.tian(current, voltage) == pytest.approx(measure.tian(voltage, current))


@pytest.mark.parametrize("order", [(1e6, 3e6), (3e6, 1e6)])
def test_loop_command_takes_the_worse_case(tmp_path, monkeypatch, capsys, order):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(loop_inputs(tmp_path, order)) == 0
    margin = printed(capsys)["pm_deg"]
    assert margin == pytest.approx(90 - math.degrees(math.atan(math.sqrt((math.sqrt(5) - 1) / 2))), abs=0.3)


def write_loop_case(folder, name, at_dc, crossing=1e6, second=2e6):
    """Voltage and current ratios of a loop gain at_dc / (1 + jf/fp) / (1 + jf/second) that crosses 1 near
    crossing, as a 1 kOhm source into a 1 MOhm gate would split them."""
    ratio = 1e3 / 1e6
    pole = crossing / abs(at_dc)
    for kind in ("voltage", "current"):
        rows = []
        for f in frequencies(0.001, 1e8, 10):
            true = at_dc / (1 + 1j * f / pole) / (1 + 1j * f / second)
            gain = true * (1 + ratio)
            value = gain + ratio if kind == "voltage" else (1 + gain) / ratio
            rows.append(f"{f:.12e} {value.real:.12e} {value.imag:.12e}")
        write(folder / f"{name}_{kind}.txt", "frequency real imaginary\n" + "\n".join(rows) + "\n")


def printed_figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines() if " = " in line)}


@pytest.mark.parametrize("order", [(2e6, 5e5), (5e5, 2e6)])
def test_loop_command_prints_the_least_return_ratio_at_dc(tmp_path, monkeypatch, capsys, order):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for index, at_dc in enumerate(order):
        write_loop_case(tmp_path, f"case{index}", at_dc)
    assert measure.main(["loop", "case0", "case1"]) == 0
    printed = capsys.readouterr().out
    assert printed_figures(printed)["return_dc"] == pytest.approx(5e5, rel=1e-3)
    assert "* case0: return ratio" in printed and "* case1: return ratio" in printed


def test_loop_command_refuses_a_loop_negative_at_dc(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_loop_case(tmp_path, "good", 2e6)
    write_loop_case(tmp_path, "inverted", -2e6)
    assert measure.main(["loop", "good", "inverted"]) == 1
    captured = capsys.readouterr()
    assert "* inverted: return ratio -2e+06" in captured.out
    assert "return_dc =" not in captured.out and "pm_deg =" not in captured.out
    assert "not negative" in captured.err


def test_loop_command_fails_on_a_missing_or_garbled_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_loop_case(tmp_path, "case0", 2e6)
    (tmp_path / "case0_current.txt").unlink()
    assert measure.main(["loop", "case0"]) == 1
    write_loop_case(tmp_path, "case0", 2e6)
    write(tmp_path / "case0_current.txt", "frequency real imaginary\n1e-3 1 nan\n")
    assert measure.main(["loop", "case0"]) == 1


@pytest.mark.parametrize("order", [(1e-12, 3e-12), (3e-12, 1e-12)])
def test_noise_command_takes_the_worse_case(tmp_path, monkeypatch, capsys, order):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(noise_inputs(tmp_path, order)) == 0
    assert printed(capsys)["in_rms_pa"] == pytest.approx(3 * math.sqrt(1e3 - 0.01), rel=1e-6)


# RANGE STEP

@pytest.mark.parametrize("slow", [1, 2])
def test_range_settling_takes_the_slower_edge_in_either_order(slow):
    taus = [50e-6] * len(SCHEDULE)
    taus[slow] = 100e-6
    time, out, oa = range_run(taus=taus)
    settle, glitch = measure.range_settling(time, out, oa, SCHEDULE)
    # 0.45 V to within 1 mV, with the one-period mean trailing by half a period.
    assert settle == pytest.approx(100e-6 * math.log(450) + 5e-6, abs=8e-6)
    assert glitch == pytest.approx(0, abs=1e-6)


# OVERLOAD AND POWER-UP

def held_times(count, first=252e-6, period=255e-6):
    return [first + index * period for index in range(count)]


def overload_run(slow_first=True):
    """Held samples of a 1 uA range run at 1 MOhm (band 1 mV around 1.5 V) with releases at 765 and 1785 us.
    One release recovers at its second held sample (507 us), the other at its first (252 us)."""
    time = held_times(10)
    slow = [1.5 + 5e-3, 1.5 - 0.9e-3, 1.5 + 0.4e-3]
    fast = [1.5 + 0.6e-3, 1.5 - 0.3e-3, 1.5 + 0.2e-3]
    first, second = (slow, fast) if slow_first else (fast, slow)
    held = [1.5001, 1.4999, 3.2, *first, -0.2, *second]
    events = [(510e-6, 2e-6), (765e-6, 0.0), (1530e-6, -2e-6), (1785e-6, 0.0)]
    return time, held, events


@pytest.mark.parametrize("slow_first", [True, False])
def test_overload_recovery_of_each_release_in_either_order(slow_first):
    time, held, events = overload_run(slow_first)
    found = measure.overload_recovery(time, held, events, 1e-3)
    recoveries = [recovery for _, _, recovery in found]
    expected = [507e-6, 252e-6] if slow_first else [252e-6, 507e-6]
    assert recoveries == pytest.approx(expected, abs=1e-9)
    assert [current for _, current, _ in found] == [2e-6, -2e-6]


def test_overload_recovery_counts_from_the_last_sample_outside_the_band():
    time, held, events = overload_run()
    held[3:6] = [1.5 + 0.2e-3, 1.5 - 1.2e-3, 1.5 + 0.1e-3]
    assert measure.overload_recovery(time, held, events, 1e-3)[0][2] == pytest.approx(762e-6, abs=1e-9)
    held[5] = 1.5 + 1.1e-3
    assert math.isnan(measure.overload_recovery(time, held, events, 1e-3)[0][2])


def test_overload_recovery_needs_a_lead_in_and_ordered_events():
    time, held, events = overload_run()
    with pytest.raises(MeasureError):
        measure.overload_recovery(time, held, [(300e-6, 2e-6), *events[1:]], 1e-3)
    with pytest.raises(MeasureError):
        measure.overload_recovery(time, held, [events[1], events[0], *events[2:]], 1e-3)
    with pytest.raises(MeasureError):
        measure.overload_recovery(time, held, events, 0)


def test_held_band_is_a_thousandth_of_the_full_scale_output(tmp_path):
    path = write(tmp_path / "point.txt", "full_scale half zero\n1e-06 2.2 1.5\n")
    band, transimpedance = measure.held_band(path)
    assert transimpedance == pytest.approx(1.4e6, rel=1e-9)
    assert band == pytest.approx(1.4e-3, rel=1e-9)
    write(path, "full_scale half zero\n1e-06 0.8 1.5\n")
    with pytest.raises(MeasureError):
        measure.held_band(path)


def write_overload(folder, time, held, events, half=2.0):
    write(folder / "point_r1.txt", f"full_scale half zero\n1e-06 {half} 1.5\n")
    write(folder / "held_r1.txt", "time held\n" + "\n".join(f"{t:.9e} {v:.9e}" for t, v in zip(time, held)) + "\n")
    write(folder / "events_r1.txt", "time current\n" + "\n".join(f"{t:.9e} {i:.9e}" for t, i in events) + "\n")


def test_overload_command_prints_the_worst_recovery(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_overload(tmp_path, *overload_run(slow_first=False))
    assert measure.main(["overload", "r1"]) == 0
    assert printed_figures(capsys.readouterr().out)["recover_us"] == pytest.approx(507, abs=1e-3)
    # At half the transimpedance the band is 0.5 mV, and the slow release needs three samples
    write_overload(tmp_path, *overload_run(slow_first=False), half=1.75)
    assert measure.main(["overload", "r1"]) == 0
    assert printed_figures(capsys.readouterr().out)["recover_us"] == pytest.approx(762, abs=1e-3)


def test_overload_command_fails_when_a_release_never_recovers(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    time, held, events = overload_run()
    held[-1] = 1.5 - 2e-3
    write_overload(tmp_path, time, held, events)
    assert measure.main(["overload", "r1"]) == 1
    assert "recover_us" not in capsys.readouterr().out


def test_overload_command_fails_on_missing_or_garbled_input(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_overload(tmp_path, *overload_run())
    (tmp_path / "events_r1.txt").unlink()
    assert measure.main(["overload", "r1"]) == 1
    write_overload(tmp_path, *overload_run())
    write(tmp_path / "held_r1.txt", "time held\n2.52e-4 1.5\n5.07e-4 x\n")
    assert measure.main(["overload", "r1"]) == 1
    write_overload(tmp_path, *overload_run())
    assert measure.main(["overload", "r1", "r0"]) == 1


def powerup_run(first_in=2):
    """Held samples of a ramp that reaches 90 % at 9 us, in a 1 mV band around 1.5 V from sample first_in on."""
    time = held_times(6)
    held = [0.3, 1.2, 1.5 + 4e-3, 1.5 - 2e-3, 1.5 + 0.3e-3, 1.5 - 0.3e-3]
    for index in range(first_in, 6):
        held[index] = 1.5 + (0.3e-3 if index % 2 == 0 else -0.3e-3)
    return time, held


@pytest.mark.parametrize("first_in", [2, 4])
def test_powerup_settling_from_ninety_percent(first_in):
    time, held = powerup_run(first_in)
    assert measure.powerup_settling(time, held, 9e-6, 1e-3) == pytest.approx(time[first_in] - 9e-6, abs=1e-12)


def test_powerup_settling_sees_an_excursion_of_either_sign():
    time, held = powerup_run(2)
    for error in (1.2e-3, -1.2e-3):
        held[3] = 1.5 + error
        assert measure.powerup_settling(time, held, 9e-6, 1e-3) == pytest.approx(time[4] - 9e-6, abs=1e-12)


def test_powerup_settling_refuses_a_run_that_has_not_settled():
    time, held = powerup_run(2)
    held[-1] = 1.5 + 2e-3
    with pytest.raises(MeasureError):
        measure.powerup_settling(time, held, 9e-6, 1e-3)
    with pytest.raises(MeasureError):
        measure.powerup_settling(time[:3], held[:3], 9e-6, 1e-3)


def write_powerup(folder, case, time, held, ready, half=2.0):
    write(folder / f"point_{case}.txt", f"full_scale half zero\n1e-06 {half} 1.5\n")
    write(folder / f"ready_{case}.txt", f"time\n{ready:.9e}\n")
    write(folder / f"held_{case}.txt", "time held\n" + "\n".join(f"{t:.9e} {v:.9e}" for t, v in zip(time, held)) + "\n")


@pytest.mark.parametrize("order", [(2, 4), (4, 2)])
def test_powerup_command_prints_the_worse_ramp(tmp_path, monkeypatch, capsys, order):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for case, first_in in zip(("fast", "slow"), order):
        write_powerup(tmp_path, case, *powerup_run(first_in), 9e-6)
    assert measure.main(["powerup", "fast", "slow"]) == 0
    assert printed_figures(capsys.readouterr().out)["settle_us"] == pytest.approx((held_times(6)[4] - 9e-6) * 1e6, abs=1e-6)


def test_powerup_command_fails_on_missing_or_garbled_input(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_powerup(tmp_path, "fast", *powerup_run(2), 9e-6)
    assert measure.main(["powerup", "fast", "slow"]) == 1
    write(tmp_path / "ready_fast.txt", "time\n")
    assert measure.main(["powerup", "fast"]) == 1
    write_powerup(tmp_path, "fast", *powerup_run(2), 9e-6, half=1.5)
    assert measure.main(["powerup", "fast"]) == 1



def test_powerup_settling_against_a_given_settled_value():
    time, held = powerup_run(2)
    time, held = time[:4], held[:4]
    assert measure.powerup_settling(time, held, 9e-6, 1e-3, reference=1.5) == pytest.approx(time[2] - 9e-6, abs=1e-12)
    assert measure.powerup_settling(time, held, 9e-6, 1e-3, reference=1.5 - 0.8e-3) == pytest.approx(time[3] - 9e-6, abs=1e-12)
    assert math.isnan(measure.powerup_settling(time, held, 9e-6, 1e-3, reference=1.5 + 1.5e-3))
    with pytest.raises(MeasureError):
        measure.powerup_settling(time[:1], held[:1], 9e-6, 1e-3, reference=1.5)


def fast_ramp(last=0.4e-3):
    """Four held samples of a fast ramp that ends 0.4 mV above the slow ramp's settled 1.5 V, and 1.2 mV above
    it one sample earlier: in its own band at the third sample, in the slow ramp's at the fourth."""
    time = held_times(4)
    return time, [3.3, 1.6, 1.5 + 1.2e-3, 1.5 + last]


def test_powerup_command_takes_the_settled_value_from_the_named_ramp(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_powerup(tmp_path, "fast", *fast_ramp(), 9e-6)
    write_powerup(tmp_path, "slow", *powerup_run(2), 9e-6)
    assert measure.main(["powerup", "fast", "slow"]) == 0
    assert printed_figures(capsys.readouterr().out)["settle_us"] == pytest.approx(762 - 9, abs=1e-6)
    assert measure.main(["powerup", "--settled", "slow", "fast", "slow"]) == 0
    assert printed_figures(capsys.readouterr().out)["settle_us"] == pytest.approx(1017 - 9, abs=1e-6)


def test_powerup_command_fails_when_the_short_ramp_ends_outside_the_band(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_powerup(tmp_path, "fast", *fast_ramp(last=1.1e-3), 9e-6)
    write_powerup(tmp_path, "slow", *powerup_run(2), 9e-6)
    assert measure.main(["powerup", "--settled", "slow", "fast", "slow"]) == 1
    assert measure.main(["powerup", "--settled", "medium", "fast", "slow"]) == 1
    write_powerup(tmp_path, "fast", *fast_ramp(), 9e-6)
    time, held = powerup_run(2)
    held[-1] = 1.5 + 2e-3
    write_powerup(tmp_path, "slow", time, held, 9e-6)
    assert measure.main(["powerup", "--settled", "slow", "fast", "slow"]) == 1
    assert "settle_us" not in capsys.readouterr().out


# START-UP

def startup_run(final=1.2e-6, tau=2e-6, start=5e-6, ramp=10e-6, sign=1, over=False):
    """VDD ramps linearly to 3.3 V in ramp (90 % at 0.9 ramp); the bias rises from start as an exponential."""
    time = [index * 0.05e-6 for index in range(4001)]
    supply = [3.3 * min(1.0, t / ramp) if ramp > 0 else 3.3 for t in time]
    bias = []
    for t in time:
        decay = math.exp(-(t - start) / tau) if t > start else 1.0
        bias.append(sign * final * (1 + decay if over else 1 - decay))
    return time, supply, bias


def test_bias_settling_counts_from_ninety_percent_of_vdd():
    settle, final = measure.bias_settling(*startup_run())
    assert final == pytest.approx(1.2e-6, rel=1e-9)
    assert settle == pytest.approx(5e-6 + 2e-6 * math.log(50) - 9e-6, abs=0.06e-6)


def test_bias_settling_is_the_same_from_above_and_below():
    below, _ = measure.bias_settling(*startup_run())
    above, _ = measure.bias_settling(*startup_run(over=True))
    assert above == pytest.approx(below, abs=0.06e-6)


def test_bias_settling_with_vdd_up_from_the_start():
    settle, _ = measure.bias_settling(*startup_run(start=0, ramp=0))
    assert settle == pytest.approx(2e-6 * math.log(50), abs=0.06e-6)


def test_bias_settling_refuses_a_negative_current():
    with pytest.raises(MeasureError):
        measure.bias_settling(*startup_run(sign=-1))


def write_startup(folder, name, time, supply, bias):
    rows = "\n".join(f"{t:.9e} {v:.9e} {i:.9e}" for t, v, i in zip(time, supply, bias))
    write(folder / name, "time vdd bias\n" + rows + "\n")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_startup_command_takes_the_slower_run_and_both_ends_of_the_ratio(tmp_path, monkeypatch, capsys, order):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    runs = [startup_run(final=1.2e-6, tau=2e-6), startup_run(final=0.8e-6, tau=4e-6)]
    names = []
    for index in order:
        names.append(f"run{index}.txt")
        write_startup(tmp_path, names[-1], *runs[index])
    assert measure.main(["startup", "--design", "1e-6", *names]) == 0
    lines = [line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line]
    assert [name for name, _ in lines] == ["settle_us", "bias_ratio", "bias_ratio"]
    assert float(lines[0][1]) == pytest.approx((5e-6 + 4e-6 * math.log(50) - 9e-6) * 1e6, abs=0.06)
    assert float(lines[1][1]) == pytest.approx(0.8, rel=1e-6)
    assert float(lines[2][1]) == pytest.approx(1.2, rel=1e-6)


def test_startup_command_fails_on_missing_or_garbled_input(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_startup(tmp_path, "ramp.txt", *startup_run())
    assert measure.main(["startup", "--design", "1e-6", "ramp.txt", "absent.txt"]) == 1
    write(tmp_path / "ramp.txt", "time vdd\n0 0\n1e-6 3.3\n")
    assert measure.main(["startup", "--design", "1e-6", "ramp.txt"]) == 1
    time, supply, bias = startup_run()
    bias[-1] = 2e-6
    write_startup(tmp_path, "ramp.txt", time, supply, bias)
    assert measure.main(["startup", "--design", "1e-6", "ramp.txt"]) == 1
def test_range_settling_ignores_the_vcm_level_and_a_one_sided_schedule():
    schedule = [(0.0, 1, 0.5e-6, 0), (1e-3, 10, 0.5e-6, 1), (2e-3, 1, 0.5e-6, 1), (3e-3, 1, 0.0, 0),
                (4e-3, 10, 0.0, 1), (5e-3, 1, 0.0, 1)]
    taus = [50e-6, 50e-6, 120e-6, 50e-6, 50e-6, 50e-6]
    time, out, oa = range_run(schedule, taus)
    expected = 120e-6 * math.log(450) + 5e-6
    assert measure.range_settling(time, out, oa, schedule)[0] == pytest.approx(expected, abs=8e-6)
    absolute = [1.5 + value for value in out]
    assert measure.range_settling(time, absolute, oa, schedule)[0] == pytest.approx(expected, abs=8e-6)


def test_range_settling_band_follows_the_run_own_transimpedance():
    # Both ranges 1.39 times their nominal value widen the band in proportion: 0.625 V settles to 1.39 mV.
    schedule = [(0.0, 1, 0.5e-6, 0), (1e-3, 10, 0.5e-6, 1), (2e-3, 1, 0.5e-6, 1), (3e-3, 1, -0.5e-6, 0),
                (4e-3, 10, -0.5e-6, 1), (5e-3, 1, -0.5e-6, 1)]
    taus = [50e-6, 50e-6, 100e-6, 50e-6, 50e-6, 50e-6]
    time, out, oa = range_run(schedule, taus)
    scaled = [1.39 * value for value in out]
    settle = measure.range_settling(time, scaled, oa, schedule)[0]
    assert settle == pytest.approx(100e-6 * math.log(0.45 / 1e-3) + 5e-6, abs=8e-6)


@pytest.mark.parametrize("tau", [400e-6, 600e-6])
def test_range_settling_refuses_a_segment_that_ends_unsettled(tau):
    # Judged against its own end, such a segment would pass; its settled value lies 0.03 V or more away.
    taus = [50e-6] * len(SCHEDULE)
    taus[2] = tau
    time, out, oa = range_run(taus=taus)
    with pytest.raises(MeasureError):
        measure.range_settling(time, out, oa, SCHEDULE)


@pytest.mark.parametrize("depths", [(5e-3, 12e-3), (12e-3, 5e-3)])
def test_range_glitch_is_the_worst_excursion_in_either_order(depths):
    # Each edge from the 1 uA range gets a plateau beyond both of its levels, 700 us after it: down from +FS/2 and
    # up from -FS/2. A larger one between the levels does not count.
    bumps = [(1.7e-3, -depths[0]), (4.7e-3, depths[1]), (2.7e-3, -0.1)]
    time, out, oa = range_run(bumps=bumps)
    assert measure.range_settling(time, out, oa, SCHEDULE)[1] == pytest.approx(12e-3, rel=1e-3)


def test_range_settling_refuses_a_schedule_it_cannot_judge():
    time, out, oa = range_run()
    with pytest.raises(MeasureError):
        measure.range_settling(time, out, oa, [])
    with pytest.raises(MeasureError):
        measure.range_settling(time, out, oa, [SCHEDULE[1], SCHEDULE[0], *SCHEDULE[2:]])
    with pytest.raises(MeasureError):
        measure.range_settling(time, out, oa, [(event[0], event[1], event[2], 0) for event in SCHEDULE])
    with pytest.raises(MeasureError):
        measure.range_settling(time, out, oa, [(event[0], event[1], 0.5e-6, event[3]) for event in SCHEDULE])
    with pytest.raises(MeasureError):
        measure.range_settling(time, out, oa, [*SCHEDULE, (5.95e-3, 10, 0.0, 1)])


# CONVERSION

def test_level_command_prints_the_settled_output(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write(tmp_path / "level.txt", level_text(-0.5e-6, 1.02e6))
    assert measure.main(["level", "--nominal", "1e6"]) == 0
    figures = printed(capsys)
    assert figures["in_ua"] == pytest.approx(-0.5, rel=1e-9)
    assert figures["out_mv"] == pytest.approx(-510, abs=1e-6)


@pytest.mark.parametrize("order", [(0, 1, 2, 3, 4), (4, 3, 2, 1, 0)])
def test_conversion_command_fits_the_levels_in_any_order(tmp_path, monkeypatch, capsys, order):
    currents = [-10e-6, -5e-6, 0.0, 5e-6, 10e-6]
    for run, index in enumerate(order):
        folder = tmp_path / f"run{run}"
        folder.mkdir()
        write(folder / "level.txt", level_text(currents[index], 0.98e5, nominal=1e5))
        if index == 4:
            # The +FS end sits 0.2 % FS above the line through the others.
            table = measure.read_table(folder / "level.txt")
            means = [table[f"mean{number}"][0] + 0.002 * 0.98e5 * 10e-6 for number in (1, 2, 3)]
            write(folder / "level.txt", table_text(list(table), [means + table["current"] + table["ideal"]]))
    assert measure.main(["conversion", "--full-scale", "10e-6", "--nominal", "1e5", str(tmp_path)]) == 0
    figures = printed(capsys)
    slope = 0.98e5 * (1 + 0.002 * 10e-6 ** 2 / sum(amps ** 2 for amps in currents))
    assert figures["rt_kohm"] == pytest.approx(slope / 1e3, rel=1e-6)
    assert figures["err_pct_fs"] == pytest.approx(2.0, rel=1e-3)
    assert figures["dev_pct_fs"] == pytest.approx(0.4 * 0.2 * 0.98e5 / slope, rel=1e-3)


def test_conversion_command_refuses_too_few_or_unsettled_levels(tmp_path, monkeypatch, capsys):
    for index, current in enumerate([-1e-6, 0.0]):
        folder = tmp_path / f"run{index}"
        folder.mkdir()
        write(folder / "level.txt", level_text(current, 1e6))
    arguments = ["conversion", "--full-scale", "1e-6", "--nominal", "1e6", str(tmp_path)]
    assert measure.main(arguments) == 1
    folder = tmp_path / "run2"
    folder.mkdir()
    write(folder / "level.txt", table_text(["mean1", "mean2", "mean3", "current", "ideal"], [(0.5, 0.6, 0.7, 1e-6, 1.0)]))
    assert measure.main(arguments) == 1
    write(folder / "level.txt", "mean1 mean2 current ideal\n0.5 0.6 1e-6 1.0\n")
    assert measure.main(arguments) == 1
    write(folder / "level.txt", level_text(1e-6, 1e6))
    assert measure.main(arguments) == 0
    capsys.readouterr()
