"""What a table run's time step and netlist cost and buy: one characterization deck (a table
sweep that `make lib` left in build/char/lib/<cell>/) run again with other step settings and
with its resistors shorted, each against the same deck at a fixed step a quarter of the
point's step. Prints, per variant, ngspice's Newton iterations and time points (counts: the
same on any machine, unlike CPU seconds), its CPU seconds, and the largest difference over
the deck's points of its output edges' delays, their transitions and the charge drawn from
VDD in the first energy window.

    python -m omwell.stepstudy build/char/lib/omw_mux2_1/omw_mux2_1_S_rise_X_A00_A11_tt_zero_7x7.sp [--points 28:49]

Variants: the characterizer's own (ngspice's error control, tables.TABLE_OPTIONS, the
longest step an eighth of the slew); a fixed step at the point's step x 1 (the
characterizer's before issue 31) and x 1.5; the error control at ngspice's default charge
tolerance and at looser settings; every resistor of the extracted netlist shorted. Why the
characterizer runs as it does: "The characterization's cost: design notes", section "The
table sweeps' step".
"""
from __future__ import annotations

import argparse
import re
import resource
import sys
from pathlib import Path

from . import sim, tables

# name: (fixed step factor, or None for the error control; its options; the longest step
# as slews per step; resistors shorted)
VARIANTS = {
    "fixed x 0.25 (reference)": (0.25, "", None, False),
    "the characterizer's": (None, tables.TABLE_OPTIONS.removeprefix(".option "), tables.TMAX_PER_SLEW, False),
    "fixed x 1 (before issue 31)": (1, "", None, False),
    "fixed x 1.5": (1.5, "", None, False),
    "error control, chgtol 1e-14 (default)": (None, "", tables.TMAX_PER_SLEW, False),
    "error control, chgtol 1e-17 trtol 1": (None, "chgtol=1e-17 trtol=1", tables.TMAX_PER_SLEW, False),
    "the characterizer's, resistors shorted": (None, tables.TABLE_OPTIONS.removeprefix(".option "),
                                               tables.TMAX_PER_SLEW, True),
}
COUNTS = {"Transient iterations": "Newton iterations", "Transient timepoints": "time points"}


def variant(deck: str, factor: float | None, options: str, per_slew: float | None) -> str:
    """The deck with every point's `tran` at a fixed step (its step x factor), or under the
    error control with `options` and the longest step slew / per_slew (at least its step);
    each point's bound on time points four times the characterizer's."""
    deck = re.sub(r"^\.option chgtol.*\n", "", deck, flags=re.M)
    if options:
        deck = deck.replace(".control\n", f".option {options}\n.control\n", 1)
    out, slew = [], None
    for line in deck.splitlines():
        if m := re.match(r"alterparam tslew=(\S+)", line):
            slew = float(m.group(1))
        if m := re.match(r"^tran (\S+) (\S+)(?: \S+ \S+)?$", line):
            step = float(m.group(1))
            line = (f"tran {step * factor:g} {m.group(2)}" if factor is not None
                    else f"tran {step:g} {m.group(2)} 0 {max(step, slew / per_slew):g}")
        if m := re.match(r"^stop after (\d+)$", line):
            line = f"stop after {int(m.group(1)) * 4}"
        out.append(line)
    return "\n".join(out) + "\n"


def shorted(netlist: str) -> str:
    """The extracted netlist with every resistor shorted: the nodes it joins become one
    (named after a port where one is among them), parallel capacitors added up."""
    lines = netlist.replace("\n+", " ").splitlines()
    ports = next(set(line.split()[2:]) for line in lines if line.upper().startswith(".SUBCKT"))
    parent: dict[str, str] = {}

    def root(n: str) -> str:
        while parent.get(n, n) != n:
            n = parent[n]
        return n
    for words in (line.split() for line in lines):
        if words and words[0][0] in "Rr":
            a, b = root(words[1]), root(words[2])
            if a != b:
                a, b = (b, a) if b in ports else (a, b)
                parent[b] = a
    out, caps = [], {}
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Rr":
            continue
        if words and words[0][0] in "Cc":
            a, b = sorted((root(words[1]), root(words[2])))
            if a != b:
                caps[a, b] = caps.get((a, b), 0.0) + float(words[3].lower().rstrip("f")) * 1e-15
        elif words and words[0][0] in "Xx":
            out.append(" ".join([words[0]] + [root(n) for n in words[1:5]] + words[5:]))
        elif words and words[0].upper() == ".ENDS":
            out += [f"Cs{k} {a} {b} {c:.6g}" for k, ((a, b), c) in enumerate(sorted(caps.items()))] + [line]
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def points(deck: str, keep: slice) -> str:
    """The deck with only the table points in `keep` (each point ends with `destroy all`)."""
    head, control = deck.split(".control\n")
    runs = control.split("destroy all\n")[:-1]
    return head + ".control\n" + "".join(r + "destroy all\n" for r in runs[keep]) + ".endc\n.end\n"


def run(deck: str, folder: Path, name: str) -> tuple[list[list[float]], float, str]:
    """The POINT lines, the CPU seconds and the output of one ngspice run (the
    characterizer's own way of running a deck; runs one at a time, so the children's
    usage is this run's)."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    stdout = sim.run_deck(deck, folder, name)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    found = [[float(x) for x in line.split()[1:]] for line in stdout.splitlines() if line.startswith("POINT")]
    return found, after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime, stdout


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("deck", type=Path)
    ap.add_argument("--points", default=":", help="a slice of the deck's points, e.g. 28:49 (the 3 slowest slews)")
    args = ap.parse_args(argv)
    keep = slice(*[int(x) if x else None for x in args.points.split(":")])
    deck = points(args.deck.read_text(), keep)
    # a folder per deck and slice: two studies at once never share a file
    folder = args.deck.parent / f"stepstudy_{args.deck.stem}_{args.points.replace(':', '-')}"
    folder.mkdir(exist_ok=True)
    include = re.search(r"^\.include (\S+)$", deck, re.M)
    (folder / "shorted.spice").write_text(shorted(Path(include.group(1)).read_text()))
    results = {}
    for name, (factor, options, per_slew, short) in VARIANTS.items():
        text = variant(deck, factor, options, per_slew).replace("destroy all\n", "rusage all\ndestroy all\n")
        if short:
            text = text.replace(include.group(0), f".include {(folder / 'shorted.spice').resolve()}")
        results[name] = run(text, folder, re.sub(r"\W+", "_", name).strip("_"))
    reference = results["fixed x 0.25 (reference)"][0]
    # each point's measures: per output edge a delay and a transition (trig/targ), then per
    # energy window the charges of VDD, VNW and VPW and two levels
    first = deck.split(".control\n")[1].split("destroy all")[0]
    edges = sum(1 for line in first.splitlines() if line.startswith("meas tran") and " trig " in line)
    columns = [range(0, edges, 2), range(1, edges, 2), [edges]]
    print(f"{args.deck.name}, points {args.points}: Newton iterations, time points, CPU seconds and the "
          "largest difference from the reference in delay, transition and VDD charge")
    for name, (found, cpu, stdout) in results.items():
        counts = [sum(float(m) for m in re.findall(rf"^{key} = (\S+)", stdout, re.M)) for key in COUNTS]
        if len(found) != len(reference) or not found:
            print(f"{name:42s} {counts[0]:9.0f} {counts[1]:8.0f} {cpu:7.1f} s  (not every point measured)")
            continue
        worst = [max(abs(p[k] / r[k] - 1) for p, r in zip(found, reference) for k in ks if r[k]) for ks in columns]
        print(f"{name:42s} {counts[0]:9.0f} {counts[1]:8.0f} {cpu:7.1f} s  "
              + "  ".join(f"{w * 100:6.2f} %" for w in worst))
    return 0


if __name__ == "__main__":
    sys.exit(main())
