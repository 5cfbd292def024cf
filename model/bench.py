"""Model bench: block simulations at the corner, the model's fit, and its agreement with the whole circuit."""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import fit  # noqa: E402
from model.frontend import CHOP_HZ, FrontEnd, Range  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
RANGES = {"1u": ("high", 1e-6), "10u": ("low", 10e-6)}
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
# The whole circuit takes the shared starting guesses of the benches, the amplifier decks their own, and
# the chopped run the chopped benches' numerics
EXTRA = {"transimpedance": ["nodeset.inc"], "amplifier": ["model/amplifier_start.inc"],
         "residual": ["model/amplifier_start.inc", "transient.inc"]}

# A singular first Newton step is normal here, since gmin stepping follows it
FAILURES = ("Error", "error:", "Timestep too small", "aborted", "checkvalid", "stepping failed", "no convergence")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class BenchError(RuntimeError):
    pass


# SIMULATION

def top_level(folder):
    """ip/tia.spice without its includes, since the corner's netlist carries the blocks."""
    lines = (ROOT / "ip" / "tia.spice").read_text().splitlines()
    path = folder / "tia_top.spice"
    path.write_text("\n".join(line for line in lines if not line.lower().startswith(".include")) + "\n")
    return path


def start_file(folder):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(name, folder, header, netlist, top, temperature):
    """Runs benches/model/NAME.inc at the corner and returns the figures that it echoes."""
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([
        f"wimsense-tia model bench: {name}",
        f".include {header}",
        f".csparam corner_temp = {temperature - 273.15}",
        f".include {netlist}",
        f".include {top}",
        f".include {ROOT / 'benches' / 'rig.spice'}",
        f".include {DECKS / (name + '.inc')}",
        *[f".include {ROOT / 'benches' / extra}" for extra in EXTRA.get(name, ())],
        ".end", ""]))
    log = folder / f"{name}.log"
    with log.open("w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode} ({log})")
    for pattern in FAILURES:
        if pattern in text:
            raise BenchError(f"{name}: '{pattern}' in {log}")
    return parse_figures(text)


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def read_table(path, columns):
    """A wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"missing table {path}")
    rows = path.read_text().split("\n")
    names = rows[0].split()
    if len(names) != columns:
        raise BenchError(f"{path}: {len(names)} columns, {columns} expected")
    try:
        data = np.array([[float(value) for value in row.split()] for row in rows[1:] if row.strip()])
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from error
    if data.ndim != 2 or data.shape[1] != columns or len(data) < 2:
        raise BenchError(f"{path}: garbled table")
    return data.T


def need(figures, name):
    if name not in figures or not np.isfinite(figures[name]):
        raise BenchError(f"no figure {name} in the simulation's output")
    return figures[name]


# FIT

def fit_front_end(folder, figures, temperature):
    ranges = {}
    for name, (suffix, full_scale) in RANGES.items():
        _, current, sense, oa, top = read_table(folder / f"string_{suffix}.txt", 5)
        vcm = need(figures, "vcm")
        string = fit.string_polynomial(current, sense - vcm)
        force = np.polynomial.polynomial.polyfit(current, oa - top, 1)[1]
        frequency, density = read_table(folder / f"feedback_noise_{suffix}.txt", 2)
        white, flicker = fit.white_and_flicker(frequency, density**2)
        admittance_frequency, conductance, susceptance = read_table(
            folder / f"feedback_admittance_{suffix}.txt", 3)
        cap = fit.capacitance(admittance_frequency, conductance + 1j * susceptance)
        ranges[name] = Range(full_scale=full_scale, string=string, force_ohm=float(force), feedback_cap=cap,
                             string_noise=white, string_flicker=flicker,
                             leakage=need(figures, f"leakage_{suffix}"),
                             temp_coeff=fit.temperature_coefficient(need(figures, f"string_{suffix}"),
                                                                    need(figures, f"string_hot_{suffix}"), 10))

    frequency, density = read_table(folder / "amplifier_noise.txt", 2)
    floor = fit.at_frequency(frequency, density**2, CHOP_HZ)
    frequency, density = read_table(folder / "lowpass_noise.txt", 2)
    lowpass_white, lowpass_flicker = fit.white_and_flicker(frequency, density**2)
    return FrontEnd(temperature=temperature, loop_gain=need(figures, "loop_gain"), ota_floor=floor,
                    prechop_offset=need(figures, "prechop_offset"),
                    residual_offset=need(figures, "residual_offset"), lowpass_noise=lowpass_white,
                    lowpass_flicker=lowpass_flicker, lowpass_at_chop=need(figures, "lowpass_at_chop"),
                    ranges=ranges)


def agreement(model, figures, names=tuple(RANGES)):
    """Model R_T against the whole circuit's, the mean of the two clock phases, in percent."""
    errors = {}
    for name in names:
        circuit = np.mean([need(figures, f"rt_{name}_phase{phase}") for phase in (1, 2)])
        errors[name] = (model.transimpedance(name) / circuit - 1) * 100
    return errors


def parameters(model):
    record = {key: value for key, value in vars(model).items() if key != "ranges"}
    record["ranges"] = {name: vars(stage) for name, stage in model.ranges.items()}
    return record


# BENCH

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    except (KeyError, ValueError) as error:
        print(f"model: no corner from signoff ({error})", file=sys.stderr)
        return 2

    try:
        start_file(folder)
        top = top_level(folder)
        figures = {}
        for name in ("string", "feedback_noise", "amplifier", "residual", "lowpass", "transimpedance"):
            figures.update(simulate(name, folder, header, netlist, top, temperature))
        model = fit_front_end(folder, figures, temperature)
        errors = agreement(model, figures)
    except (BenchError, fit.FitError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    (folder / "parameters.json").write_text(json.dumps(parameters(model), indent=1) + "\n")
    for name in RANGES:
        print(f"rt_model_{name}_ohm = {model.transimpedance(name):.6e}")
        print(f"rt_err_{name}_pct = {errors[name]:.6f}")
        print(f"noise_{name}_pa = {model.input_noise_rms(name) * 1e12:.4f}")
        print(f"ripple_{name}_mv = {model.ripple_pp(name) * 1e3:.4f}")
    print(f"residual_offset_uv = {model.residual_offset * 1e6:.4f}")
    print(f"dr_db = {model.dynamic_range_db('1u'):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
