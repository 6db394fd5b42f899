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

A figure outside its bound is a miss. The proof prints one ``MISS`` line for it with the cell, state, ``when`` condition, model value, reference value and bound.

Reference self-check
--------------------

The first, middle and last state of every cell are rerun with reltol, abstol and vntol ten times tighter (1e-6, 1e-16 and 1e-10). Both runs must agree within 1 % for leakage, and within 1 % of the rail distance or 10 µV under 1 mV for nodes. A failed self-check counts as a miss. It runs in ``stackleak proof`` only, because it tests the reference settings rather than the model, and these are checked once per corner.

Commands and reports
--------------------

.. list-table::
   :header-rows: 1

   * - command
     - self-check
     - report
   * - ``stackleak lib``
     - no
     - ``build/proof/states_CORNER.md``
   * - ``stackleak proof-states``
     - no
     - ``build/proof/states_CORNER.md``
   * - ``stackleak proof``
     - yes
     - ``build/reports/proof_CORNER.md``
   * - ``stackleak proof --cell CELL``
     - yes
     - ``build/proof/proof_CORNER.md``
   * - ``stackleak report-update``
     - none run
     - copies ``build/reports/proof_CORNER.md`` to ``reports/``

Builds write only under ``build/``, so CI leaves the tree clean. The committed report in ``reports/`` changes only through ``make report-update``, in the same way as the Liberty copies in ``lib/``. A proof of some cells only is written under ``build/proof/`` to keep a partial report away from the update. Each proof removes its own earlier report before it starts, so a run that stops on an error leaves no report behind. The footer of every report gives the command line as it was run and the commit.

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

Model results are stored as ``build/results/CORNER/CELL.json``. The module ``stackleak/results.py`` owns their path, schema version, writer, reader and validator. The same validator checks the ngspice reference, with ``source`` set to ``ngspice`` instead of ``stack``. The solver's own fields (``iterations``, ``method``, ``residual_a``) are required for the model only, and a reference of a few states is accepted only when the caller says that it is partial. A file of another schema version is refused, and must be rewritten with ``make solve``.

The Liberty writer reads results files and the kit LEF (for the area) and nothing else. The pins in the library are those of the results, which the proof has already compared with the kit's ``.subckt`` card and LEF.

Independence of the reference
-----------------------------

The reference path (its decks, its parsing, its own leakage sum and its own ``when`` text) shares no code with the model path beyond deck rendering and the ngspice runner. A fault in shared code would move the model and the reference together, and the proof would then pass on a wrong figure. The ``nand3_long_device`` fault shows the case that matters: a netlist reader that reads XN1 at twice its length must change the model and leave the reference alone, so that the proof misses at ``!A&B&C``.

The proof module therefore must not import ``stack``, ``tables``, ``liberty`` or ``netlist``, directly or through another module. The results module is shared by both paths, and for that reason it imports none of them and computes no figure. A test builds the import graph of the package from its source and fails on any such path, on a dynamic import, and on a file that does not parse.
