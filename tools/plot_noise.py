#!/usr/bin/env python3
# ============================================================================
# plot_noise.py  -  output phase noise by source, worst corner
# ============================================================================
"""python3 tools/plot_noise.py OUT.png BUDGET.json [BUDGET.json ...]

Each BUDGET.json is the noise_budget.json of one corner's run. The corner
with the largest integrated jitter is plotted.
"""

import json
import math
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt                               # noqa: E402


def main(argv):
    if len(argv) < 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    budgets = []
    for path in argv[2:]:
        with open(path) as handle:
            budgets.append(json.load(handle))
    worst = max(budgets, key=lambda budget: budget["jitter_s"])

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    frequency = worst["frequency"]
    for name, level in worst["by_source"].items():
        decibels = [10 * math.log10(max(value, 1e-30)) for value in level]
        axes.semilogx(frequency, decibels, label=name, linewidth=1.2)
    total = [sum(levels) for levels in zip(*worst["by_source"].values())]
    axes.semilogx(frequency, [10 * math.log10(value) for value in total], "k",
                  label="total", linewidth=2.0)
    axes.set_xlabel("offset from 3.996 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(-170, -70)
    axes.grid(True, which="both", linewidth=0.3)
    axes.set_title("%s, %.2f ps rms from 10 kHz to 100 MHz (estimate)"
                   % (worst["corner"], worst["jitter_s"] * 1e12), fontsize=10)
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
