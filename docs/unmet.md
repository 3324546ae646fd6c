# What is not met

The one list of what Omwell does not meet: every figure the project states as an aim and
does not reach, and every part of the mission not built yet. `.ci/run` prints it at the end
of every run, whatever the result, with each row measured again by the check it names: a
row whose figure is met now, whose value moved, or whose check did not run fails the run,
and so does a failed test that no row lists (`python -m omwell.unmet`). `make release`
refuses while the list holds a row. A row comes off the list only when its check passes;
a failing check stays in the suite as the row's measure.

Columns: `measured` is the value the check records (`agrees`: exactly, or within the spread
a figure shows between runs, such as a time); `run` is the command and commit that measured
it; `check` is the test (or `.ci/run` itself) that measures it again.

| row | what | target | source | measured | agrees | run | check |
|---|---|---|---|---|---|---|---|
| block-setup-ss-zero | the demo block's worst setup slack at ss, zero bias, at its claimed clock | at least 0.000 ns at 4 ns | the block's claimed clock, 4 ns (project decision; issue 30, Must deliver 7) | -0.089 ns | exactly | `python -m omwell.block` at bbf1b9e (the Liberty of issue 31) | tests/block/test_block.py::test_block_meets_its_clock_setup[ss-zero] |
| toggle-tt-zero | omw_dfrtp_1's highest toggle rate beside sg13g2_dfrbp_1's, tt, zero bias (docs/proof.md) | at least 1.00 x | Omwell mission, "What Omwell is" (the flip-flop's toggle rate per bias beside sg13g2_dfrbp_1); aim from issue 35, Must deliver 1 | 0.63 | exactly | `make proof` at d5d1873; brackets simulated again by the check | tests/cells/test_proof.py::test_toggle_rate_beside_the_kit[tt-zero] |
| toggle-tt-fwd | omw_dfrtp_1's highest toggle rate at forward bias beside sg13g2_dfrbp_1's at zero, tt | at least 1.15 x | Omwell mission, "What Omwell is"; aim from issue 35, Must deliver 1 | 0.69 | exactly | `make proof` at d5d1873; brackets simulated again by the check | tests/cells/test_proof.py::test_toggle_rate_beside_the_kit[tt-fwd] |
| toggle-ss-zero | omw_dfrtp_1's highest toggle rate beside sg13g2_dfrbp_1's, ss, zero bias | at least 1.00 x | Omwell mission, "What Omwell is"; aim from issue 35, Must deliver 1 | 0.59 | exactly | `make proof` at d5d1873; brackets simulated again by the check | tests/cells/test_proof.py::test_toggle_rate_beside_the_kit[ss-zero] |
| toggle-ss-fwd | omw_dfrtp_1's highest toggle rate at forward bias beside sg13g2_dfrbp_1's at zero, ss | at least 1.15 x | Omwell mission, "What Omwell is"; aim from issue 35, Must deliver 1 | 0.69 | exactly | `make proof` at d5d1873; brackets simulated again by the check | tests/cells/test_proof.py::test_toggle_rate_beside_the_kit[ss-fwd] |
| area-omw_aoi21_1 | omw_aoi21_1's area beside sg13g2_a21oi_1 | at most 1.40 x | project aim since the area report (ad18566, docs/area.md); for the flip-flop also issue 35, Must deliver 1 | 2.00 | exactly | `pytest tests/cells/test_aims.py` at 141d153 | tests/cells/test_aims.py::test_area_within_the_aim_beside_the_kit[omw_aoi21_1] |
| area-omw_buf_1 | omw_buf_1's area beside sg13g2_buf_1 | at most 1.40 x | project aim since the area report (ad18566, docs/area.md); for the flip-flop also issue 35, Must deliver 1 | 2.00 | exactly | `pytest tests/cells/test_aims.py` at 141d153 | tests/cells/test_aims.py::test_area_within_the_aim_beside_the_kit[omw_buf_1] |
| area-omw_buf_2 | omw_buf_2's area beside sg13g2_buf_2 | at most 1.40 x | project aim since the area report (ad18566, docs/area.md); for the flip-flop also issue 35, Must deliver 1 | 1.60 | exactly | `pytest tests/cells/test_aims.py` at 141d153 | tests/cells/test_aims.py::test_area_within_the_aim_beside_the_kit[omw_buf_2] |
| area-omw_clkbuf_1 | omw_clkbuf_1's area beside sg13g2_buf_1 | at most 1.40 x | project aim since the area report (ad18566, docs/area.md); for the flip-flop also issue 35, Must deliver 1 | 2.00 | exactly | `pytest tests/cells/test_aims.py` at 141d153 | tests/cells/test_aims.py::test_area_within_the_aim_beside_the_kit[omw_clkbuf_1] |
| area-omw_decap_4 | omw_decap_4's area beside sg13g2_decap_4 | at most 1.40 x | project aim since the area report (ad18566, docs/area.md); for the flip-flop also issue 35, Must deliver 1 | 2.50 | exactly | `pytest tests/cells/test_aims.py` at 141d153 | tests/cells/test_aims.py::test_area_within_the_aim_beside_the_kit[omw_decap_4] |
| area-omw_dfrtp_1 | omw_dfrtp_1's area beside sg13g2_dfrbp_1 | at most 1.40 x | project aim since the area report (ad18566, docs/area.md); for the flip-flop also issue 35, Must deliver 1 | 2.34 | exactly | `pytest tests/cells/test_aims.py` at 141d153 | tests/cells/test_aims.py::test_area_within_the_aim_beside_the_kit[omw_dfrtp_1] |
| area-omw_dlhq_1 | omw_dlhq_1's area beside sg13g2_dlhq_1 | at most 1.40 x | project aim since the area report (ad18566, docs/area.md); for the flip-flop also issue 35, Must deliver 1 | 1.53 | exactly | `pytest tests/cells/test_aims.py` at 141d153 | tests/cells/test_aims.py::test_area_within_the_aim_beside_the_kit[omw_dlhq_1] |
| area-omw_fill_1 | omw_fill_1's area beside sg13g2_fill_1 | at most 1.40 x | project aim since the area report (ad18566, docs/area.md); for the flip-flop also issue 35, Must deliver 1 | 2.00 | exactly | `pytest tests/cells/test_aims.py` at 141d153 | tests/cells/test_aims.py::test_area_within_the_aim_beside_the_kit[omw_fill_1] |
| area-omw_fill_2 | omw_fill_2's area beside sg13g2_fill_2 | at most 1.40 x | project aim since the area report (ad18566, docs/area.md); for the flip-flop also issue 35, Must deliver 1 | 2.00 | exactly | `pytest tests/cells/test_aims.py` at 141d153 | tests/cells/test_aims.py::test_area_within_the_aim_beside_the_kit[omw_fill_2] |
| area-omw_fill_4 | omw_fill_4's area beside sg13g2_fill_4 | at most 1.40 x | project aim since the area report (ad18566, docs/area.md); for the flip-flop also issue 35, Must deliver 1 | 2.00 | exactly | `pytest tests/cells/test_aims.py` at 141d153 | tests/cells/test_aims.py::test_area_within_the_aim_beside_the_kit[omw_fill_4] |
| area-omw_inv_1 | omw_inv_1's area beside sg13g2_inv_1 | at most 1.40 x | project aim since the area report (ad18566, docs/area.md); for the flip-flop also issue 35, Must deliver 1 | 2.00 | exactly | `pytest tests/cells/test_aims.py` at 141d153 | tests/cells/test_aims.py::test_area_within_the_aim_beside_the_kit[omw_inv_1] |
| area-omw_inv_2 | omw_inv_2's area beside sg13g2_inv_2 | at most 1.40 x | project aim since the area report (ad18566, docs/area.md); for the flip-flop also issue 35, Must deliver 1 | 1.50 | exactly | `pytest tests/cells/test_aims.py` at 141d153 | tests/cells/test_aims.py::test_area_within_the_aim_beside_the_kit[omw_inv_2] |
| area-omw_mux2_1 | omw_mux2_1's area beside sg13g2_mux2_1 | at most 1.40 x | project aim since the area report (ad18566, docs/area.md); for the flip-flop also issue 35, Must deliver 1 | 1.60 | exactly | `pytest tests/cells/test_aims.py` at 141d153 | tests/cells/test_aims.py::test_area_within_the_aim_beside_the_kit[omw_mux2_1] |
| area-omw_nand2_1 | omw_nand2_1's area beside sg13g2_nand2_1 | at most 1.40 x | project aim since the area report (ad18566, docs/area.md); for the flip-flop also issue 35, Must deliver 1 | 2.00 | exactly | `pytest tests/cells/test_aims.py` at 141d153 | tests/cells/test_aims.py::test_area_within_the_aim_beside_the_kit[omw_nand2_1] |
| area-omw_nor2_1 | omw_nor2_1's area beside sg13g2_nor2_1 | at most 1.40 x | project aim since the area report (ad18566, docs/area.md); for the flip-flop also issue 35, Must deliver 1 | 2.00 | exactly | `pytest tests/cells/test_aims.py` at 141d153 | tests/cells/test_aims.py::test_area_within_the_aim_beside_the_kit[omw_nor2_1] |
| area-omw_tiehi | omw_tiehi's area beside sg13g2_tiehi | at most 1.40 x | project aim since the area report (ad18566, docs/area.md); for the flip-flop also issue 35, Must deliver 1 | 1.50 | exactly | `pytest tests/cells/test_aims.py` at 141d153 | tests/cells/test_aims.py::test_area_within_the_aim_beside_the_kit[omw_tiehi] |
| area-omw_tielo | omw_tielo's area beside sg13g2_tielo | at most 1.40 x | project aim since the area report (ad18566, docs/area.md); for the flip-flop also issue 35, Must deliver 1 | 1.50 | exactly | `pytest tests/cells/test_aims.py` at 141d153 | tests/cells/test_aims.py::test_area_within_the_aim_beside_the_kit[omw_tielo] |
| cell-omw_nand3_1 | omw_nand3_1 in the library (CDL, layout, LEF, Liberty) | built | Omwell mission, "What Omwell is" (the next release's wider gates); issue 21, Must deliver 1 | not built | exactly | `pytest tests/unit/test_mission.py` at 141d153 | tests/unit/test_mission.py::test_cell_is_in_the_library[omw_nand3_1] |
| cell-omw_nor3_1 | omw_nor3_1 in the library (CDL, layout, LEF, Liberty) | built | Omwell mission, "What Omwell is" (the next release's wider gates); issue 21, Must deliver 1 | not built | exactly | `pytest tests/unit/test_mission.py` at 141d153 | tests/unit/test_mission.py::test_cell_is_in_the_library[omw_nor3_1] |
| cell-omw_aoi22_1 | omw_aoi22_1 in the library (CDL, layout, LEF, Liberty) | built | Omwell mission, "What Omwell is" (the next release's wider gates); issue 21, Must deliver 1 | not built | exactly | `pytest tests/unit/test_mission.py` at 141d153 | tests/unit/test_mission.py::test_cell_is_in_the_library[omw_aoi22_1] |
| cell-omw_oai21_1 | omw_oai21_1 in the library (CDL, layout, LEF, Liberty) | built | Omwell mission, "What Omwell is" (the next release's wider gates); issue 21, Must deliver 1 | not built | exactly | `pytest tests/unit/test_mission.py` at 141d153 | tests/unit/test_mission.py::test_cell_is_in_the_library[omw_oai21_1] |
| cell-omw_oai22_1 | omw_oai22_1 in the library (CDL, layout, LEF, Liberty) | built | Omwell mission, "What Omwell is" (the next release's wider gates); issue 21, Must deliver 1 | not built | exactly | `pytest tests/unit/test_mission.py` at 141d153 | tests/unit/test_mission.py::test_cell_is_in_the_library[omw_oai22_1] |
| cell-omw_xor2_1 | omw_xor2_1 in the library (CDL, layout, LEF, Liberty) | built | Omwell mission, "What Omwell is" (the next release's wider gates); issue 21, Must deliver 1 | not built | exactly | `pytest tests/unit/test_mission.py` at 141d153 | tests/unit/test_mission.py::test_cell_is_in_the_library[omw_xor2_1] |
| cell-omw_xnor2_1 | omw_xnor2_1 in the library (CDL, layout, LEF, Liberty) | built | Omwell mission, "What Omwell is" (the next release's wider gates); issue 21, Must deliver 1 | not built | exactly | `pytest tests/unit/test_mission.py` at 141d153 | tests/unit/test_mission.py::test_cell_is_in_the_library[omw_xnor2_1] |
| cell-omw_and2_1 | omw_and2_1 in the library (CDL, layout, LEF, Liberty) | built | Omwell mission, "What Omwell is" (the next release's wider gates); issue 21, Must deliver 1 | not built | exactly | `pytest tests/unit/test_mission.py` at 141d153 | tests/unit/test_mission.py::test_cell_is_in_the_library[omw_and2_1] |
| cell-omw_or2_1 | omw_or2_1 in the library (CDL, layout, LEF, Liberty) | built | Omwell mission, "What Omwell is" (the next release's wider gates); issue 21, Must deliver 1 | not built | exactly | `pytest tests/unit/test_mission.py` at 141d153 | tests/unit/test_mission.py::test_cell_is_in_the_library[omw_or2_1] |
| cell-omw_nand2_2 | omw_nand2_2 in the library (CDL, layout, LEF, Liberty) | built | Omwell mission, "What Omwell is" (the next release's wider gates); issue 21, Must deliver 1 | not built | exactly | `pytest tests/unit/test_mission.py` at 141d153 | tests/unit/test_mission.py::test_cell_is_in_the_library[omw_nand2_2] |
| cell-omw_nor2_2 | omw_nor2_2 in the library (CDL, layout, LEF, Liberty) | built | Omwell mission, "What Omwell is" (the next release's wider gates); issue 21, Must deliver 1 | not built | exactly | `pytest tests/unit/test_mission.py` at 141d153 | tests/unit/test_mission.py::test_cell_is_in_the_library[omw_nor2_2] |
| cell-omw_clkbuf_2 | omw_clkbuf_2 in the library (CDL, layout, LEF, Liberty) | built | Omwell mission, "What Omwell is" (the next release's wider gates); issue 21, Must deliver 1 | not built | exactly | `pytest tests/unit/test_mission.py` at 141d153 | tests/unit/test_mission.py::test_cell_is_in_the_library[omw_clkbuf_2] |
| cell-omw_clkbuf_4 | omw_clkbuf_4 in the library (CDL, layout, LEF, Liberty) | built | Omwell mission, "What Omwell is" (the next release's wider gates); issue 21, Must deliver 1 | not built | exactly | `pytest tests/unit/test_mission.py` at 141d153 | tests/unit/test_mission.py::test_cell_is_in_the_library[omw_clkbuf_4] |
| cell-omw_clkbuf_8 | omw_clkbuf_8 in the library (CDL, layout, LEF, Liberty) | built | Omwell mission, "What Omwell is" (the next release's wider gates); issue 21, Must deliver 1 | not built | exactly | `pytest tests/unit/test_mission.py` at 141d153 | tests/unit/test_mission.py::test_cell_is_in_the_library[omw_clkbuf_8] |
| cell-omw_dfrbp_1 | omw_dfrbp_1 in the library (CDL, layout, LEF, Liberty) | built | issue 35, Must deliver 2 (the variants a block's synthesis and DFT ask for) | not built | exactly | `pytest tests/unit/test_mission.py` at 141d153 | tests/unit/test_mission.py::test_cell_is_in_the_library[omw_dfrbp_1] |
| cell-omw_dfxtp_1 | omw_dfxtp_1 in the library (CDL, layout, LEF, Liberty) | built | issue 35, Must deliver 2 (the variants a block's synthesis and DFT ask for) | not built | exactly | `pytest tests/unit/test_mission.py` at 141d153 | tests/unit/test_mission.py::test_cell_is_in_the_library[omw_dfxtp_1] |
| cell-omw_dfstp_1 | omw_dfstp_1 in the library (CDL, layout, LEF, Liberty) | built | issue 35, Must deliver 2 (the variants a block's synthesis and DFT ask for) | not built | exactly | `pytest tests/unit/test_mission.py` at 141d153 | tests/unit/test_mission.py::test_cell_is_in_the_library[omw_dfstp_1] |
| liberty-tt-rev | lib/omwell_tt_rev.lib | built | Omwell mission, "What Omwell is" (reverse-bias standby, next release) and "Views" (Liberty per corner and bias); issue 34, Must deliver 1 and 2 | not built | exactly | `pytest tests/unit/test_mission.py` at 141d153 | tests/unit/test_mission.py::test_liberty_file_exists[tt-rev] |
| liberty-ss-rev | lib/omwell_ss_rev.lib | built | Omwell mission, "What Omwell is" (reverse-bias standby, next release) and "Views" (Liberty per corner and bias); issue 34, Must deliver 1 and 2 | not built | exactly | `pytest tests/unit/test_mission.py` at 141d153 | tests/unit/test_mission.py::test_liberty_file_exists[ss-rev] |
| liberty-ff-zero | lib/omwell_ff_zero.lib | built | issue 34, Must deliver 2 (the kit's fast corner, for hold checks) | not built | exactly | `pytest tests/unit/test_mission.py` at 141d153 | tests/unit/test_mission.py::test_liberty_file_exists[ff-zero] |
| liberty-ff-fwd | lib/omwell_ff_fwd.lib | built | issue 34, Must deliver 2 (the kit's fast corner, for hold checks) | not built | exactly | `pytest tests/unit/test_mission.py` at 141d153 | tests/unit/test_mission.py::test_liberty_file_exists[ff-fwd] |
| liberty-ff-rev | lib/omwell_ff_rev.lib | built | issue 34, Must deliver 2 (the kit's fast corner, for hold checks) | not built | exactly | `pytest tests/unit/test_mission.py` at 141d153 | tests/unit/test_mission.py::test_liberty_file_exists[ff-rev] |
| liberty-clock-energy-omw_dfrtp_1 | the energy of a CLK edge that leaves Q unchanged (11.6 to 17.0 fJ, issue 33) in the Liberty | an internal_power group on CLK in every file | issue 33, Must deliver (clock-pin energy) | no CLK internal_power in 4 of 4 files | exactly | `pytest tests/unit/test_mission.py` at 141d153 | tests/unit/test_mission.py::test_clock_pin_energy_is_in_the_liberty[omw_dfrtp_1-CLK] |
| liberty-clock-energy-omw_dlhq_1 | the energy of a GATE edge that leaves Q unchanged in the Liberty | an internal_power group on GATE in every file | issue 33, Must deliver (clock-pin energy) | no GATE internal_power in 4 of 4 files | exactly | `pytest tests/unit/test_mission.py` at 141d153 | tests/unit/test_mission.py::test_clock_pin_energy_is_in_the_liberty[omw_dlhq_1-GATE] |
| liberty-ff-leakage-states | omw_dfrtp_1's leakage in the states a running block spends its time in | leakage states with RESET_B = 1, both stored values | issue 33 (the flip-flop's leakage covers only RESET_B = 0) | 4 states, 0 with RESET_B = 1 | exactly | `pytest tests/unit/test_mission.py` at 141d153 | tests/unit/test_mission.py::test_flip_flop_leakage_covers_the_running_states |
| check-lvs-width-just-past | LVS alone fails a copy with one device's W or L just past the LVS set-up's tolerance | in the suite, passing | Omwell mission, "Honest gates"; issue 32, Must deliver 4 | not in the suite | exactly | `pytest tests/unit/test_mission.py` at 141d153 | tests/unit/test_mission.py::test_named_check_is_in_the_suite[lvs-width-just-past] |
| check-lvs-ports-swapped-in-subckt | LVS alone fails a copy with two ports swapped in the `.subckt` line | in the suite, passing | Omwell mission, "Honest gates"; issue 32, Must deliver 4 | not in the suite | exactly | `pytest tests/unit/test_mission.py` at 141d153 | tests/unit/test_mission.py::test_named_check_is_in_the_suite[lvs-ports-swapped-in-subckt] |
| check-drc-gap-just-past | a Metal1 gap 5 nm under M1.b fails the kit DRC and one at M1.b passes (the damaged row's gap is 0.10 um under) | in the suite, passing | Omwell mission, "Honest gates"; issue 32, Must deliver 2 | not in the suite | exactly | `pytest tests/unit/test_mission.py` at 141d153 | tests/unit/test_mission.py::test_named_check_is_in_the_suite[drc-gap-just-past] |
| check-decap-just-past | a decap 1 % under its stated capacitance fails | in the suite, passing | Omwell mission, "Honest gates"; issue 32, Must deliver 2 | not in the suite | exactly | `pytest tests/unit/test_mission.py` at 141d153 | tests/unit/test_mission.py::test_named_check_is_in_the_suite[decap-just-past] |
| check-tie-just-past | a tie output 1 mV past its margin fails | in the suite, passing | Omwell mission, "Honest gates"; issue 32, Must deliver 2 | not in the suite | exactly | `pytest tests/unit/test_mission.py` at 141d153 | tests/unit/test_mission.py::test_named_check_is_in_the_suite[tie-just-past] |
| check-spot-check-just-past | a Liberty spot check 0.5 % past its tolerance fails, fast and slow (the halved delay is 50 % against 10 %) | in the suite, passing | Omwell mission, "Honest gates"; issue 32, Must deliver 2 | not in the suite | exactly | `pytest tests/unit/test_mission.py` at 141d153 | tests/unit/test_mission.py::test_named_check_is_in_the_suite[spot-check-just-past] |
| check-slack-just-past | a block slack of -1 ps fails its timing check | in the suite, passing | Omwell mission, "Honest gates"; issue 32, Must deliver 2 | not in the suite | exactly | `pytest tests/unit/test_mission.py` at 141d153 | tests/unit/test_mission.py::test_named_check_is_in_the_suite[slack-just-past] |
| check-regen-one-byte | one changed byte of a regenerated Liberty file is caught | in the suite, passing | Omwell mission, "Honest gates"; issue 32, Must deliver 2 | not in the suite | exactly | `pytest tests/unit/test_mission.py` at 141d153 | tests/unit/test_mission.py::test_named_check_is_in_the_suite[regen-one-byte] |
| check-one-of-many-fails | each check over several corners, ports, clocks or layers fails on a planted case where one item fails and the rest pass | in the suite, passing | Omwell mission, "Honest gates"; issue 32 | not in the suite | exactly | `pytest tests/unit/test_mission.py` at 141d153 | tests/unit/test_mission.py::test_named_check_is_in_the_suite[one-of-many-fails] |
| check-min-max-swapped | each worst, least or greatest value judged, reported or written fails with min and max swapped, on unequal inputs in both orders | in the suite, passing | Omwell mission, "Honest gates"; issue 32 | not in the suite | exactly | `pytest tests/unit/test_mission.py` at 141d153 | tests/unit/test_mission.py::test_named_check_is_in_the_suite[min-max-swapped] |
| check-independent-power | leakage and internal_power entries against a bench of their own (issue 33 found: forward-bias leakage sums abs(V I), ss_fwd omw_nand2_1 !A&!B 6.307 nW against 1.318 nW net; energy windows that hold a D edge) | in the suite, passing | Omwell mission, "Honest gates" (each Liberty entry type against an independent simulation); issue 33 | not in the suite | exactly | `pytest tests/unit/test_mission.py` at 141d153 | tests/unit/test_mission.py::test_named_check_is_in_the_suite[independent-power] |
| check-independent-proof | the proof's figures (ring frequency, leakage, toggle rate) against a bench of their own | in the suite, passing | Omwell mission, "Honest gates" (each reported figure against an independent simulation) | not in the suite | exactly | `pytest tests/unit/test_mission.py` at 141d153 | tests/unit/test_mission.py::test_named_check_is_in_the_suite[independent-proof] |
| check-flow-spec | one spec of SDC, derates, limits and corner-RC pairs, and a test comparing the flow with it (today one SDC, no derates, one OpenRCX file for tt and ss) | in the suite, passing | Omwell mission, "Honest gates"; issue 22 | not in the suite | exactly | `pytest tests/unit/test_mission.py` at 141d153 | tests/unit/test_mission.py::test_named_check_is_in_the_suite[flow-spec] |
| check-bound-before-tstart | every ngspice transient bounded in time points from time zero (a .tran with a tstart, as the held snapshots run, counts only the points after it: their preamble has no bound of its own) | in the suite, passing | issue 30, Must deliver 5 (work bounded by counts) | not in the suite | exactly | `pytest tests/unit/test_mission.py` at 141d153 | tests/unit/test_mission.py::test_named_check_is_in_the_suite[bound-before-tstart] |
| regen-senselatch-circuit | the Liberty regenerates byte for byte whichever of the two circuits klayout-pex extracts for the sense latch (a 3.54 aF capacitor from VSS on the gate of one or the other of XM5's fingers; 1 of 12 extractions at 8dd2997 gave the other): the decision arcs' limit searches and tables (cell_fall, fall_transition, fall_power) from both circuits in canonical form, tt and ss, zero bias | 0 printed values differ | Omwell mission, "Honest gates" (repeatable); issue 31, Must deliver 1 | 19 of 588 printed values differ | exactly | `pytest tests/cells/test_canonical_netlist.py -k other_sense` at bbf1b9e with the test of the commit after it | tests/cells/test_canonical_netlist.py::test_the_other_sense_latch_circuit_prints_the_same |
| check-block-beside-kit | the block's area, fastest clock and power beside the kit's cells on the same RTL | in the suite, passing | Omwell mission, "Omwell" (area, delay and power beside the kit's cells in a real block); issue 22 | not in the suite | exactly | `pytest tests/unit/test_mission.py` at 141d153 | tests/unit/test_mission.py::test_named_check_is_in_the_suite[block-beside-kit] |
| planted-faults-in-product | planted faults are patches a test applies to a copy, not functions of the product | no damage function in omwell/ | Omwell mission, "Honest gates"; issue 32 | 6 damage functions in omwell/checks.py | exactly | `pytest tests/unit/test_mission.py` at 141d153 | tests/unit/test_mission.py::test_planted_faults_live_outside_the_product |
