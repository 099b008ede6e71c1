"""Datasheet plots of gotcal-iref"""
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "ss_lowR_cold", "ff_highR_hot"]
IREF_RUN = "build/signoff/iref/spec"
CORE_RUN = "build/signoff/core/spec"
OUT = "doc"
MODEL = "model"


def fail(message):
    print(f"plots: {message}", file=sys.stderr)
    sys.exit(1)


def read_table(path):
    if not os.path.isfile(path):
        fail(f"there is no file {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    header, rows = lines[0], lines[1:]
    try:
        columns = list(zip(*[[float(value) for value in row] for row in rows]))
    except ValueError:
        fail(f"{path} holds a line that is not numbers")
    return dict(zip(header, columns))


def read_sweep(path):
    """The temperature table that the core bench prints into its log"""
    if not os.path.isfile(path):
        fail(f"there is no file {path}")
    temps, currents = [], []
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^\d+\s+(\S+)\s+(\S+)\s*$", line)
            if match:
                temps.append(float(match.group(1)))
                currents.append(float(match.group(2)))
    if len(temps) < 2:
        fail(f"{path} holds no temperature sweep")
    return temps, currents


def read_record(path):
    """A record of the model, whose comment lines start with #"""
    if not os.path.isfile(path):
        fail(f"there is no file {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    if len(lines) < 2:
        fail(f"{path} holds no table")
    return lines[0], lines[1:]


def finish(axis, xlabel, ylabel, title):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)


def panel(axis, ylabel):
    axis.set_ylabel(ylabel)
    axis.legend(fontsize=8)
    axis.grid(True, alpha=0.3)


def plot_outputs(axis, time_us, table):
    """The currents into RCAL and IOUT of a whole-circuit transient"""
    axis.plot(time_us, [value * 1e6 for value in table["i(vrcal)"]], label="into RCAL")
    axis.plot(time_us, [value * 1e6 for value in table["i(viout)"]], label="into IOUT")
    axis.set_ylim(-0.1, 1.6)
    panel(axis, "uA")


def save(figure, name, folder=OUT):
    path = os.path.join(folder, name)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"plots: wrote {path}, {os.path.getsize(path) // 1024} kB")


# Plot I6 against temperature
figure, axis = plt.subplots(figsize=(6, 3.8))
for corner in CORNERS:
    temps, currents = read_sweep(os.path.join(CORE_RUN, "core", f"{corner}_temp_27_vdd_1.8", "run.log"))
    axis.plot(temps, currents, label=corner)
finish(axis, "Temperature (C)", "I6 (uA)", "Untrimmed core output, extracted core, 1.8 V")
save(figure, "i6_temperature.png")

# Plot the trimmed output against temperature
figure, axis = plt.subplots(figsize=(6, 3.8))
for corner in CORNERS:
    table = read_table(os.path.join(IREF_RUN, "drift", f"{corner}_temp_27_vdd_1.8", "drift.dat"))
    axis.plot(table["temp"], [value * 1e6 for value in table["iout"]], label=corner)
finish(axis, "Temperature (C)", "IOUT (uA)", "Output with the word found at 27 C and 1.8 V")
save(figure, "iout_temperature.png")

# Plot the trim transfer
figure, axis = plt.subplots(figsize=(6, 3.8))
for corner in CORNERS:
    table = read_table(os.path.join(IREF_RUN, "trim", corner, "trim.dat"))
    axis.plot(table["code"], [value * 1e6 for value in table["iout"]], marker=".", markersize=3, label=corner)
axis.axhline(1.0, color="black", linewidth=0.8, linestyle="--")
finish(axis, "Trim code", "Current into RCAL (uA)", "Trim transfer at each corner")
save(figure, "trim_transfer.png")

# Plot the power-up transient at tt
table = read_table(os.path.join(IREF_RUN, "cal", "tt", "cal.dat"))
time_us = [value * 1e6 for value in table["time"]]
figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.6), sharex=True)
top.plot(time_us, table["v(vdd)"], label="VDD")
top.plot(time_us, table["v(done)"], label="DONE")
panel(top, "V")
plot_outputs(bottom, time_us, table)
bottom.set_xlabel("Time (us)")
top.set_title("Power-up calibration at tt")
save(figure, "powerup.png")

# Plot a standby and wake at tt
table = read_table(os.path.join(IREF_RUN, "wake", "tt", "wake.dat"))
time_us = [value * 1e6 for value in table["time"]]
figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6, 5.6), sharex=True)
top.plot(time_us, table["v(en_pin)"], label="EN")
top.plot(time_us, table["v(stby)"], label="STBY")
top.plot(time_us, table["v(done)"], label="DONE", linestyle="--")
panel(top, "V")
plot_outputs(middle, time_us, table)
bottom.plot(time_us, [max(value * 1e6, 1e-4) for value in table["i(vidd)"]], label="supply of iref_top")
bottom.set_yscale("log")
bottom.set_xlabel("Time (us)")
panel(bottom, "uA")
top.set_title("Calibration, standby and wake at tt")
save(figure, "standby_wake.png")

# Plot the after-trim error over the model's draws
header, rows = read_record(os.path.join(MODEL, "yield_histogram.txt"))
if header[:2] != ["low_pct", "high_pct"] or header[2:] != CORNERS:
    fail("yield_histogram.txt has columns " + " ".join(header))
figure, axis = plt.subplots(figsize=(6, 3.8))
centres = []
for row in rows:
    low, high = float(row[0]), float(row[1])
    centres.append(low + 0.125 if high == float("inf") else high - 0.125)
for column, corner in enumerate(CORNERS, start=2):
    axis.step(centres, [int(row[column]) for row in rows], where="mid", label=corner)
axis.axvline(-3.0, color="black", linewidth=0.8, linestyle="--")
axis.axvline(3.0, color="black", linewidth=0.8, linestyle="--")
finish(axis, "After-trim error (%)", "Draws in 0.25% bins", "Model, 1000 draws a corner of I6, offset and unit mismatch")
save(figure, "yield.png", MODEL)

# Plot the after-trim error against calibration temperature
header, rows = read_record(os.path.join(MODEL, "caltemp.txt"))
if header[:2] != ["corner", "cal_temp"] or "error_pct" not in header:
    fail("caltemp.txt has columns " + " ".join(header))
error_column = header.index("error_pct")
figure, axis = plt.subplots(figsize=(6, 3.8))
for corner in CORNERS:
    points = [(float(row[1]), float(row[error_column])) for row in rows if row[0] == corner]
    if not points:
        fail(f"caltemp.txt has no rows at {corner}")
    axis.plot(*zip(*points), marker="o", markersize=3, label=corner)
finish(axis, "Calibration temperature (C)", "After-trim error (%)", "Model, nominal die, error at the calibration temperature")
save(figure, "caltemp.png", MODEL)
