"""Plot of one calibration run: vout against its mean, the comparator's votes and the code."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import MeasureError, read_wave


def votes(time, strobe, cmp, vdd):
    # the decision is read just before each strobe falls, when the latch holds it
    falling = np.nonzero((strobe[:-1] > vdd / 2) & (strobe[1:] <= vdd / 2))[0]
    return time[falling], cmp[falling] > vdd / 2


def code_trace(bits, vdd):
    code = np.zeros_like(bits[0])
    for level in bits:
        code = 2 * code + (level > vdd / 2)
    return code


def main(folder, picture):
    plot_names = ["vout", "mean", "tone", "strobe", "cmp", "cal"]
    time, waves = read_wave(os.path.join(folder, "cal_plot.txt"), len(plot_names))
    wave = dict(zip(plot_names, waves))
    wave_names = ["en", "done", "vdd", "isupply", "vmid"] + [f"code{bit}" for bit in range(6, -1, -1)]
    code_time, code_waves = read_wave(os.path.join(folder, "cal_wave.txt"), len(wave_names))
    vdd = code_waves[2][-1]

    figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=(8, 6.5))
    top.plot(time * 1e6, wave["vout"], lw=0.6, label="vout")
    top.plot(time * 1e6, wave["mean"], lw=1.0, label="mean (averager)")
    top.set_ylabel("V")
    top.legend(loc="upper right", fontsize=8)

    vote_time, vote_high = votes(time, wave["strobe"], wave["cmp"], vdd)
    middle.plot(vote_time * 1e6, vote_high.astype(int), "o", ms=3)
    middle.set_yticks([0, 1], ["vout below mean", "vout above mean"])
    middle.set_ylim(-0.5, 1.5)

    bottom.step(code_time * 1e6, code_trace(code_waves[5:], vdd), where="post")
    bottom.set_ylabel("code")
    bottom.set_xlabel("time (us)")
    figure.suptitle("LIFT calibration at typical, drawn core extracted")
    figure.tight_layout()
    figure.savefig(picture, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print(f"usage: {sys.argv[0]} RUN_FOLDER PICTURE.png", file=sys.stderr)
        sys.exit(2)
    try:
        main(sys.argv[1], sys.argv[2])
    except MeasureError as error:
        print(f"plot: {error}", file=sys.stderr)
        sys.exit(1)
