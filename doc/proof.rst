State proof
===========

The state proof compares every solved state of a cell with an ngspice operating point of the kit's own cell. The reference deck (``decks/cell_states.sp``) includes the kit netlist file and instantiates the cell by its ``.subckt`` card. One ngspice session per cell steps through the input states by altering the input sources, and each state is written to its own raw file after an ``op``. The cell pins are read from the ``.subckt`` card and their directions from the kit LEF, so our netlist reader has no part in the reference.

Reference runs
--------------

Each run folder under ``build/runs/proof`` holds the deck, the ngspice log, one raw file per state and the parsed reference (``reference.json``). A run is refused when the log is missing or holds an error line, when a raw file is missing or garbled, or when the applied input voltages differ from the state label by more than 1 nV. The last check keeps the raw file of another state from passing as this one.

Total leakage is the current that reaches ground, which is the VDD current plus the currents into the inputs held high. The proof computes this sum from the source currents itself.

Comparison
----------

Every state of every characterised cell is compared figure by figure. Nets are paired without regard to case, because SPICE folds net names to lower case. A state or net that is present on one side only is an error, not a miss.

.. list-table::
   :header-rows: 1

   * - figure
     - bound
   * - total leakage
     - 5 % of the reference or 10 pA, whichever is larger
   * - every internal node and output
     - 5 % of the node's distance to the nearest rail, or 50 µV where that distance is under 1 mV
   * - gate ratio
     - 5 % of the reference ratio, or 0.005 where the reference ratio is under 0.1
   * - sum of the model's leakage components
     - 0.1 % of the model's own total leakage

A figure outside its bound is a miss. The proof prints one ``MISS`` line for it with the cell, state, ``when`` condition, model value, reference value and bound.

Gate ratio
----------

The gate ratio is the gate current of a state over its total leakage. On the model side it is the gate part of the leakage components (``igs``, ``igd`` and ``igb``) over the model's total. On the reference side it is taken from PSP's own operating point. The deck saves ``ige``, the gate terminal current, of the PSP instance inside every device (``@n.xcell.DEVICE.nMODEL[ige]``), and the device list is the proof's own reading of the kit ``.subckt`` body. The reference ratio is the sum of the magnitudes of these currents over the reference total.

Magnitudes are summed because PSP reports the ``ige`` of a PMOS with the opposite sign to the real current. In inv_1 with A low, XP0 gives +17.84 pA while the input source delivers -18.66 pA into the cell, and the magnitudes of XN0 and XP0 add up to 18.66 pA. A raw file that lacks the gate current of any device is refused, and so are model and reference device lists that differ.

The two sides count slightly different currents. The model tags each unit of leakage by the last oxide or junction it crossed, while the reference sums each device's gate terminal current. They differ by current that crosses an oxide and then a junction, which the model counts as junction current, and by current that crosses two oxides, which the reference counts at both. The second kind flows from an input held high through a net into an input held low. In nor4_2 1101 at tt_1p20V_27C, B and D feed the stack nets through the XP1 and XP3 oxides and part of that current leaves through the XP2 oxide into C, and there the model's gate part is 0.24 % of the total below the sum of its own devices' gate currents (``make solve``). The ratio bound is 20 times wider.

In nand3_1 every gate is an input, so the input sources carry the whole gate current. ``test_nand3_gate_part_is_its_input_current`` checks in every nand3_1 state that the model's gate part equals the summed magnitudes of the input-source currents within 1 %. For state 111 it also recomputes the reference ratio from the input-source currents of its own ngspice run (64.3 pA of 213.6 pA, a ratio of 0.30).

Component sum
-------------

The leakage components of a model state (channel, igs, igd, igb and junction) must add up to the model's own total. The check compares the stored components with the stored total. The components come from tracing every device's branch currents to the sinks, and the total from the terminal currents at VDD and the inputs held high. The two meet only where every branch is traced once and KCL holds at every net, so the check catches a branch that is dropped or counted twice and a state that was not solved. A component written as the remainder of the others would make this check empty.

Ranking
-------

Every cell is also checked for the order of its states, with the leakage bound of the table above as the unit.

* The model's least-leakage state must be the reference's least, or its reference leakage must lie within the leakage bound of the reference's least.
* Every pair of states whose reference leakages differ by more than the sum of their two leakage bounds must be in the same order in the model. Closer pairs count as ties and are not checked.

The report gives the least-leakage state of each side, the number of pairs checked and the number misordered. A wrong least-leakage state and every misordered pair each print a ``MISS`` line and count as a miss. A cell whose model or reference lacks a state is an error that names the state.

Liberty playback
----------------

The playback reads the written library as a power tool does and checks that every ``when`` sits on the state it was written for. The writer and the state proof never read the library text back, so without it a garbled, inverted or misplaced ``when`` would pass every other check.

One OpenSTA session per library runs ``sta/playback.tcl``. It reads the library and a Verilog file of wrappers, one per cell, each holding a single instance ``u0`` with ports named as the cell's pins. For each cell the wrapper is linked, and for each state every input port is held with ``set_case_analysis``, the leakage of ``u0`` is read from ``report_power`` and one ``STATE`` line is printed. The run ends on a ``PLAYED`` line with the number of states played, so a run that is cut short is caught. The inputs and their order come from the proof's reading of the kit (``.subckt`` card and LEF), not from the library or our netlist reader.

The OpenSTA power of each state, over the corner's VDD, is compared with the total leakage of the proof's ngspice run of the same state (``build/runs/proof/CORNER/CELL/op/reference.json``), within the state bound of the table above. A miss prints one line with OpenSTA's power, that power as a current, the reference and the bound::

   MISS sg13g2_nand3_1 state 110 (A&B&!C) playback 86.5085 pW (72.09 pA) reference 33.3 pA bound 10 pA

This is the ``inverted_when`` fault, in which the writer gives the ``A&B&!C`` group the ``when`` of its mirror ``!A&!B&C``. The playback module imports ``block_proof``, ``config``, ``proof`` and ``results`` only, and the import-graph test fails if it reaches a module of the model path.

A playback of the whole library also plays ``cmp4``, through a wrapper with its bus ports, in all 256 vectors. Its ports come from the ``.subckt`` card of the flat netlist, and it is compared on the vectors that the last block proof ran (``build/runs/block/CORNER/op/reference.json``), all 256 after ``make proof`` and the committed sample in CI. ``doc/macro.rst`` describes the block proof.

We rely on the following behaviour of OpenSTA 3.1.0:

* OpenSTA prints a warning and carries on. A ``when`` that names an unknown pin is dropped, and ``set_case_analysis`` on a port it cannot find sets nothing. The script captures the output of every command, and any warning or error ends the run. For a bad group OpenSTA names only the library line that opens it, so the playback adds the cell that holds that line.
* Where two groups hold in one state, OpenSTA takes the later one, and where none holds it falls back to about the ``cell_leakage_power``. Neither warns, so a misplaced ``when`` is caught by the comparison only. A state whose own group is missing therefore passes where the cell's mean lies within the bound of its reference.
* ``report_power`` keeps its last figure after ``unset_case_analysis`` until a case is set again, so every state sets every input before it is read.

An unparsed output line, a state that is missing or played twice, a figure that is not finite or not positive, a non-zero exit and a missing ``PLAYED`` count are errors that name the cell and state. A missing or incomplete reference is an error that asks for ``make proof-states``.

Reference self-check
--------------------

The first, middle and last state of every cell are rerun with reltol, abstol and vntol ten times tighter (1e-6, 1e-16 and 1e-10). Both runs must agree within 1 % for leakage and for the gate ratio, and within 1 % of the rail distance or 10 µV under 1 mV for nodes. A failed self-check counts as a miss. It runs in ``stackleak proof`` only, because it tests the reference settings rather than the model, and these are checked once per corner.

Commands and reports
--------------------

.. list-table::
   :header-rows: 1

   * - command
     - self-check
     - report
   * - ``stackleak lib``
     - no
     - ``build/proof/states_CORNER.md``, and after the library the leakage report ``build/reports/leakage_CORNER.md`` and ``.csv``
   * - ``stackleak proof-states``
     - no
     - ``build/proof/states_CORNER.md``
   * - ``stackleak proof``
     - yes
     - ``build/reports/proof_CORNER.md``, then the comparator, settling, playback and kit reports beside it
   * - ``stackleak proof --cell CELL``
     - yes
     - ``build/proof/proof_CORNER.md``
   * - ``stackleak playback``
     - no
     - ``build/reports/playback_CORNER.md``
   * - ``stackleak playback --cell CELL``
     - no
     - ``build/playback/CORNER/playback_CORNER.md``
   * - ``stackleak proof-block``
     - yes
     - ``build/reports/cmp4_CORNER.md`` and ``.csv``, or with ``--vectors sample`` the same names with ``sample`` under ``build/cmp4/CORNER/``
   * - ``stackleak report-update``
     - none run
     - copies the proof, leakage, settling, playback, kit and comparator reports of ``build/reports/`` to ``reports/``, once all are built

Builds write only under ``build/``, so CI leaves the tree clean. The committed reports in ``reports/`` change only through ``make report-update``, in the same way as the Liberty copies in ``lib/``. A proof of some cells only is written under ``build/proof/`` to keep a partial report away from the update. Each proof removes its own earlier report before it starts, so a run that stops on an error leaves no report behind. The footer of every report gives the command line as it was run and the commit.

Every command returns one of three exit codes.

.. list-table::
   :header-rows: 1

   * - code
     - meaning
   * - 0
     - every figure passed
   * - 1
     - at least one miss, in the comparison or in the self-check
   * - 2
     - an input or tool error, a usage error, or a crash (printed with its traceback)

Results files
-------------

Model results are stored as ``build/results/CORNER/CELL.json``. The module ``stackleak/results.py`` owns their path, schema version, writer, reader and validator. The same validator checks the ngspice reference, with ``source`` set to ``ngspice`` instead of ``stack``. The solver's own fields (``iterations``, ``method``, ``residual_a``) and the leakage components are required for the model only, and the gate current of every device (``gate_currents``) for the reference only. A reference of a few states is accepted only when the caller says that it is partial. A file of another schema version is refused, and must be rewritten with ``make solve``.

The Liberty writer reads results files and the kit LEF (for the area) and nothing else. The pins in the library are those of the results, which the proof has already compared with the kit's ``.subckt`` card and LEF.

Independence of the reference
-----------------------------

The reference path (its decks, its parsing, its own leakage sum and its own ``when`` text) shares no code with the model path beyond deck rendering and the ngspice runner. A fault in shared code would move the model and the reference together, and the proof would then pass on a wrong figure. The ``nand3_long_device`` fault shows the case that matters: a netlist reader that reads XN1 at twice its length must change the model and leave the reference alone, so that the proof misses at ``!A&B&C``.

The proof module therefore must not import ``stack``, ``tables``, ``liberty``, ``netlist``, ``split``, ``settle``, ``block`` or ``search``, directly or through another module, and the same holds for the block proof (``block_proof``), which writes the flat netlist from Yosys' JSON by its own reading. The results module is shared by both paths, and for that reason it imports none of them and computes no figure. A test builds the import graph of the package from its source and fails on any such path, on a dynamic import, and on a file that does not parse.
