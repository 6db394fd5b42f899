Design review
=============

The plan was reviewed before any design work, in three passes that had only the requirements and the plan. A second review read the plan and the specification without simulating, and its cases were then each run in ngspice. This table keeps every finding with the test or run that covers it. A finding whose part is not built yet names that part and its row in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 22 24

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - PSP reports ``ids`` without sign and its drain and source values in its own frame
     - nand3 111 at tt: XN2 at Vds = 0.2 uV needs +193 pA, the plain quotient is 0/0 on the diagonal, and net3 lands at 3.3 mV against a 50 uV bound
     - high
     - signed terminal currents feed KCL, values are put back on their real terminals by ``sdint``, and the channel current is interpolated as I / (1 - exp(-Vds/Vt)) with the diagonal filled by its limit
     - ``tests/test_tables.py``: rebuilt terminal currents against ngspice at Vds of 0.2 uV and +/-2.5 mV, one on and one off device of each polarity; the rebuild check at every grid point in the table step
   * - 2
     - gate components counted twice, and the ratio check compared the sum with itself
     - nand3 111 at tt: gate sum 121 pA against 64.3 pA from the input sources
     - high
     - device gate current is ``igs + igd + igb``, the channel part is taken through one cut, and the ratio reference is each device's ``ige`` from ngspice
     - the trace of ``doc/components.rst`` counts each current once. The proof compares the gate ratio with the summed magnitudes of each device's ``ige`` in every state (``reports/proof_tt_1p20V_27C.md``; ``test_ratio_five_percent``, ``test_ratio_floor_under_one_tenth``, ``test_reference_ratio_sums_magnitudes``), and the parts with the total in the 0.1 % sum figure of every state (``test_sum_one_tenth_percent``). ``test_nand3_gate_part_is_its_input_current`` is the hand check against the input sources of nand3 in every state. See also cases S2, T1 and T2
   * - 3
     - the gate axis stopped at the rails
     - xor2 net1 reaches VDD + 106 mV on a B edge at tt, and mux2 queries fall outside the table on 8 of 24 transitions
     - high
     - the gate axis spans -0.3 V to VDD + 0.3 V, and a query outside any axis is an error naming device, net and voltage
     - the axis is built (``tests/test_tables.py`` checks the axes and the out-of-axis error, ``test_net_outside_an_axis_names_device_net_and_voltage`` the same error from the transient solver). At both corners every one of the 181 changes of ``make settle`` stays inside the axes, and xor2_1 B 00 to 01 is in the CI sample at both (net1 to 1.306 V at tt and to 1.197 V, VDD + 117 mV, at ss, ``reports/settling_ss_1p08V_125C.csv``)
   * - 4
     - ngspice runs two threads whatever ``OMP_NUM_THREADS`` says
     - one sweep took 9.6 s CPU in 5.2 s wall
     - high
     - every deck sets ``num_threads=1``
     - ``tests/test_tables.py``: one sweep uses at most 1.1 times its wall time in CPU time
   * - 5
     - the reference self-check tightened only reltol
     - nand3 111 to 000 at tt: t90 reads 41.0 us at default abstol and vntol against 43.8 us converged
     - high
     - reference decks run at the tight set, and the self-check tightens reltol, abstol and vntol ten times
     - the operating-point self-check runs in every ``make proof`` (``reports/proof_tt_1p20V_27C.md``). The transient self-check reruns the committed sample at reltol and vntol ten times tighter with the edge step halved, and nand3 000 to 100 with abstol ten times tighter too, each t90 within 1 % (``reports/settling_tt_1p20V_27C.md``, in CI as well)
   * - 6
     - a missed proof could turn into a pending row and leave CI green
     - nand3 with XN1 at 260 nm: ``!A&B&C`` rises from 92 to 179 pW and the cell was dropped quietly
     - high
     - the proof exits non-zero on any miss, the characterised set is the committed list in ``stackleak.toml``, and no build step writes ``signoff/pending``
     - the ``nand3_long_device`` fault in ``signoff/stackleak.toml``, whose own command is the state proof
   * - 7
     - the kit comparison matched ``when`` strings that name the output
     - only 16 of 52 states paired
     - medium
     - states are paired by evaluating each kit ``when`` on each vector with the output resolved
     - ``stackleak/kit.py`` (``doc/kit.rst``) pairs all 60 states of the nine cells at both corners (``reports/kit_CORNER.md``). ``test_kit_when_strings_are_resolved_through_the_output`` pairs a fixture whose ``when`` strings name the output, and ``test_state_that_pairs_twice_fails`` and ``test_state_that_pairs_with_nothing_fails`` hold the error cases
   * - 8
     - the node-voltage bound cannot carry the settling bound
     - nand3 000 to 100 at tt: 6.5 mV at net2 moves t90 by 26 %
     - medium
     - nodes with a settling figure are solved to 0.5 mV and each t90 carries its slope
     - the settling proof holds the final DC value of every net with a figure to 5 % of its band (the T3 form of this fix, ``test_final_dc_held_to_five_percent_of_the_band``), and the CSV gives each t90 with its slope. ``test_nand3_111_to_000_against_ngspice`` holds the slope against ngspice within 10 %
   * - 9
     - the interpolators were in no budget
     - one cubic ``RegularGridInterpolator`` per quantity took 0.5 to 1 s and left 0.68 % error at the grid points
     - medium
     - splines are built once in the table step by direct banded solves, stored with the table, and every stored array must be finite
     - ``tests/test_tables.py``: ``test_evaluation_and_load_time`` bounds the CPU time of 2,000 ``currents()`` calls (1 ms a call) and of one table load with its sample check (5 s). The build time of the splines is printed by each table step and not bounded by any test. Grid values are reached to 1e-12 and every stored array is finite
   * - 10
     - the search limit could never be reached on cmp4
     - 8 inputs give at most 511 nodes against a limit of 10^6
     - medium
     - the node limit is an argument, with a gap reported one node short
     - ``make block`` stops with an error unless the search equals the listing of all 256 vectors and, with its limit one node short, reports a positive gap and no minimum (105 and 104 nodes at tt_1p20V_27C, 65 and 64 at ss_1p08V_125C, ``reports/cmp4_CORNER.md``). ``test_search_equals_the_exhaustive_minimum_on_cmp4`` at both corners and ``test_one_node_short_gives_the_gap_and_no_minimum``
   * - 11
     - the tight transient tolerances do not serve block operating points
     - flat cmp4 at tt: 12 of the first 16 vectors failed to converge at reltol 1e-7
     - medium
     - operating-point decks use reltol 1e-5, abstol 1e-15 and vntol 1e-9
     - ``decks/cell_states.sp`` and ``decks/block_vectors.sp`` run at the operating-point set. The block proof of ``make proof`` converged on all 256 vectors at both corners, and its self-check reruns the committed sample at the tight set (``reports/cmp4_CORNER.md``). See also case M1

Found while building
--------------------

These came up while the device tables were built at tt_1p20V_27C and ss_1p08V_125C, and each changed the plan as stated.

.. list-table::
   :header-rows: 1
   :widths: 4 22 34 8 30 22

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - at the plan's abstol of 1e-16 the PMOS sweeps fall into gmin and source stepping
     - the gate current measured through its source carries about 3e-16 A of rounding noise from PSP's gate resistor. The nor4_2 PMOS did not finish one gate step in 300 s, and the nand3_1 PMOS returned -2.4 nA at a point where PSP gives 3.7 pA
     - high
     - the sweep deck runs at abstol 5e-16. Every terminal voltage is forced by a source, so the tolerance only decides when Newton stops
     - the rebuild check at every grid point in the table step, against the source currents and against PSP's own terminal currents
   * - B2
     - the channel quotient spans too many decades for a cubic on its own scale
     - against a dense midpoint sweep of the nand3 types, the worst relative error from 0 to VDD was 0.61 for q, 0.18 for asinh(q / 1 fA) and 1.8e-3 for log q
     - high
     - the channel quotient is splined as log q
     - ``tests/test_tables.py``, dense sweep at off-grid points
   * - B3
     - the gate-source and gate-drain currents change sign mid-axis
     - splined whole on asinh(I / 1 fA), igs and igd were off by up to 19 times near the sign change
     - medium
     - they are split into their channel parts (``igcs``, ``igcd``) and overlap parts, and the overlap parts are splined on asinh(I / 1e-13 A), where the nand3 PMOS overlap error fell from 1.9e-14 A to 6e-16 A
     - ``tests/test_tables.py``, dense sweep at off-grid points
   * - B4
     - ``compose`` in the ngspice control language reads a list of numbers as arithmetic
     - ``compose gates values -0.3 -0.25 ...`` gave a first gate step of -1.05 V
     - medium
     - each gate step is written into the deck as a literal ``alter``
     - the sweep reads the gate voltage back from ``v(g)`` and the table step checks it against the axis
   * - B5
     - PSP places a fixed 1e-15 S between drain and source that its own terminal currents leave out
     - the source currents differ from ``ide`` by 1e-15 S times Vds whatever ``gmin`` is set to
     - low
     - the rebuild of the terminal currents adds it
     - the rebuild check at every grid point
   * - B10
     - the charge matrix of a device in inversion changes within a few Vt of Vds = 0, which the 50 mV charge grid misses
     - the 260 nm NMOS of the ``nand3_long_device`` fault: the table step stopped at entry dss, Vd -0.6 V, Vg -0.3 V, Vs -0.575 V, 1.3082e-15 F against 1.3183e-15 F (0.77 % of its row, bound 0.5 %). 54 sweep points missed, every one within 50 mV of the diagonal
     - high
     - the band sweep gives the charge matrix at 25 offsets, splined over (Vds, Vg, Vs) and blended in as the channel is (``doc/tables.rst``). The same device then holds 0.42 %
     - the check at every sweep point in the table step, which the signoff fault's build runs on that device type; ``test_capacitance_reproduces_the_law_off_grid``
   * - B11
     - the junction currents were splined as asinh(I / 1 fA), and they pass zero at the body rail with a slope near 3e-10 A/V at 125 °C, so the spline rang over the 5 mV rail steps
     - nor4_2 1011 at ss_1p08V_125C: the XP0 drain junction at 17.4 mV under VDD read 5.745 pA against PSP's 5.513 pA (4.2 %), which put net2 and net3 98 µV high. That was 0.11 of the node bound but 1.1 to 2.0 of the 5 % band hold of four settling figures, and three t90 into 1111 read 6.0 to 6.5 % long (``make proof`` at ss before the change). A 0.5 mV scan of both junctions of every core type gave a worst error of 480 % at ss and 6 % at tt
     - high
     - the junction parts are splined as asinh(I / 3e-11 A). The same scan gives a worst error of 0.4 %, and the XP0 junction at 17.4 mV is within 3e-18 A of ngspice
     - ``test_junction_next_to_the_body_rail`` at both corners and polarities (ten drain voltages around the rail, every terminal within 0.2 % plus 5e-16 A); the settling proof at ss_1p08V_125C

Review of the table changes
---------------------------

Changes B1 to B3 and the split of ``make lib-update`` from ``make lib`` were built before they were reviewed. One reviewer, with only the requirements, the plan and the built tables, then worked concrete cases in ngspice at tt_1p20V_27C. It found no fault in the abstol of 5e-16 (re-sweeps at 1e-16 moved no PSP value that the solver uses by more than 2e-8 relative, and the channel by at most 7e-5 on currents below 26 fA), in the overlap scale, or in log q meeting q <= 0 (none in 1.05 million dense points per nand3 type). It showed these faults.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 8 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - B6
     - the diagonal of log q is extrapolated from neighbours 5 to 50 mV away. At Vds = 0.1 mV between grid points the drain current is off by 1.14 % (nand3 PMOS, 0.3125 V, gate at 0 V) inside the rails and by 3.62 % (nand3 NMOS at -0.425 V, gate at 0 V) beyond them. The DC states are not touched (worst channel error 3.6e-3 at the 176 device operating points of the solved states), but XN1 in nand3 111 to 000 sits at about -0.4 V on both ends
     - medium
     - fixed by 25 mV steps beyond the rails, the diagonal measured at Vds = 1 uV, and the diagonal band that its review (V2) added
     - ``test_channel_next_to_the_diagonal_in_every_band`` in ``tests/test_tables.py``, now a passing test at 108 points a polarity: worst 0.04 % (NMOS) and 0.20 % (PMOS) of the drain current
   * - B7
     - a failed state proof left the previous ``build/lib`` in place, where ``lib-update`` would copy it to ``lib/``
     - low
     - ``stackleak lib`` deletes the corner's built library before it solves, and the Liberty command no longer copies to ``lib/`` on its own
     - ``tests/test_liberty.py``, command line test
   * - B8
     - the rebuilt check of signoff accepts Liberty figures within 1 %, so a change that moves the figures by less than that passes with a stale ``lib/``
     - low
     - none in the project, because the check and its bound are signoff's. After any change to the tables or the solver, ``make lib-update`` is run and its diff read
     - the closing note of each change
   * - B9
     - the table hash did not cover the fitted forms, so a table built with other form scales was read as current (on-PMOS ``igs`` of -5.48 pA against -8.92 pA)
     - low
     - the code of the form functions, the part list and the scales enter the hash
     - every table was rebuilt under the new hash and the proof rerun

Second review
-------------

Both cases were run in ngspice at tt_1p20V_27C on the kit netlists.

.. list-table::
   :header-rows: 1
   :widths: 4 22 34 10 30

   * - #
     - finding
     - run
     - result
     - where it stands
   * - S1
     - a stack node that is kicked away and returns to the same DC value gets no settling figure under the 10 mV excursion rule
     - a21oi_1 with B1 = 1 and A1 = 0, A2 falling in 50 ps (tight transient set): net1 goes to -217.6 mV at 1.05 ns, while its DC value is 9.9 nV before the edge and 29.6 nV after it (operating point of the final state)
     - holds
     - built. A figure is due where the peak departure reaches 10 mV, and its band is the 1 mV floor (``test_overshoot_back_to_the_same_dc_value``). The edge is in the CI sample. The ``Timestep too small`` stop could not be reproduced. The reference runs gear with a tight chgtol, which removes a 1e-9 A swing that trap left on the VSS branch of this edge (``doc/settling.rst``), and ``test_s1_completes_with_net1_below_ground`` runs it
   * - S2
     - the leakage components count gate current twice, so they cannot add up to the total
     - nand3_1 111: total 213.6 pA, gate current 3 x 20.47 pA (NMOS) and 3 x 0.98 pA (PMOS), XN2 channel current 203.4 pA
     - holds, by 25 % rather than the 2 % the case estimated
     - built as the trace of ``doc/components.rst``. ``test_nand3_111_gate_current_through_the_bottom_channel_is_gate`` holds the model to the run's figures within 5 % and requires the channel part to stay below the XN2 channel current less the gate current

Review of the table store
-------------------------

The repair of the first landing brought the table store under 40 MiB a table. The new store (format 3) was reviewed before it was built, by one reviewer with only the requirement, the plan and the proposal, who worked cases on the four tt tables of the nand3_1 and nor4_2 types and on new sweeps.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 8 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - the capacitances of the transient solver and the 44 % more points of the B6 fix do not fit in 40 MiB. On a 145-point drain and source axis the twelve current parts alone packed to 34.7 and 35.8 MiB, and thirteen capacitances took 30.8 MiB on today's grid
     - high
     - ``iavld`` and ``iavls`` are stored as one spline, which the reviewer measured at 3.2 to 3.4 MiB a table. The charge matrix has nine entries on a 50 mV sub-grid, and the diagonal band 35 offsets, and the charge band 25 offsets, so a table of format 4 takes 37.7 to 38.8 MiB at tt
     - ``test_tables_fit_the_store_budget`` on the tables of format 4
   * - R2
     - the 512-point sample does not replace the full-grid test. Coefficients rounded to 40 bits passed the grid fit (2.9e-13) and the sample (0.012) and failed 25 diagonal grid points by up to 6.2 times, and a flipped byte in one coefficient was seen by the sample in 1 to 5 of 200 draws
     - medium
     - the table step unpacks its own coefficients, requires them bit for bit, and checks every part and terminal at every grid point. A CRC-32 of the coefficients is checked at every load
     - ``test_damaged_table_does_not_load`` (crc, shifted, scaled); ``grid_ratio`` of each built table, 0.014 to 0.039 of the bound
   * - R3
     - tables of older code stayed in the corner folder, 1.2 GiB at the time of the review
     - medium
     - tables live in one folder per code hash, and the others are removed when the corner's tables are next built
     - ``test_tables_of_older_code_are_removed``
   * - R4
     - the sweeps ran at 10.7k points a second against the plan's 18,000, on a machine loaded by other runs
     - medium
     - none in the code. The CI run gives the measured table time on two cores in its closing note
     - the table step's own progress line (points and seconds per table)
   * - R5
     - ``igidl`` and ``iavld`` have the same terminal rows, so exchanged they were invisible to a terminal check (2e-5 of the bound on the sample)
     - low
     - the point check compares every part as well as every terminal, and a load compares the stored quantity names with the code's
     - ``test_sample_check_fails_on_swapped_parts``, ``test_damaged_table_does_not_load`` (renamed)
   * - R6
     - a corrupt member of a table file raised ``BadZipFile`` without the table's path
     - low
     - a load turns it into a table error that names the file
     - ``test_damaged_table_does_not_load`` (garbled)
   * - R7
     - a packing that reads the bytes of big-endian input as native words changes 96 % of them
     - low
     - the packing converts to little-endian doubles first
     - ``test_pack_is_exact_for_every_bit_pattern``

The reviewer found the packing exact for every bit pattern tried, the sample's 1e-9 bound met on all four tables, and nothing lost that the stack solver or the leakage split reads. A separate sub-grid sweep was also run and differs from the full sweep by up to 1.4e-18 A, which is why the sample is kept from the table's own sweep.

Repairs from the first landing
------------------------------

A review of the first landing, done as a new user would try it and by reading the code, and a mutation draw over the product code, gave these findings. Each is fixed as stated.

.. list-table::
   :header-rows: 1
   :widths: 4 30 34 32

   * - #
     - finding
     - fix
     - covered by
   * - F1
     - ``make lib`` printed nothing for 73 s, and ``make test`` built the tables silently
     - one short line as each table starts and ends (``table 3/4 tt_1p20V_27C lv_pmos w2.24u l0.13u ng2: ...``), Python output unbuffered under make, and ``make test`` builds the tables before pytest
     - the CI log of a fresh clone
   * - F2
     - 281 MiB a table, 1.1 GiB for two cells at one corner
     - the store of format 3 (``doc/tables.rst``); the raw grids and the capacitances are no longer stored
     - ``test_tables_fit_the_store_budget``; 138 MiB of ``build/`` after ``make test lib proof``
   * - F3
     - the signoff verdict sat in the middle of the CI log
     - ``.ci/run`` prints the pending list first and ends on the verdict line, then on its own reason if it fails
     - the CI log
   * - F4
     - CI rewrote the committed proof report
     - reports are written under ``build/reports/`` and copied by ``make report-update``. CI fails when the build changes a tracked file
     - ``test_full_proof_report_and_update``, ``test_proof_states_has_no_selfcheck``; the ``git status`` step of ``.ci/run``
   * - F5
     - without ``PDK_ROOT`` the tests printed the same message 124 times
     - a pytest session stops once with one line, and the CLI's table step stops first under ``make test``
     - ``test_no_pdk_root`` and a run of pytest without ``PDK_ROOT`` (exit 2, one line)
   * - F6
     - the Liberty was written with mode 600
     - every output is written with the mode the umask gives
     - ``test_library_mode_follows_the_umask``, ``test_output_mode_follows_the_umask``
   * - F7
     - results were written in one place and validated twice, differently
     - ``stackleak/results.py`` owns the path, the schema version, the writer, the reader and the one validator. The Liberty writer reads results only
     - ``tests/test_results.py``, ``test_pins_come_from_results_alone``
   * - F8
     - the independence of the reference path was written nowhere
     - ``doc/proof.rst``, and an import-graph test
     - ``test_proof_reaches_no_model_module``, ``test_import_graph_finds_a_path_to_the_model``
   * - F9
     - exit 1 meant an error in one command and a miss in another
     - one command line (``python -m stackleak.cli``) with 0 pass, 1 miss, 2 error or crash. The self-check runs in ``make proof`` only
     - ``tests/test_cli.py``, one test a code
   * - F10
     - claims that could not fail: no time bound, a lenient B6 xfail, an unknown-model test that matched another error, and two thermal voltages
     - CPU time bounds, a strict xfail, a test case with an uncharacterised model of the kit, and one thermal voltage from ``tables.thermal_voltage``
     - ``test_evaluation_and_load_time``, ``test_unknown_model_is_refused``, ``test_device_without_four_nodes_is_refused``
   * - F11
     - the ngspice log check was written twice
     - ``ngspice.check_log`` serves the runner, the table sweep and the proof
     - ``test_run_folder_check_names_short_and_missing_outputs``, ``test_missing_log_fails``
   * - F12
     - mutants survived in the proof's report path and millivolt text, the continuation count and limit, the mixed-polarity start point and a closed-form test tighter than the solver's stop
     - tests that check the values
     - ``test_default_report_paths``, ``test_node_error_is_described_in_millivolt_or_microvolt``, ``test_continuation_reports_the_steps_it_took``, ``test_floating_net_between_both_polarities_starts_at_mid_rail``, ``test_two_stack_closed_form``. Each mutant was applied to a copy and failed its test

One case found while counting the continuation steps stays a listed miss. The continuation stops early only once the residual is below 1e-3 of its limit, and accepts the limit itself when its steps run out, so the reported count follows the step limit (14 steps at the smallest limit that converges, 16 under a loose one). ``test_continuation_count_does_not_depend_on_the_limit`` is a strict xfail until one stopping rule serves both places.

Third review
------------

One reviewer worked the plan's rules for the leakage split and for the settling figure in ngspice on all nine cells at both corners, before either part was built. The split rules are built and tested in ``tests/test_split.py`` against the reviewer's figures, each within 5 %.

.. list-table::
   :header-rows: 1
   :widths: 4 26 30 36

   * - #
     - finding
     - case
     - covered by
   * - T1
     - current that crosses two non-channel elements was counted twice, and the low inputs were not sinks
     - nor4_2 1001 at ss_1p08V_125C: 68.1 pA of n-well junction current enters the PMOS stack nets and 3.8 pA of it leaves through the XP1 and XP2 oxides into B and C, so the parts exceed the total by 0.77 %
     - ``test_nor4_2_1001_at_ss_counts_junction_current_through_an_oxide_once`` (68.1 pA, the 3.8 pA that tagging every crossing would count twice, and the parts within 1e-6 of the total), ``test_junction_current_leaving_through_an_oxide_is_counted_once_as_gate``
   * - T2
     - tracing from the sources cannot separate current that VDD feeds through a channel into an oxide or a junction
     - buf_1 with A high: 18.8 pA (20.9 % of the total) of output-stage gate current reaches VSS through XN0; mux2 and xor2 gate current on inner nets; nand3 111 at ss_1p08V_125C, 338 pA of junction current (25.6 %)
     - ``test_buf_1_output_stage_gate_current_is_gate``, ``test_gate_current_of_devices_on_inner_nets_is_gate``, ``test_nand3_111_at_ss_keeps_its_junction_part``, and the two hand calculations ``test_gate_current_into_an_on_nmos_is_gate_leakage_by_hand`` and ``test_gate_current_out_of_an_on_pmos_is_gate_leakage_by_hand``
   * - T3
     - the t90 band switched basis at a 10 mV excursion, inside the DC hold
     - nor4_2 0111 to 1111 at ss_1p08V_125C, net3
     - ``test_band_is_the_larger_of_fraction_and_floor`` (excursions of 9.9, 9.99, 10.01 and 10.1 mV in both orders), ``test_figure_is_due_from_10_mv``, and the DC hold of ``test_final_dc_held_to_five_percent_of_the_band``. The ss case comes with the ss corner
   * - T4
     - the transient reference tolerances abort on nor4_2
     - abstol 1e-16: 48 of 360 single-input changes stop
     - the reference runs at abstol 1e-15, and all 181 changes at tt complete (``reports/settling_tt_1p20V_27C.md``). Only nand3 000 to 100 is rerun at 1e-16

Review of the settling plan
---------------------------

The transient solver, its charge model, the band near the diagonal and the settling proof were reviewed before they were built, by one reviewer with only the requirements and the plan. The reviewer worked cases in ngspice at tt_1p20V_27C on the kit netlists and on single devices.

.. list-table::
   :header-rows: 1
   :widths: 4 26 30 8 32

   * - #
     - finding
     - case
     - severity
     - where it stands
   * - V1
     - the charge matrix built from PSP's operating-point capacitances splits dQ/dVg between drain and source differently from ngspice's own small-signal matrix, for a device in inversion with Vds not zero
     - nand3 NMOS at Vd 0.6 V, Vg 1.2 V, Vs 0.2 V: dQd/dVg -0.665 fF against -0.745 fF from an ac run at 1 kHz (8.4 % of the row's largest entry), while the gate row and the sum of the drain and source rows agree exactly. Off, in accumulation and at Vds = 0 the two agree
     - high
     - not changed. The settling proof compares every t90 with an ngspice transient, which integrates PSP's own charges, so the effect on the figure is measured there (``reports/settling_tt_1p20V_27C.md``). Before the proof was built, nand3 011 to 111 (B and C high, A rising, devices on with Vds across them during the edge) gave t90 within 0.5 % of ngspice at every net
   * - V2
     - the measured diagonal and the 25 mV steps beyond the rails did not bring the PMOS within 1 %
     - nand3 PMOS, gate at 0 V, Vds = 0.1 mV: 2.12 % at Vs -0.0125 V and 2.15 % at Vs 0.1625 V, because the PMOS channel form dips by about 0.8 % at Vds = 0 over less than the 5 mV step
     - high
     - fixed by the diagonal band of ``doc/tables.rst``. ``test_channel_next_to_the_diagonal_in_every_band`` checks 108 points a polarity (18 source voltages in every band and the last interval at each end, gates 0, 0.6 and 1.2 V, Vds +/-0.1 mV) against ngspice operating points within 1 %
   * - V3
     - the CI sample named nand3 111 to 000, which changes three inputs where the solver ramped one
     - nand3 111 to 000
     - medium
     - the solver and the reference ramp every input that changes, together. The change stays in the sample, and it is added to the single-input changes of ``make settle`` in ``stackleak.toml``
   * - V4
     - the plan's point count was wrong
     - 145 x 37 x 145 is 777,925
     - low
     - corrected in ``doc/tables.rst``

The reviewer found these sound: the signs of the matrix and its overlap and junction terms at off-state and accumulation biases, and the swap of drain and source with the drain forward-biased at -0.4 V (0.44 %). A 50 ps ramp keeps every net of the 8 xor2_1 and 24 mux2_1 single-input changes inside the axes, with at least 0.19 V to spare on the gate axis. The 50 mV charge sub-grid held 0.28 to 0.31 % at gate and source midpoints. On nand3 100 to 000 the span rule of the reference needed four spans (1 us to 1 ms, 8.6 s in all), and the stop at 5 % of the band came about 40 % later than t90. The reviewer did not run an integration with the plan's matrix, the a21oi_1 case S1, the self-check or another corner.

Review of the comparator macro
------------------------------

The macro was reviewed while it was being built, by one reviewer with only the requirement, the plan and a proposal (the mapping, the sum, the proof deck, the search and its counting, the Liberty cell). The reviewer worked cases in ngspice at both corners on a flat netlist of its own and on single cells, and read nothing of the code. Its flat runs of all 256 vectors agreed with the sum of single-cell operating points within 0.0002 % at tt_1p20V_27C and 0.0013 % at ss_1p08V_125C, and the bound held on all 6,561 partial vectors at each corner.

.. list-table::
   :header-rows: 1
   :widths: 4 24 30 8 34

   * - #
     - finding
     - case
     - severity
     - where it stands
   * - M1
     - where gmin and source stepping both fail, ngspice 45 falls back to a transient operating point of 10 us, too short for a stack node, and reports success
     - one session of all 256 vectors at the tight set at tt: 35 fell back, and 00001100, 00011101, 10000100 and 10000101 read 8.2 to 10.0 % high (00001100: 2712.0 pA against 2465.0 pA). With a 10 ms transient all four were within 0.0045 %
     - high
     - ``decks/block_vectors.sp`` sets ``optran`` to 10 ms, the report counts the operating points that fell back, and a fallback that starts and does not finish is an error (``test_transient_operating_points_are_counted``, ``test_transient_operating_point_that_does_not_finish_fails``). The four vectors are in the committed sample, which every block proof reruns at the tight set. Our own sessions did not fall back on any vector (0 of 256 and 0 of 8 at both corners), because the fallback depends on the order of the vectors in a session, so no run of ours exercises the 10 ms transient. This stays a listed miss
   * - M2
     - bracketed bus names pass in a netlist but not in the ngspice control language, and an ``alter`` of such a source fails and leaves the last vector applied
     - ``alter @va[1][dc] = 0`` gives "no such device" and the next ``op`` runs the old vector
     - medium
     - the subcircuit keeps ``a[3]`` for signoff, and the deck names its nodes and sources ``a_3`` and ``Vin_a_3``. Every vector's applied levels are checked against its label within 1 nV (``test_applied_level_must_match_the_label``)
   * - M3
     - the least-leakage vector depends on the corner, and at tt it is a near tie
     - tt least 00000111, runner-up 00000100 0.022 % above. The tt vector costs 25.3 % over the least at ss, and the ss vector 1.1 % over the least at tt
     - medium
     - the report gives the runner-up and each corner's least vector at every corner. ``doc/macro.rst`` leaves the choice to the design, and names the ss vector as the one that costs least across both
   * - M4
     - a bus type without ``data_type`` and ``bit_width`` breaks Yosys
     - ``Incompatible array type 'bus4': bit_width=-1``
     - medium
     - the type carries ``base_type``, ``data_type`` and ``bit_width``, and every written library is read by OpenSTA and Yosys before it replaces the last (``test_written_library_read_by_opensta_and_yosys``)
   * - M5
     - the search at the default limit takes long at 16 and 32 bits, its floor does not move, and a random search of the same cost does better
     - the reviewer's own search: 2.2 and 6.5 ms a node, floor fixed at 4865.35 pA from 2,000 to 20,000 nodes at 16 bits
     - medium
     - the scale study is a make target of its own and not in CI. An evaluation is one bound of the netlist, and the report says where the random search did better (``reports/cmp4_scale.md``)
   * - M6
     - a limit that stops before the first leaf leaves no best vector
     - cmp4 with a limit of 8 nodes or fewer
     - low
     - the result then has no vector, an infinite leakage and gap, and no minimum (``test_limit_of_one_node_reaches_no_vector``)
   * - M7
     - a sample chosen by the model moves with it
     - the tt least and runner-up are 0.54 pA apart
     - low
     - the sample is the committed list of ``stackleak.toml``
   * - M8
     - nothing held the corners to one mapping
     - the tt and ss mappings are equal today at widths 4, 16 and 32
     - low
     - ``make lib`` maps again onto each written library and requires the same netlist, and across the corners it requires one netlist, which the single LEF abstract needs (``test_corners_that_map_otherwise_fail``)
   * - M9
     - every operating point of the block needs gmin stepping, as direct Newton fails on all 256 vectors
     - ``noopiter`` cut 0.213 s to 0.163 s a vector with results within 2.4e-7
     - low
     - not changed, as the block proof of all 256 vectors at both corners took 29 s of wall time with -j 6 (``make proof-block``, before the ``optran`` line was added)

The reviewer also found sound the bus Liberty with its type group, the playback through bus pins (the model value exactly at five vectors), the mapping onto a library that already holds ``cmp4``, and the area from the LEF sizes. It did not run OpenSTA on the ss library, other corners, flat runs of the wider comparators or signoff.


Review of table format 5
------------------------

The table format of one session a type (``doc/tables.rst``) was reviewed after it was built, by one reviewer with only the requirement, the plan and the built tables, who worked cases in ngspice at both corners against single operating points of each device and read nothing of our tests. It found sound the session deck (each raw file holds exactly its sweep's vectors, and a failed ``source`` is caught by its error line and by the node check), the off-grid charge (about 45,000 points between sub-grid points on eight tables, worst row error 0.21 %, none above 0.5 %), the compiled evaluation against the Python one (about 95,000 points, within 0.28 of the bounds of ``doc/tables.rst``, Evaluation) and the stack-node biases with the gates at the rails (at most 0.033 % on the NMOS and 0.105 % on the PMOS drain current at tt).

.. list-table::
   :header-rows: 1
   :widths: 4 24 30 8 34

   * - #
     - finding
     - case
     - severity
     - where it stands
   * - T1
     - with the band on 50 mV source points alone, the channel next to the diagonal was off midway between them, and no check looked there
     - nand3_1 NMOS at Vd 0.07 V, Vg 0.525 V, Vs 0.075 V: 0.173 % off ngspice (-7.672e-08 A); nand3_1 PMOS at 1.115, 0.7, 1.125 V: 0.116 %. On a band point the error is zero
     - medium
     - the band takes a point midway between each two of its source points within 150 mV either side of a rail (61 at tt, 3 % more points a session), which brought the worst drain error over the reviewer's fine scan of the nand3_1 types at tt (about 60,000 points a type above 1 pA, rerun on the built tables at c7227c4) from 0.173 % to 0.076 % on the NMOS and from 0.161 % to 0.128 % on the PMOS, the p99 from 0.100 % to 0.049 % and from 0.095 % to 0.044 %. ``test_band_adds_midpoints_within_the_rail_bands_only`` holds the points, and the off-grid study's rail draw measures the error
   * - T2
     - the rounding of the junction forms did not fit the point check's floor with the margin the comment claimed
     - the ss PMOS junction coefficients reach 10 to 12, so the 2^-60 relative step moved a body current, the sum of two junctions, by up to 4.2e-28 A against the floor of 1e-27 A (the ss nand3_1 PMOS table at 0.80 of its bound, 0.68 unrounded)
     - low
     - the junction forms round no coarser than 2^-60 itself (``test_junction_forms_round_no_coarser_than_their_step``), and the comment and ``doc/tables.rst`` give the figure
   * - T3
     - a table takes about twice the plan's 20 s of CPU
     - the nand3_1 NMOS session at tt took 36.2 s on one core: grid 21.8 s, band 5.1 s, diagonal 0.5 s, charge sub-grid 6.9 s, at 62.6 us and 2.92 Newton iterations a grid point, the same cost a point as the older 5 mV grid
     - high
     - not met, and measured in ``reports/speed_CORNER.md``: 43.1 to 46.7 s a table at tt and 36.4 to 40.4 s at ss (``make bench`` at c7227c4 with 2 workers, on a machine shared with other runs). In paired whole-process runs on one pinned core a tt table took 43.5 s against 110.3 s for the format before it, 0.39 of its cost where the row asks for a third. A thinner grid missed the off-grid study: 100 mV gate steps beyond the rails raised the tt NMOS p99 drain error from 0.097 % to 0.69 %, and 50 mV drain and source steps beyond 0.2 V past the rails its body p99 to 12 %. The miss cannot stand in ``signoff/pending``, whose lock takes only its listed rows (signoff's lock check failed on a ``budget:table-cpu`` row at 1c2cd04), so it stands in the speed report's row and here
   * - T4
     - the off-grid study and speed reports that the table note cites were not committed
     - ``git ls-files reports`` had neither
     - medium
     - ``make report-update`` copies both, and they are committed with this issue
   * - T5
     - three figures of the table note were wrong or stale
     - the session points added up to 504,014, not 503,914; the note gave the solve as table loads for each cell after the cache had removed them; the session's 20 MiB was ngspice's own program size, where its peak resident memory is 83 MiB
     - low
     - corrected in ``doc/tables.rst``

The budget of the later release
-------------------------------

U3 of the fourth review found that the plan's budget left out the extracted and IO libraries. The plan now budgets each library, and this issue measured the rows that the schematic library can fill.

.. list-table::
   :header-rows: 1
   :widths: 4 24 30 8 34

   * - #
     - finding
     - case
     - severity
     - where it stands
   * - U3
     - the budget left out the later release
     - 30 MOS types at 2 corners at the old 540,000 points are 15 min of tables on 2 cores against a 5 min row, and a thick-oxide table at the core spacing has about 8 times the points, which puts CI at about 63 min before two more signoff runs
     - high
     - the rows that the schematic library fills are measured in ``reports/speed_CORNER.md`` (``make bench`` at c7227c4, 2 workers on a shared machine) and by CI. A table takes 43.1 to 46.7 s of CPU at tt and 36.4 to 40.4 s at ss against its 20 s row (T3, not met), and 12.7 to 14.3 MiB against 15 MiB. The settling model takes 273 ms a change at tt and 230 ms at ss against 0.5 s, 0.033 and 0.038 of the ngspice transient against 0.1. The solve and state proof take 12.2 s at tt and 9.5 s at ss against 2 min for every library and corner. CI on two pinned cores at 68810e9 took venv 30 s, test 584 s, lib 27 s, settle 61 s, proof 225 s and signoff 305 s, 21 min against the plan's 40, where the same CI of b339371 took 55 min (venv 24 s, test 1588 s, lib 85 s, settle 866 s, proof 318 s, signoff 439 s), both with other runs on the machine. The test step holds the 18 tables, which took 6.9 min of it (211 s at tt and 204 s at ss) against the 6 min row for 16 types at 2 corners (T3). Runs of CI before 68810e9 had every step on one worker, because make counted the cores with the ``OMP_NUM_THREADS`` that it exports The extracted and IO rows cannot be measured until those libraries are built (``scope:extracted``, ``scope:io-cells``)
