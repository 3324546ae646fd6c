# Independent checks of the Liberty files

The characterizer (`omwell/liberty.py` and its modules) writes the Liberty files; the
checks here judge them with code of their own, so that a fault in the characterizer's
measurement is not repeated by the check that should find it. From the project they take
only the extracted netlists (`omwell.extract`), the kit models, corners and biases and the
ngspice runner (`omwell.sim`).
`OMWELL_LIB_DIR=<dir>` points them at another set of files (a trial run), else `lib/`; the
set is every corner and bias by name (`arcset.LIBS`), so a file missing from it fails.

- `libcheck.py` reads a Liberty file with liberty-parser and evaluates its `function`
  attributes with its own Boolean evaluator (Liberty syntax): from them it derives every
  arc's sensitizing side states and timing sense, and judges the file's `timing_sense`,
  `when`, `sdf_cond` and the output edges each arc carries. It reads each table's axes (its
  own `index_1`/`index_2`, else its template's), interpolates bilinearly (its own code) and
  judges the limits (`limit_faults`).
- `bench.py` builds its own ngspice decks: one copy of the cell per case in one transient,
  every measurement a level crossing after its edge begins (`when ... td=`), so an output's
  direction is found, not assumed, and a delay runs from the input's simulated 50 %.
  **Input edges are a real driver's**: the output edge of the 4th omw_inv_1 in a chain of
  five, each stage loaded with 10 fF, the first driven by a linear 50 ps ramp (20-80 %),
  simulated at the same corner and bias (0.25 ps step; 1 ps or a 30 ps first ramp move it
  by less than 4e-5 of VDD) and normalized (v/VDD against (t - t50)/t2080), one shape
  rising and one falling, from where it leaves its rail by 0.1 % of VDD (the bump its input
  couples in comes first: 1.8 % of VDD against the edge) to where it stays within 0.1 % of
  the other (2.0 to 2.4 slews before its 50 % point, 2.9 to 3.1 after), kept to 2e-4 of
  VDD (about 60 points; at 1e-3 a transition moved by 0.4 %). Cached per corner and bias.
  Inputs are B sources (`pwl(time, ...)`): a PWL source makes every point a breakpoint
  (2.2 times the steps in a deck of flip-flops). The pin capacitance keeps its linear ramps.
  **Every measured edge of a combinational arc starts from the operating point**: a node
  between series devices that floats before the edge (the PMOS stack of omw_nor2_1, of
  omw_aoi21_1's A inputs, omw_mux2_1's) drifts for a long time after the previous edge, and
  the delay with it (omw_nor2_1 A -> Y rising at 20 ps, tt: 39.4 ps 0.1 ns after the
  previous edge, 40.3 after 2 ns, 41.0 after 100 ns, 41.6 from the operating point;
  omw_aoi21_1 A1 -> Y rising 49.0 / 49.9 / 52.0 ps after 0.3 ns / 2 ns / at rest; omw_mux2_1
  A0 -> X falling 109.6 / 110.2 / 111.4 ps, its transition 30.1 / 30.6 / 32.2 ps).
  Sequences: the flip-flop from reset (D set 1 ns before each clock edge: beyond its setup
  at ss), CLK -> Q rise and fall, RESET_B -> Q with the clock high and low; the latch's
  D -> Q with GATE high, GATE -> Q rise and fall; the sense latch with 20 uA into IBIAS,
  the inputs at the stated common mode +- half the smallest difference, both signs, the
  clock's rise (the losing output falls) and, 2 ns later, its fall (the precharge: 134.8 ps
  after 0.6 ns high, 142.8 after 1 ns, 144.0 from 2 ns on; tt, 20 ps, 1.2 fF). The pins of
  the flip-flop and latch come from the Liberty's `ff`/`latch` groups, the sense latch's from
  its definition.json. Driven bench: the pin driven by a chain of three omw_inv (two halving
  stages before omw_inv_<drive>), the last stage's
  extra load tuned in the ngspice `.control` loop to the slew wanted (a step along the
  driver's table slope of slew against load, then secant steps, 3 in all; a proportional
  first step left the 20 ps slews 10 % off after the second transient). The third
  tuning transient runs as long as the measured one and is the measured one where every
  slew came within 0.1 % of its target there (every deck on lib/: within 0.08 %), or the
  chain is at its fastest (no extra load, and still slower).
- `arcset.py`: which arcs lead into each output and the sweeps that run them.
- `steps.py` (a study, not a test): every bench of a few cells run at its own steps and at
  a fixed fine step, and the differences (below).

**Steps.** Every run but the pin capacitances' steps at a fixed step: ngspice's
truncation-error control does not act on these cells at its default charge floor (chgtol
1e-14 C against nodes of a few fF), and made to act (chgtol 1e-18 C, trtol 1) it takes the
20-80 % edges in too few steps: transitions 1 to 2 % off at a third of the points, 0.6 % at
reltol 3e-4 for as many points as the fixed step (20 decks of omw_inv_4, omw_buf_8,
omw_nand2_1 and omw_mux2_1 against 0.25 ps). The step follows the fastest output edge a
deck expects (from the Liberty, only to choose the step): at least 16 steps per 20-80 %
edge, 1 to 20 ps (before 898cca4: 1 to 5 ps, the limit runs 10 ps; without the 20 ps
bound, 1 ns edges at 60 ps, delays moved by up to 1.1 %: the sense latch's and the
flip-flop's inner nodes are faster than their outputs); a run whose fastest measured edge
was shorter runs again finer; a sweep of several slews (test_driven's shaped edges) runs
one deck per slew.
The pin capacitance decks integrate a charge and let ngspice's truncation-error control act
on the charges (chgtol 2e-17 C, at most 40 ps a step): on the flip-flop's 48 cases within
0.09 % of 1 ps, for 0.95 of the CPU of 10 ps fixed steps (57.0 against 60.0 s, four runs
each alternated on two cores), which were within 0.15 % (chgtol 1e-17: 0.06 %, as costly;
3e-17: 0.26 %; 25 ps fixed steps: 1.5 %). Only the vectors the measurements read are kept
(`.save`: 3 % of a run's time).

**Windows.** The first edge begins at 20 ps (was 0.1 ns; the operating point holds until
then). An output that has not settled within 2 % of its rail before its copy's next event
fails the run. After a copy's last edge nothing follows, and its window (0.2 ns, 1.5 delays
and 4 transitions past the input's 50 %, from the Liberty) is first cut to 20 ps, 1.2
delays and 3.2 transitions (and past the input's 80 % point): where an output has not
crossed or settled by then, the deck runs again to the full windows (`<deck>_full`). At a
fixed step the points before the earlier stop are the same, and so is every value read
but the settled level (checked on omw_inv_4, omw_nand2_1, omw_mux2_1: to the digit). A
pin capacitance deck's preamble begins at 0.05 ns (was 0.3 ns) and its edge comes 2.7 ns
after, as before; where no input moves before the edge (every input at its level from the
start) the edge is at 0.3 ns; the run stops 20 ps after the charge is read (1.3 ns after
the edge).

**Accuracy** (`python tests/independent/steps.py`: every bench of omw_inv_4, omw_buf_8,
omw_nand2_1 and omw_dfrtp_1 at tt, zero bias, against the same benches at a fixed 0.25 ps
step, the pin capacitances at 1 ps; the largest difference of any value):

| test | delay | transition | other |
|---|---:|---:|---|
| arcs (every side state, 3 table points) | 0.024 % | 0.22 % | |
| pin capacitance | | | 0.092 % |
| between points | 0.038 % | 0.23 % | |
| limits | | 0.019 % | |
| driven | 0.030 % | 0.17 % | slew reached 0.07 % |

Against TOL_DELAY 1 %, TOL_TRANSITION 2 %, TOL_CAP 2 %, TOL_LIMIT 1 %, TOL_INTERP 5 % /
4 % and TOL_DRIVEN 5 %: a ninth of each or less (the transitions' largest at the fastest
edges, 12 ps at 1 ps steps, as before). Runs go to `build/checks/independent/<cell>/`;
under pytest-xdist a deck runs once per session and the workers share its result
(`bench._memo_run`).

**Cost** (CPU seconds of `pytest tests/independent`, one process on a core of its own,
before at 03e0d5b and after at 3cb29d7 started together; again with the cores swapped:
1195 and 667): test_arcs 657 and 416, test_driven 273 and 140, test_interp 103 and 69,
test_limits 160 and 39 (its combinational outputs read test_arcs's last point), all 1193
and 665; per Liberty file tt_zero 569 and 322 (every test file), tt_fwd 206 and 114,
ss_zero 196 and 110, ss_fwd 206 and 109 (test_arcs and test_limits), the damaged and
tolerance cases 18 and 10.

## The tests and their tolerances

Every tolerance has a case just past it and one just inside it, on each side. "Measured"
below is against the 7 x 7 files of issue 16 (the trial run that became `lib/`).

- `test_arcs.py`: senses, conditions and edges from the function; every sensitizing state of
  every combinational arc, both input edges, at the first, middle and last point of each
  table's own axes, against the default table (the worst) and each `when` table; every
  input's capacitance from every state. Damaged copies (the arcs as first written, a
  non-unate arc without a falling edge, a wrong `sdf_cond`, a pin capacitance of one state)
  must fail. **TOL_DELAY 1 %, TOL_TRANSITION 2 % (was 8 %), TOL_CAP 2 %.** Measured on the
  committed files: the default tables within 0.12 % in delay and 0.34 % in transition of
  the worst state at every point. (The first 7 x 7 files were up to 5 % fast where a
  node between series devices floats before the edge, because the characterizer's second
  edge followed its first by less than a nanosecond, and up to 1.7 % apart where its
  11-level rendering of the driver's edge differed from this bench's; the characterizer
  now starts every edge from the operating point and samples the edge every 0.05 slew.)
  The pin capacitances of the flip-flop and the latch come from every level of the other
  inputs after each value written: the data input holds the value from the start, the
  clock (enable) edge writes it, then the inputs move; each state must hold what was
  written (read off Q just before the edge), or the check fails naming the state (a case
  with one stored value flipped must fail). Until issue 29 the data input moved 0.3 ns
  before the clock edge: inside the flip-flop's setup at ss (0.37 to 0.39 ns), so no 1 was
  written there and RESET_B's largest capacitance came out 2.8 % low, in the characterizer
  as here (whose one check then asked only that both values were reached somewhere). With
  D settled from the start the latch's D capacitance falling is 2.1 % higher than with D
  moved 2.1 ns before the edge (a node under D's input device charges while D holds).
- `test_limits.py` (issue 16): every pin's `max_transition` equals `default_max_transition`,
  every output has `max_capacitance` (a tie's constant output, without either, is exempt);
  every timing and power table's last slew is at least max_transition and its last load at
  least its pin's max_capacitance, every constraint table's axes at least max_transition
  (damaged: a load, slew, power and constraint axis stopping 1 % short must fail; axes
  ending exactly at the limits pass). **max_capacitance simulated**: every arc into the
  output at slew = max_transition and load = max_capacitance; the worst output transition
  must lie within **TOL_LIMIT 1 %** of max_transition on both sides (above: overstated;
  below: understated, and a router buffers what it need not). Measured: with the
  characterizer's edge, all 68 outputs of the four files within 0.065 %; damaged
  (max_capacitance x 1.1 and x 0.9, simulated again) they move by 8 to 10 %. Where every
  arc into the output is combinational and its tables end at the limits (all such outputs
  of lib/), the transient is test_arcs's at the tables' last point, which simulates the
  same cases (every arc, side state and input edge; `test_arcs.point_sims`).
- `test_interp.py`: every default arc of every combinational cell (the flip-flop, latch and
  sense latch cost 376, 116 and 156 CPU-seconds more; run once they were within the
  tolerances, largest 1.2 %, 2.0 % and 1.6 %), the worst of its side states (every state,
  or where the arc is split by `when`, the states whose tables are the largest), at
  the centres of table cells (geometric midpoints) of the slew intervals but the first and
  last and the two smallest load intervals, against the table's bilinear interpolation, at
  tt, zero bias. The block was chosen from a scan of all 36 centres of 7 x 7 tables of the
  bench's own (omw_inv_1, omw_inv_8, omw_nand2_1, omw_buf_1, omw_dfrtp_1 CLK -> Q): pure
  interpolation error up to 3.7 % in delay (slews between 0.2 and 0.4 ns, small loads, the
  table below the cell) and 2.7 % in transition, both inside it; outside at most 3.5 % and
  2.1 %. Other 7-point slew axes did no better (0.02 ... 0.18, 0.3, 0.55, 1: 3.7 %;
  0.02, 0.04, 0.08, 0.15, 0.28, 0.52, 1: 3.9 %). **TOL_INTERP_DELAY 5 %,
  TOL_INTERP_TRANSITION 4 %**; measured on the files (characterizer's edge): up to 4.1 % and
  2.9 % (omw_inv_4). Damaged: one table value moved (so that a neighbouring point moves past
  the tolerance: at a centre a value weighs about a quarter) and every other axis point
  dropped must fail, on omw_inv_1 and omw_nand2_1 (then 9.1 and 7.6 % off; the two-stage
  cells, buffers and omw_mux2_1, stay within 4.0 to 4.9 % on such a grid).
- `test_driven.py` (issue 16, item 3): per cell one arc (the most side states, the worst of
  them as for `test_interp`; the flip-flop's CLK -> Q, the latch's GATE -> Q, the sense
  latch's CLK -> Q as it decides), at the first, middle and last slew of the table and its
  middle load, the pin driven by the chain above (the weakest drive whose table is at most
  0.6 of the slew) tuned to within 0.5 %; delay and transition against the table
  interpolated at the slew reached, **TOL_DRIVEN 5 %**, tt, zero bias. Where no chain is
  fast enough (20 ps at ss) the pin is driven at the chain's fastest edge and the table read
  there.
  Per point the table, the driven and the shaped bench's values go to
  `build/checks/independent/driven_<file>.md`.
