import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import bench, fit  # noqa: E402
from model.frontend import CHOP_HZ, FrontEnd, Range, cell_admittance  # noqa: E402


def front_end(resistance=1e6, loop_gain=1e12, string=None, **changes):
    stage = dict(full_scale=1e-6, string=string or (0.0, resistance, 0.0, 0.0), force_ohm=1e3,
                 feedback_cap=47e-12, string_noise=0.0, string_flicker=0.0, temp_coeff=-2300e-6, leakage=0.0)
    stage.update(changes.pop("stage", {}))
    values = dict(temperature=0.0, loop_gain=loop_gain, ota_floor=0.0, prechop_offset=0.0, residual_offset=0.0,
                  lowpass_noise=0.0,
                  lowpass_flicker=0.0, lowpass_at_chop=0.01, ranges={"1u": Range(**stage)})
    values.update(changes)
    return FrontEnd(**values)


# TRANSIMPEDANCE

@pytest.mark.parametrize("resistance", [1e6, 2e6, 1e5])
def test_transimpedance_is_the_string(resistance):
    assert front_end(resistance).transimpedance("1u") == pytest.approx(resistance, rel=1e-9)


def test_finite_loop_gain_lowers_transimpedance():
    model = front_end(1e6, loop_gain=1e3)
    assert model.transimpedance("1u") == pytest.approx(1e6 - (1e6 + 1e3) / 1e3, rel=1e-12)


@pytest.mark.parametrize("square", [3e9, -3e9])
def test_cubic_term_counts_and_square_term_cancels(square):
    model = front_end(string=(1e-3, 1e6, square, 4e16))
    assert model.transimpedance("1u") == pytest.approx(1e6 + 4e16 * 0.5e-6**2, rel=1e-9)


def test_temperature_moves_the_output_by_its_coefficient():
    model = front_end(1e6)
    warm = model.output("1u", 1e-6, temperature=model.temperature + 10)
    assert warm == pytest.approx(1.0 * (1 - 0.023), rel=1e-9)


def test_linearity_error_of_a_cubic():
    model = front_end(string=(0.0, 1e6, 0.0, 4e16))
    expected = (4e16 * 1e-18 - 4e16 * 0.25e-12 * 1e-6) / (model.transimpedance("1u") * 1e-6)
    assert model.linearity_error("1u", 1e-6) == pytest.approx(expected, rel=1e-9)


def test_value_at_a_frequency_interpolates_in_log_frequency():
    frequency = [1e4, 1e5, 1e6]
    assert fit.at_frequency(frequency, [4.0, 2.0, 1.0], 1e5) == pytest.approx(2.0)
    assert fit.at_frequency(frequency, [4.0, 2.0, 1.0], 10**4.5) == pytest.approx(3.0)


@pytest.mark.parametrize("top", [5e4, 9.9e4])
def test_value_at_a_frequency_outside_the_spectrum_fails(top):
    with pytest.raises(fit.FitError):
        fit.at_frequency([1e3, top], [1.0, 1.0], CHOP_HZ)


def test_value_at_a_frequency_needs_rising_frequencies():
    with pytest.raises(fit.FitError):
        fit.at_frequency([1e6, 1e3], [1.0, 1.0], CHOP_HZ)


# OFFSET AND RIPPLE

@pytest.mark.parametrize("pump, leakage", [(1e-9, 0.2e-9), (0.2e-9, 1e-9), (-1e-9, 0.0)])
def test_offset_is_minus_what_enters_we(pump, leakage):
    model = front_end(pump_current=pump, stage={"leakage": leakage})
    assert model.offset_current("1u") == pytest.approx(-(pump + leakage), abs=1e-15)


@pytest.mark.parametrize("resistance, residual", [(1e6, 20e-6), (1e5, 20e-6), (1e6, -5e-6)])
def test_residual_voltage_reads_over_the_transimpedance(resistance, residual):
    model = front_end(resistance, residual_offset=residual, pump_current=0.1e-9)
    assert model.offset_current("1u") == pytest.approx(residual / resistance - 0.1e-9, abs=1e-16)


def test_residual_voltage_drives_the_cell_as_well():
    model = front_end(1e5, residual_offset=20e-6, pump_current=0.0)
    extra = model.offset_with_cell("1u") - model.offset_current("1u")
    assert extra == pytest.approx(20e-6 / 1.001e6, rel=1e-9, abs=0)


def test_offset_needs_the_pumping_run():
    with pytest.raises(ValueError):
        front_end().offset_current("1u")


def test_ripple_is_offset_times_noise_gain_through_the_filter():
    model = front_end(prechop_offset=-1e-3)
    feedback = 1e6 / (1 + 2j * math.pi * CHOP_HZ * 1e6 * 47e-12)
    expected = 2 * 1e-3 * abs(1 + feedback * complex(cell_admittance(CHOP_HZ))) * 0.01
    assert model.ripple_pp("1u") == pytest.approx(expected, rel=1e-9)
    assert 15 < expected / 2e-5 < 25


# NOISE

def test_white_noise_integrates_to_density_times_bandwidth():
    model = front_end(stage={"string_noise": 1e-26})
    assert model.input_noise_rms("1u") == pytest.approx(math.sqrt(1e-26 * (1e3 - 0.01)), rel=1e-4)


def test_flicker_noise_integrates_to_its_logarithm():
    model = front_end(stage={"string_flicker": 1e-26})
    assert model.input_noise_rms("1u") == pytest.approx(math.sqrt(1e-26 * math.log(1e5)), rel=1e-3)


def test_lowpass_noise_is_divided_by_the_transimpedance():
    model = front_end(2e6, lowpass_noise=4e-14)
    assert model.input_noise_rms("1u") == pytest.approx(math.sqrt(4e-14 / 4e12 * (1e3 - 0.01)), rel=1e-4)


def test_dynamic_range_of_a_known_noise():
    model = front_end(stage={"string_noise": 1e-26})
    noise = math.sqrt(1e-26 * (1e3 - 0.01))
    assert model.dynamic_range_db() == pytest.approx(20 * math.log10(1e-6 / math.sqrt(2) / noise), abs=1e-3)


def test_cell_noise_follows_its_temperature():
    cold = front_end(temperature=150.0).input_noise_rms("1u")
    warm = front_end(temperature=300.0).input_noise_rms("1u")
    assert warm / cold == pytest.approx(math.sqrt(2), rel=1e-6)


def test_noise_record_has_the_density_of_the_model():
    model = front_end(stage={"string_noise": 1e-24})
    record = model.noise_record("1u", rate=1000.0, count=2**16, seed=1)
    assert np.var(record) == pytest.approx(1e-24 * 500, rel=0.05, abs=0)


def test_mean_of_a_short_noise_record_keeps_its_variance():
    # white noise: the mean of 512 samples has the variance of one sample over 512
    model = front_end(stage={"string_noise": 1e-24})
    means = [model.noise_record("1u", rate=1000.0, count=512, seed=seed).mean() for seed in range(400)]
    assert np.sqrt(np.mean(np.square(means))) == pytest.approx(math.sqrt(1e-24 * 500 / 512), rel=0.08, abs=0)


# FITS

def test_string_fit_recovers_a_cubic():
    current = np.linspace(-1.1e-6, 1.1e-6, 21)
    voltage = 2e-4 + 1e6 * current + 3e9 * current**2 - 4e16 * current**3
    coefficients = fit.string_polynomial(current, voltage)
    assert coefficients == pytest.approx((2e-4, 1e6, 3e9, -4e16), rel=1e-6)


@pytest.mark.parametrize("current, voltage", [
    (np.linspace(0.1e-6, 1e-6, 9), np.linspace(0.1, 1, 9)),
    (np.linspace(-1e-6, 1e-6, 3), np.linspace(-1, 1, 3)),
    (np.linspace(-1e-6, 1e-6, 9), np.r_[np.linspace(-1, 1, 8), np.nan]),
    (np.linspace(-1e-6, 1e-6, 9), -np.linspace(-1, 1, 9)),
    (np.linspace(-1e-6, 1e-6, 9), np.linspace(-1, 1, 8)),
])
def test_string_fit_refuses_bad_sweeps(current, voltage):
    with pytest.raises(fit.FitError):
        fit.string_polynomial(current, voltage)


def test_white_and_flicker_recovered():
    frequency = np.logspace(-2, 3, 51)
    white, flicker = fit.white_and_flicker(frequency, 1e-26 + 3e-25 / frequency)
    assert (white, flicker) == pytest.approx((1e-26, 3e-25), rel=1e-6)


@pytest.mark.parametrize("density", [-np.ones(5), np.r_[np.ones(4), np.nan], np.ones(3)])
def test_white_and_flicker_refuse_garbage(density):
    with pytest.raises(fit.FitError):
        fit.white_and_flicker(np.logspace(0, 2, len(density)), density)


def test_capacitance_from_admittance():
    frequency = np.array([1e4, 1e5])
    admittance = 1e-6 + 2j * np.pi * frequency * 47e-12
    assert fit.capacitance(frequency, admittance) == pytest.approx(47e-12, rel=1e-12)
    with pytest.raises(fit.FitError):
        fit.capacitance(frequency, np.conj(admittance))


def test_temperature_coefficient():
    assert fit.temperature_coefficient(1e6, 0.977e6, 10) == pytest.approx(-2.3e-3, rel=1e-9)
    with pytest.raises(fit.FitError):
        fit.temperature_coefficient(1e6, 0.977e6, 0)


# BENCH PLUMBING

def test_figures_are_parsed_and_text_is_skipped():
    text = "loop_gain = 7.9E+06\nOSDI warning\nname = value\nleakage_high = -4.2e-15\n"
    assert bench.parse_figures(text) == {"loop_gain": 7.9e6, "leakage_high": -4.2e-15}


def test_table_reading(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" frequency inoise\n 1 2\n 10 3\n")
    frequency, density = bench.read_table(path, 2)
    assert list(frequency) == [1, 10] and list(density) == [2, 3]


@pytest.mark.parametrize("text", [" frequency inoise\n 1 2\n 10 x\n", " frequency\n 1\n 2\n", " a b\n 1 2\n"])
def test_garbled_tables_fail(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.read_table(path, 2)


def test_missing_table_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_table(tmp_path / "absent.txt", 2)


def test_missing_figure_fails():
    with pytest.raises(bench.BenchError):
        bench.need({"loop_gain": float("nan")}, "loop_gain")
    with pytest.raises(bench.BenchError):
        bench.need({}, "loop_gain")


def test_agreement_in_percent():
    model = front_end(1e6)
    figures = {"rt_1u_phase1": 0.99e6, "rt_1u_phase2": 1.01e6, "rt_10u_phase1": 1, "rt_10u_phase2": 1}
    assert bench.agreement(model, figures, ["1u"])["1u"] == pytest.approx(0.0, abs=1e-9)
    figures["rt_1u_phase2"] = 0.99e6
    assert bench.agreement(model, figures, ["1u"])["1u"] == pytest.approx((1e6 / 0.99e6 - 1) * 100, rel=1e-9)


def test_bench_without_a_corner_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) == 2


# RECORDS

from model import records  # noqa: E402


def test_cottrell_falls_as_root_time():
    assert records.cottrell([1.0, 4.0], 1e-6, 1.0) == pytest.approx([1e-6, 0.5e-6])


def test_randles_sevcik_known_value():
    # 1 mM, 1 cm^2, D = 1e-5 cm^2/s, 100 mV/s, 25 C: 0.2687 mA by the textbook constant
    value = records.randles_sevcik(1, 1e-4, 1.0, 1e-9, 0.1, 298.15)
    assert value == pytest.approx(2.687e-4, rel=2e-3)


def test_voltammogram_peak_agrees_with_randles_sevcik():
    peak = records.randles_sevcik(1, 1.0, 1.0, 1e-9, 0.05, 298.15)
    _, potential, current = records.voltammogram(0.3, 0.05, 1, 1.0, 1.0, 1e-9, 298.15)
    assert current.max() == pytest.approx(peak, rel=0.015)
    assert potential[np.argmax(current)] == pytest.approx(0.0285, abs=0.003)
    assert current.min() < 0


def test_pairs_cancel_an_alternating_ripple():
    values = 0.5 + 1e-3 * (-1.0) ** np.arange(10)
    assert records.pair_means(values) == pytest.approx(np.full(5, 0.5), abs=1e-15)
    with pytest.raises(ValueError):
        records.pair_means([1.0])


@pytest.mark.parametrize("name, estimate, expected", [
    ("1u", 0.95e-6, "10u"), ("1u", -0.95e-6, "10u"), ("1u", 0.85e-6, "1u"),
    ("10u", 0.85e-6, "10u"), ("10u", 0.75e-6, "1u"), ("10u", -0.75e-6, "1u")])
def test_host_range_hysteresis(name, estimate, expected):
    assert records.next_range(name, estimate) == expected


@pytest.mark.parametrize("name, estimate", [("1u", 0.95e-6), ("10u", 0.5e-6)])
def test_host_keeps_its_range_on_a_dropped_pair(name, estimate):
    assert records.next_range(name, estimate, settled=False) == name


def test_zero_calibration_removes_the_offset():
    model = front_end(pump_current=2e-9, stage={"leakage": 0.5e-9})
    generator = np.random.default_rng(1)
    zero = records.zero_calibration(model, "1u", generator)
    assert zero == pytest.approx(-2.5e-9 * 1e6, rel=1e-6)
    pair = records.pair_means(records.samples(model, "1u", np.full(2, 1e-7), generator))[0]
    assert (pair - zero) / model.transimpedance("1u") == pytest.approx(1e-7, rel=1e-6)


def test_parameters_round_trip(tmp_path):
    model = front_end(2e6)
    path = tmp_path / "parameters.json"
    path.write_text(bench.json.dumps(bench.parameters(model)))
    assert records.load(path).transimpedance("1u") == pytest.approx(2e6, rel=1e-9)


def test_records_fail_without_pumping(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(SystemExit):
        records.main([str(tmp_path), str(tmp_path), "--out", str(tmp_path), "--corners", "tt"])


# DATASHEET TABLE

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import datasheet  # noqa: E402


@pytest.mark.parametrize("order", [(1.0, 3.0), (3.0, 1.0)])
def test_characteristics_least_typical_greatest(tmp_path, order):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      f"ratio,tt sample 1,{order[0]},%,schematic\nratio,tt sample 2,{order[1]},%,schematic\n"
                      "ratio,ss sample 1,5.0,%,schematic\n"
                      'offset_10u,"tt, 3sigma of 30 samples",-0.5,nA,schematic\n')
    models = {corner: front_end(stage={"string_noise": 1e-26}) for corner in ("tt", "ss", "ff")}
    for model in models.values():
        model.ranges["10u"] = model.ranges["1u"]
    text = datasheet.characteristics(values, models, "X")
    ratio = text.split("Ratio of the two")[1].split("* -")[0]
    assert "- 1\n" in ratio and "- 2\n" in ratio and "- 5\n" in ratio
    offset = text.split("offset current, +-10 uA")[1].split("* -")[0]
    assert "- -0.5\n" in offset and offset.count("     - \n") == 1


def test_characteristics_fail_on_a_missing_run(tmp_path):
    with pytest.raises(FileNotFoundError):
        datasheet.characteristics(tmp_path / "values.csv", {}, "X")


@pytest.mark.parametrize("density", [1e-24, 4e-24])
def test_calibration_rms_is_white_noise_over_the_root_of_the_samples(density):
    model = front_end(pump_current=1e-9, residual_offset=30e-6, stage={"string_noise": density})
    # the sample mean's response integrates to half the rate over the samples; the band starts at 0.01 Hz
    count = 2 * records.CALIBRATION_PAIRS["1u"]
    expected = math.sqrt(density * (1 / records.SAMPLE_PERIOD / 2 / count - records.NOISE_LOW))
    assert records.calibration_rms(model, "1u") == pytest.approx(expected, rel=1e-4, abs=0)


def test_calibration_rms_agrees_with_repeated_calibrations():
    model = front_end(pump_current=0.0, stage={"string_noise": 1e-24, "string_flicker": 1e-24})
    zero = model.output("1u", 0.0)
    errors = [records.zero_calibration(model, "1u", np.random.default_rng(seed)) - zero for seed in range(60)]
    measured = np.sqrt(np.mean(np.square(errors))) / model.transimpedance("1u")
    assert measured == pytest.approx(records.calibration_rms(model, "1u"), rel=0.25, abs=0)


@pytest.mark.parametrize("order", [(1e-10, 3e-10), (3e-10, 1e-10)])
def test_drift_takes_the_steepest_slope(order):
    models = {}
    for temperature, pump in zip((-20.0, 27.0, 85.0), (0.0, *order)):
        models[temperature] = front_end(pump_current=pump)
        models[temperature].ranges["10u"] = models[temperature].ranges["1u"]
    _, offsets, slopes = records.drift(models)
    assert offsets["1u"][0] == pytest.approx(0.0, abs=1e-18)
    expected = max(order[0] / 47, abs(order[1] - order[0]) / 58)
    assert slopes["1u"] == pytest.approx(expected, rel=1e-9)


# CPU TABLE OF THE VERIFICATION DOCUMENT

import verification  # noqa: E402


def test_cpu_counts_deck_and_command_benches(tmp_path):
    import os
    for bench, start, end, seconds in (("offset_1u", "run.sp", "run.log", 30.0),
                                       ("model", "command.log.cmd", "command.log", 45.0)):
        folder = tmp_path / "spec" / bench / "tt"
        folder.mkdir(parents=True)
        for name, time in ((start, 1000.0), (end, 1000.0 + seconds)):
            (folder / name).write_text("")
            os.utime(folder / name, (time, time))
    found = verification.cpu(tmp_path)
    assert found["offset_1u"] == [1, pytest.approx(30.0)]
    assert found["model"] == [1, pytest.approx(45.0)]
