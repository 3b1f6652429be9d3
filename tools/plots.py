# Usage: python3 tools/plots.py [SIGNOFF-SPEC-FOLDER], after signoff run signoff/cicstep.toml
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SPEC = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/cicstep/spec")
OUT = Path("doc")
SIZE = (6.4, 3.6)


def need(path):
    if not path.exists():
        sys.exit(f"plots: no {path}; run signoff run signoff/cicstep.toml first")
    return path


def columns(path):
    rows = [line.split() for line in need(path).read_text().splitlines() if line.strip()]
    return [[float(value) for value in row] for row in rows]


# INL FROM THE MODEL
# The inl bench's block parameters at ss_hot, the extracted K and the systematic offset
def inl_plot():
    log = need(SPEC / "inl" / "ss_hot" / "command.log").read_text()
    parameters = dict(re.findall(r"^parameter_(\w+) = (\S+)$", log, re.M))
    if not parameters:
        sys.exit("plots: the inl log holds no block parameters")
    offset_uv = 1000.0 * float(parameters.pop("offset_mv")) * 256.0 / 273.0
    args = [f"+{key}={value}" for key, value in parameters.items()]
    dump = Path("build/plots/transitions.txt")
    dump.parent.mkdir(parents=True, exist_ok=True)
    run = subprocess.run(["build/model/inl", *args, f"+drift_uv={offset_uv}", f"+dump={dump}"],
                         capture_output=True, text=True, check=True)
    figure = re.search(r"^inl_fit_mv = (\S+)$", run.stdout, re.M)
    rows = columns(dump)
    levels = [row[0] for row in rows]
    codes = [(row[1] + row[2]) / 2.0 for row in rows]
    count = len(rows)
    mean_x = sum(codes) / count
    mean_y = sum(levels) / count
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(codes, levels)) / \
        sum((x - mean_x) ** 2 for x in codes)
    inl = [1e3 * (y - mean_y - slope * (x - mean_x)) for x, y in zip(codes, levels)]
    fig, axis = plt.subplots(figsize=SIZE)
    axis.plot(levels, inl, linewidth=0.6)
    axis.axhline(0.8, color="grey", linestyle="--", linewidth=0.8)
    axis.axhline(-0.8, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("input (V)")
    axis.set_ylabel("INL (mV)")
    axis.set_title(f"Model at ss_hot, extracted K, after its own test mode: {float(figure.group(1)):.3f} mV",
                   fontsize=9)
    axis.grid(True, linewidth=0.3)
    fig.tight_layout()
    fig.savefig(OUT / "inl_model.png", dpi=110)


# INTEGRATOR OUTPUTS
def outputs_plot():
    rows = [row for row in columns(SPEC / "conv_short" / "tt" / "integrator_outputs.txt") if 86e-6 <= row[0] <= 254e-6]
    time = [row[0] * 1e6 for row in rows]
    difference = [row[1] - row[3] for row in rows]
    common = [(row[1] + row[3]) / 2 for row in rows]
    fig, axis = plt.subplots(figsize=SIZE)
    axis.plot(time, difference, linewidth=0.5, label="outp - outn")
    axis.plot(time, common, linewidth=0.8, label="common mode")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title("Integrator outputs, short conversions of +0.6 V and -0.6 V, tt (transistors)",
                   fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(True, linewidth=0.3)
    fig.tight_layout()
    fig.savefig(OUT / "integrator_outputs.png", dpi=110)


# OTA LOOP GAIN
def loop_plot():
    rows = [row for row in columns(SPEC / "ota_ac" / "tt" / "loop_gain.txt") if row[0] >= 100.0]
    frequency = [row[0] for row in rows]
    fig, (gain, phase) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    for column, name in ((1, "integrating phase (p2)"), (5, "sampling phase (p1)")):
        gain.semilogx(frequency, [row[column] for row in rows], label=name)
        wrapped = [row[column + 2] - 360.0 * ((row[column + 2]) // 360.0 + 1) for row in rows]
        phase.semilogx(frequency, wrapped, label=name)
    gain.axhline(0, color="grey", linewidth=0.8)
    phase.axhline(-180, color="grey", linewidth=0.8)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.set_title("OTA differential loop gain in the integrator's networks, tt (schematic, drawn array)",
                   fontsize=9)
    gain.legend(fontsize=8)
    gain.grid(True, linewidth=0.3)
    phase.grid(True, linewidth=0.3)
    fig.tight_layout()
    fig.savefig(OUT / "ota_loop_gain.png", dpi=110)


if __name__ == "__main__":
    inl_plot()
    outputs_plot()
    loop_plot()
