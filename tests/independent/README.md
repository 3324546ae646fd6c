# Independent checks of the Liberty files

The characterizer (`omwell/liberty.py`) writes the Liberty files; the checks here judge them
with code of their own, so that a fault in the characterizer's measurement is not repeated
by the check that should find it.

- `libcheck.py` reads a Liberty file with liberty-parser and evaluates its `function`
  attributes with its own Boolean evaluator (Liberty syntax), not omwell's: from them it
  derives every arc's sensitizing side states and timing sense, and judges the file's
  `timing_sense`, `when`, `sdf_cond` and the output edges each arc carries.
- `bench.py` builds its own ngspice decks: the input ramps, the loads, one copy of the cell
  per case in one transient, 2 ps steps (the characterizer: 10 ps), and its measurements by
  level crossings (`when`), so an output's edge direction is found, not assumed; the pin
  capacitance from the charge of each input's edge, with the stored value of a flip-flop or
  latch written first and read off its output before the edge. It takes from the project
  only the extracted netlists (`omwell.extract`), the kit models, corners and biases
  (`omwell.sim.header`) and the ngspice runner (`omwell.sim.run`); the flip-flop's and
  latch's pins are read from the Liberty's own `ff` and `latch` groups.
- `test_arcs.py` runs them on every Liberty file: the senses and conditions of every arc;
  every sensitizing state of every combinational arc, both input edges, at three table
  points (both ends and the middle), against the default table (the worst state) and the
  state's own `when` table; every input's capacitance from every state. Tolerances and why
  are at its top; damaged copies (the arcs as first written, a non-unate arc without a
  falling edge, a wrong `sdf_cond`, a pin capacitance of one state) must fail.

Runs go to `build/checks/independent/<cell>/`, one deck per cell, corner and bias.
