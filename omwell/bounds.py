"""Every bound on the project's work, named once, each with why.

Work is bounded by counts, never by seconds, so that no result and no failure depends on how
fast or how loaded the machine is. The only seconds here are hang guards: a tool still
running at its guard is killed with everything it started and fails with tool.ToolTimeout,
which names the command and its log. A guard is not a work limit, and nothing is run again
after it (a rerun after a stall would hide the fault).

tests/unit/test_tool.py keeps every hang guard and every count here: a literal passed as a
tool's time limit anywhere else fails it.
"""

# --- ngspice 45: what bounds the work of one transient ------------------------------------
# Each option set below gives the same measured values to the printed digit as the deck
# without it: itl4=100 on 19 decks of sim, proof, liberty, held and tests/independent (752
# values), `stop after` on the 12 of them without a .control section (193 values).

# Newton iterations per attempt at a time point. ngspice's ITL4 defaults to 10, but its
# NIiter raises any limit under 100 to 100 (.option itl4=1 runs as itl4=100): 100 is what it
# applies. sim.header states it in every deck (`.option itl4=100`), so that it holds in any
# ngspice that drops the floor.
NGSPICE_NEWTON_PER_POINT = 100

# Attempts at one time point. An attempt that does not converge is made again at 1/8 of
# the step; once the step is below delmin = 1e-11 x tmax the run stops ("timestep too
# small"), so after at most 13 cuts (8^12.2 = 1e11). ngspice's own, not an option: stated
# here, set nowhere. (ITL5, its "total iteration limit", and LIMPTS are accepted and ignored.)
NGSPICE_CUTS_PER_POINT = 13

# Time points of one transient: at most this many per tmax of its span, i.e. a mean step of
# at least tmax / 10. ngspice's own bound, span / delmin, is 1e11 per tmax: none in
# practice. sim.run_deck appends `stop after N` (N = this x span / tmax) to every deck
# without a .control section, and a run that reaches it fails naming its deck. The 548
# such decks of a full run take at most 1.11 points per tmax (the independent caps decks).
# Decks with a .control section of their own (liberty, held, tests/independent) run every
# `tran` as sim.control_tran writes it: `stop after N` before it, `delete all` after it
# (in ngspice 45 a breakpoint outlives its run until `delete` or `reset`, and `stop after`
# counts each run's points afresh: a bound left standing would stop a longer run after it).
# A run whose stop is a vector (the constraint searches' `$&tstop`) takes N from the latest
# stop it can have. A run under ngspice's own error control (the table sweeps: a tmax above
# their step) takes N as a run at its `bound` step would (its fixed step of before). ngspice counts only the points from a run's tstart on: the held
# snapshot's preamble, before its tstart, is not counted.
NGSPICE_POINTS_PER_TMAX = 10

# --- searches ------------------------------------------------------------------------------

# proof.highest_toggle: halvings of the clock range between a passing and a failing rate
# (0.5 .. 12 GHz in 7 halvings: within 90 MHz)
TOGGLE_BISECTIONS = 7

# converter.order_columns: steps of the search for the column order with the fewest breaks;
# once past it, the best order found so far is kept (the first descent always finds one)
COLUMN_SEARCH_STEPS = 200_000
# converter.improve_order: rounds of the local search over the column order, each a full
# pass that must lower the cost; past it the best order so far is kept (the library's
# cells take at most 3: omw_dfrtp_1, omw_dlhq_1, omw_senselatch_1)
ORDER_ROUNDS = 20
# route._fill_gaps and route._widen_necks: passes over one net's shapes (each pass merges
# what the one before added)
ROUTE_SHAPE_PASSES = 3

# The searches of the characterizer and tests/independent/bench, which read them under these names:
CONSTRAINT_SEARCH_RUNS = 20  # sequential.MAX_RUNS: runs of one constraint or pulse-width point
LIMIT_SECANT_STEPS = 3  # tables.LIMIT_ITERATIONS: secant steps of a max_capacitance search
DRIVEN_SECANT_STEPS = 3  # tests/independent/bench.DRIVEN_ITERATIONS: secant steps on a driven stage's load

# canon.canonical: namings tried where colour refinement leaves nodes tied (each tied node
# in turn, the smallest text kept); the library's cells need one each
CANON_LEAVES = 64

ROUTE_ROUNDS = 40  # route.Router.route: negotiation rounds (PathFinder) before it gives up
ROUTE_STALL_ROUNDS = 8  # route.Router.route: rounds without fewer clashes before it gives up
SWITCH_SIM_PASSES = 2000  # switchsim.settle: passes of the switch-level model until it settles

# --- hang guards (seconds): a stalled tool fails naming its command; not work limits ------

NGSPICE_HANG_S = 1800  # the longest ngspice run of the suite takes about 100 s (a Liberty search)
KPEX_HANG_S = 900  # kpex on the flip-flop: about a minute on a loaded host
KIT_DECK_HANG_S = 900  # the kit's DRC and LVS: the block's DRC under two minutes, its flat LVS one
STA_HANG_S = 300  # OpenSTA or openroad reading a Liberty or the block: seconds
ICARUS_HANG_S = 120  # iverilog and vvp on one cell's vectors: under a second
QUICK_HANG_S = 60  # git status, make -n -p: under a second
SUBPROCESS_TEST_HANG_S = 300  # a unit test's own Python run of a check module: seconds
FLOW_HANG_S = 1800  # make -C flow (omwell.block): about three minutes
MAKE_CLEAN_HANG_S = 120  # make -C flow clean-block (omwell.block): a removal
