"""Chronoamperometry and cyclic-voltammetry records of the model, as the host would take them."""

import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.frontend import CHOP_HZ, NOISE_LOW, FrontEnd, Range  # noqa: E402

FARADAY = 96485.33212
GAS = 8.314462618

# HOST
SAMPLE_PERIOD = 25.5 / CHOP_HZ   # n + 1/2 chopping periods, 3.92 kS/s
CALIBRATION_PAIRS = {"1u": 256, "10u": 1024}
UP_FRACTION = 0.9                # of the 1 uA range's full scale
DOWN_FRACTION = 0.8
SETTLE = 1e-3                    # pairs dropped after a RANGE edge, and no range decision taken on them


def load(path):
    record = json.loads(Path(path).read_text())
    ranges = {name: Range(**{**stage, "string": tuple(stage["string"])})
              for name, stage in record.pop("ranges").items()}
    return FrontEnd(**record, ranges=ranges)


# ACQUISITION

def noise(model, name, count, generator):
    return model.noise_record(name, 1 / SAMPLE_PERIOD, count, generator.integers(2**32))


def samples(model, name, current, generator, input_noise=None):
    """OUT - VCM at each sample: the model's output for the current with its offset and noise, and the
    chopper ripple, whose sign alternates from sample to sample at n + 1/2 periods."""
    current = np.asarray(current, dtype=float)
    if input_noise is None:
        input_noise = noise(model, name, len(current), generator)
    ripple = model.ripple_pp(name) / 2 * (-1.0) ** np.arange(len(current))
    return model.output(name, current + model.offset_current(name) + input_noise) + ripple


def pair_means(values):
    values = np.asarray(values, dtype=float)
    if len(values) < 2:
        raise ValueError("fewer than two samples")
    count = len(values) // 2 * 2
    return values[:count].reshape(-1, 2).mean(axis=1)


def zero_calibration(model, name, generator):
    """Mean of the calibration pairs with the cell current at zero, which the host stores."""
    return pair_means(samples(model, name, np.zeros(2 * CALIBRATION_PAIRS[name]), generator)).mean()


def calibration_rms(model, name):
    """Rms error of the stored zero, A: the model's input noise density through the mean of the
    calibration's M samples a period T apart, |sin(pi f M T) / (M sin(pi f T))|^2, from the noise band's
    lower edge to half the sample rate, the band in which the records' noise is synthesised. The ripple
    cancels in each pair and the offset is what the zero stores, so the noise is all of the error."""
    count = 2 * CALIBRATION_PAIRS[name]
    rate = 1 / SAMPLE_PERIOD
    lobe = rate / count
    frequency = np.unique(np.concatenate([np.geomspace(NOISE_LOW, lobe, 400),
                                          np.linspace(lobe, rate / 2, 32 * count + 1)]))
    phase = np.pi * frequency / rate
    response = (np.sin(count * phase) / (count * np.sin(phase))) ** 2
    return float(np.sqrt(np.trapezoid(model.input_noise_density(name, frequency) * response, frequency)))


# CELL CURRENTS

def cottrell(time, first_current, first_time):
    """Diffusion-limited current after a potential step, scaled to its first value."""
    return first_current * np.sqrt(first_time / np.asarray(time, dtype=float))


def randles_sevcik(electrons, area, concentration, diffusivity, rate, temperature):
    """Peak current of a reversible couple, A, with area m^2, concentration mol/m^3, D m^2/s, rate V/s."""
    return 0.4463 * electrons * FARADAY * area * concentration * np.sqrt(
        electrons * FARADAY * rate * diffusivity / (GAS * temperature))


def voltammogram(span, rate, electrons, area, concentration, diffusivity, temperature, cells=1200):
    """Reversible couple under linear diffusion, solved by finite differences. The sweep starts span below
    E0 with only the reduced form present, goes span above E0 and back. Returns time, potential and the
    current, anodic positive."""
    thermal = GAS * temperature / (electrons * FARADAY)
    duration = 4 * span / rate
    length = 6 * np.sqrt(diffusivity * duration)
    step = length / cells
    dt = 0.45 * step**2 / diffusivity
    count = int(np.ceil(duration / dt))
    time = np.arange(1, count + 1) * dt
    potential = np.where(time < duration / 2, -span + rate * time, 3 * span - rate * time)
    reduced = np.full(cells, concentration)
    current = np.empty(count)
    for index, value in enumerate(potential):
        ratio = np.exp(value / thermal)
        reduced[0] = concentration / (1 + ratio)
        reduced[1:-1] += diffusivity * dt / step**2 * (reduced[2:] - 2 * reduced[1:-1] + reduced[:-2])
        gradient = (4 * reduced[1] - 3 * reduced[0] - reduced[2]) / (2 * step)
        current[index] = electrons * FARADAY * area * diffusivity * gradient
    return time, potential, current


def next_range(name, estimate, settled=True):
    """RANGE as the host sets it after a pair: up above 0.9 uA, down below 0.8 uA, and unchanged on a
    pair that it drops after a RANGE edge, whose glitch could otherwise send it back."""
    if not settled:
        return name
    if name == "1u" and abs(estimate) > UP_FRACTION * 1e-6:
        return "10u"
    if name == "10u" and abs(estimate) < DOWN_FRACTION * 1e-6:
        return "1u"
    return name


# RECORDS

def chronoamperometry(model, case, seed):
    generator = np.random.default_rng(seed)
    time = np.arange(1, int(case["duration"] / SAMPLE_PERIOD) + 1) * SAMPLE_PERIOD
    ideal = cottrell(time, case["first_current"], time[0])
    zero = zero_calibration(model, "1u", generator)
    pairs = pair_means(samples(model, "1u", ideal, generator))
    rt = model.transimpedance("1u")
    pair_time = pair_means(time)
    reference = pair_means(ideal)
    raw = pairs / rt
    calibrated = (pairs - zero) / rt
    late = pair_time > case["duration"] - 10
    return {
        "time": pair_time, "ideal": reference, "raw": raw, "calibrated": calibrated,
        "summary": {
            "first_pair_na": reference[0] * 1e9,
            "error_raw_1s_na": float(np.mean((raw - reference)[(pair_time > 0.9) & (pair_time < 1.1)]) * 1e9),
            "error_calibrated_1s_na": float(np.mean((calibrated - reference)[(pair_time > 0.9)
                                                                             & (pair_time < 1.1)]) * 1e9),
            "error_raw_last_10s_na": float(np.mean((raw - reference)[late]) * 1e9),
            "error_calibrated_last_10s_na": float(np.mean((calibrated - reference)[late]) * 1e9),
            "noise_last_10s_pa": float(np.std((calibrated - reference)[late]) * 1e12),
        },
    }


def cyclic_voltammetry(model, case, seed):
    generator = np.random.default_rng(seed)
    couple = {key: case[key] for key in ("electrons", "diffusivity", "rate", "temperature")}
    peak = case["peak"]
    area_concentration = peak / randles_sevcik(area=1, concentration=1, **couple)
    time, potential, current = voltammogram(case["span"], case["rate"], case["electrons"], 1, area_concentration,
                                            case["diffusivity"], case["temperature"])
    sample_time = np.arange(1, int(time[-1] / SAMPLE_PERIOD)) * SAMPLE_PERIOD
    ideal = np.interp(sample_time, time, current)
    sweep = np.interp(sample_time, time, potential)

    zeros = {name: zero_calibration(model, name, generator) for name in model.ranges}
    input_noise = {name: noise(model, name, len(ideal), generator) for name in model.ranges}
    estimates, selected, valid = [], [], []
    name, last_edge = "1u", -1.0
    for start in range(0, len(ideal) - 1, 2):
        pair = pair_means(samples(model, name, ideal[start:start + 2], generator,
                                  input_noise[name][start:start + 2]))[0]
        estimate = (pair - zeros[name]) / model.transimpedance(name)
        estimates.append(estimate)
        selected.append(name)
        valid.append(sample_time[start] - last_edge > SETTLE)
        following = next_range(name, estimate, valid[-1])
        if following != name:
            name, last_edge = following, sample_time[start + 1]
    pair_time = pair_means(sample_time[:2 * len(estimates)])
    reference = pair_means(ideal[:2 * len(estimates)])
    estimates, valid = np.array(estimates), np.array(valid)
    flat = valid & (pair_time < 1.0)
    return {
        "time": pair_time, "potential": pair_means(sweep[:2 * len(estimates)]), "ideal": reference,
        "estimate": estimates, "range": selected, "valid": valid,
        "summary": {
            "peak_ideal_ua": float(current.max() * 1e6),
            "randles_sevcik_ua": peak * 1e6,
            "peak_anodic_ua": float(estimates[valid].max() * 1e6),
            "peak_cathodic_ua": float(estimates[valid].min() * 1e6),
            "peak_anodic_error_pct": float((estimates[valid].max() / reference[valid].max() - 1) * 100),
            "peak_cathodic_error_pct": float((estimates[valid].min() / reference[valid].min() - 1) * 100),
            "range_edges": int(sum(a != b for a, b in zip(selected, selected[1:]))),
            **{f"calibration_rms_{name}_pa": calibration_rms(model, name) * 1e12 for name in zeros},
            "noise_flat_pa": float(np.std((estimates - reference)[flat]) * 1e12),
        },
    }


def plot(corner, chrono, voltammetry, folder):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, 3, figsize=(12, 3.4))
    axes[0].loglog(chrono["time"], chrono["ideal"] * 1e9, "k-", lw=1, label="cell (Cottrell)")
    axes[0].loglog(chrono["time"], np.abs(chrono["calibrated"]) * 1e9, ",", color="tab:blue", label="read")
    axes[0].set(xlabel="time (s)", ylabel="current (nA)", title=f"Chronoamperometry, {corner}, model")
    axes[0].legend(fontsize=7, markerscale=20)
    axes[1].semilogx(chrono["time"], (chrono["raw"] - chrono["ideal"]) * 1e9, ",", color="tab:red",
                     label="before calibration")
    axes[1].semilogx(chrono["time"], (chrono["calibrated"] - chrono["ideal"]) * 1e9, ",", color="tab:blue",
                     label="after calibration")
    axes[1].set(xlabel="time (s)", ylabel="error (nA)", title="Read less cell current, pair means")
    axes[1].legend(fontsize=7, markerscale=20)
    high = np.array([name == "10u" for name in voltammetry["range"]])
    axes[2].plot(voltammetry["potential"] * 1e3, voltammetry["ideal"] * 1e6, "k-", lw=1, label="cell")
    axes[2].plot(voltammetry["potential"][~high] * 1e3, voltammetry["estimate"][~high] * 1e6, ",",
                 color="tab:blue", label="read, 1 uA range")
    axes[2].plot(voltammetry["potential"][high] * 1e3, voltammetry["estimate"][high] * 1e6, ",",
                 color="tab:orange", label="read, 10 uA range")
    axes[2].set(xlabel="E - E0 (mV)", ylabel="current (uA)", title=f"Cyclic voltammetry, {corner}, model")
    axes[2].legend(fontsize=7, markerscale=20)
    figure.tight_layout()
    figure.savefig(folder / f"records_{corner}.png", dpi=80)
    pyplot.close(figure)


def pumping_currents(folder):
    """chopper_pump's figure at each place it ran (a corner, or a corner at a temperature), in A."""
    pumping = {}
    with (Path(folder) / "spec" / "values.csv").open() as table:
        for row in csv.DictReader(table):
            if row["row"] == "chopper_pump" and row["unit"] == "nA":
                pumping[row["where"]] = float(row["value"]) * 1e-9
    return pumping


def drift(models):
    """Offset at each temperature and the steepest slope between neighbouring temperatures, A/K."""
    temperatures = sorted(models)
    offsets = {name: np.array([models[t].offset_current(name) for t in temperatures]) for name in ("1u", "10u")}
    slopes = {name: float(np.max(np.abs(np.diff(values) / np.diff(temperatures))))
              for name, values in offsets.items()}
    return temperatures, offsets, slopes


def write_drift(arguments):
    if not (arguments.drift_pumping and arguments.drift_model):
        raise SystemExit("records: the drift needs both --drift-pumping and --drift-model")
    typical = load(arguments.runs / "spec" / "model" / "tt" / "parameters.json")
    typical.pump_current = pumping_currents(arguments.pumping)["tt"]
    models = {round(typical.temperature - 273.15, 6): typical}
    for where, current in pumping_currents(arguments.drift_pumping).items():
        match = re.fullmatch(r"tt temp=(-?[\d.]+)", where)
        if not match:
            continue
        model = load(arguments.drift_model / "spec" / "model" / f"tt_temp_{match.group(1)}" / "parameters.json")
        model.pump_current = current
        models[float(match.group(1))] = model
    if len(models) < 2:
        raise SystemExit("records: the drift needs chopper_pump at two temperatures or more")
    temperatures, offsets, slopes = drift(models)
    with (arguments.out / "drift.csv").open("w", newline="") as output:
        output.write("# generated by model/records.py: offset at tt against temperature, and the steepest slope\n")
        writer = csv.writer(output)
        writer.writerow(["temp_c", "offset_1u_na", "offset_10u_na"])
        for index, temperature in enumerate(temperatures):
            writer.writerow([temperature, offsets["1u"][index] * 1e9, offsets["10u"][index] * 1e9])
        writer.writerow(["slope_pa_per_k", slopes["1u"] * 1e12, slopes["10u"] * 1e12])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="signoff sim folder of the model bench (spec/model/CORNER)")
    parser.add_argument("pumping", type=Path, help="signoff sim folder of chopper_pump (spec/values.csv)")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--drift-pumping", type=Path, help="chopper_pump at tt and other temperatures")
    parser.add_argument("--drift-model", type=Path, help="the model bench at tt and the same temperatures")
    parser.add_argument("--cases", type=Path, default=Path(__file__).resolve().parent.parent / "tests" / "cases"
                        / "records.toml")
    arguments = parser.parse_args(argv)
    cases = tomllib.loads(arguments.cases.read_text())

    pumping = pumping_currents(arguments.pumping)
    rows = []
    for corner in arguments.corners.split(","):
        if corner not in pumping:
            raise SystemExit(f"records: no pumping figure at {corner}")
        model = load(arguments.runs / "spec" / "model" / corner / "parameters.json")
        model.pump_current = pumping[corner]
        chrono = chronoamperometry(model, cases["chronoamperometry"], cases["seed"])
        voltammetry = cyclic_voltammetry(model, cases["cyclic_voltammetry"], cases["seed"])
        plot(corner, chrono, voltammetry, arguments.out)
        rows.append({"corner": corner, "residual_offset_uv": model.residual_offset * 1e6,
                     **{f"offset_{name}_na": model.offset_with_cell(name) * 1e9 for name in model.ranges},
                     **{f"ca_{k}": v for k, v in chrono["summary"].items()},
                     **{f"cv_{k}": v for k, v in voltammetry["summary"].items()}})
    with (arguments.out / "records.csv").open("w", newline="") as output:
        output.write("# generated by model/records.py from the model bench and chopper_pump runs\n")
        writer = csv.DictWriter(output, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    if arguments.drift_pumping or arguments.drift_model:
        write_drift(arguments)
    return 0


if __name__ == "__main__":
    sys.exit(main())
