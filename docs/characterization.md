# The characterization's cost: design notes

How `python -m omwell.liberty` spends its time, what was changed to spend less, and what
each change did to the values it writes. The README states what the characterizer
measures; this page keeps the measurements behind its choices.

What the characterizer measures and why, and the Liberty section this page cites, are in the
design notes ([design.md](design.md), section "The Liberty files: how they are made and why").

## One netlist per cell (issue 31)

klayout-pex returns one layout's netlist in several forms. Seen here (issue 30's 12
extractions of `omw_senselatch_1` at 8dd2997, and the port order of today's extractions):
the elements in another order, the unnamed nets and sub-nodes under other numbers (`$10`,
`VSS.$9.Metal2`), a transistor's drain and source exchanged with their areas and
perimeters, the ports of the `.SUBCKT` line in another order (`omw_inv_1`: `VNW VPW VDD Y A
VSS`, `omw_inv_8`: `VNW VPW A VDD Y VSS`), and once a different circuit: a 3.54 aF capacitor
from VSS on the gate of the other of XM5's two fingers. ngspice's results follow the
element order in their last digits, and at 8dd2997 that moved one printed delay of 196
(tt, CLK -> Q cell_fall at 0.7 ns and 0.2443 pF: 1.18362 or 1.18361), so a clean clone
whose kpex gave another order failed the regeneration.

Every simulation now reads the netlist in one canonical form (`omwell/canon.py`, written by
`omwell.extract` to `build/pex/<cell>/<cell>.spice` beside kpex's own):

- the ports in the order of the cell's CDL;
- every other node named from the circuit: colour refinement from the ports outward (a
  node's first colour is its schematic net's name, `''` for kpex's unnamed `$N`; then,
  until the number of colours stops growing, its colour and the multiset of the elements
  it touches, each as its model, its values and the colours at its other terminals); a
  transistor's drain and source share a role but for their own area and perimeter, so an
  exchange of both is the same element; where nodes still tie, each is tried in turn and
  the smallest text kept (at most `bounds.CANON_LEAVES` = 64 namings; none of the library's
  19 netlists has a tie: refinement alone tells every node apart, 0.01 to 0.15 s a cell);
- a node named `<schematic net>.<k>` (`n.<k>` when unnamed), k in colour order; each
  transistor's drain and source, each resistor's and capacitor's ends, in node order; the
  elements sorted and numbered per kind.

The proof (`tests/cells/test_canonical_netlist.py`, every cell with devices, on this run's
own extraction): kpex's netlist and four forms of it (elements reversed with nets and
elements renumbered; every drain and source and every R and C turned; ports reversed and
elements sorted by their text; another header) give the very text the simulations read.
A capacitor moved to another node, a value changed in its last digit, or a drain and
source exchanged without their areas give another text (on a small case,
`tests/cases/canon_nand2.spice`). The same edge from kpex's netlist and from the canonical
one (`omw_inv_1`, `omw_nand2_1`, `omw_aoi21_1`, tt, 4 fF) gives the same delay and VDD
charge to the six digits ngspice prints; a copy with one transistor's drain and source
exchanged without its areas moves them by more than 1e-4, which the test requires of it.
kpex's own files are not committed (extraction output), so the forms are made from each
run's netlist by the changes kpex was seen to make; three more extractions of the sense
latch here (other run folders and environment sizes) gave kpex's first form again.

kpex's LVS ran on 22 threads, and which finished first decided now and then which
finger's gate a coupling capacitor landed on: a clean clone at 2bcf5ab (`.ci/run`)
extracted `omw_dfrtp_1` with two capacitors (1.49 and 2.86 aF) on the gate of the other
finger of Q's NMOS, and its regenerated files differed from `lib/` in 12 entries (largest:
a removal constraint 3.5 ps lower, half a resolution; the tables by at most 0.2 %). kpex now
runs single-threaded (`omwell/extract.py`): three extractions of `omw_dfrtp_1` gave one
netlist, byte for byte the one `lib/` is made from, and all 19 canonical netlists came out
as before (1 min 17 s on 5 cores for all of them). **That did not end it**: the `.ci/run` at 14da6cb
(kpex on one thread) extracted the sense latch as its other circuit below, and its
regeneration differed from `lib/` in the very values the row below measures.

What the canonical form cannot remove is a different circuit: the capacitor on the other
finger. `tests/cells/test_canonical_netlist.py::test_the_other_sense_latch_circuit_prints_the_same`
builds the other circuit from this run's kpex netlist (the capacitor moved to the other
gate), puts both in canonical form and runs the product's limit searches and decision
tables (CLK -> Q, QN falling: cell_fall, fall_transition, fall_power) at tt and ss, zero
bias (about 5 CPU minutes): **19 of 588 printed values differ** (bbf1b9e, the table sweeps
under ngspice's error control; largest: ss, CLK -> Q fall_transition at the second slew, 0.05 ns, and the fourth load, 0.12 of
max_capacitance: 0.21121 against 0.21096 ns), and 3 of 588 with the fixed step of before (the same
comparison with `tables.TABLE_OPTIONS` emptied and the longest step the fixed one, one
run here; among them tt CLK -> Q cell_fall at 0.7 ns and 0.2443 pF, 1.18362 against
1.18361, the value the earlier account laid on the order). Either way a clean clone whose
kpex returns the other circuit fails the byte-for-byte regeneration: row
`regen-senselatch-circuit` of docs/unmet.md. (At da24d7f the comparison of cell_fall alone,
in one element order, moved 2 to 5 delays by 1 fs and no printed value.)

## The table sweeps' step (issue 31)

Until issue 31 every table point ran at a fixed step, an eighth of the shortest output edge
it could make (1 to 25 ps): ngspice's truncation error control did not act (its default
charge tolerance, 1e-14 C, is above a few-fF node's charge), and a step that followed the
edges followed the netlist's element order, which kpex did not repeat. With one canonical
netlist per cell the second reason is gone. The table sweeps now run under ngspice's own
control (`omwell/tables.py`):

- `.option chgtol=1e-17 trtol=1 reltol=3e-4` in each table deck (`tables.TABLE_OPTIONS`);
- each point's `tran` with its fixed step of before as its first step, and its longest
  step an eighth of the input's slew, never under that step (`tables.TMAX_PER_SLEW`);
- its bound on time points that of a run at the fixed step (`sim.control_tran(...,
  bound=step)`): under the error control a run takes fewer points than that, and a run
  that does not fails naming its deck.

The limit searches (25 ps), the constraint searches and the pin capacitances keep their
fixed steps.

**The settings.** `python -m omwell.stepstudy DECK` runs a table deck again with other
settings, each against a fixed step a quarter of the point's, and counts ngspice's Newton
iterations and time points (the same on any machine). On three decks of bbf1b9e (tt, zero
bias, all 49 points; CPU seconds of one run each, one core each, side by side), the
largest difference over the points in delay, transition and the VDD charge of the
energy window:

| deck | setting | Newton iterations | time points | CPU s | delay | transition | VDD charge |
|---|---|---:|---:|---:|---:|---:|---:|
| omw_mux2_1 S -> X rising (A0 = 0, A1 = 1) | fixed, a quarter (reference) | 905 920 | 407 107 | 36.1 | | | |
| | **the characterizer's** | 114 817 | 40 626 | 7.3 | 0.08 % | 0.78 % | 0.12 % |
| | fixed (before issue 31) | 236 038 | 102 972 | 10.7 | 0.10 % | 0.39 % | 0.16 % |
| | fixed x 1.5 | 162 533 | 69 195 | 9.4 | 0.27 % | 0.90 % | 0.41 % |
| | error control at the default chgtol 1e-14 | 45 370 | 17 244 | 4.4 | 5.45 % | 184.18 % | 31.46 % |
| | error control, chgtol 1e-17, trtol 1 (reltol 1e-3) | 82 140 | 29 951 | 6.0 | 0.23 % | 2.29 % | 0.25 % |
| | the characterizer's, resistors shorted | 114 005 | 40 439 | 5.9 | 1.06 % | 1.16 % | 0.51 % |
| omw_nand2_1 A -> Y falling (B = 1) | fixed, a quarter (reference) | 482 065 | 215 906 | 8.6 | | | |
| | **the characterizer's** | 91 076 | 34 822 | 2.8 | 0.38 % | 1.37 % | 0.09 % |
| | fixed (before issue 31) | 130 289 | 55 218 | 3.3 | 0.06 % | 0.31 % | 0.13 % |
| | fixed x 1.5 | 89 499 | 37 340 | 2.4 | 0.27 % | 0.72 % | 0.30 % |
| | error control at the default chgtol 1e-14 | 39 117 | 15 776 | 1.6 | 7.04 % | 22.59 % | 4.91 % |
| | error control, chgtol 1e-17, trtol 1 (reltol 1e-3) | 59 111 | 23 380 | 1.3 | 0.88 % | 2.96 % | 0.51 % |
| | the characterizer's, resistors shorted | 93 497 | 35 805 | 1.4 | 2.00 % | 1.35 % | 0.08 % |
| omw_senselatch_1 CLK -> QN falling (the decision) | fixed, a quarter (reference) | 903 078 | 400 167 | 101.4 | | | |
| | **the characterizer's** | 131 971 | 46 023 | 21.8 | 0.09 % | 1.01 % | 0.08 % |
| | fixed (before issue 31) | 245 382 | 101 272 | 31.2 | 0.20 % | 0.28 % | 2.34 % |
| | fixed x 1.5 | 167 037 | 68 042 | 22.0 | 0.48 % | 0.52 % | 3.30 % |
| | error control at the default chgtol 1e-14 | 54 266 | 19 577 | 10.8 | 14.00 % | 161.19 % | 12.22 % |
| | error control, chgtol 1e-17, trtol 1 (reltol 1e-3) | 94 438 | 33 547 | 16.9 | 0.17 % | 2.02 % | 0.14 % |
| | the characterizer's, resistors shorted | 135 348 | 47 487 | 12.9 | 5.07 % | 8.35 % | 1.65 % |

The error control at the default charge tolerance does not follow the output edges (a
slow input's eighth is the step across them); a tighter charge tolerance alone leaves
transitions 2 to 3 % off; `reltol` 3e-4 brings them within 1.4 %. The transitions are the
largest difference: a crossing is read between time points, and the error control puts
fewer of them on the edge. The internal energy (the charges times their voltages less the
load's C x V^2, the difference of two close numbers at large loads) is no worse: against
the reference, the largest difference over the mux2, nand2 and buf_8 decks' points is 0.3 %
of the energy plus the load's C x V^2 (0.2 % at the fixed step), 1.8 % of the energy itself
(3.2 % at the fixed step; a study script of this run, not kept).

**Within the independent checks' tolerances.** `tests/independent` (251 tests: every
combinational arc's points, the limits, the points between the table's, the driven
bench; TOL_DELAY 1 %, TOL_TRANSITION 2 %, TOL_CAP 2 %, TOL_LIMIT 1 %, none changed) pass on
the regenerated files (`OMWELL_LIB_DIR=<the files> pytest tests/independent`, at f323da1,
the files of bbf1b9e). Against the files of the fixed step (the same commit's parent
characterized side by side, below; `python -m omwell.libdiff`):

| entry | values | largest difference | where |
|---|---:|---:|---|
| cell_rise | 6468 | 0.559 % | omwell_ss_zero omw_aoi21_1 Y B1 (!A1 & !A2) [43]: 0.18592 -> 0.18488 |
| cell_fall | 6664 | 0.452 % | omwell_tt_zero omw_senselatch_1 Q CLK rising_edge [12]: 0.76048 -> 0.75704 |
| rise_transition | 6468 | 1.334 % | omwell_ss_zero omw_buf_2 X A [44]: 0.10416 -> 0.10555 |
| fall_transition | 6664 | 1.172 % | omwell_ss_zero omw_inv_2 Y A [23]: 0.09129 -> 0.09236 |
| rise_power | 6468 | 11.242 % | omwell_tt_zero omw_clkbuf_1 X A [13]: 0.005328 -> 0.005927 pJ |
| fall_power | 6664 | (a value near 0) | omwell_tt_fwd omw_inv_8 Y A [28]: 0.000002 -> 0.000177 pJ |
| every other entry (pin capacitances, max_capacitance, leakages, constraints, pulse widths) | | 0 | not run under the error control |

The entries that move most in relative terms are the smallest energies (5.3 fJ and
0.002 fJ above); which step is nearer the truth for them was not measured (on the three
decks studied against the reference, the error control's energies were no further off
than the fixed step's). The committed files from the netlists kpex returned before
(03e0d5b) and the canonical netlists at the fixed step differ in leakages only (largest
0.228 -> 0.227 nW and 0.43 -> 0.431 nW: the last printed digit; the operating point
follows the element order).

**The cost, side by side.** The same table decks (every 7 x 7 deck of omw_buf_2,
omw_nand2_1, omw_mux2_1, omw_dfrtp_1 and omw_senselatch_1 at tt, zero bias: 25 decks), the
fixed-step deck and the error-control deck one after the other on one core: 479.6 -> 292.6
CPU seconds, **0.61** (omw_senselatch_1 0.53, omw_dfrtp_1 0.65, omw_mux2_1 0.65, omw_buf_2
0.75, omw_nand2_1 0.79). The whole characterization, `python -m omwell.liberty --profile`
at f323da1's parent (fixed step; 2 jobs on cores 6-7) and at f323da1 (3 jobs on cores 0-2),
started together, on the same canonical netlists: 4702 -> 3772 CPU seconds of the process
(user + sys), 0.80; per kind, task seconds:

| kind | fixed step | error control | after / before |
|---|---:|---:|---:|
| tables | 2695 | 1911 | 0.71 |
| searches (probes) | 1284 | 1142 | 0.89 |
| limits | 317 | 263 | 0.83 |
| pin capacitances | 301 | 313 | 1.04 |
| held states | 109 | 100 | 0.92 |
| leakages | 30 | 30 | 1.00 |
| all | 4736 | 3759 | 0.79 |

Only the tables changed; the kinds that run the same decks came out 0.83 to 1.04 of
before, the spread of two core sets on this machine: so the tables' own gain is the one
measured on one core (0.61), and the whole characterization's about 0.8.

## The independent checks' cost (issue 31)

`tests/independent` keeps its tolerances and its own benches; what changed is theirs to
choose (its README: steps up to 20 ps at 16 per expected output edge, shorter windows run
again in full where an output has not settled, the pin capacitances under ngspice's error
control, the driven bench's last tuning run the measured one, the limits from the arcs'
own transients where they coincide). CPU seconds per Liberty file, the whole of
`pytest tests/independent` at 03e0d5b's benches and at 898cca4's, each pinned to one core
of its own and started together (on the files of 03e0d5b; the tolerance and damaged-copy
cases apart):

| Liberty file | before | after (898cca4) | after / before |
|---|---:|---:|---:|
| omwell_tt_zero (with the driven bench and the points between) | 634 | 400 | 0.63 |
| omwell_tt_fwd | 211 | 134 | 0.63 |
| omwell_ss_zero | 207 | 142 | 0.69 |
| omwell_ss_fwd | 218 | 130 | 0.60 |
| the tolerance and damaged-copy cases | 18 | 10 | 0.56 |
| all | 1287 | 816 | 0.63 |

Per test file: arcs 706 -> 480, driven 290 -> 186, between points 121 -> 75, limits 170 ->
75. The commit after (3cb29d7: the limits from the arcs' transients, the driven bench's
first step along the driver's slope) was not timed side by side; on `lib/` at 6 workers
the three stages took 522, 232 and 47 test seconds, 231.8 s in all, every one of the 251
tests passing.

## Held states (issue 29)

Before, every bisection step and table point of a storing cell simulated its whole preamble
again (reset released, a first clock edge, the master settling: the test edge no earlier
than 2.4 ns), and each constraint took ten runs. Now each storing cell's states are set up
once per corner and bias (`omwell/held.py`):

- **The preamble** (`held.preamble`): the flip-flop in reset with D at the value to write,
  the reset released at 0.2 ns, the clock rising at 1.0 ns and falling at 1.5 ns, then the
  inputs moving to their levels (clock first, 0.25 ns apart from 2.0 ns); the latch
  transparent with D at the value, closing at 1.0 ns, then the same moves; the sense latch's
  clock rising last. The flip-flop's recovery and removal start from a reset held since the
  start, the latch's setup and hold from its transparent operating point (both as the
  bisections before had them).
- **The snapshot**: one transient to 1.2 ns after the preamble's last event; the node
  voltages of its last point (ngspice's ASCII raw file), rounded to 1 uV, become the `.ic`
  of every run from that state, whose sources sit at the state's levels from time 0. The
  device-internal nodes of the PSP models (`#gp`, `#si`, `#noi`) are left to the operating
  point that ngspice solves under the `.ic`.
- **Checks**: the snapshot fails unless Q holds the value written (the sense latch: both
  outputs precharged, or decided where its inputs differ); every run from a held state
  reports Q 20 ps after its start and fails unless Q is within 10 % of VDD of the level
  its measured edge leaves, naming the state (`tests/cells/test_held.py` runs CLK -> Q
  from the state that holds the opposite value and must see it refused).

Measured on `omw_dfrtp_1`, tt, zero bias (CLK -> Q rising at 0.5 ns after D rose at 0.2 ns,
20 ps edges, 4 fF):

| start | clock-to-Q |
|---|---:|
| the whole preamble and the edges in one run (the reference) | 819.558 ps |
| the snapshot as `.ic`, ngspice's operating point under it | 819.558 ps |
| the snapshot as initial values without an operating point (`uic`) | 817.799 ps |

`uic` starts the device-internal nodes at 0 V and disturbs the state; the `.ic` with an
operating point repeats the reference to 1 fs. `tests/cells/test_held.py` holds the
flip-flop's CLK -> Q from its held state to the same edge after the whole preamble within
0.1 ps in delay and transition.

ngspice's operating point under an `.ic` takes time that grows with the square of the nodes
it pins: one run of the flip-flop's 48 pin-capacitance copies spent 53 s loading the
matrix in 4 operating-point iterations (12.9 s in its 558 transient iterations). So a
storing cell's pin capacitances run one state at a time (3 copies a run).

The snapshot's timing matters for the constraints: the nodes between the series devices
of the clocked inverters float in a held state and drift for nanoseconds. A snapshot 2.3 ns
after the preamble's clock edge moved the flip-flop's setup of D falling (ss, zero bias) by
4 to 6 ps, more than the search's resolution, against the bisections before (whose test
edges came 1.0 to 1.8 ns after their preamble's clock edge); D moved 2.5 ns before the
snapshot (rather than holding the value from the start) did the same. With the timing above
the constraints agree with the bisections within their resolution (below).

### What the held states found

- **The pin capacitance states at ss were not the states claimed.** The preamble before
  moved D 0.2 ns before the clock edge that was to store it; at ss the flip-flop's setup is
  0.37 to 0.39 ns, so no 1 was written there, and the states with CLK low held 0 where they
  were to hold 1 (those with CLK high were clocked again later and held it). The held
  state's check stopped the first trial run there, which had kept that preamble. With the value
  written, RESET_B's largest capacitance at ss is 2.5 to 2.9 % higher (7.21 fF against
  7.01 at ss, zero bias). The independent bench (`tests/independent/bench.py`) had the same
  fault (D 0.3 ns before the clock): it now holds D at the value from the start and checks
  that every state stores what was written, and it rejects the previous files at ss.
- **The flip-flop's CLK -> Q tables at ss were pushed out by D.** The clock bench before
  raised D at 0.7 ns and the clock at 1.1 ns (20 ps edges): at ss that is 0.40 ns, 28 ps
  more than the setup time, so Q came 3.1 % late (495.2 ps; 479.8 ps with D at 0.2 ns in the
  same bench, 479.7 ps from the held state). Its energy window also still caught D's own
  switching: rise_power 27.9 fJ at tt (25.1 with D at 0.2 ns, 25.1 from the held state),
  29.8 fJ at ss (20.3 with D at 0.2 ns, 20.2 from the held state).

## The searches

Each constraint and pulse width is one ngspice run of control code (`sequential.search`):

- **The measure** of a run is the logarithm of Q's push-out past its reference delay over
  the push-out that fails (10 % of the delay), or for the latch's hold and the removal of
  Q's largest move off its level over 10 % of VDD: negative passes. The push-out itself
  bends sharply near the boundary (setup of D rising, tt, zero bias, 20 ps: 9 % of the
  limit 74 ps before it, 98 % 1 ps before it); its logarithm is nearly straight across it.
  A push-out below 10 % of the limit, a move below 10 % of the failing one, or a run stopped
  at its deadline tells no distance; a step from such a run is a halving or the jump.
- **A failing run stops** once its verdict is known: a crossing check once Q has not
  crossed half a reference delay after its deadline (`stop when time > ... when v(Q) <
  ...`), a hold or removal once Q is half-way. A passing run goes to its end: whether Q ends
  at the right level is read there, as before.
- **The steps**: a point starts at the value its neighbouring points predict (left plus
  upper minus upper-left in the 3 x 3 grid, else the one neighbour, else the middle of the
  range), steps along the measure's slope (the last two runs', else the point before's)
  toward the boundary, at most a jump of 60 ps (a quarter of the range for the first point)
  that doubles each time, until one run passes and one fails; then regula falsi
  (Illinois) inside that bracket where both ends tell a distance, a step along the slope
  from the end that does, else a halving; every step at least half a resolution from both
  ends. It ends when the bracket is no wider than the resolution, the range / 2^9 as the
  nine halvings had (2.4 ps at 20 ps slews, 3.3 ps at 0.2 ns, 7.0 ps at 1 ns); the value is
  the bracket's passing end. A range whose ends do not straddle the boundary fails naming
  it; a point not done in 20 runs fails naming the count.
- **Runs per point** (all four files, `--profile`):

| cell | search | points | runs | per point | most |
|---|---|---:|---:|---:|---:|
| omw_dfrtp_1 | CLK min_pulse_width high | 4 | 22 | 5.5 | 6 |
| omw_dfrtp_1 | CLK min_pulse_width low | 4 | 23 | 5.8 | 7 |
| omw_dfrtp_1 | D hold_rising fall | 36 | 143 | 4.0 | 9 |
| omw_dfrtp_1 | D hold_rising rise | 36 | 153 | 4.2 | 8 |
| omw_dfrtp_1 | D setup_rising fall | 36 | 144 | 4.0 | 7 |
| omw_dfrtp_1 | D setup_rising rise | 36 | 153 | 4.2 | 9 |
| omw_dfrtp_1 | RESET_B min_pulse_width low | 4 | 44 | 11.0 | 11 |
| omw_dfrtp_1 | RESET_B recovery_rising rise | 36 | 178 | 4.9 | 10 |
| omw_dfrtp_1 | RESET_B removal_rising rise | 36 | 249 | 6.9 | 10 |
| omw_dlhq_1 | D hold_falling fall | 36 | 148 | 4.1 | 8 |
| omw_dlhq_1 | D hold_falling rise | 36 | 176 | 4.9 | 9 |
| omw_dlhq_1 | D setup_falling fall | 36 | 179 | 5.0 | 10 |
| omw_dlhq_1 | D setup_falling rise | 36 | 235 | 6.5 | 10 |
| omw_dlhq_1 | GATE min_pulse_width high | 4 | 43 | 10.8 | 11 |

  The bisection took 10 a point (nine halvings; a reference per clock slew besides). The
  pulse widths have no neighbour to predict them and their runs pass or fail far from the
  limit, so they halve from the middle of the range and take 11.


## The limits and the table sweeps

Each evaluation of the max_capacitance search stops once its output has passed 80 % of its
swing: its delay and transition are measured then. Stopping changes no value (the steps
before the stop are the same; omw_nand2_1's limit and pace came out the same to the 6
digits ngspice prints).

A parameter takes effect only after a `reset`, which reads the netlist and the models
again (0.16 s for the flip-flop, 0.2 s for the sense latch); the load is a device value,
which `alter` sets without one. So the table sweeps and the limit searches `reset` once per
input slew, not once per point: a sense latch table deck took 32.3 s instead of 41.8, and
the four files came out the same bytes. The searches still `reset` every run (the times
they move are parameters of the sources). ngspice runs its operating point under an `.ic`
in every run, and a B source whose times follow a node voltage (which `alter` could move)
failed to start from one ("timestep too small").

## Before and after

Measured side by side on this machine (8 cores): `python -m omwell.liberty --jobs 4
--profile` at the parent commit (23d772e, in a worktree with the same extractions) pinned
to cores 0-3 and at 09107b4 pinned to cores 4-7, started together. Task seconds (one ngspice
thread each, so CPU seconds), before -> after; "searches" were the bisections:

| cell | tt zero | tt fwd | ss zero | ss fwd | held | limits | tables | searches | caps | leakages | all | after / before |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| omw_dfrtp_1 | 1055 -> 414 | 1025 -> 417 | 981 -> 417 | 1014 -> 431 | 103 | 138 -> 54 | 1077 -> 585 | 2523 -> 777 | 333 -> 156 | 4 -> 4 | 4075 -> 1679 | 0.41 |
| omw_dlhq_1 | 242 -> 129 | 262 -> 147 | 239 -> 137 | 249 -> 143 | 24 | 54 -> 28 | 355 -> 247 | 552 -> 236 | 30 -> 19 | 2 -> 2 | 992 -> 556 | 0.56 |
| omw_senselatch_1 | 246 -> 208 | 275 -> 221 | 227 -> 156 | 214 -> 164 | 35 | 110 -> 63 | 736 -> 596 | 0 -> 0 | 112 -> 51 | 3 -> 3 | 962 -> 749 | 0.78 |
| omw_mux2_1 | 230 -> 191 | 254 -> 184 | 212 -> 175 | 225 -> 178 | 0 | 119 -> 70 | 763 -> 627 | 0 -> 0 | 37 -> 28 | 4 -> 3 | 922 -> 728 | 0.79 |
| omw_aoi21_1 | 69 -> 56 | 69 -> 58 | 68 -> 49 | 70 -> 55 | 0 | 54 -> 35 | 201 -> 169 | 0 -> 0 | 19 -> 11 | 2 -> 2 | 276 -> 217 | 0.79 |
| omw_buf_8 | 26 -> 21 | 31 -> 25 | 23 -> 19 | 26 -> 20 | 0 | 17 -> 10 | 85 -> 72 | 0 -> 0 | 3 -> 2 | 1 -> 1 | 106 -> 86 | 0.81 |
| omw_nand2_1 | 20 -> 18 | 23 -> 17 | 20 -> 17 | 22 -> 18 | 0 | 16 -> 12 | 63 -> 54 | 0 -> 0 | 5 -> 2 | 1 -> 1 | 84 -> 70 | 0.83 |
| omw_nor2_1 | 20 -> 16 | 22 -> 17 | 21 -> 17 | 22 -> 18 | 0 | 16 -> 13 | 62 -> 52 | 0 -> 0 | 5 -> 3 | 1 -> 1 | 84 -> 68 | 0.81 |
| omw_inv_8 | 19 -> 18 | 21 -> 20 | 17 -> 15 | 21 -> 17 | 0 | 14 -> 8 | 60 -> 59 | 0 -> 0 | 2 -> 2 | 1 -> 1 | 77 -> 70 | 0.91 |
| omw_buf_4 | 17 -> 17 | 17 -> 13 | 15 -> 13 | 20 -> 15 | 0 | 13 -> 7 | 54 -> 49 | 0 -> 0 | 2 -> 2 | 1 -> 1 | 70 -> 59 | 0.84 |
| omw_clkbuf_1 | 15 -> 13 | 13 -> 13 | 12 -> 10 | 13 -> 12 | 0 | 8 -> 5 | 41 -> 40 | 0 -> 0 | 2 -> 1 | 1 -> 1 | 52 -> 48 | 0.92 |
| omw_buf_1 | 14 -> 14 | 15 -> 14 | 10 -> 11 | 13 -> 11 | 0 | 8 -> 6 | 41 -> 41 | 0 -> 0 | 1 -> 1 | 1 -> 1 | 52 -> 50 | 0.96 |
| omw_buf_2 | 14 -> 11 | 13 -> 13 | 10 -> 10 | 11 -> 11 | 0 | 8 -> 6 | 38 -> 37 | 0 -> 0 | 1 -> 2 | 1 -> 1 | 49 -> 45 | 0.92 |
| omw_inv_4 | 10 -> 10 | 10 -> 10 | 11 -> 7 | 11 -> 8 | 0 | 8 -> 6 | 31 -> 26 | 0 -> 0 | 1 -> 1 | 1 -> 1 | 42 -> 36 | 0.86 |
| omw_inv_1 | 9 -> 5 | 7 -> 5 | 7 -> 5 | 8 -> 6 | 0 | 5 -> 4 | 23 -> 15 | 0 -> 0 | 1 -> 1 | 1 -> 1 | 30 -> 21 | 0.70 |
| omw_inv_2 | 8 -> 7 | 7 -> 7 | 7 -> 5 | 7 -> 5 | 0 | 5 -> 4 | 21 -> 18 | 0 -> 0 | 1 -> 1 | 1 -> 1 | 28 -> 24 | 0.86 |
| omw_tiehi | 0 -> 0 | 0 -> 0 | 0 -> 0 | 0 -> 0 | 0 | 0 -> 0 | 0 -> 0 | 0 -> 0 | 0 -> 0 | 1 -> 1 | 1 -> 1 | 1.00 |
| omw_tielo | 0 -> 0 | 0 -> 0 | 0 -> 0 | 0 -> 0 | 0 | 0 -> 0 | 0 -> 0 | 0 -> 0 | 0 -> 0 | 1 -> 1 | 1 -> 1 | 1.00 |
| all | 2013 -> 1149 | 2065 -> 1181 | 1880 -> 1065 | 1944 -> 1112 | 162 | 593 -> 331 | 3650 -> 2689 | 3076 -> 1013 | 554 -> 284 | 29 -> 29 | 7902 -> 4508 | 0.57 |

| | before | after | after / before |
|---|---:|---:|---:|
| the three storing cells (task seconds) | 6029 | 2984 | **0.49** |
| everything (task seconds) | 7902 | 4508 | **0.57** |
| everything (CPU seconds of the whole process, `/usr/bin/time`) | 7898 | 4502 | 0.57 |
| wall time, 4 jobs | 2007 s | 1154 s | 0.57 |

Run one after the other on the whole machine (8 jobs each; the after at 95d9520's parent
94ed221, before the table sweeps took one reset per slew, which the side-by-side run
has): 7189 -> 5307 task seconds (0.74), the storing cells 5330 -> 3373 (0.63); a CPU second
on this machine is not a fixed amount of work (the same combinational cells took 1.0 to
1.5 times as long from one hour to the next), hence the side-by-side run.

The storing cells' searches take 0.31 of their CPU before (the flip-flop's 2523 -> 777 s),
their pin capacitances 0.47, their limits 0.45. Their table sweeps take 0.73 (the flip-flop
0.54, the latch 0.70, the sense latch 0.81): a table point's cost is its time points at
the fixed step an eighth of its shortest output edge, which held states do not change;
splitting the sense latch's bench into decision and precharge removed its 2 ns hold but
doubled its runs. **Not reached (this issue's aims, measured once side by side): the storing cells at one
third of before (0.49) and the whole characterization at one half (0.57).** What is left is the table sweeps (0.60 of all after),
the work of a step that follows the output edges (issue 31).

## The values against the files before

`python -m omwell.libdiff OLD NEW` compares two sets of files value by value. The files
before held states (23d772e) against `lib/` (94ed221, the same bytes at 09107b4), all four
files, the constraints and pulse widths in units of their search's resolution:

| entry | values | largest difference | where |
|---|---:|---:|---|
| capacitance | 108 | 2.853 % | omwell_ss_zero omw_dfrtp_1 RESET_B [0]: 0.00701 -> 0.00721 |
| cell_fall | 6664 | 0.775 % | omwell_ss_zero omw_dfrtp_1 Q RESET_B clear [0]: 0.12641 -> 0.12739 |
| cell_leakage_power | 96 | 0.000 % |  |
| cell_rise | 6468 | 3.138 % | omwell_ss_zero omw_dfrtp_1 Q CLK rising_edge [0]: 0.49523 -> 0.47969 |
| fall_capacitance | 108 | 2.853 % | omwell_ss_zero omw_dfrtp_1 RESET_B [0]: 0.00701 -> 0.00721 |
| fall_capacitance_range | 216 | 2.853 % | omwell_ss_zero omw_dfrtp_1 RESET_B [1]: 0.00701 -> 0.00721 |
| fall_power | 6664 | 11.616 % | omwell_tt_fwd omw_senselatch_1 Q CLK [0]: 0.048814 -> 0.043144 |
| fall_transition | 6664 | 0.503 % | omwell_ss_zero omw_senselatch_1 Q CLK rising_edge [10]: 0.21082 -> 0.21188 |
| hold_falling fall_constraint | 36 | -2.9 ps (0.88 of its resolution) | omwell_ss_fwd omw_dlhq_1 D GATE hold_falling [3]: -0.0786 -> -0.0815 |
| hold_falling rise_constraint | 36 | -2.5 ps (1.03 of its resolution) | omwell_tt_fwd omw_dlhq_1 D GATE hold_falling [0]: -0.0854 -> -0.0879 |
| hold_rising fall_constraint | 36 | -5.9 ps (0.84 of its resolution) | omwell_tt_zero omw_dfrtp_1 D CLK hold_rising [2]: -0.2703 -> -0.2762 |
| hold_rising rise_constraint | 36 | -3.1 ps (0.94 of its resolution) | omwell_tt_fwd omw_dfrtp_1 D CLK hold_rising [4]: -0.2591 -> -0.2622 |
| leakage_power | 208 | 0.000 % |  |
| max_capacitance | 68 | 0.064 % | omwell_ss_zero omw_dfrtp_1 Q [0]: 0.1565 -> 0.1564 |
| min_pulse_width_high | 8 | -1.2 ps (0.74 of its resolution) | omwell_tt_fwd omw_dfrtp_1 CLK [0]: 0.1789 -> 0.1777 |
| min_pulse_width_low | 8 | -1.3 ps (0.80 of its resolution) | omwell_tt_fwd omw_dfrtp_1 CLK [0]: 0.1464 -> 0.1451 |
| recovery_rising rise_constraint | 36 | -6.2 ps (0.88 of its resolution) | omwell_ss_zero omw_dfrtp_1 RESET_B CLK recovery_rising [5]: 0.3984 -> 0.3922 |
| removal_rising rise_constraint | 36 | -5.5 ps (0.78 of its resolution) | omwell_tt_fwd omw_dfrtp_1 RESET_B CLK removal_rising [7]: -0.0031 -> -0.0086 |
| rise_capacitance | 108 | 2.591 % | omwell_ss_zero omw_dfrtp_1 RESET_B [0]: 0.00656 -> 0.00673 |
| rise_capacitance_range | 216 | 2.591 % | omwell_ss_zero omw_dfrtp_1 RESET_B [1]: 0.00656 -> 0.00673 |
| rise_power | 6468 | 34.145 % | omwell_ss_zero omw_dfrtp_1 Q CLK [33]: 0.030581 -> 0.020139 |
| rise_transition | 6468 | 0.353 % | omwell_ss_fwd omw_dlhq_1 Q GATE rising_edge [35]: 0.07367 -> 0.07393 |
| setup_falling fall_constraint | 36 | -6.4 ps (0.91 of its resolution) | omwell_tt_zero omw_dlhq_1 D GATE setup_falling [2]: 0.3141 -> 0.3077 |
| setup_falling rise_constraint | 36 | -6.1 ps (0.87 of its resolution) | omwell_tt_zero omw_dlhq_1 D GATE setup_falling [7]: 0.8203 -> 0.8142 |
| setup_rising fall_constraint | 36 | -7.3 ps (1.04 of its resolution) | omwell_ss_zero omw_dfrtp_1 D CLK setup_rising [6]: 0.2438 -> 0.2365 |
| setup_rising rise_constraint | 36 | -3.2 ps (0.98 of its resolution) | omwell_ss_zero omw_dfrtp_1 D CLK setup_rising [4]: 0.4477 -> 0.4445 |

Within 1 % (this issue's aim, **not reached** for the values below): every combinational cell's values are the
same bytes but its pin capacitances, now measured from an edge at 0.3 ns rather than 2.5 ns
after the same operating point, within 0.17 % (one unit of the last printed digit). The
storing cells' values past 1 %, each a fault or an arbitrary history of the benches before:

| cell, entry | files | largest | why |
|---|---|---:|---|
| omw_dfrtp_1 CLK -> Q cell_rise | ss zero, ss fwd | 3.1 %, 1.1 % | D rose 0.40 ns before the clock in the bench before, within a few ps of the setup time at ss: Q pushed out (see above) |
| omw_dfrtp_1 CLK -> Q rise_power | all four | 10 to 34 % | the same D edge's own switching inside the energy window (see above) |
| omw_dfrtp_1 CLK -> Q fall_power | all four | 2.1 to 7.3 % | the bench before made Q fall with the clock's third edge, after the clock fell and D fell in the same run: at slow slews their tails reached into the window |
| omw_dfrtp_1 RESET_B -> Q fall_power | ss zero, ss fwd, tt fwd | 1.2 to 2.9 % | the bench before clocked Q high 0.2 ns after releasing the reset and cleared it 0.6 ns later; now from the held state |
| omw_dfrtp_1 RESET_B capacitance (all five entries) | ss zero, ss fwd | 2.5 to 2.9 % | the states before never stored 1 at ss (see above) |
| omw_dlhq_1 D fall_capacitance (and its range) | all four | 1.6 to 2.2 % | D holds its value from the start of the preamble; before, it had risen 2.1 ns before the measured edge (with D settled the independent bench finds the same) |
| omw_dlhq_1 GATE -> Q rise_power, fall_power | all four | 3 to 9 % | as the flip-flop's: the bench before raised D 0.2 ns after closing the latch and made Q fall after GATE and D fell in the same run |
| omw_senselatch_1 CLK -> Q, QN fall_power (the decision) | all four | 7 to 12 % | the window before ran until the clock fell, at least 2 ns after the decision, and counted the decided latch's standing current for that long; now it ends with the output's response as every arc's window does (the two agree at large loads, where the response is that long) |
| omw_senselatch_1 CLK -> Q, QN rise_power (the precharge) | ss zero, tt fwd | 1.2 to 1.4 % | from the decided state held 2 ns with its own preamble, not the table's rising edge |

The constraints and pulse widths agree within their search's resolution but for two
points just past it: the latch's hold of D rising, tt forward bias, 20 ps (2.5 ps at a
2.44 ps resolution) and the flip-flop's setup of D falling, ss zero bias, 1 ns clock and
20 ps data edges (7.3 ps at 7.03 ps). Two searches each within a resolution of the boundary
may be a resolution apart; the new value is the nearer one to the boundary (a bracket's
passing end, whose steps land within half a resolution of it), so the new constraints lie
0 to 7 ps below the old. The `tests/independent` checks pass on `lib/` at their
tolerances (TOL_DELAY 1 %, TOL_TRANSITION 2 %, TOL_CAP 2 %, TOL_LIMIT 1 %, TOL_INTERP 5 % /
4 %, TOL_DRIVEN 5 %); the corrected pin-capacitance bench rejects the files before (the
flip-flop's RESET_B at ss, the latch's D).

## Regeneration on clean clones

Three clean clones of 95d9520 (`git clone`, an empty HOME, 2 cores each) regenerated the
four files byte for byte: the `.ci/run` (its regeneration test; the whole run 3683 s, 588
passed) and two clones built, extracted and characterized on their own 2 cores with
`python -m omwell.liberty --jobs 2` (build and extraction 712 and 721 s, characterization
1880 and 1937 s), compared with `cmp`. The searches' values depend on every run's measure
continuously, but a klayout-pex netlist form that moves a measure in its last digits moves
a step by as little, and the value is a run's own tt, printed to 0.1 ps.

Issue 31 (the table sweeps under ngspice's error control, the canonical netlists), each
clone with an empty HOME on 2 cores of its own, `make lib JOBS=2` then `git status` on
`lib/` and `docs/cells/`: at 5499073 byte for byte (build 467 s, `make lib` 2326 s in all,
the characterization with its extractions 1756 s); at 2bcf5ab byte for byte (build 391 s,
1918 s in all, characterization 1429 s); the `.ci/run` at 2bcf5ab **not**: its kpex gave
`omw_dfrtp_1` another circuit (section "One netlist per cell"), and kpex has run on one
thread since. The `.ci/run` at 8b9ba19 (one thread) regenerated byte for byte; the one at
14da6cb did not (the sense latch's other circuit).

## The step study (issue 17)

Run before held states (issue 17), on the characterizer of then (`python -m omwell.stepstudy`,
at 790ac61), from a profile in which half of the cost was the flip-flop's, a third of all of it the flip-flop's bisections (setup, hold,
recovery, removal at 3 x 3 slews, 10 runs a point). `python -m omwell.stepstudy DECK --points
A:B` runs one of the characterizer's table decks (from `build/char/lib/`) again with other steps
and with every resistor shorted, each against the deck at half its step, and gives
ngspice's own counts of the deck as the characterizer runs it. On the flip-flop's CLK -> Q
table (tt, zero bias, its 21 points at 0.4 to 1 ns): 58 140 time points, all of the fixed
step (ngspice's truncation error control does not act: the README's Liberty section), 2.25 Newton iterations
each; of the 64.4 s of analysis 38.4 s evaluate the PSP devices and 16.8 s factor the
matrix; ngspice's start and the `reset` between points are the other 3.4 s of 67.3. So it
is the number of time points times the devices, not the starts, that costs (CPU seconds;
largest difference from the half step in delay / transition / VDD charge):

| deck, points | fixed step (the characterizer's) | fixed x 2 | fixed x 4 | ngspice's step control: chgtol 1e-18, reltol 1e-4, longest step x 4 | resistors shorted |
|---|---|---|---|---|---|
| omw_dfrtp_1 CLK -> Q, slews 0.4-1 ns | 67.3 s; 0.10 / 0.21 / 0.66 % | 41.1 s; 0.46 / 1.27 / 1.38 % | 23.2 s; 2.30 / 5.46 / 2.36 % | 50.7 s; 0.06 / 0.89 / 0.07 % | 39.7 s; 0.89 / 1.26 / 1.85 % |
| omw_mux2_1 S -> X (A0 0, A1 1), slews 0.4-1 ns | 6.1 s; 0.05 / 0.34 / 0.02 % | 4.2 s; 0.24 / 1.41 / 0.25 % | 3.3 s; 0.57 / 6.06 / 1.23 % | 5.0 s; 0.09 / 1.01 / 0.08 % | 4.9 s; 0.92 / 1.10 / 0.20 % |
| omw_mux2_1 S -> X, slews 20-100 ps | 3.1 s; 0.08 / 0.29 / 0.17 % | 2.5 s; 0.35 / 1.17 / 0.85 % | 1.5 s; 1.85 / 4.71 / 1.10 % | 2.5 s; 0.13 / 0.98 / 0.10 % | 2.5 s; 1.07 / 1.20 / 0.18 % |

Twice the step moves transitions by more than 1 %; ngspice's own step control, at settings
that keep transitions within about 1 %, gains 1.2 to 1.3 x (looser settings in
`omwell/stepstudy.py` gain up to 2.3 x and move transitions by 1.7 to 2.8 %); a netlist
without its resistors gains 1.2 to 1.7 x and moves delays by 0.9 to 1.1 %. None was several
times faster at the same accuracy, so the table steps were left as they were.

What it found would make the characterization several times faster: a step that is fine
only while an output moves (the slow rows spend most of their time points on an input edge
of up to 5 ns around an output edge of 40 ps), which ngspice does not have (its breakpoints
cut the step to a tenth after each one, and its longest step does not vary in time), and
searches that do not simulate their preamble again at every step, which held states now
are.
