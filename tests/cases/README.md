# Test inputs written by the project

- `bad_*.cdl`: each carries one fault the CDL reader or the converter must name
  (file, line, cause). The expected line and words are in `tests/unit/test_cdl.py`
  and `tests/unit/test_converter.py`.
- `nand2_order.cdl`: a NAND2 netlist for the column-ordering test (its layout is
  not drawn yet).
- `sta_small.v`: a small netlist of Omwell cells that OpenSTA times with every Liberty file.
- `sta_mux.v`: one `omw_mux2_1`, whose S arcs OpenSTA must read per side state (`when`).
- `canon_nand2.spice`: a small netlist in klayout-pex's syntax (a NAND2 with an unnamed
  stack node, sub-nodes, asymmetric source and drain areas) for the canonical-form tests
  (`tests/cells/test_canonical_netlist.py`); its lines are a trimmed part of omw_nand2_1's
  extracted netlist.
