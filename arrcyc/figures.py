import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from arrcyc.measure import MeasureError, read_figures, spectrum_dbfs

CORNERS = ["tt", "ss_cold", "ff_hot"]
NOISE_PARTS = [("t1_uv", "T1 predictive sample"), ("p1_uv", "P1 predictive samples"),
               ("rest_uv", "every other configuration")]


def read_numbers(path, columns):
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    if not rows or any(len(row) != columns for row in rows):
        raise ValueError(f"{path} does not hold {columns} numbers a line")
    return [[float(value) for value in row] for row in rows]


def plot_spectrum(folder, title, out):
    codes = [row[1] for row in read_numbers(os.path.join(folder, "sine.dat"), 2)]
    power = spectrum_dbfs(codes)
    figure, axis = plt.subplots(figsize=(7, 3.2))
    axis.plot(range(len(power)), power, linewidth=0.6)
    axis.set_xlabel("bin")
    axis.set_ylabel("dBFS")
    axis.set_ylim(-130, 5)
    axis.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def plot_linearity(folder, title, out):
    rows = read_numbers(os.path.join(folder, "linearity.dat"), 3)
    codes = [row[0] for row in rows]
    figure, axes = plt.subplots(2, 1, figsize=(7, 4), sharex=True)
    axes[0].plot(codes, [row[2] for row in rows], linewidth=0.6)
    axes[0].set_ylabel("DNL (LSB)")
    axes[1].plot(codes, [row[1] for row in rows], linewidth=0.6)
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("code")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def plot_noise(spec, title, out):
    shares = {}
    for corner in CORNERS:
        path = os.path.join(spec, "noise", corner, "run.log")
        with open(path) as handle:
            shares[corner] = read_figures(handle.read(), [name for name, _ in NOISE_PARTS] + ["input_uv"])
    figure, axis = plt.subplots(figsize=(6, 3.2))
    bottom = [0.0] * len(CORNERS)
    for name, label in NOISE_PARTS:
        power = [shares[corner][name] ** 2 for corner in CORNERS]
        axis.bar(CORNERS, power, bottom=bottom, label=label)
        bottom = [low + high for low, high in zip(bottom, power)]
    axis.plot(CORNERS, [shares[corner]["input_uv"] ** 2 for corner in CORNERS], "k_", markersize=30,
              label="whole")
    axis.set_ylabel("input-referred noise power (uV^2)")
    axis.legend(fontsize=8)
    axis.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main(argv):
    modes = {"spectrum": plot_spectrum, "linearity": plot_linearity, "noise": plot_noise}
    if len(argv) != 5 or argv[1] not in modes:
        print("usage: python3 -m arrcyc.figures {spectrum|linearity|noise} FOLDER TITLE OUT_PNG", file=sys.stderr)
        return 2
    try:
        modes[argv[1]](argv[2], argv[3], argv[4])
    except (OSError, ValueError, MeasureError) as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
