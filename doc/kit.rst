Kit leakage comparison
======================

We compare the leakage of every state in our written library with the leakage the kit ships for the same cell, at the kit table of the corner (``kit_table`` in ``stackleak.toml``, for example typ_1p20V_25C for tt_1p20V_27C and slow_1p08V_125C for ss_1p08V_125C). States are paired by input vector. The figure of a corner is the median of the relative error magnitude over every paired state. The comparison lives in ``stackleak/kit.py`` and is read by nothing but the command line, so no kit value can reach a model. A test walks the import graph of the package and fails if any other module imports ``kit``, or if ``kit`` reaches ``stack``, ``tables``, ``netlist``, ``split`` or ``settle``.

Liberty reader
--------------

The reader is our own and is kept small. We do not use the liberty-parser package, because it is GPL-licensed and the project would take on that licence for a few groups. The pairing needs only cells, pins with their direction and function, ``leakage_power`` groups with ``when`` and ``value``, and the library's ``leakage_power_unit`` (plus ``nom_voltage``, which is checked against the corner).

The reader tokenizes the whole file and parses every group, simple attribute and complex attribute. It takes ``/* */`` comments, quoted strings, backslash line continuations (inside strings as well) and complex attributes such as ``index_1 ("...")`` and ``values ( \ "...", \ "..." )``. Complex attributes are checked for syntax and then dropped. Anything it cannot read is an error that names the file and line, for example an unclosed string or comment, a stray character, a missing semicolon, a group that is not closed, or text after the library group. Within a cell, a pin given twice, a ``leakage_power`` group with no ``value`` or two of them, a value that is not a number, and a negative value are errors too.

The kit files are read where they lie, at ``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_KIT_TABLE.lib``. Nothing from them is copied into the repository. The typ file (1.7 MB, 84 cells, 95,949 tokens) took 0.40 to 0.67 s to read, with a median of 0.62 s, over ten reads in one Python 3.11.7 process on this machine at a load average near 1.1 (a timing loop over ``kit.read_library`` at commit 50b91cb with ``kit.py`` not yet committed). All six kit tables read cleanly.

Units
-----

Each side's values are converted to watts by its own ``leakage_power_unit``. The unit must be 1, 10 or 100 times W, mW, uW, nW, pW or fW. An absent or unknown unit is an error that names the file.

Pairing
-------

For every cell of our library, in library order, the kit must hold a cell of the same name, and the two must have the same input pins and the same output pins. A pin with a direction other than input or output, an output without a function, and a cell with bus or bundle pins are errors, because the pairing has no rule for them.

Every input vector is labelled as in the results files, with the first input as the most significant bit. For each vector the outputs are resolved through the kit pin's ``function``, and our own function must give the same value, or the run stops with an error that names the cell, pin and vector. Each kit ``when`` is then evaluated on the inputs plus the outputs, because many kit conditions name the output (nor4_2 ``!A&!B&!C&D&!Y``, xor2_1 ``A&!B&X``). Exactly one kit group must hold. None or two is an error that names the cell, the vector and the groups that held. Our groups are held to the same rule. A group on either side that holds at no vector is an error as well, so no value is left out silently.

A kit group without ``when`` is the cell's default and not a state, and it is not compared. More than one such group in a cell is an error. Expressions are evaluated by ``stackleak.liberty.evaluate`` (``!``, ``'``, ``&``, ``*``, ``|``, ``+``, ``^`` and parentheses). It reads every ``when`` and ``function`` of the six kit tables as they are, so it was not extended.

Figure and bound
----------------

The error of a state is (ours - kit) / kit. A kit value of zero against a non-zero value of ours is an infinite error, which counts in the median as a miss would. Both zero is an error of zero. The corner's figure is the median of the error magnitude over every paired state of every cell, and with an even count it is the mean of the two middle values.

.. list-table::
   :header-rows: 1

   * - figure
     - bound
   * - median of the error magnitude over every paired state
     - 0.40 (``MEDIAN_BOUND``), the specification's limit for the core libraries

A median above the bound is a miss. The comparison then prints one line ``MISS kit median at CORNER`` with the median and the worst state, and returns 1. A median of exactly 0.40 passes.

Histogram
---------

The signed errors are counted in percent in twelve bins with edges at -100, -40, -20, -10, -5, 0, 5, 10, 20, 40, 100 and 200 %, the last bin being open. Each bin holds its lower edge. The bins are narrow near zero, where the tt states lie. No error can lie under -100 % because neither side may hold a negative value, and a zero of ours gives exactly -100 %. An infinite error goes in the last bin.

Reports
-------

.. list-table::
   :header-rows: 1

   * - file
     - contents
   * - ``build/reports/kit_CORNER.md``
     - the design in brief, the two libraries read, the temperature note of the kit table, the median against its bound, the paired count, the worst state, a table per cell (paired count, median, worst state) and the histogram table
   * - ``build/reports/kit_CORNER.csv``
     - one row per state under ``cell,when,stackleak_pW,kit_pW,error_pct``, with ``when`` as our full input vector and ``inf`` for an infinite error
   * - ``build/reports/kit_CORNER.svg``
     - the histogram as plain SVG text

The Markdown and CSV files end on a line that names the command and commit, as the other reports do. Every report of a corner is removed before the comparison starts, so a run that stops on an error leaves none behind. ``kit.update_reports`` copies the Markdown and CSV files to ``reports/`` once those of every corner named are built. The SVG file is not committed.

The tt corner is at 27 °C and its kit table at 25 °C. The report says so with the note of ``proof.kit_table_note``. At ss the two temperatures are the same.

Results
-------

``make report-update`` at commit 8f0a9fd (``reports/kit_CORNER.md`` and ``.csv``) paired all 60 states of the nine cells at each corner.

.. list-table::
   :header-rows: 1

   * - figure
     - tt_1p20V_27C against typ_1p20V_25C
     - ss_1p08V_125C against slow_1p08V_125C
   * - median of the error magnitude
     - 1.30 %
     - 0.82 %
   * - worst state
     - nand3_1 ``A&B&!C``, 39.964 pW against 45.2796 pW (-11.74 %)
     - nand3_1 ``A&!B&!C``, 44.1572 pW against 47.4457 pW (-6.93 %)
   * - signed errors by bin
     - 1 in -20 to -10 %, 4 in -10 to -5 %, 22 in -5 to 0 %, 33 in 0 to 5 %
     - 1 in -10 to -5 %, 59 in -5 to 0 %

At ss every state of ours lies below the kit's value. The largest errors at both corners are nand3_1 states whose total is under 50 pW.
