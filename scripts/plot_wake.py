#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_wake.py    VOUT and EN at wake-up from the wake bench
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def load(path):
    lines = path.read_text().splitlines()
    names = lines[0].split()
    data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SystemExit(f"error: {path} is not a wrdata table")
    return dict(zip(names, data.T))


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_wake.py SIM_FOLDER OUTPUT.png")
    folder, output = Path(sys.argv[1]), Path(sys.argv[2])
    runs = sorted(folder.glob("spec/wake/*/wake_waveform.txt"))
    if not runs:
        raise SystemExit(f"error: no wake waveform under {folder}")

    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    for path in runs:
        wave = load(path)
        time_us = wave["time"] * 1e6
        label = path.parent.name
        axes[0].plot(time_us, wave["v(en)"], label=label)
        axes[1].plot(time_us, wave["v(vout)"], label=label)
    axes[0].set_ylabel("EN (V)")
    axes[1].set_ylabel("VOUT (V)")
    axes[1].set_xlabel("time (us)")
    axes[1].axhspan(1.176, 1.224, color="0.9")
    for axis in axes:
        axis.grid(True)
        axis.legend(fontsize="small")
    figure.suptitle("Wake-up from EN at 10 mA, code 16")
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=100)
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
