"""What a table run's time step and netlist cost and buy: one characterization deck (a table
sweep that `make lib` left in build/char/lib/<cell>/) run again with other steps and with its
resistors shorted, each against the same deck at half its step. Prints, per variant, the
CPU seconds of the run and the largest difference over the deck's points of its output
edges' delays, their transitions and the charge drawn from VDD in the first energy window;
and, from ngspice's own counts of the deck as the characterizer runs it, its time points,
Newton iterations and where the analysis time goes.

    python -m omwell.stepstudy build/char/lib/omw_dfrtp_1/omw_dfrtp_1_CLK_Q_tt_zero_7x7.sp [--points 28:49]

Variants: the fixed step x 1 (the characterizer's), x 2 and x 4; ngspice's truncation error
control (a smaller charge tolerance, trtol 1, a tighter reltol) with the longest step 4 and
8 times the fixed one; every resistor of the extracted netlist shorted. Why the
characterizer keeps its fixed step and netlist: README, "Cost of the characterization".
"""
from __future__ import annotations

import argparse
import re
import resource
import sys
from pathlib import Path

from . import sim

VARIANTS = {  # name: (step factor, longest step factor or None for fixed, options, resistors shorted)
    "fixed x 0.5 (reference)": (0.5, None, "", False),
    "fixed x 1 (the characterizer's)": (1, None, "", False),
    "fixed x 2": (2, None, "", False),
    "fixed x 4": (4, None, "", False),
    "LTE chgtol=1e-16 trtol=1, tmax x 4": (1, 4, "chgtol=1e-16 trtol=1", False),
    "LTE chgtol=1e-18 reltol=1e-4, tmax x 4": (1, 4, "chgtol=1e-18 reltol=1e-4", False),
    "LTE chgtol=1e-18 reltol=2e-4, tmax x 8": (1, 8, "chgtol=1e-18 reltol=2e-4", False),
    "fixed x 1, resistors shorted": (1, None, "", True),
}
COUNTS = {"Transient timepoints": "time points", "Transient iterations": "Newton iterations",
          "Transient analysis time": "analysis s", "Matrix load time": "device evaluation s",
          "Matrix factor time": "matrix factoring s"}


def variant(deck: str, factor: float, longest: float | None, options: str) -> str:
    def tran(m):
        step = float(m.group(2))
        tail = f" 0 {step * longest:g}" if longest else ""
        return f"{m.group(1)}tran {step * factor:g} {m.group(3)}{tail}"
    if options:
        deck = deck.replace(".option klu", f".option klu {options}")
    return re.sub(r"^(\s*)tran (\S+) (\S+)$", tran, deck, flags=re.M)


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
    for name, (factor, longest, options, short) in VARIANTS.items():
        text = variant(deck, factor, longest, options)
        if short:
            text = text.replace(include.group(0), f".include {(folder / 'shorted.spice').resolve()}")
        if name.startswith("fixed x 1 ("):  # ngspice's counts of every point
            text = text.replace("destroy all\n", "rusage all\ndestroy all\n")
        results[name] = run(text, folder, re.sub(r"\W+", "_", name).strip("_"))
    reference = results["fixed x 0.5 (reference)"][0]
    # each point's measures: per output edge a delay and a transition (trig/targ), then per
    # energy window the charges of VDD, VNW and VPW and two levels
    first = deck.split(".control\n")[1].split("destroy all")[0]
    edges = sum(1 for line in first.splitlines() if line.startswith("meas tran") and " trig " in line)
    columns = [range(0, edges, 2), range(1, edges, 2), [edges]]
    print(f"{args.deck.name}, points {args.points}: CPU seconds and the largest difference from the run at "
          "half the step in delay, transition and VDD charge")
    for name, (found, cpu, _) in results.items():
        if len(found) != len(reference) or not found:
            print(f"{name:42s} {cpu:7.1f} s  (not every point measured)")
            continue
        worst = [max(abs(p[k] / r[k] - 1) for p, r in zip(found, reference) for k in ks if r[k]) for ks in columns]
        print(f"{name:42s} {cpu:7.1f} s  " + "  ".join(f"{w * 100:6.2f} %" for w in worst))
    _, cpu, stdout = results["fixed x 1 (the characterizer's)"]
    counts = {label: sum(float(m) for m in re.findall(rf"^{key} = (\S+)", stdout, re.M)) for key, label in COUNTS.items()}
    print(f"the characterizer's run, {len(reference)} points, {cpu:.1f} CPU s: "
          + ", ".join(f"{label} {value:.4g}" for label, value in counts.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
