#!/usr/bin/env python3
# Datasheet plots from a sign-off run

import argparse
import glob
import json
import os
import re

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["typical", "slow_cold", "fast_hot"]
COLOURS = {"typical": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}


def fail(message):
    raise SystemExit("plots: " + message)


def read_wave(path):
    times, values = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if len(fields) < 2:
                continue
            try:
                times.append(float(fields[0]))
                values.append(float(fields[1]))
            except ValueError:
                fail(f"{path}:{number}: no number in '{line.strip()}'")
    if len(times) < 2:
        fail(f"{path} holds no wave")
    return times, values


def rising(times, values, level):
    edges = []
    for index in range(1, len(times)):
        low, high = values[index - 1], values[index]
        if low < level <= high:
            share = (level - low) / (high - low)
            edges.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return edges


def figures(log):
    result = {}
    with open(log) as handle:
        for line in handle:
            match = re.match(r"^(\w+) = (\S+)$", line.strip())
            if match:
                try:
                    result[match.group(1)] = float(match.group(2))
                except ValueError:
                    pass
    return result


def corner_vdd(spec, corner):
    return {"typical": 1.2, "slow_cold": 1.08, "fast_hot": 1.32}[corner]


# Read the run
parser = argparse.ArgumentParser()
parser.add_argument("run", help="sign-off folder, e.g. build/signoff/andolin")
parser.add_argument("label", help="the run's name, printed on every plot")
parser.add_argument("--out", default=os.path.dirname(os.path.abspath(__file__)))
arguments = parser.parse_args()
spec = os.path.join(arguments.run, "spec")
report_path = os.path.join(arguments.run, "report.json")
if not os.path.exists(report_path):
    fail(f"{report_path} is missing")
with open(report_path) as handle:
    report = json.load(handle)
print(f"plots: {report['name']} run, verdict {report['verdict']}, labelled '{arguments.label}'")
note = f"{arguments.label}, transistor schematic, drawn by doc/plots/plots.py"

# Plot the trimmed frequency over temperature at 1.2 V
print("plots: trimmed frequency over temperature")
figure, axes = plt.subplots(figsize=(6, 3.6), dpi=110)
for corner in CORNERS:
    logs = sorted(glob.glob(os.path.join(spec, "trim", f"{corner}_sample_*", "command.log")))
    if not logs:
        fail(f"no trim samples at {corner}")
    for index, log in enumerate(logs):
        values = figures(log)
        points = []
        for key, value in values.items():
            match = re.match(r"f_1p2v_(m?)(\d+)c_mhz", key)
            if match:
                temp = float(match.group(2)) * (-1 if match.group(1) else 1)
                points.append((temp, value))
        if len(points) != 3:
            fail(f"{log} has {len(points)} points at 1.2 V, not 3")
        points.sort()
        axes.plot([p[0] for p in points], [p[1] for p in points], "o-", markersize=3,
                  color=COLOURS[corner], alpha=0.6, label=corner if index == 0 else None)
axes.axhspan(19.6, 20.4, color="0.9", zorder=0, label="20 MHz +-2%")
axes.set_xlabel("temperature (C)")
axes.set_ylabel("CLK (MHz)")
axes.set_title("Trimmed frequency at 1.2 V, 10 mismatch samples a corner", fontsize=9)
axes.legend(fontsize=7)
axes.text(0.01, 0.01, note, transform=axes.transAxes, fontsize=6, color="0.4")
figure.tight_layout()
figure.savefig(os.path.join(arguments.out, "trimmed_frequency.png"))

# Plot the frequency against code from the code range's CLK waves
print("plots: frequency against code")
figure, axes = plt.subplots(figsize=(6, 3.6), dpi=110)
for corner in CORNERS:
    vdd = corner_vdd(spec, corner)
    points = []
    for path in glob.glob(os.path.join(spec, "coderange", corner, "code*_0.txt")):
        code = int(re.search(r"code(\d+)_0\.txt$", path).group(1))
        edges = rising(*read_wave(path), vdd / 2)
        if len(edges) < 6:
            fail(f"{path} has {len(edges)} rising edges")
        period = (edges[-1] - edges[-6]) / 5
        points.append((code, 1e-6 / period))
    if len(points) < 2:
        fail(f"no code range waves at {corner}")
    points.sort()
    axes.plot([p[0] for p in points], [p[1] for p in points], "o", markersize=3,
              color=COLOURS[corner], label=corner)
axes.axhline(20, color="0.5", linewidth=0.8)
axes.set_xlabel("trim code")
axes.set_ylabel("CLK (MHz)")
axes.set_title("Frequency against code, untrimmed", fontsize=9)
axes.legend(fontsize=7)
axes.text(0.01, 0.93, note, transform=axes.transAxes, fontsize=6, color="0.4")
figure.tight_layout()
figure.savefig(os.path.join(arguments.out, "frequency_code.png"))

# Plot the start-up from EN
print("plots: start-up from EN")
figure, axes = plt.subplots(figsize=(6, 3.6), dpi=110)
for offset, corner in enumerate(CORNERS):
    folder = os.path.join(spec, "startup", corner)
    times, clock = read_wave(os.path.join(folder, "clk.txt"))
    enable_times, enable = read_wave(os.path.join(folder, "en.txt"))
    shift = 1.5 * offset
    axes.plot([t * 1e6 for t in times], [v + shift for v in clock], color=COLOURS[corner],
              linewidth=0.6, label=f"CLK, {corner}")
    axes.plot([t * 1e6 for t in enable_times], [v + shift for v in enable], color="0.3",
              linewidth=0.8, linestyle="--", label="EN" if offset == 0 else None)
axes.set_xlim(0, 1.0)
axes.set_xlabel("time (us)")
axes.set_ylabel("V, offset 1.5 V a corner")
axes.set_title("Start-up from EN, reset included", fontsize=9)
axes.legend(fontsize=6, loc="upper right")
axes.text(0.01, 0.01, note, transform=axes.transAxes, fontsize=6, color="0.4")
figure.tight_layout()
figure.savefig(os.path.join(arguments.out, "startup.png"))
print(f"plots: wrote trimmed_frequency.png, frequency_code.png and startup.png in {arguments.out}")
