# Omwell: design notes and history

The README is the user's manual. This page keeps the reasons behind its rules and limits,
how each part works inside, and the history of each decision with the measurements that
led to it. The characterization's cost has a page of its own: "The characterization's
cost: design notes" ([characterization.md](characterization.md)).

Every figure here names the run that made it: the command and the commit. Where the
project history records only the commit that wrote a figure into the README, the note says
"README at <commit>; run not recorded beyond that commit". Documents are cited by title
and section:

- "SG13G2 layout rules": IHP SG13G2 open-source layout rules (in the kit's documentation).
- "Feasibility notes": "What was measured on these machines before the first line of
  Omwell" (the project's shared design notes).
- "Omwell style notes": "Style: what the field's best libraries do, and what Omwell takes
  from them" (the project's shared design notes).
- "Independent checks of the Liberty files": the notes of `tests/independent`.
- "SPICE to pic.yml Conversion": the project's founding document.

## Contents

1. [How a cell is made](#how-a-cell-is-made)
2. [The build and `make test` after `make`](#the-build-and-make-test-after-make)
3. [How outside tools run](#how-outside-tools-run)
4. [The checks in detail](#the-checks-in-detail)
5. [Time per stage](#time-per-stage)
6. [Cost of the characterization](#cost-of-the-characterization)
7. [The Liberty files: how they are made and why](#the-liberty-files-how-they-are-made-and-why)
8. [Repeatability](#repeatability)
9. [The sense latch](#the-sense-latch)
10. [Proof benches](#proof-benches)
11. [The block](#the-block)
12. [What is not met](#what-is-not-met)

## How a cell is made

The figures in this section are design values of the canvas (`omwell/canvas.py`), not
measurements (README at add3884 and 16a7ce2).

    cells/<cell>/<cell>.cdl    hand-written CDL (xschem style) — the source and the LVS schematic
        │  omwell/cdl.py          reader: .subckt/.ends, X/M lines, w l ng m with SPICE suffixes
        │  omwell/converter.py    metres -> micrometres, devices -> fingers, NMOS twins across the
        │                         two p-well halves, column pairing and order (search + local search)
        │  omwell/layout.py       draws the placement on the canvas (klayout.db)
        │  omwell/route.py        routes inside the cell by negotiated congestion (Metal1, poly
        │                         and PMOS diffusion as bridges between the halves; Metal2,
        │                         with a lane over each bias track, only where those fail,
        │                         and then kept off any pin bar it would cover, so a block
        │                         router can land a Via1 on every pin)
        ▼
    build/gds/<cell>.gds       generated layout, top cell <cell> (never committed)
    build/cdl/<cell>.cdl       the same circuit as M lines for the kit's LVS reader
    lef/omwell.lef             SITE OmwellSite and every MACRO (committed, generated)
    lef/cells/<cell>.lef       one MACRO per file (committed, generated)
    verilog/omwell.v           functional models with specify blocks, power and bias pins
    verilog/cells/<cell>.v     under `USE_POWER_PINS` (committed, generated from definition.json)
    lib/omwell_<corner>_<bias>.lib   Liberty at tt/ss x zero/forward bias (committed, `make lib`)
    docs/cells/<cell>.md       datasheet per cell (committed, generated from lib/, LEF, definition.json)

### The canvas and flexcell

`omwell/canvas.py` is the Omwell canvas, a subclass of flexcell's `StdCellCanvas`. It takes
its rule values from the PDKMaster technology of `c4m-pdk-ihpsg13g2`, plus the
isolated-well rules `nmosi.*`, which that technology lacks, and it fixes the double-height
frame. The drawing itself is Omwell's own (klayout.db): flexcell's `ActiveColumnsCell`
frame is single-height with taps under the rails, which the trial runs found no clean way
to fit into a 3.78 um half (Feasibility notes, section "c4m-flexcell on SG13G2").

### Why the CDL rules are what they are

- **NMOS twins.** Each NMOS finger has a twin in the other isolated p-well half (below and
  above the VDD rail). A stacked NMOS network is written twice, once per half, with its
  series nodes named apart (`n1a`, `n1b`), because the two halves' series nodes are
  different nets in the layout.
- **Gate capacitors on NMOS-only gates.** A gate's poly crosses between the halves only
  through the PMOS row. A gate that drives NMOS alone (the sense latch's INP, INN, IBIAS)
  therefore gets a PMOS gate capacitor (source = drain = VDD) in its column; else its two
  halves could meet only on Metal2 over the VDD rail.
- **Widths.** A half finger of 0.30 to 0.62 um and a PMOS finger of 1.12 to 2.42 um (1.32
  at most where its gate is not the NMOS's gate in the same column) are what the canvas
  holds (see the canvas table in the README).
- **Errors.** Bad input is refused with `file:line: cause` and nothing is written (Omwell
  style notes, "What Omwell takes", item 6).

### Row ends and taps

nBuLay lies under every cell. The NWell ring is closed at row ends by `omw_end` (an NWell
column over nBuLay; a Metal2 strap there joins the two VSS rails). `omw_tap` ties both
p-well halves to `VPW` and the NWell to `VNW` with real p+ and n+ taps. Site:
`OmwellSite`, 0.48 x 7.56; pins sit on the Metal1 tracks (pitch 0.42) and cover a Metal2
track (pitch 0.48).

## The build and `make test` after `make`

`make test` after `make` builds nothing again: the build runs only when a cell source
(`cells/`) or a module it imports is newer than the stamp `build/.built`, and it rewrites
only files whose bytes change (the GDS without timestamps), so the extractions in
`build/pex/` (redone for a newer GDS) stay. `tests/unit/test_make.py` keeps the stamp's list
of modules equal to the build's imports. Introduced in 2f58622; before it, every `make test`
built every cell again (the build stage's time in [Time per stage](#time-per-stage)).

## How outside tools run

Every outside tool (ngspice, kpex, the kit's decks, OpenROAD, sta, the flow) runs through
`omwell/tool.py`, with stdin on /dev/null (an xdist worker's stdin is its channel to the
controller). Work is bounded by counts, never by seconds, each bound named once in
`omwell/bounds.py` with why: ngspice's time points (`stop after N`, N = 10 per tmax of a
transient's span, in every deck and every `tran` of a deck's own `.control` section; a run
that reaches it fails naming its deck) and Newton iterations per point (`itl4`, which
ngspice raises to 100 whatever is set), the searches' runs and secant steps, the toggle
bisection's halvings, the column search's steps and the order's rounds, the router's
rounds, the flow's iterations (`DETAILED_ROUTE_END_ITERATION`, the antenna repairs and
global routing's congestion iterations, in `flow/designs/omw_demo/config.mk`). The only
seconds left are hang guards: a tool still running at its guard is killed with its process
group and fails naming its command and log, and is never run again (until 8dd2997 the
KLayout decks and kpex were run once more after a stall, which hides a fault). The study
that chose the ngspice bounds, with the values unchanged to the printed digit and `lib/`
byte for byte the same: `omwell/bounds.py` and the messages of 81db120 and e88ff42. One
bound is not built: a transient with a tstart (the held snapshots) counts only its points
after it (row `bound-before-tstart` of docs/unmet.md). A test still running after 30
minutes prints every thread's stack (`faulthandler_timeout`), which stops nothing.

Why the guards: one CI run stopped at its 7200 s limit with two tests unfinished, which a
clean clone here never repeated (560–840 s in three runs; README at b88a043, run not
recorded beyond that commit). A guard turns such a stall into a named failure.

Repeatable runs: `PYTHONHASHSEED=0` for the suite and every tool it starts (Makefile,
`.ci/run`), `OR_SEED=42` for the flow (its config), every ngspice run on one thread, each
characterization's runs in a folder of their own (`build/char/<output>`), every GDS the
project and the flow write without time stamps (`checks.gds_options()`;
`flow/gds_nostamp.py` after ORFS's merge).

Jobs follow the cores a process may use (`tool.cores()`, what `nproc` prints), not
`os.cpu_count()` (2f58622; the failure that led to it is under
[Time per stage](#time-per-stage)).

## The checks in detail

The README's check table gives each check's limit and its source. The figures in this
section are the checks' own limits and set-up, as the tests set them and `make test` runs
them, not measurements (README at 16a7ce2, ef83986, be5a09b, 5406fdc, 9d918c3, df56ae4,
d4cbe11, 23265c8, 2f58622 and 94ed221, where each was written). How each check works:

- `tests/unit`: CDL reader and converter (parsing, suffixes, scaling, mapping, twins,
  ordering, errors naming file and line, and a run with the unit scaling dropped, which must
  fail).
- `tests/unit/test_make.py`: on a copy of the Makefile and the sources (recipes as `PY=true`),
  `make build` after a build has nothing to do (the old always-run target fails it) and a
  changed cell source or module builds again; the stamp's modules are the build's imports;
  a second build keeps an unchanged output's mtime and rewrites a damaged one; every test
  file is in a stage of `omwell/benchmark.py`.
- `tests/cells/test_drc_lvs.py`: the kit DRC (`run_drc.py --no_density`) on every cell in
  END|TAP|cell|TAP|END with the same row flipped above it, and on the foundation array; the
  kit LVS (`--combine_devices`) of every cell inside END|TAP|cell|TAP|END against its
  hand-written CDL with every NMOS body on `VPW`; cells without transistors beside an
  inverter; the abutment array of every row cell (three rows, the middle one flipped and
  reversed, taps every 15 um): DRC and flat LVS against all the CDLs; negative cases that
  must fail LVS: no tap, and a broken NWell ring (the test layouts have a substrate tie on
  VSS, as a chip does, so a leaking p-well shows up as `VPW|VSS`).
- **Batches.** Each deck starts once for all these items and the damaged ones
  (`checks.drc_batch`, `checks.lvs_batch`: once per session, shared by the xdist workers):
  every item is a cell of one layout, 25 um from the next (beyond LU.a/LU.b's 20 um, the
  deck's farthest reach between layers the items draw; SG13G2 layout rules, section 7.2),
  and the results go back to each item's test: DRC markers by position (one in no item
  fails a test of its own); LVS runs deep, a circuit per item, with the kit's strict port
  rule applied to each and a net joined to another outside its item failing it (so a
  p-well opened past the item's edge, unseen by a flat run of the item alone, fails). The
  array's flat LVS is a run of its own. (2f58622; the time it saved is under
  [Time per stage](#time-per-stage).)
- `tests/unit/test_functions.py`: each logic cell's CDL evaluated at switch level
  (`omwell/switchsim.py`) against its Verilog model in Icarus Verilog: every input
  combination, and reset/capture/hold/transparency sequences for the latch and flip-flop
  (and a wrong model is caught).
- `tests/cells/test_extracted_function.py`: every logic cell extracted with klayout-pex
  (2.5D RC, inside END|TAP|cell|TAP|END) and simulated in ngspice through the same
  vectors as its Verilog model, at tt 1.2 V 25 °C and ss 1.08 V 125 °C, each at zero bias
  (VPW 0, VNW VDD) and forward bias (VPW +0.3 V, VNW VDD − 0.3 V); any output that differs
  fails (outputs read as 1 above 80 % of VDD, 0 below 20 %, 2 fF load, 2 ns per vector).
- `tests/cells/test_extracted_dc.py`: stated DC figures at every corner and bias — tie
  outputs within 10 mV of their rail; `omw_decap_4` at least 14 fF and at most 10 nA;
  the taps' bias sources carry at most 10 nA (junction leakage, no DC path).
  The simulation set-up (models, `.spiceinit` with one thread, corners, bias sources) lives
  in `omwell/sim.py`.
- `tests/cells/test_senselatch.py`: the sense latch's stated figures (its `definition.json`
  `spec`, printed in its datasheet) on the extracted netlist at tt and ss, zero and forward
  bias, for both input signs: with 20 uA into IBIAS, 0.7 V common mode and 10 mV difference,
  both outputs precharged high before CLK rises and, 1.0 ns after CLK's 50 %, each output
  within 5 mV of its rail with Q = (INP > INN); and the check fails without the bias
  current (the mirrored tail then does not hold the losing side low).
- `tests/cells/test_held.py`: the flip-flop's CLK -> Q from its held state against the same
  edge simulated after the whole preamble, within 0.1 ps; a run from the state that holds
  the opposite value is refused (see [Held states](#held-states)).
- `tests/cells/test_liberty.py`: OpenSTA reads every Liberty file and times a path through
  a small netlist of Omwell cells (`tests/cases/sta_small.v`); for every cell one arc is
  re-simulated at 0.15 ns and 0.08 x its max_capacitance (between table points) in each of
  its side states, and the worst must agree with the default table's interpolation within
  10 % (tt, zero bias); a halved Liberty delay is caught; OpenSTA must report the
  flip-flop's setup, hold, recovery, removal and pulse-width checks, and apply the limits:
  a load 1 % past `omw_buf_4`'s max_capacitance and an input edge 1 % past max_transition
  are violations, 1 % inside neither is. It also has OpenSTA read the `when` arcs of
  `omw_mux2_1` (`tests/cases/sta_mux.v`): both conditions listed, and with A0 = 1, A1 = 0
  set by case analysis the other state's arc disabled.
- `tests/independent/test_arcs.py` (its own benches and Liberty reader, see Independent
  checks of the Liberty files), on every Liberty file: every arc's `timing_sense` from the
  output's Liberty `function`, every `when` a sensitizing state with a matching `sdf_cond`
  and a conditional path of that condition in the Verilog model, every combinational arc
  with both output edges; every sensitizing state and both input edges simulated at three
  table points, against the default table (the worst state) and each `when` table (its
  state), within 1 % in delay and 2 % in transition, the output moving the way the sense
  says; every input's capacitance from every state (the largest and least, within 2 %).
  Damaged copies must fail: the mux's S and the AOI21's B1 arcs as first written (first
  state only), a non-unate arc without its falling edge, a wrong `sdf_cond`, a pin
  capacitance of one state; and each tolerance has a case just past and just inside it.
- `tests/independent/test_limits.py` (issue 16): every pin's `max_transition` is the
  library's, every switching output has a `max_capacitance`, and every timing, power and
  constraint table reaches both (damaged axes 1 % short fail, axes ending at the limits
  pass); every arc into each output (every side state, both input edges; the flip-flop's,
  latch's and sense latch's own sequences) simulated at 1 ns input edges and the output's
  max_capacitance must give a worst transition within 1 % of 1 ns, on both sides
  (x 1.1 and x 0.9 damaged copies fail).
- `tests/independent/test_interp.py` (issue 16): every combinational cell's default arcs
  simulated between table points (the centres of the table cells where a scan of all 36
  found the largest errors: small loads, the slews up to 0.7 ns) against the table's
  bilinear interpolation, tt, zero bias, within 5 % in delay and 4 % in transition; one
  moved table value and a grid with every other point dropped (omw_inv_1, omw_nand2_1) fail.
- `tests/independent/test_driven.py` (issue 16): per cell one arc (every side state) at the
  first, middle and last slew and the middle load, its input driven by a real chain of
  `omw_inv` tuned to the slew within 0.5 %, against the table: within 5 % (the
  differences per point go to `build/checks/independent/driven_<file>.md`).
- `tests/cells/test_regenerate.py`: the four Liberty files are characterized again (the
  whole of `make lib`, on its own pool of `nproc` ngspice runs) into `build/lib_regen/` and
  must equal `lib/` byte for byte; this test is put first (`tests/conftest.py`) so its
  minutes overlap the rest of the suite. The datasheets written again from `lib/` must
  equal `docs/cells/` (and a changed one is caught). It writes the characterization's
  profile to `build/lib_regen/profile.md`.
- `tests/cells/test_proof.py`: a reduced proof bench — the extracted 11-stage ring of
  omw_inv_1 is faster and leakier at forward than at zero bias, and the flip-flop's
  toggle-rate bisection is consistent (half the passing rate passes, the failing rate fails).
- `tests/cells/test_damage.py`: damaged copies (items of the batches) must be caught, each
  for its own reason — a Metal1 spacing cut (kit DRC reports `M1.b` on that item; SG13G2
  layout rules, section 5.16), removed gate contacts (the schematic's A is not the gates'
  net), swapped AOI21 inputs (ports A1 and B1 carry each other's net), a cut inner node
  (`net1` unmatched).
- `tests/cells/test_views.py`: every LEF pin lies on a layout shape of its own net and layer
  (and a moved pin is caught); every Metal1 pin has room on a Metal2 track for a block
  router's Via1, clear of other nets' Metal2 (and a covered pin is caught; the cell router
  keeps other nets' Metal2 off each pin bar); no Omwell cell equals a kit cell in Activ,
  GatPoly and Metal1 (and a copied kit cell is caught); after `make build` the regenerated
  LEF, Verilog and area report equal the committed ones.
- `tests/block/test_block.py`: see [The block](#the-block).

## Time per stage

    make benchmark CORES=2                     # every stage, one after the other, on 2 cores
    make benchmark CORES=2 STAGES=build,unit   # some of them (python -m omwell.benchmark --help)

`python -m omwell.benchmark --cores N` pins itself to N cores (the first N it may use; `nproc`
reports N in every stage) and runs the build (into `build/benchmark_<N>cores/`), the
extraction of every cell with devices (into a folder of its own, so it really runs), then
each test stage of `make test` as `pytest -n N --dist loadgroup <its files>`. The stages and
their files are one map (`STAGES` in `omwell/benchmark.py`), which the time summary at the
end of `make test` uses too. Per stage: wall time, CPU seconds (user + sys of every process
it ran) and the CPU per unit of what the stage grows with; then the total, and the Liberty
characterization projected to 3 corners x 3 biases (its CPU per cell x corner x bias x the
cells x 9 / N). The table is written to `build/benchmark_<N>cores.md`. Run it after `make
test`, so that the test stages find the extractions in `build/pex/` as `make test` does.

### Before and after the batched DRC and LVS (2f58622)

Run: `make benchmark CORES=2` and `CORES=8`, before at d4d5258 (with the benchmark command
copied into it) and after (README at 790ac61, which wrote the table; run not recorded
beyond that commit). Measured on this project's machine (AMD EPYC, 8 cores), wall / CPU
seconds. The 2-core runs were pinned with `taskset` while other work ran on the other
cores, the 8-core runs alone; before this change only the stages it changed were run again
on 8 cores. A CPU second here is not a fixed amount of work: the same characterization took
4733 CPU seconds on 2 cores beside other work, 5640 on 8 cores alone, and 3280 on 8 cores
in issue 16's run.

| stage | 2 cores before: wall / CPU (s) | 2 cores after: wall / CPU (s) | 8 cores before: wall / CPU (s) | 8 cores after: wall / CPU (s) |
|---|---:|---:|---:|---:|
| build | 389 / 732 | 346 / 655 | 280 / 548 | 246 / 487 |
| extraction | 152 / 273 | 120 / 235 | 39 / 201 | 36 / 176 |
| unit | 10 / 13 | 14 / 18 | 9 / 39 | 9 / 44 |
| DRC and LVS | 489 / 889 | 88 / 114 | 146 / 762 | 70 / 130 |
| views | 7 / 12 | 7 / 12 | (unchanged, not run again) | 7 / 41 |
| extracted function and DC | 41 / 80 | 41 / 79 | (unchanged, not run again) | 16 / 108 |
| sense latch | 15 / 27 | 14 / 25 | (unchanged, not run again) | 10 / 64 |
| Liberty in OpenSTA and spot checks | 26 / 42 | 24 / 40 | (unchanged, not run again) | 49 / 106 |
| Liberty arcs (independent) | 400 / 790 | 447 / 881 | (unchanged, not run again) | 207 / 874 |
| Liberty limits (independent) | 110 / 216 | 118 / 228 | (unchanged, not run again) | 40 / 250 |
| Liberty between points (independent) | 244 / 465 | 231 / 440 | (unchanged, not run again) | 104 / 508 |
| proof | 118 / 125 | 86 / 91 | (unchanged, not run again) | 83 / 117 |
| block | 229 / 233 | 204 / 215 | (unchanged, not run again) | 198 / 245 |
| Liberty regeneration | 984 / 1936 (failed) | 2380 / 4733 | (unchanged, not run again) | 727 / 5640 |
| total | 3214 / 5832 | 4119 / 7767 | 474 / 1551 | 1802 / 8790 |

- **DRC and LVS**: the kit's DRC deck starts once instead of 25 times and the LVS deck twice
  instead of 31 times (the batches, and the array's flat LVS).
- **The second build**: `make test` after `make` builds nothing (before, every cell again:
  the build stage's time).
- **Liberty regeneration** pinned to 2 cores failed before: its pool took `os.cpu_count()`
  (8) threads on 2 cores, and a flip-flop table run passed ngspice's 600 s limit. The
  pools now take the cores the process may use (`tool.cores()`, what `nproc` prints).
- **Extraction** stays one kpex run per cell: kpex 0.6.12 extracts one cell (`--cell`)
  into one flat netlist per run (its 2.5D extractor flattens the layout), so a batch
  would come back as one netlist on one substrate.

### The whole CI run on 2 cores

Run: `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a clean clone with an empty HOME
at 95d9520 (held states; the commits after it change documents and add a unit test),
measured on this machine (README at 925d68d): green, 588 passed, in **3683 s (61 minutes) on 2 cores: not
met (60 minutes)**, against 4450 s at 790ac61 before held states (README at 5b0006f). The
venvs, the build and the extraction took 556 s, the suite 3127 s: the Liberty regeneration
2986 s in one xdist worker with its own pool of 2 ngspice runs, beside the other worker's
tests (independent arcs 1297 s, between points 758 s, limits 268 s; block 321 s, proof
226 s, extracted function and DC 156 s, DRC and LVS 116 s), so the two workers are even and
only less work on both shortens it. Two more clean clones, each built, extracted and
characterized on 2 cores of its own (1880 and 1937 s for the characterization alone),
regenerated `lib/` byte for byte, as the CI run's regeneration test did (details: "The
characterization's cost: design notes", section "Regeneration on clean clones").

Run: `HOME=$(mktemp -d) bash .ci/run` on a clean clone at 08f047b (`.ci/run` now installs
its apt packages, checks the machine image and pins `make test` to two cores itself):
green, 764 passed and 64 failed, every failure a row of docs/unmet.md and every row holding,
in **4446 s on 2 cores: not met (row `ci-time`)**. The apt packages, venvs, build and
extraction took 656 s (01:01:48 to 01:12:44 by the log's clock), the suite 3998 s; per stage
(test seconds summed over both workers): the Liberty regeneration 3737, independent arcs
1511, between points 1203, limits 454, block 238, proof (with the toggle rates beside the
kit) 181, extracted function and DC 151, DRC and LVS 95, unit 63. The regeneration was the
last to end: its own pool of 2 ngspice runs shared the two cores with the other worker's
tests for most of its length, so it took 3737 s against 2986 s at 95d9520.

Run: `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a clean clone at 2bcf5ab (issue 31:
canonical netlists, the table sweeps under ngspice's error control): 809 passed and 65
failed in **3495 s on 2 cores, within the mission's 60 minutes, not issue 31's 45**. Red, for one cause: this clone's kpex extracted `omw_dfrtp_1` as
another circuit (two coupling capacitors on another finger's gate), and the regeneration
differed from `lib/` in 12 entries; kpex runs single-threaded since (see "Repeatability").
The apt packages, venvs, build and extraction took 583 s, the suite 2912 s; per stage (test
seconds over both workers): the Liberty regeneration 2425, independent arcs 1238, between
points 571, limits 157, canonical netlists 464 (the sense latch's other circuit 314 of it),
block 273, proof 213, extracted function and DC 139, DRC and LVS 115, OpenSTA and spot
checks 90. The independent checks' own benches have cost less since (issue 31: 1000 test
seconds on 4 workers against 1936 on 3 for the three stages, `pytest tests/independent` on
`lib/`, one after the other on this machine).

Run: `HOME=$(mktemp -d) taskset -c 6,7 bash .ci/run` on a clean clone at 8b9ba19 (kpex on
one thread, the independent checks' benches of 898cca4): 811 passed and 64 failed in
**2540 s on 2 cores, within issue 31's 45 minutes**; every failure a listed miss and every
row holding but the 45-minute row, met (and taken off the list). The apt packages, venvs,
build and extraction took 457 s, the suite 2083 s; per stage (test seconds over both
workers): the Liberty regeneration 1875 (byte for byte), independent arcs 659, between
points 380, limits 121, canonical netlists 359, block 188, proof 145, extracted function
and DC 98, DRC and LVS 81. The same regeneration took 2425 s in the run at 2bcf5ab: a CPU
second on this machine is not a fixed amount of work from one hour to the next, so the
margin under 45 minutes is not firm.

### The next release on 2 cores

Projection (issue 31) from the characterization's profile at f323da1 (`python -m omwell.liberty
--profile`, "The characterization's cost: design notes", section "The table sweeps' step"):
its 18 cells cost 940 CPU seconds per corner and bias. The next release's 17 cells priced
as the built cell nearest each in inputs, stages and outputs (NAND3, NOR3, OAI21 as AOI21;
AOI22 and OAI22 as 4/3 of it; XOR2 and XNOR2 as MUX2; AND2 and OR2 as NAND2 or NOR2 and
half a BUF; NAND2 and NOR2 at drive 2 as drive 1; the clock buffers as the buffers;
dfrbp 1.3, dfxtp 0.6 and dfstp 1.0 times dfrtp) add 1771 CPU seconds per case: 35 cells x
9 cases (3 corners x 3 biases) are about 24 400 CPU seconds, some 200 minutes on 2 cores
for the characterization alone, before the independent checks of 9 files. **Not reached:
room for the next release on 2 cores** (the CI row of docs/unmet.md once the next
release's rows are built).

## Cost of the characterization

`python -m omwell.liberty --profile FILE` writes the seconds of every cell's runs per corner
and bias and per kind of run (held states, limits, tables, searches, pin capacitances,
leakages; one ngspice thread per run, so with no more jobs than free cores they are CPU
seconds) and the runs per point of each constraint's search; the regeneration test writes
the same to `build/lib_regen/profile.md`. `python -m omwell.libdiff OLD NEW` compares two
sets of Liberty files value by value, per kind of entry. The storing cells start every run
from a held state and their searches take 4 to 7 runs a point (10 before); the table
sweeps take one `reset` per slew. How, and what it changed: "The characterization's cost:
design notes" ([characterization.md](characterization.md)).

Run: `python -m omwell.liberty --jobs 4 --profile`, side by side (before: the parent commit
23d772e on cores 0-3; after: 09107b4 on cores 4-7; started together; README at 0023b2a).
Task seconds, which are CPU seconds:

| | before | after | after / before |
|---|---:|---:|---:|
| omw_dfrtp_1 (searches 2523 -> 777, tables 1077 -> 585, caps 333 -> 156) | 4075 | 1679 | 0.41 |
| omw_dlhq_1 | 992 | 556 | 0.56 |
| omw_senselatch_1 | 962 | 749 | 0.78 |
| the three storing cells | 6029 | 2984 | 0.49 |
| every cell | 7902 | 4508 | 0.57 |

**Issue 29's aims for that change, not reached: the storing cells at one third of their
cost before (0.49) and the whole characterization at one half (0.57).** What is left is the table sweeps (60 % of it), whose
step is fixed at an eighth of each point's shortest output edge: a step that follows the
edges is issue 31's.

**Issue 29's aim, not reached: every value within 1 % of the files before** (`python -m omwell.libdiff`,
23d772e against 94ed221; README at 0023b2a). The combinational cells' values are the same
bytes but their pin capacitances (within 0.17 %), the constraints and pulse widths within
their search's resolution but for two points (1.03 and 1.04 of it); the storing cells'
energies (up to 34 %), the flip-flop's CLK -> Q at ss (3.1 %) and RESET_B capacitance at ss
(2.9 %) and the latch's D capacitance (2.2 %) moved because the benches before were wrong
there (a data edge inside the setup time, a value never written at ss) or took another
history; each is listed with its cause in "The characterization's cost: design notes",
section "The values against the files before".

## The Liberty files: how they are made and why

### The characterizer

`omwell/liberty.py` is the project's own characterizer. CharLib and lctime were the
well-kept candidates, but neither knows bias pins: the cells have `VPW` and `VNW` besides
`VDD`/`VSS`, each driven by its own source in every run, and the Liberty needs them as
`pg_pin` `pwell`/`nwell` with `voltage_map` and `related_bias_pin`. The characterizer runs
ngspice on the klayout-pex extracted netlists (`omwell/extract.py`; every run's set-up from
`omwell/sim.py`).

`omwell/liberty.py` is the command (`python -m omwell.liberty`): it lists every cell's
runs, schedules them in a pool of jobs, spot-checks a table and writes the files. The
measurements are modules by kind:

| module | what it holds |
|---|---|
| `omwell/stimulus.py` | the driver's edge shape, the sources made of it or of plain ramps, the held states' preambles, a run's step; `RUNS`, the run folder `generate` sets |
| `omwell/tables.py` | the delay, transition and energy tables of an arc (`tables`), the combinational benches, each output's max_capacitance (`limit`) |
| `omwell/sequential.py` | the storing cells' clock and clear benches, the sense latch's, and the constraint and pulse-width searches (`search`) |
| `omwell/pins.py` | the input pin capacitances and the leakages |
| `omwell/libwriter.py` | the Liberty file of one corner and bias (`write_lib`): worst and split arcs, mean power, number formats |

### Corners and the forward bias

tt (1.2 V, 25 °C) and ss (1.08 V, 125 °C), each at zero bias (`VPW` 0 V, `VNW` = VDD) and
at forward bias, **`VPW` +0.3 V and `VNW` VDD − 0.3 V**. Why 0.3 V forward on both wells:
enough to gain about 10 % in delay, while the p-well/n+ and n-well/p+ junctions still carry
only nA, which the leakage figures include (README at 8ff4ddc; run not recorded beyond that
commit; the ring's figures per bias are in docs/proof.md, from `make proof`). Files:
`lib/omwell_tt_zero.lib`, `omwell_tt_fwd.lib`, `omwell_ss_zero.lib`, `omwell_ss_fwd.lib`.
Thresholds: delays 50 %, slews 20–80 %.

### `max_transition` 1 ns

`max_transition` is 1 ns on every input and output pin and as the library's default. Why
1 ns (issue 16): a slow edge costs the gate it drives short-circuit energy while both of its
devices conduct. omw_inv_1 driving 4.3 fF (a fan-out of one or two; tt, zero bias, from
`lib/omwell_tt_zero.lib`) spends per cycle, rise and fall, 3.95 fJ of its own at 20 ps
input edges, 4.90 at 0.4 ns, 6.58 at 0.7 ns and 8.46 fJ at 1 ns: there its own energy has
passed the 6.1 fJ (C·VDD²) of the load it switches, and it grows by about 6 fJ per further
ns (the kit allows 2.5 ns). And the demo block's 5 ns clock then (its SDC; 4 ns now) left a fifth of the
cycle to one edge's 20–80 %. Every table, the constraint tables included, reaches it.
(Read from the Liberty of `make lib`; README at 28cb85d and 23265c8; run not recorded
beyond those commits.)

### `max_capacitance` measured

For every output in every file: the load at which the output's slowest edge — every arc
into it, every sensitizing side state, both input edges, with 1 ns input edges — reaches
1 ns. The search is ngspice control code (two starting loads, 40 and 100 fF x drive, then
3 secant steps, in one run per arc and side state; converged within 0.2 % or the run
fails), and the value is rounded down to 0.1 fF. Tie cells' outputs, which never switch,
have none. (Set-up values: README at 28cb85d.) Before issue 16, max_capacitance was each table's last load, 16 fF times the
drive; the measured one is 98 to 2074 fF (README at ec14a2c; from the Liberty of
`make lib` at that commit).

### The tables

NLDM `cell_rise/cell_fall/rise_transition/fall_transition` and `rise_power/fall_power` on
7 x 7 points for every combinational arc, clock (GATE) → Q of the flip-flop (latch), the
latch's D → Q while transparent, and RESET_B → Q of the flip-flop (`timing_type : clear`,
fall only). Input slews 0.02, 0.05, 0.1, 0.2, 0.4, 0.7, 1 ns: about twice apart where the
delays bend (fast edges), wider where they are straight. Loads per output and file: 0.005,
0.02, 0.05, 0.12, 0.25, 0.5 and 1 times its max_capacitance, so the last point is the limit
itself and the points are dense where the input slew still sets the delay. (The grid: README
at 28cb85d.)

Why that is enough: between the points the tables' bilinear interpolation stays within
4.1 % of a simulation in delay (omw_inv_4, between the 0.2 and 0.4 ns slews at small loads)
and 2.9 % in transition (`tests/independent/test_interp.py`, which holds them to 5 % and
4 %; the spot check's tolerance is 10 %). With every other point dropped the single-stage
cells are off by 6.9 % (omw_nor2_1) to 10.7 % (omw_inv_4); the two-stage cells (buffers,
omw_mux2_1), whose delays bend less, by 4.0 to 4.9 %: the grid is set by the single-stage
cells. (`tests/independent/test_interp.py`; README at 23265c8 and 6dd8a3a; run not
recorded beyond those commits.)

### Input edges shaped as a real driver makes them

Every input edge (tables, limits, constraints, pulse widths) is the output edge of the 4th
`omw_inv_1` in a chain of five, each loaded with 10 fF, simulated at the same corner and
bias and normalized: voltage against (time − its 50 % time) / its 20–80 % time, sampled
every 0.05 of that time from 2.3 before its 50 % point to 2.6 after it (outside, it is
within 0.5 % of VDD of its rails, which each run checks), the bump its input couples in
first (2 % of VDD the other way) included; linear between the samples it is within 0.04 %
of VDD of the simulated edge. **The slew index is that edge's 20–80 % time**: the shape's
time axis is scaled by it, its 50 % point at the edge time.

The sources are B sources, `pwl(time, ...)` per edge, the edges adding up (so a narrow
pulse's overlapping edges make a runt, as a driver would): a PWL source cuts ngspice's step
at every point (30 points an edge made the flip-flop's constraint runs 1.3 times as long as
11), a B source sets no breakpoints, so every run's step is at most half its fastest slew.
The pin capacitances keep PWL ramps, whose corners the step must hit: with B sources their
charges moved by up to 3 % at a 10 ps step.

History: an ideal ramp made delays 2 to 10 % short of a driven bench (issue 16), and the
first rendering of this shape (11 levels, 2 % to 99 %, up to 1 % of VDD off) up to 1.7 %
apart from the independent bench's finer one. Against a real driver chain (the pin driven
by `omw_inv` stages tuned to the slew) the tables agree within 4.6 % (omw_inv_8's rise
transition at 0.2 ns and half its max_capacitance; median 1.0 %; tt zero bias,
`tests/independent/test_driven.py`): the chain's own edge is not quite the shape (the
shaped bench is as far from the driven one). (The sampled shape: baea153. README at
28cb85d, 23265c8 and 6dd8a3a; run not recorded beyond those commits.)

### Every edge of a combinational arc from the operating point

One run per input edge, its input at the level before the edge from time 0: a node between
series devices that floats before the edge (the PMOS stacks of omw_nor2_1, omw_aoi21_1 and
omw_mux2_1) drifts for a long time after a previous edge, and the delay with it; the
operating point is where it drifts to, the slowest history. omw_aoi21_1's A1 -> Y rise at
20 ps (tt, zero bias) was 48.4 ps with the input's fall 0.4 ns after its rise in one run,
and is 51.1 ps from the operating point, as the independent bench finds. Likewise the sense
latch's precharge starts from its decided state held 2 ns with the clock high (the decided
latch's inner nodes move until then: its precharge delay is 135.6 ps 0.68 ns after the
clock's rise, 143.9 ps from 2 ns on). (The change: baea153 and 2b1aa31. README at 6dd8a3a
and 94ed221; run not recorded beyond those commits.)

### Held states

The storing cells start every run from a held state (`omwell/held.py`): the flip-flop, the
latch and the sense latch after a preamble that writes a value and moves the inputs to
their levels, simulated once per corner and bias; its node voltages 1.2 ns after the
preamble's last event become the `.ic` of every run from it, which then simulates only the
edges it measures (the clock arcs one run per Q edge, the pin capacitances, the
constraints, the pulse widths). From its held state CLK -> Q agrees with the same edge
simulated after the whole preamble within 0.1 ps (`tests/cells/test_held.py`). Every
snapshot checks that Q holds the value written, and every run that Q starts at the level
its measured edge leaves, so a run from the opposite stored value fails naming the state.
(94ed221, README at 94ed221.) The preamble, the snapshot, their timing and what the held
states found: "The characterization's cost: design notes", section "Held states".

### Side states, `when` and `sdf_cond`

**Every sensitizing side state of every combinational arc is simulated.**
`omwell/function.py` derives them from `definition.json`: for each input, each level of
the other inputs in which the output follows it, and the sense in each. The arc's
`timing_sense` comes from there (unate where every state agrees, `non_unate` where they
disagree, as `omw_mux2_1`'s S), and its table without a condition holds at every point the
worst (largest delay, largest transition) of its states and of both input edges, so a
non-unate arc carries the output's rise and fall from the input's rise and fall. Where two
states differ by more than **5 %** at some table point (delay or transition) in any of the
four files, every state also gets an arc of its own with `when` and `sdf_cond` (the kit's
form, `A0 == 1'b1 && A1 == 1'b0`), in all four files so a cell's SDF conditions are the
same at every corner. 5 % because below it a state's table tells an STA tool less than the
tables' own error (interpolation between points is off by up to 3 %, the spot checks;
README at df56ae4, issue 15; run not recorded beyond that commit). The Verilog models carry
a conditional path per state of every arc with several states, and an `ifnone` path, so
SDF's COND and unconditional IOPATH both annotate.

### Energy

`internal_power` (`rise_power`/`fall_power`, pJ per output transition) on the same points:
the charge drawn from VDD, VNW and VPW times their voltages, less the load's C·VDD for a
rising output. A falling output's energy comes out slightly negative on inverting cells:
the input's rising gate charge flows back into VDD then. Without a condition it is the mean
over the arc's side states (each as likely); arcs split per state have their energies per
state too.

### Constraints and pulse widths

Setup/hold of D against CLK rising (flip-flop) and GATE falling (latch), recovery/removal
of RESET_B against CLK: 3 clock slews x 3 data slews (0.02, 0.2 and 1 ns), 4 fF on Q. A run
passes when Q still crosses 50 % no later than 10 % after its reference delay (clock-to-Q
with the data edge far away; for the latch's setup, D-to-Q) and ends at the right level;
the latch's hold and the removal pass while Q moves less than 10 % of VDD; a failing run
stops once its verdict is known. The value is the passing end of a bracket no wider than
the search's resolution: its range (which widens with the slews; at 1 ns slews the
flip-flop's hold passed 0.8 ns early) / 2^9, 2.4 ps at 20 ps slews, 7 ps at 1 ns. Each
point's search starts at the value its neighbouring points predict and steps by secant and
regula falsi on the logarithm of Q's push-out over the failing one (nearly straight across
the boundary), at most 20 runs a point: 4 to 7 on average, against 10 for the nine-step
bisection before (`python -m omwell.liberty --profile` lists them; README at 94ed221; run
not recorded beyond that commit; the runs per point of 09107b4 are in "The
characterization's cost: design notes"). The flip-flop's recovery and removal start from a reset held since the start,
the latch's setup and hold from its transparent operating point. The searches in full:
"The characterization's cost: design notes", section "The searches". (Set-up values:
README at 8ff4ddc, 28cb85d and 94ed221; the 0.8 ns of the flip-flop's hold: README at
28cb85d; run not recorded beyond those commits.)

`min_pulse_width_high/low` of CLK (high and low), GATE (high) and RESET_B (low), 20 ps
edges: the narrowest pulse after which Q still switches within the same 10 %, found the
same way (README at 94ed221).

### Input pin capacitance: the most a driver sees

Each input's rising and falling edge (100 ps) from every level of the other inputs and, for
the flip-flop and the latch, both stored values: a storing cell's from each held state (the
flip-flop in reset, the latch transparent, D at the value to write; a clock edge writes it
0.8 ns after the reset's release, then the inputs move to their levels, clock first), one
run per state with a copy of the cell per input (ngspice's operating point under an `.ic`
takes time that grows with the square of the nodes: 53 s for the flip-flop's 48 copies in
one run; README at 94ed221, run not recorded beyond that commit), the other cells from the
operating point, one copy per state in one run. `capacitance` is the largest of all,
`rise_capacitance`/`fall_capacitance` the largest per edge, and
`rise_capacitance_range`/`fall_capacitance_range` (least, largest) give an STA tool the
least for its early paths.

### Leakage

Leakage per input state, the well-bias currents included. The sequential cells' leakage is
given for input states that fix their content (the flip-flop in reset, the latch
transparent), where an operating point is unique. Leakage is printed to 1 pW (the operating
point's absolute current tolerance is 1 pA; the flip-flop's operating points under KLU moved
in the sixth digit between runs, so they use ngspice's Sparse solver; 4a039fe, README at
4a039fe; run not recorded beyond that commit).

### Speed

Every ngspice run is a batch — all 49 points of an arc's output edge in one run
(`alterparam`, `reset`, `tran` in a `.control` block, each point with its own edge times,
stop and step), each constraint's search in one run (the search itself is ngspice control
code), each output limit search in one run (each evaluation stops once the output has
passed 80 %), a cell's pin capacitances in one run (a storing cell's one run per state),
all leakage states of a cell in one run (operating points). The runs go in stages, each one
pool of `nproc` workers, the costliest first: the driver's edge shapes and the held states,
then the limit searches (which also measure each arc's shortest output edges and its own
delay near no load), then everything else; ngspice uses KLU.

Each table point runs under ngspice's own truncation error control (issue 31;
`tables.TABLE_OPTIONS`: `chgtol` 1e-17 C, `trtol` 1, `reltol` 3e-4). Its first step, and the
step its bound on time points is counted in, is the point's fixed step of before: an eighth
of the shortest output edge the point can make (the arc's own edge near no load at that
slew, or the load's share of the limit's edge), between 1 and 25 ps, and at most half the
input's slew; its longest step is an eighth of the input's slew, never under that step.
At ngspice's default charge tolerance (1e-14 C, above a few-fF node's charge) the control
does not act, which is why the steps were fixed until then; a step that follows the edges
follows the netlist's element order in its last digits, and every run now reads the
canonical netlist. The study behind the settings, their accuracy and their cost: "The
characterization's cost: design notes", section "The table sweeps' step". The limit
searches keep a fixed 25 ps step; the constraint searches step 20 ps where the slews allow
(10 ps at 20 ps slews; they read levels, not slopes: the flip-flop's setup and hold the same
as at 2 ps; README at 6dd8a3a and 94ed221), the pin capacitances 10 ps.

The independent checks (`tests/independent`) agree with the files within 0.12 % in delay
and 0.34 % in transition at the first, middle and last point of every combinational arc's
every side state and input edge (`tests/independent/test_arcs.py`; README at 6dd8a3a; run
not recorded beyond that commit).

Its time and cost per cell, corner and kind of run: [Cost of the
characterization](#cost-of-the-characterization). A step study (issue 17, at 790ac61)
found no fixed-step setting several times faster at the same accuracy: "The
characterization's cost: design notes", section "The step study".

### Datasheets

`omwell/datasheet.py` writes `docs/cells/<cell>.md` from the Liberty files, the LEF and
`definition.json`: function, pins with direction, input capacitance and output
max_capacitance, size and area, delays, transitions and energies at 0.1 ns and 4 fF x drive
(interpolated in the tables), setup/hold/recovery/removal at 0.2 ns slews, pulse widths,
and leakage per state, with the four corners and biases side by side; `make plots` draws
delay against load for each arc into `build/plots/<cell>.svg`. (Set-up values: README at
8ff4ddc and 28cb85d.)

## Repeatability

Values are printed rounded, and `make test` regenerates the files and compares them byte
for byte.

- **A one-off last-digit difference.** Once (before this was done) 6 table rows of
  `omw_dfrtp_1`'s CLK -> Q and RESET_B -> Q sweeps came out one unit off in the last
  printed digit (about 1e-5 relative) on a netlist proven identical, and repeating the same
  deck 8 times did not reproduce it (README at 31d34e9, then 6f06a74; `python -m
  omwell.liberty`, run not recorded beyond those commits).
- **ngspice without address randomization.** ngspice now runs like kpex: without address
  randomization (`setarch -R`, `sim.STEADY`), so whatever it orders by memory address (its
  hash tables, the KLU bindings) is the same in every run. Since then every regeneration
  has repeated: three `python -m omwell.liberty` runs while the sense latch was added
  changed no byte of the other cells, and `make test`'s regeneration passed (README at
  6f06a74); the one-off cause is not proven.
- **The netlist must be the same too.** klayout-pex's LVS step (KLayout deep mode) numbers
  unnamed nets after memory addresses, so two extractions of one layout differed in net
  names and element order; `omwell/extract.py` runs kpex steady as well, with
  `PYTHONHASHSEED=0` (README at 8ff4ddc). That is not enough: six runs of kpex on
  `omw_dfrtp_1`, each pinned to one core, gave three different netlists (element order,
  source and drain swapped, net numbers), and clean clones extracted `omw_dlhq_1` and
  `omw_senselatch_1` apart (README at d4cbe11; run not recorded beyond that commit).
  The cause found in issue 31: kpex runs its LVS on 22 threads (a setting of its own, not
  an option), and which finishes first decides now and then which finger's gate a coupling
  capacitor lands on. A clean clone at 2bcf5ab extracted `omw_dfrtp_1` as another circuit
  (two capacitors, 1.49 and 2.86 aF, on the gate of the other finger of Q's NMOS) and its
  regeneration differed from `lib/` in 12 entries (a removal constraint by 3.5 ps). kpex now
  runs its LVS and its own work on one thread each (`omwell/extract.py`,
  `KPEX_ONE_THREAD`): three such extractions of `omw_dfrtp_1` in folders and environments
  of different sizes gave one netlist, byte for byte the 22-thread one `lib/` is made from,
  and the 19 cells' canonical netlists came out the same as before. That did not end it: the
  closing `.ci/run` of issue 31 (clean clone at 14da6cb, kpex on one thread) extracted the
  sense latch as its other circuit, and its regeneration differed from `lib/` in exactly
  the values row `regen-senselatch-circuit` measures (ss CLK -> Q fall_transition 0.21121
  -> 0.21096). What else kpex's choice follows is not found; until it is, a clean clone
  fails the regeneration now and then (2 of the 4 `.ci/run`s of issue 31).
- **The simulations must not depend on it.** With a fixed step the tables repeated to the
  printed digit; with a step that followed the edges (a smaller `chgtol`, tried for the
  transitions) the latch's tables moved in the fifth digit between clones, whose kpex had
  numbered the netlist otherwise. Since issue 31 every run reads the canonical netlist,
  and the table sweeps follow the edges. What the
  simulations measure for the runs that follow is rounded before it is used — the driver's
  shape to 1e-4 of its slew, max_capacitance to 0.1 fF, each arc's pace to 0.1 ps — so the
  netlists' last-digit differences cannot move a table's axis or a point's step (README at
  28cb85d).
- **Not met for the sense latch.** Its netlists from kpex come in more than one element
  order and in two circuits, and both moved a printed value. In 12 extractions (run with
  `omwell.extract.extract` into folders of their own, 2 at a time, at 8dd2997; the test
  that measured it is at da24d7f), 10 gave the netlist `lib/` is made from, one the same circuit
  renumbered, and one another circuit: one 3.54 aF capacitor from VSS to the gate of the
  drain node `dn` of XM3/XM7 lands on one or the other of XM5's two finger gates. Moving
  that capacitor alone, in one element order, moves 2 to 5 simulated delays by 1 fs and no
  printed value; reordering the same circuit moves one printed value of 196 (the limits and
  rising-edge tables at tt and ss, zero bias): at tt, CLK -> Q cell_fall at 0.7 ns and
  0.2443 pF prints 1.18362 from `lib/`'s netlist and 1.18361 from the renumbered one, from
  the other circuit and from `lib/`'s netlist with its elements reversed. (The delays pass
  through ngspice's `echo`, 6 significant digits.) A clean clone whose kpex gives another
  order fails the byte-for-byte regeneration. The earlier account, from 16 extractions with
  14 of one form (247f791; README at 696c457), named the capacitor as the cause; the runs
  above show it is the order. Since issue 31 every simulation reads the netlist in one
  canonical form (`omwell/canon.py`; "The characterization's cost: design notes", section
  "One netlist per cell"), and a renumbering no longer reaches ngspice. The other circuit
  still does: from both circuits in canonical form, 19 of the 588 printed values of the
  decision tables differ under the table sweeps' error control (3 of 588 at the fixed step
  of before), so a clone whose kpex gives the other circuit fails the regeneration (row
  `regen-senselatch-circuit` of docs/unmet.md). The latch
  (`omw_dlhq_1`), whose kpex forms differ as often (7 and 5 of 12), repeats to the digit.
- **Clean clones.** Three clean clones of 95d9520 regenerated the four files byte for byte
  (the CI run above and two clones characterized on their own 2 cores; "The
  characterization's cost: design notes", section "Regeneration on clean clones").

## The sense latch

A double-tail latch, `cells/omw_senselatch_1/omw_senselatch_1.cdl`. First stage: the
clocked tail and the input pair discharge `dn`/`dp`, precharged to VDD while CLK is low.
Second stage: the cross-coupled pair `XM11`/`XM12` on `net4` of "SPICE to pic.yml
Conversion", whose tail `XM10` mirrors (1:1) the diode `XM9` fed by the current into
`IBIAS`, under a PMOS pair on a clocked tail; `XM5`/`XM6` hold `LOP`/`LON` low until
`dn`/`dp` fall, and once the latch has decided, the mirrored tail holds the losing side at
VSS. Inverters give `Q = !LON`, `QN = !LOP`, both high in precharge. `net4` and the tail
node are written once per p-well half (`net4a`/`net4b`, `ta`/`tb`).

Stated (definition.json `spec`, in its datasheet, checked by `tests/cells/test_senselatch.py`
on the extracted netlist at tt and ss, zero and forward bias, both signs): 20 uA into
`IBIAS`, 0.7 V input common mode, 10 mV smallest difference, resolved within 1.0 ns of
CLK's 50 %, each output within 5 mV of its rail. These are the cell's stated figures, not
measurements (README at be5a09b and 5406fdc).

The first stage's tail is narrow (0.30 um per half): with 0.62 um the extracted cell showed
a 7 mV (tt) to 20 mV (ss) offset from its layout, because the first stage discharged too
fast to part `dn`/`dp` before the second stage decided (be5a09b; README at 5406fdc; run not
recorded beyond those commits).

In the Liberty the cell has CLK arcs of Q and QN (`rising_edge`: the decision, at the
stated difference; `falling_edge`: the precharge), `IBIAS` as `is_analog` without
capacitance, and leakage in the precharged states (with CLK held high and no decision the
second stage can stand half-way, which is no leakage figure). The Verilog model gives
Q = INP at the rising CLK (X if INP equals INN). In the block, `keep_senselatch_1` has its
own clock `sense_clk` and the top inputs `inp`, `inn`, `ibias`.

## Proof benches

`make proof` runs `omwell/proof.py` and writes docs/proof.md: an 11-stage ring of
`omw_inv_1` beside the same ring of the kit's `sg13g2_inv_1`, and the highest toggle rate
of `omw_dfrtp_1` (an `omw_inv_1` from Q back to D) beside `sg13g2_dfrbp_1` (Q_N back to D),
found by bisection; tt and ss, Omwell at zero, forward and reverse bias, the kit at zero
bias. All from netlists extracted with klayout-pex (kit cells from the kit's GDS and CDL,
into `build/`). The benches were added in 2a9e134; the figures are in docs/proof.md, written
by `make proof` at f1c9331, which names its own set-up.

## The block

`make block` runs `python -m omwell.block` and writes docs/block.md. `flow/` takes a small
design through OpenROAD-flow-scripts (`$FLOW_HOME`, used where it lies) with Omwell's own
out-of-tree platform, `flow/platform/omwell` (`PLATFORM_DIR`):

- `config.mk`: the kit's technology LEF and RC set-up, `lef/omwell.lef`, the Liberty of
  `OMWELL_CORNER` (tt|ss) and `OMWELL_BIAS` (zero|fwd), the cells' GDS from `build/gds`,
  ties, latch map, fill and decap cells, the dont-use list (frame, spacer and analog cells).
- `make_tracks.tcl`: the kit's pitches (Metal1/3/5 at 0.42, 18 tracks per row; Metal2/4 at
  0.48) from the origin, so rails, bias tracks and pins lie on tracks.
- `tapcell.tcl`: `omw_end` at both ends of every row (drawn as a left end, mirrored at the
  right), `omw_tap` every 28.8 um in the same columns in every row (each double-height row
  is a p-well of its own: no checkerboard; LU.a/LU.b allow 20 um to a tap, SG13G2 layout
  rules, section 7.2), and after each tap but the first an `omw_fill_4`: a strap column.
- `pdn.tcl`: VSS, VDD, VPW and VNW as Metal1 stripes on every row's rails and tracks (the
  bias tracks swap places in flipped rows), and one TopMetal1 strap per strap column, nets
  in turn, whose via stacks stand on the fill cells only — cells may carry Metal2 across
  their rails and tracks, so a stack anywhere else could short them.
- `designs/omw_demo`: an LFSR, a counter, an accumulator and a CRC-8 (about 600 cells with
  fill; README at 7335e1a), plus one hand-placed instance (`keep_*`, dont_touch) of each
  cell synthesis would not pick, so the routed block holds every row cell.

`make -C flow` runs synthesis to GDS merge into `build/flow` (one thread: global placement
with several stalls on these hosts) and writes the LVS netlist with `write_cdl
-include_fillers` (the decaps carry devices). `tests/block/test_block.py` runs it and
checks: every row cell is in the final DEF, the kit DRC (`--no_density`) finds nothing in
the merged GDS, the kit LVS (flat) matches it to the final netlist expanded with the cells'
hand-written CDL (on a copy with a substrate tie on VSS and without the cells' own pin
labels, which flat would all become ports), and OpenSTA with the routed parasitics
(OpenRCX, the kit's rules) meets the demo's claimed 4 ns clock at every corner and bias; a
corner that misses it is a row of docs/unmet.md.

### History

- **The clock.** At 4 ns the slow corner at zero bias missed setup by 0.31 ns once the
  flip-flop's setup time was in the Liberty, so the demo's clock was moved to 5 ns
  (`python -m omwell.block` at eac36e7; README at eac36e7). It is back at the claimed 4 ns
  (141d153): a corner that misses is a row of docs/unmet.md, not a looser constraint. At
  141d153, `python -m omwell.block`: ss at zero bias misses setup by 0.072 ns (slack −0.072
  ns); tt zero 1.301, tt fwd 1.431, ss fwd 0.508 ns; hold met everywhere; 12004.1 um² of
  standard cells (docs/block.md).
- **The measured limits (issue 16).** With them the repair steps stopped buffering what
  they need not: at tt zero bias the routed block went from 607 cells besides taps, ends,
  fill and decaps (237 of them buffers and clock buffers) and 15164.8 um² of cell area to
  396 cells (25 buffers) and 12011.3 um², and its worst setup slack at ss zero bias from
  0.391 to 1.014 ns (docs/block.md before and after, both from `python -m omwell.block`;
  1.043 ns with the first measured limits, before every edge started from its operating
  point). Where each figure is recorded: 15164.8 um² and 0.391 ns in docs/block.md at
  ec14a2c's parent; 607 cells and 237 buffers in the README and the message of ec14a2c
  only; 396 cells, 25 buffers and 12011.3 um² in docs/block.md at ec14a2c (0.391 -> 1.008 ns
  there), at 67ddc9f (1.043 ns) and at 6b66881 (1.014 ns, the docs/block.md of today). The old max_capacitance was each table's last load, 16 fF times the
  drive; the measured one is 98 to 2074 fF.

## What is not met

The list is docs/unmet.md: `.ci/run` prints it and measures each row again. Of the figures
above:

- The demo block's claimed 4 ns clock at ss, zero bias: row `block-setup-ss-zero`.
- The sense latch's byte-for-byte regeneration whichever of its two circuits klayout-pex
  extracts: row `regen-senselatch-circuit`.
- Not built: the fast corner and reverse bias for standby (rows `liberty-*`), the wider
  gates and the flip-flop variants (rows `cell-*`).
- Issue 29's aims for its change, measured once side by side against its parent commit
  and not standing figures (the standing one they serve is the CI time): the storing cells'
  characterization at one third of its cost before (0.49), the whole at one half (0.57),
  every Liberty value within 1 % of the files before held states. Room for the next
  release (9 Liberty files) on 2 cores, about 110 minutes projected, is the CI row once
  the next release's rows are built.
