"""Plots of the tuning bench's AC runs: the response at several codes at typ, and f0 against code at each
corner.

    python3 scripts/plot_curves.py RUN_FOLDER RESPONSE_PNG F0_PNG

RUN_FOLDER is the tuning bench's spec folder, holding one folder a corner with ac_code_N.txt in each.
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import MeasureError, ac_figures, read_ac
from post import ac_code_files

CORNERS = ["slow", "typ", "fast"]
RESPONSE_CORNER = "typ"
RESPONSE_CODES = [0, 32, 64, 96, 127]


def f0_by_code(folder):
    files = ac_code_files(folder, "ac_code")
    if not files:
        raise MeasureError(f"{folder}: no ac_code_N.txt")
    return {code: ac_figures(*read_ac(path))["f0"] for code, path in sorted(files.items())}


def plot_response(folder, picture):
    files = ac_code_files(folder, "ac_code")
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for code in RESPONSE_CODES:
        if code not in files:
            raise MeasureError(f"{folder}: no AC run at code {code}")
        freq, response = read_ac(files[code])
        axis.semilogx(freq, 20 * np.log10(np.abs(response)), label=f"code {code}")
    axis.set_xlim(1e4, 3e7)
    axis.set_ylim(-60, 6)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("vout / vin (dB)")
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(picture, dpi=90)


def plot_f0(root, picture):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    table = {}
    for corner in CORNERS:
        f0 = f0_by_code(os.path.join(root, corner))
        table[corner] = f0
        axis.plot(list(f0), [value / 1e6 for value in f0.values()], "o-", ms=3, label=corner)
    axis.axhline(0.75, color="grey", lw=0.6, ls="--")
    axis.axhline(1.3, color="grey", lw=0.6, ls="--")
    axis.axhline(1.0, color="grey", lw=0.6, ls=":")
    axis.set_xlabel("code")
    axis.set_ylabel("f0 (MHz)")
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(picture, dpi=90)
    return table


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    root, response_picture, f0_picture = argv[1:]
    try:
        plot_response(os.path.join(root, RESPONSE_CORNER), response_picture)
        table = plot_f0(root, f0_picture)
    except MeasureError as error:
        print(f"plot_curves: {error}", file=sys.stderr)
        return 1
    codes = sorted(table[CORNERS[0]])
    print("| code | " + " | ".join(f"f0 {corner} (MHz)" for corner in CORNERS) + " |")
    print("|---|" + "---|" * len(CORNERS))
    for code in codes:
        print(f"| {code} | " + " | ".join(f"{table[corner][code] / 1e6:.3f}" for corner in CORNERS) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
