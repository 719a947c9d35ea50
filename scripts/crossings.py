"""Crossings of the specification's box, run outside CI by `make crossings`.

    python3 scripts/crossings.py config            the configuration with every crossing as a corner
    python3 scripts/crossings.py corners BENCH [NAMES]   the crossings that BENCH runs at, with commas
    python3 scripts/crossings.py report [--only NAMES] COMMAND LOG...   doc/crossings.md from the logs
"""

import itertools
import re
import sys

PROCESSES = ("ss", "ff")
TEMPERATURES = (-20, 85)
SUPPLIES = (1.08, 1.32)
OWN_PASSIVES = {"ss": "wcs", "ff": "bcs"}
OTHER_PASSIVES = {"ss": "bcs", "ff": "wcs"}

# iref at the end that hurts each tuning row: low for code 127, high for code 0
IREF_LOW = 4.5e-6
IREF_HIGH = 5.5e-6

# the calibration runs at the tightest crossings that no locked corner covers: least reach at code 127 (hot,
# capacitors at wcs) and highest beta (ff, cold, capacitors at bcs)
CALIBRATION = ("ff_85C_1v08_wcs_4u5", "ff_85C_1v32_wcs_4u5", "ss_85C_1v32_wcs_4u5", "ff_m20C_1v08_bcs_5u5")

ROWS = {
    "f0_code0_mhz": ("tuning", "at most", 0.75, IREF_HIGH),
    "f0_code127_mhz": ("tuning", "at least", 1.3, IREF_LOW),
    "f0_cal_mhz": ("calibration", "between", (0.95, 1.05), None),
    "f3db_ratio": ("calibration", "between", (1.21, 1.33), None),
    "cal_time_us": ("calibration", "at most", 40.0, None),
    "f0_ac_mhz": ("calibration", "between", (0.95, 1.05), None),
    "tone_error_pct": ("calibration", "between", (-0.2, 0.2), None),
    "crossing_asymmetry_ns": ("calibration", "between", (-2.0, 2.0), None),
    "phase_margin_deg": ("stability", "at least", 45.0, IREF_LOW),
    "preamp_delay_ns": ("comparator", "at most", 0.6, IREF_LOW),
    "mean_shift_mv": ("comparator", "at most", 1.0, IREF_LOW),
    "pref_step_mv": ("dac", "at most", 1.0, IREF_LOW),
    "i0_settle_ns": ("dac", "at most", 100.0, IREF_LOW),
    "i0_recover_us": ("dac", "at most", 20.0, IREF_LOW),
    "sat_margin_mv": ("headroom", "at least", 50.0, IREF_LOW),
    "wi_vds_mv": ("headroom", "at least", 100.0, IREF_LOW),
    "u_drift_max_mv": ("input", "at most", 5.0, IREF_LOW),
    "lp_corner_khz": ("input", "at most", 10.0, IREF_LOW),
    "vlp_settle_us": ("input", "at most", 30.0, IREF_LOW),
    "tap_spacing_mv": ("taps", "printed", None, IREF_LOW),
    "tap_mid_error_mv": ("taps", "printed", None, IREF_LOW),
}

# the short block benches run at every crossing with iref at 4.5 uA, the end that leaves them the least bias
BLOCK_BENCHES = ("stability", "comparator", "dac", "headroom", "input", "taps")


def corner_name(process, temp, vdd, passives, iref):
    temp_text = f"m{-temp}C" if temp < 0 else f"{temp}C"
    return f"{process}_{temp_text}_{str(vdd).replace('.', 'v')}_{passives}_{iref * 1e6:.1f}".replace(".", "u")


def crossings():
    for process, temp, vdd, iref in itertools.product(PROCESSES, TEMPERATURES, SUPPLIES, (IREF_LOW, IREF_HIGH)):
        for passives in (OWN_PASSIVES[process], OTHER_PASSIVES[process]):
            yield corner_name(process, temp, vdd, passives, iref), process, temp, vdd, passives, iref


# a shorter set for the model bench: where the transistors' calibration runs, here or in CI at fast_cold, and
# where the X path has the least room
MODEL_SHORT = CALIBRATION + tuple(name for name, process, temp, vdd, passives, iref in crossings()
                                  if (temp == 85 and iref == IREF_LOW or name == "ff_m20C_1v32_bcs_5u5")
                                  and name not in CALIBRATION)


def config():
    lines = ['include = "signoff/lift.toml"', 'name = "crossings"', ""]
    for name, process, temp, vdd, passives, iref in crossings():
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}",
                  f'res = "{passives}"', f'cap = "{passives}"', f'hbt = "{passives}"',
                  f"params = {{ iref = {iref:.1e} }}", ""]
    return "\n".join(lines)


def corners(bench, only=""):
    """The crossings of a bench, or of those among the comma-separated names in only."""
    if bench == "calibration":
        names = CALIBRATION
    elif bench == "model_short":
        names = MODEL_SHORT
    elif bench == "blocks":
        names = [name for name, *_, iref in crossings() if abs(iref - IREF_LOW) < 1e-9]
    else:
        names = [name for name, *_ in crossings()]
    if only:
        wanted = only.split(",")
        if unknown := sorted(set(wanted) - {name for name, *_ in crossings()}):
            raise ReportError(f"no such crossing: {', '.join(unknown)}")
        names = [name for name in names if name in wanted]
    return ",".join(names)


FIGURES = re.compile(r"^(\w+) (\w+): (.*)$")


class ReportError(Exception):
    pass


def read_figures(lines):
    """Figures from the summary lines of signoff sim, 'BENCH CORNER: name=value, ...', by (bench, corner)."""
    found = {}
    for line in lines:
        match = FIGURES.match(line.strip())
        if not match or "=" not in match.group(3):
            continue
        bench, corner, text = match.groups()
        values = {}
        for part in text.split(", "):
            name, _, value = part.partition("=")
            if not name or not value:
                raise ReportError(f"unreadable figure '{part}' in: {line.strip()[:80]}")
            try:
                values[name] = float(value)
            except ValueError:
                raise ReportError(f"{bench} {corner}: {name} is not a number: {value}")
        found[bench, corner] = values
    return found


def judge(kind, limit, value):
    if kind == "printed":
        return True
    if kind == "at most":
        return value <= limit
    if kind == "at least":
        return value >= limit
    return limit[0] <= value <= limit[1]


def report(paths, only=""):
    lines = []
    for path in paths:
        with open(path) as handle:
            lines += handle.readlines()
    figures = read_figures(lines)
    failed = [line.strip() for line in lines if re.match(r"^\w+ \w+: the (command|deck) of bench", line.strip())]
    wanted = corners("all", only).split(",") if only else None
    table = ["| Crossing | Row | Figure | Limit | Status |", "|---|---|---|---|---|"]
    misses = 0
    for name, process, temp, vdd, passives, iref in crossings():
        if wanted is not None and name not in wanted:
            continue
        for figure, (bench, kind, limit, row_iref) in ROWS.items():
            if (bench, name) not in figures and bench not in ("tuning",) + BLOCK_BENCHES:
                continue
            if row_iref is not None and abs(iref - row_iref) > 1e-9:
                continue
            value = figures.get((bench, name), {}).get(figure)
            if kind == "printed":
                limit_text = "no row"
            elif kind == "between":
                limit_text = f"{limit[0]} to {limit[1]}"
            else:
                limit_text = f"{kind} {limit}"
            if value is None:
                status = "not measured"
                misses += 1
                value_text = ""
            else:
                status = "printed" if kind == "printed" else "met" if judge(kind, limit, value) else "missed"
                misses += status == "missed"
                value_text = f"{value:.4g}"
            table.append(f"| {name} | {figure} | {value_text} | {limit_text} | {status} |")
    return table, failed, misses


def summary(table):
    """Rows judged, missed and not measured at each crossing of a table from report."""
    counts = {}
    for line in table[2:]:
        name, _, _, _, status = [cell.strip() for cell in line.strip().strip("|").split("|")]
        judged, missed, absent = counts.get(name, (0, 0, 0))
        counts[name] = (judged + (status != "printed"), missed + (status == "missed"), absent + (status == "not measured"))
    lines = ["| Crossing | Rows | Missed | Not measured |", "|---|---|---|---|"]
    lines += [f"| {name} | {judged} | {missed} | {absent} |" for name, (judged, missed, absent) in counts.items()]
    return lines


INTRODUCTION = """# Crossings of the box

This file is written by `make crossings` (scripts/crossings.py) from the logs of the runs it lists, with the
drawn core on its extraction and the other blocks on their schematics, as signoff/lift.toml simulates them.
The limits are those of the specification's rows and of the project's rows for the same figures.

Each crossing is a process corner (ss, ff) at a temperature end (-20, 85 C) and a supply end (1.08, 1.32 V),
with resistors, capacitors and HBTs at the transistors' own end (wcs with ss, bcs with ff) and at the other,
and iref at the end that hurts the row. The tuning bench runs at both iref ends, and code 127 is judged at
4.5 uA and code 0 at 5.5 uA. The short block benches (stability, comparator, dac, headroom, input and taps) run at
every crossing with iref at 4.5 uA. The taps' figures have no row and are printed for reference.

The calibration bench runs at the four crossings named in the script. These are the tightest ones that the
locked corners of CI leave out: hot with the capacitors at wcs, where code 127 reaches least, and ff, cold
at 1.08 V with the capacitors at bcs, where beta is highest. slow_hot (ss_85C_1v08_wcs_4u5) and fast_cold
(ff_m20C_1v32_bcs_5u5) are judged by CI itself."""


def main(argv):
    if len(argv) >= 2 and argv[1] == "config":
        print(config())
    elif len(argv) in (3, 4) and argv[1] == "corners":
        try:
            print(corners(*argv[2:]))
        except ReportError as error:
            print(f"crossings: {error}", file=sys.stderr)
            return 1
    elif len(argv) >= 4 and argv[1] == "report":
        only = ""
        if argv[2] == "--only":
            only, argv = argv[3], argv[:2] + argv[4:]
        command, paths = argv[2], argv[3:]
        try:
            table, failed, misses = report(paths, only)
        except (OSError, ReportError) as error:
            print(f"crossings: {error}", file=sys.stderr)
            return 1
        print(INTRODUCTION)
        print()
        print("## Command")
        print()
        print(f"    {command}")
        print()
        print("## Crossings")
        print()
        print("\n".join(summary(table)))
        print()
        print("## Rows at each crossing")
        print()
        print("\n".join(table))
        print()
        print(f"Rows missed or not measured: {misses}.")
        if failed:
            print()
            print("## Runs that failed")
            print()
            for line in failed:
                print(f"- {line}")
    else:
        print(__doc__, file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
