#!/usr/bin/env python3
"""Plot the channel's SDD21 from an ngspice AC run into doc/plots/channel_loss.png."""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from yelma import channel  # noqa: E402
from yelma.spice import Environment  # noqa: E402

OUTPUT = ROOT / "doc" / "plots" / "channel_loss.png"
NYQUIST = 1.28e9


def main():
    environment = Environment("typical", ROOT / "build" / "runs" / "channel" / "plot_loss", cells=[])
    network = channel.s_parameters(environment, step=5e6, stop=5e9)
    frequency = network.f
    loss = 20 * np.log10(np.abs(network.s[:, 1, 0]))
    at_nyquist = np.interp(NYQUIST, frequency, loss)

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(frequency / 1e9, loss, color="tab:blue", linewidth=1.2)
    axes.plot(NYQUIST / 1e9, at_nyquist, "o", color="tab:red")
    axes.annotate(f"{at_nyquist:.2f} dB at 1.28 GHz", (NYQUIST / 1e9, at_nyquist),
                  xytext=(12, 8), textcoords="offset points")
    axes.set_xlim(0, 5)
    axes.set_ylim(-40, 0)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("SDD21 (dB)")
    axes.set_title("Channel model SDD21, ngspice AC, 200 fF pads at both ends", fontsize=10)
    axes.grid(True, linewidth=0.4)
    figure.tight_layout()

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT, dpi=100)
    print(f"wrote {OUTPUT} ({at_nyquist:.2f} dB at 1.28 GHz)")


if __name__ == "__main__":
    main()
