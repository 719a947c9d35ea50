"""Decks of the command benches: a bench file with the corner's header and netlist, run in ngspice."""

import os
import re
import subprocess

from measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.I)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.I)

# ngspice prints these and goes on, so they are read from its log
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|"
                     r"timestep too small|no such command|unable to open", re.I)


def defined_subcircuits(path):
    with open(path) as handle:
        return {match.group(1).lower() for match in map(SUBCKT.match, handle) if match}


def expand(path, supplied):
    """The deck's lines with $ROOT includes inlined and every subcircuit that signoff supplies left out."""
    lines = []
    skipping = False
    with open(os.path.join(ROOT, path)) as handle:
        for line in handle:
            include = INCLUDE.match(line)
            subckt = SUBCKT.match(line)
            if include:
                lines += expand(include.group(1), supplied)
            elif subckt and subckt.group(1).lower() in supplied:
                skipping = True
            elif skipping:
                skipping = not line.lower().startswith(".ends")
            else:
                lines.append(line.replace("$ROOT", ROOT))
    return lines


ANALYSES = {"op", "ac", "dc", "tran", "noise"}


def without(lines, analyses):
    """The deck with the named analyses of its control block left out, each with the lines that follow it
    up to the next analysis."""
    kept = []
    inside = dropping = False
    for line in lines:
        word = line.split()[0].lower() if line.split() else ""
        if word == ".control":
            inside = True
        elif word == ".endc":
            inside = dropping = False
        elif inside and word in ANALYSES:
            dropping = word in analyses
        if not dropping:
            kept.append(line)
    return kept


def compose(path, header, netlist, params, drop=()):
    """A runnable deck: the bench's title, the corner's header and netlist, then the bench."""
    supplied = defined_subcircuits(netlist)
    title, *body = expand(path, supplied)
    params = [f".param {name}={value}\n" for name, value in params.items()]
    return without([title, f".include {header}\n", f".include {netlist}\n"] + params + body, drop)


def simulate(folder, name, lines):
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.writelines(lines)
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise MeasureError(f"ngspice exited with {status} on {name}.sp")
    with open(log) as handle:
        for line in handle:
            if FAILURE.search(line):
                raise MeasureError(f"{name}.log: {line.strip()[:120]}")
