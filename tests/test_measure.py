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

def test_offset_of_one_nanoamp_at_the_fast_transimpedance():
    transimpedance = 65.5e3
    zero = 1e-9 * transimpedance
    point = zero + 5e-6 * transimpedance
    current, found = measure.offset(zero, point, 5e-6)
    assert current == pytest.approx(1e-9, rel=1e-6)
    assert found == pytest.approx(transimpedance, rel=1e-9)
    current, _ = measure.offset(-zero, point - 2 * zero, 5e-6)
    assert current == pytest.approx(-1e-9, rel=1e-6)


def test_offset_needs_a_rising_second_point():
    with pytest.raises(MeasureError):
        measure.offset(1e-4, 1e-4, 5e-6)
    with pytest.raises(MeasureError):
        measure.offset(1e-4, 0.3, 0)


@pytest.mark.parametrize("start", [-10e-3, 4e-3])
def test_settled_value_of_an_exponential_from_three_windows(start):
    final, tau = 65.5e-6, 50e-6

    def mean(a, b):
        return final + start * tau * (math.exp(-a / tau) - math.exp(-b / tau)) / (b - a)

    means = [mean(150e-6, 200e-6), mean(200e-6, 250e-6), mean(250e-6, 300e-6)]
    assert measure.settled(means) == pytest.approx(final, abs=1e-12)
    assert abs(means[-1] - final) > 1e-5


def test_settled_keeps_the_last_mean_unless_the_decay_is_geometric():
    assert measure.settled([1.0, 1.0, 1.0]) == 1.0
    assert measure.settled([1.0, 1.1, 1.3]) == 1.3
    assert measure.settled([1.0, 1.1, 1.05]) == 1.05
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

def test_offset_command_prints_the_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    transimpedance = 65.5e3
    zero = 1e-9 * transimpedance
    point = zero + 5e-6 * transimpedance
    # Window means of a decay that has not settled yet: each differs from the last by half.
    zeros = [zero + 40e-6, zero + 20e-6, zero + 10e-6]
    points = [point - 4e-3, point - 2e-3, point - 1e-3]
    write(tmp_path / "points.txt", "zero1 zero2 zero3 point1 point2 point3 current\n"
          + " ".join(f"{value:.12e}" for value in zeros + points) + " 5e-06\n")
    lines = ["time out oa"]
    for index in range(6001):
        t = index * 0.1e-6
        lines.append(f"{t:.9e} {1.5 + 0.0002 * math.sin(2 * math.pi * 1e5 * t):.9e} 1.5")
    write(tmp_path / "wave.txt", "\n".join(lines) + "\n")
    assert measure.main(["offset", "--window", "100e-6", "500e-6"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["ios_na"]) == pytest.approx(1.0, rel=1e-4)
    assert float(printed["rt_kohm"]) == pytest.approx(65.5, rel=1e-6)
    assert float(printed["ripple_mvpp"]) == pytest.approx(0.4, rel=1e-2)
    assert float(printed["pair_na"]) == pytest.approx(0, abs=1e-3)
    assert float(printed["oa_step_mv"]) == pytest.approx(0, abs=1e-6)


def test_commands_fail_on_missing_input(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["staircase", "--full-scale", "1e-6", "--nominal", "1e6"]) == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["staircase", "--full-scale", "1e-6", "--nominal", "1e6"]) == 1
    write(tmp_path / "samples.txt", "current output\n1e-6 x\n")
    assert measure.main(["staircase", "--full-scale", "1e-6", "--nominal", "1e6"]) == 1


def test_tian_removes_the_loading_error():
    # An amplifier of gain 100 with 100 kOhm input behind a 4 kOhm source: T = 100 / 1.04.
    gain, into, source = 100.0, 1e5, 4e3
    voltage = gain + source / into
    current = (1 + gain) * into / source
    assert measure.tian(voltage, current) == pytest.approx(gain * into / (into + source), rel=1e-12)
    assert measure.tian(current, voltage) == pytest.approx(measure.tian(voltage, current))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_loop_and_noise_commands_take_the_worse_case(tmp_path, monkeypatch, capsys, order):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    frequency = frequencies(0.001, 1e7, 10)
    cases = []
    for index, second in zip(order, (1e6, 3e6)):
        # Split the loop gain into the two ratios that a 1 kOhm source into a 1 MOhm input would give.
        ratio = 1e3 / 1e6
        for kind in ("voltage", "current"):
            rows = []
            for f in frequency:
                true = 1e6 / (1j * f + 1e-2) / (1 + 1j * f / second)
                gain = true * (1 + ratio)
                value = gain + ratio if kind == "voltage" else (1 + gain) / ratio
                rows.append(f"{f:.12e} {value.real:.12e} {value.imag:.12e}")
            write(tmp_path / f"case{index}_{kind}.txt", "frequency real imaginary\n" + "\n".join(rows) + "\n")
        cases.append(f"case{index}")
    assert measure.main(["loop", *cases]) == 0
    margin = float(capsys.readouterr().out.splitlines()[-1].split(" = ")[1])
    assert margin == pytest.approx(90 - math.degrees(math.atan(math.sqrt((math.sqrt(5) - 1) / 2))), abs=0.3)
    write(tmp_path / "amplifier.txt", "frequency density\n" + "\n".join(f"{f:.9e} 2e-08" for f in frequency) + "\n")
    cases = []
    for index, level in zip(order, (1e-12, 3e-12)):
        write(tmp_path / f"noise_case{index}.txt", "frequency density\n" + "\n".join(f"{f:.9e} {level:.9e}" for f in frequency) + "\n")
        write(tmp_path / f"current_case{index}.txt", "frequency magnitude\n" + "\n".join(f"{f:.9e} 1e+06" for f in frequency) + "\n")
        write(tmp_path / f"gate_case{index}.txt", "frequency magnitude\n" + "\n".join(f"{f:.9e} 1" for f in frequency) + "\n")
        cases.append(f"case{index}")
    assert measure.main(["noise", *cases]) == 0
    rms = float(capsys.readouterr().out.splitlines()[-1].split(" = ")[1])
    assert rms == pytest.approx(3 * math.sqrt(1e3 - 0.01), rel=1e-6)


def test_range_settling_on_a_synthetic_run():
    time = [index * 0.5e-6 for index in range(6001)]
    events = [(0.0, 1.0, 0.5e-6, 0), (1e-3, 10.0, 0.5e-6, 1), (2e-3, 1.0, 0.5e-6, 1)]

    def level(t):
        if t < 1e-3:
            return 0.5
        if t < 2e-3:
            return 0.05 + 0.45 * math.exp(-(t - 1e-3) / 50e-6)
        return 0.5 - 0.45 * math.exp(-(t - 2e-3) / 100e-6)

    out = [level(t) for t in time]
    settle, glitch = measure.range_settling(time, out, out, events)
    # The 10 uA range settles to 1 mV of a 1 V full scale, the 1 uA range to 1 mV as well, and the slower one counts.
    assert settle == pytest.approx(100e-6 * math.log(450) + 5e-6, abs=8e-6)
    assert glitch == pytest.approx(0, abs=1e-6)
