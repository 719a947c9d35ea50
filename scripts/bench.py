"""Command benches of the channel: each runs its decks at one corner through signoff and prints its figures.

    python3 scripts/bench.py calibration|calibration_mismatch|thd|noise|mismatch|headroom|model
"""

import functools
import os
import re
import shutil
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import model_fit
import post
from deck import compose, simulate
from measure import MeasureError, ac_figures, figure, read_ac
from measure import main as measure_main
from model import ParamsError
from model.fit import FitError
from search import nearest_code

CODE_AC_DECK = "benches/code_ac.sp"


class Corner:
    """The run folder, header and netlist that signoff gives a command bench."""

    def __init__(self, folder, header, netlist):
        self.folder, self.header, self.netlist = folder, header, netlist

    def run(self, name, deck, drop=(), edit=None, **params):
        lines = compose(deck, self.header, self.netlist, params, drop)
        if edit:
            lines = edited(lines, *edit)
        simulate(self.folder, name, lines)


def edited(lines, old, new):
    """The deck with the one line that holds old changed to hold new; any other count fails."""
    found = [index for index, line in enumerate(lines) if old in line]
    if len(found) != 1:
        raise MeasureError(f"expected one line with '{old}' in the deck, found {len(found)}")
    lines = list(lines)
    lines[found[0]] = lines[found[0]].replace(old, new)
    return lines


# The logic's input bridge in spice/lift_top.spice, and the same 40 ps slower. ngspice's step can collapse
# ('timestep too small') where the comparator's latch flips a few ns after a clk edge, at an instant that
# the whole trajectory sets (doc/notes/lift_top.md). A calibration deck that stops so is run once more with
# the slower bridge, which moves every logic event by 40 ps; the 250 ns clock and the tones do not see it.
BRIDGE = "rise_delay=10p fall_delay=10p"
BRIDGE_RERUN = "rise_delay=50p fall_delay=50p"


def run_calibration(corner):
    """The calibration deck, run once more with the slower bridge if ngspice's step collapsed; prints
    calibration_rerun, 1 if the figures come from the second run."""
    try:
        corner.run("calibration", "benches/calibration.sp")
        figure("calibration_rerun", 0)
        return
    except MeasureError:
        log = os.path.join(corner.folder, "calibration.log")
        if not os.path.isfile(log) or "timestep too small" not in open(log).read().lower():
            raise
    os.replace(log, os.path.join(corner.folder, "calibration_stopped.log"))
    corner.run("calibration", "benches/calibration.sp", edit=(BRIDGE, BRIDGE_RERUN))
    figure("calibration_rerun", 1)


def f0_or_none(path):
    # a response with no 90 degree point in the sweep counts as f0 too high
    try:
        return ac_figures(*read_ac(path))["f0"]
    except MeasureError as error:
        if "never falls through -90" in str(error):
            return None
        raise


def search(corner, deck, drop=(), **params):
    """Code nearest 1 MHz by AC, with the deck run at each trial code; prints code_ac and its f0. Each
    trial's response is kept as search_CODE_ac.txt."""

    @functools.lru_cache(maxsize=None)
    def f0_at(code):
        corner.run(f"search_{code}", deck, drop, code=code, final=0, **params)
        kept = os.path.join(corner.folder, f"search_{code}_ac.txt")
        os.replace(os.path.join(corner.folder, "code_ac.txt"), kept)
        return f0_or_none(kept)

    code, f0 = nearest_code(f0_at)
    if f0 is None:
        raise MeasureError(f"code {code} has no 90 degree point")
    figure("code_ac", code)
    figure("f0_code_mhz", f0 / 1e6)
    return code


def calibration(corner):
    run_calibration(corner)
    loop = post.calibration(corner.folder)
    corner.run("code_ac", CODE_AC_DECK, code=loop["code_loop"], final=0)
    f0_ac = post.code_ac(corner.folder, loop["code_loop"])
    figure("f0_ac_mhz", f0_ac / 1e6)
    if "f0" in loop:
        figure("tone_error_pct", 100.0 * (loop["f0"] / f0_ac - 1.0))


def calibration_mismatch(corner):
    # a mismatch sample belongs to its deck, so f0 is read from the tones of the same transient and no AC
    # deck follows
    run_calibration(corner)
    post.calibration(corner.folder)


def thd(corner):
    code = search(corner, CODE_AC_DECK, drop=("op",))
    corner.run("thd", "benches/thd.sp", code=code)
    post.thd(corner.folder)


def noise(corner):
    code = search(corner, CODE_AC_DECK)
    corner.run("noise", "benches/noise.sp", code=code)
    figure("noise_uvrms", read_printed(os.path.join(corner.folder, "noise_total.txt"), "noise_uvrms"))


def mismatch(corner):
    # every run of the sample's channel deck has the same devices in the same order, so the same draws, and
    # the last run takes its response from the search; the comparator is drawn in a deck of its own with the
    # sample's seed
    code = search(corner, "benches/mismatch.sp", drop=("op",))
    corner.run("mismatch", "benches/mismatch.sp", drop=("ac",), code=code)
    shutil.copyfile(os.path.join(corner.folder, f"search_{code}_ac.txt"), os.path.join(corner.folder, "code_ac.txt"))
    corner.run("mismatch_comparator", "benches/mismatch_comparator.sp")
    post.mismatch(corner.folder)


def headroom(corner):
    # device probes need the schematic's instance names, so this bench runs a schematic copy of the core
    code = search(corner, "benches/headroom.sp")
    corner.run("headroom", "benches/headroom.sp", code=code, final=1)
    post.headroom(corner.folder)


def read_printed(path, name):
    """A value that ngspice's print wrote to a file as 'name = number'."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    pattern = re.compile(rf"^\s*{name}\s*=\s*(\S+)\s*$")
    values = [match.group(1) for match in map(pattern.match, open(path)) if match]
    if len(values) != 1:
        raise MeasureError(f"{path}: expected one line '{name} = value', found {len(values)}")
    try:
        return float(values[0])
    except ValueError:
        raise MeasureError(f"{path}: {name} is not a number: {values[0]}")


def model(corner):
    # block runs in order: the channel's DC and its AC at four codes, the blocks at the rest level that the
    # channel run found, the comparator, the channel under the tone, the random draws, then the noise at
    # the model's own code
    corner.run("model_channel", "benches/model_channel.sp")
    state = model_fit.rest_level(corner.folder)
    corner.run("model_blocks", "benches/model_blocks.sp", state=state)
    corner.run("model_comparator", "benches/model_comparator.sp", state=state)
    corner.run("model_tone", "benches/model_tone.sp")
    mismatch_header = model_fit.mismatch_header(corner.header, corner.folder)
    simulate(corner.folder, "model_mismatch", compose("benches/model_mismatch.sp", mismatch_header, corner.netlist,
                                                      {"state": state}))
    simulate(corner.folder, "model_mismatch_comparator",
             compose("benches/model_mismatch_comparator.sp", mismatch_header, corner.netlist, {}))
    try:
        params = model_fit.fit(corner.folder, os.environ.get("SIGNOFF_CORNER", "unnamed"))
        code = params["loop"]["code"]
        corner.run("model_noise", "benches/noise.sp", code=code)
        params["noise"] = {"uvrms": read_printed(os.path.join(corner.folder, "noise_total.txt"), "noise_uvrms")}
        model_fit.report(corner.folder, params)
    except (FitError, ParamsError, ValueError) as error:
        raise MeasureError(f"model fit: {error}")


BENCHES = {"calibration": calibration, "calibration_mismatch": calibration_mismatch, "thd": thd, "noise": noise, "mismatch": mismatch, "headroom": headroom,
           "model": model}


def main(argv):
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"bench: {missing} is not set; run this through signoff", file=sys.stderr)
        return 2
    return measure_main(argv, {name: (lambda folder, bench=bench: bench(Corner(folder, header, netlist)))
                               for name, bench in BENCHES.items()})


if __name__ == "__main__":
    sys.exit(main(sys.argv))
