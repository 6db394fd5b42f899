Device tables
=============

A device table holds the currents and the charge of one device type at one corner as cubic tensor splines over the absolute drain, gate and source voltages, with the body on its rail. One ngspice session sweeps the type (``decks/device_sweep.sp``). It runs the grid, then loads by ``source`` three more circuits of the same device into the same session and sweeps each of them: a band of points next to the diagonal Vd = Vs, the channel 1 uV off the diagonal at every grid source point, and the charge sub-grid. The values are put back on their real terminals, and the splines are fitted, checked and stored as one ``.npz`` file. The stack solver and the transient solver read nothing else.

The drain and source axes are equal, with 10 mV steps within 150 mV of each rail, 50 mV steps between the rails, 25 mV steps beyond them, and ends 0.6 V past each rail (97 points at tt). The gate axis steps 50 mV from -0.3 V to VDD + 0.3 V (37 points). Each plot is freed once written (``destroy all``), so a session's resident memory stays at what it needs to start, 83 MiB at its peak at tt, whatever its length.

.. list-table::
   :header-rows: 1

   * - sweep
     - points at tt
     - saved at each point
   * - grid
     - 97 x 37 x 97 = 348,133
     - node voltages, the four source currents, PSP's parts and its own terminal currents
   * - band
     - 35 offsets x 37 x 61 = 78,995
     - node voltages, ``ids``, ``sdint`` and the 13 capacitances of the charge matrix
   * - diagonal
     - 37 x 97 = 3,589
     - node voltages, ``ids`` and ``sdint``
   * - charge sub-grid
     - 49 x 37 x 49 = 88,837
     - node voltages, ``sdint`` and the 13 capacitances

The grid leaves the capacitances out, because saving them cost a quarter of its time, and takes the charge from its own sub-grid instead.

Stored forms
------------

.. list-table::
   :header-rows: 1

   * - stored
     - form
     - parts it gives
   * - ``channel``
     - log of I / (1 - exp(-Vds/Vt)), the diagonal taken from the channel swept at Vd = Vs + 1 uV
     - ``channel``
   * - ``igcs``, ``igcd``, ``igb``, ``igisl``, ``igidl``
     - asinh(I / 1 fA)
     - the same
   * - ``igovs``, ``igovd``
     - asinh(I / 1e-13 A)
     - the same
   * - ``ijs``, ``ijd``
     - asinh(I / 3e-11 A)
     - the same
   * - ``iavl``
     - asinh(I / 1 fA)
     - ``iavld`` where the device's own Vds is zero or positive, ``iavls`` where it is negative

The overlap and junction currents pass zero with a slope that a 1 fA scale would turn into a step (design review B11 for the junctions at 125 °C), so each has a scale near the current it reaches one or two grid steps from zero.

Avalanche current leaves PSP's drain, which is the real source wherever PSP has swapped its frame. The two avalanche parts are therefore never both present, and one spline holds them. On the diagonal PSP may take either frame, where both values are below 1e-190 A. The table step refuses a sweep in which the avalanche current stands on the other side by more than 1e-27 A.

Diagonal band
-------------

The PMOS channel form dips by about 0.8 % at Vds = 0 over a few millivolts, which a spline over Vd and Vs cannot follow between grid points. A spline over Vd and Vs alone missed the drain current next to the diagonal by up to 2.2 % (design review B6 and its review). The band sweeps the channel at 35 drain-source offsets within 100 mV (1 uV and +/-0.25 mV to +/-100 mV, finest near zero) for every gate point and for 61 source points at tt, the charge sub-grid's (every 50 mV) and a point midway between each two of them within 150 mV either side of a rail, and its form is splined over (Vds, Vg, Vs). With the 50 mV points alone the band missed a moderately inverted channel next to the diagonal by up to 0.17 % midway between them near a rail (the review of this format below), where the midpoints brought the worst to 0.076 % on the NMOS and 0.128 % on the PMOS of the nand3_1 at tt (the review of this format, its scan rerun on the built tables). The band spline alone gives the channel form for |Vds| up to 60 mV, and a smooth step hands over to the grid spline at 100 mV. The grid spline takes its own diagonal from the diagonal sweep at every grid source point. The band agrees with the grid only to the solver's tolerance, so the grid checks and the load's sample check read the grid spline alone, and the band has a sample of its own.

Charge
------

The transient solver needs dQ/dV of the drain, gate and source charge on the drain, gate and source voltages. PSP's operating-point values ``c..`` leave out the overlap and junction capacitances, and give dQi/dVj as -cij off the diagonal. The nine entries are therefore assembled as:

.. list-table::
   :header-rows: 1

   * - charge
     - on Vd
     - on Vg
     - on Vs
   * - Qd
     - cdd + cgdol + cjd
     - -cdg - cgdol
     - -cds
   * - Qg
     - -cgd - cgdol
     - cgg + cgsol + cgdol
     - -cgs - cgsol
   * - Qs
     - -csd
     - -csg - cgsol
     - css + cgsol + cjs

The body is on a rail, so its charge and voltage never enter, and the sweeps save only the 13 capacitances above. The matrix is splined on its own sub-grid, the grid points at least 48 mV apart (every 50 mV at tt, 49 x 37 x 49). A device in inversion changes its charge within a few Vt of Vds = 0 as well, where that grid missed a 260 nm NMOS by 0.77 % of the row. The band therefore also gives the matrix at 25 of its offsets (1 uV and 5 to 100 mV either side), splined over (Vds, Vg, Vs) on those of its source points that the sub-grid has, and blended in with the same weight as the channel. The table step checks the blended matrix at every point of the charge sub-grid and at every band point inside the drain axis, all 35 offsets, to 0.5 % of the largest entry of its row. The off-grid charge is measured by the study below.

Packing
-------

Each coefficient array is stored quantity by quantity. The current and band coefficients are first rounded to whole multiples of 2^-60 of the power of two above each quantity's largest magnitude, which moves a form by at most 2^-61 of its scale. The junction forms reach coefficients of 10 to 12 at ss, where that step would move a body current, the sum of two junctions, by a fifth of the point check's floor, so their step is at most 2^-60 itself (1.3e-29 A a junction on its 3e-11 A scale). The charge coefficients keep 23 bits of mantissa (float32), far below the 0.5 % that the charge is held to. Rounding each current coefficient's mantissa to 44 bits was tried first, and missed the point check's floor of 1e-27 A on an ss PMOS at the VDD rail, because where a junction current passes zero its form is a difference of coefficients near 0.1. Every check below reads the rounded coefficients.

Each 64-bit word then has its neighbour along the source axis subtracted (modulo 2^64), the eight byte planes are separated, and the result is deflated at zlib level 1. Neighbouring coefficients of a smooth form differ in their low bytes only, so the high planes are nearly all zero, and the rounding leaves the lowest planes of small quantities zero. The packing is exact for every bit pattern, and a CRC-32 of the unpacked coefficients is stored beside them.

Checks
------

The table step stops with an error that names the device type, the grid point and the quantity when any of these fails:

- the rebuilt terminal currents against PSP's own terminal currents (to rounding) and against the source currents (1e-6 relative plus 1e-15 A) at every grid point,
- every stored form against its spline at every grid point (1e-12 of the form's largest magnitude),
- the packed coefficients unpacking to themselves, bit for bit,
- every part and every terminal current from the stored splines against the sweep at every grid point,
- the charge as above.

The fourth check holds a part within 1e-9 of its value plus 1e-9 of its asinh scale, and a terminal current within 1e-9 of the summed magnitudes of its parts, each plus 1e-27 A. Both are needed. ``igidl`` and ``iavld`` have the same terminal rows, so only the part check sees the two exchanged, while the terminal check is the tighter one where every part is near zero. The worst grid point of the tt tables used 0.008 to 0.016 of these bounds and of the ss tables 0.010 to 0.68, the ss PMOS types highest, at the body current on the VDD rail (``grid_ratio`` in each table, ``make tables`` at c7227c4).

Each table keeps the raw parts and source currents of 512 grid points of its own sweep, the eight corners of the grid and a draw with a fixed seed, and the charge matrix of 512 points of its charge sub-grid. A load decodes the coefficients, checks their CRC and then repeats the part, terminal and charge checks at those points. A table written by other code, a file that does not unzip, or one that lacks a field is refused with its path. A separate sweep cannot serve as this sample, because each dc point starts Newton from the previous one. A sub-grid sweep of the nand3 types gave parts that differ from the full sweep by up to 1.7e-18 A.

Off-grid error
--------------

``make table-study`` sweeps the nand3_1 NMOS and PMOS types of each corner at 2,000 points drawn with a fixed seed, 1,000 over the whole table box and 1,000 with the drain and the source each within 150 mV of a rail, and compares every terminal current and charge row with the stored table as the solvers evaluate it, through the compiled kernel (``stackleak/table_study.py``). A current's error is over the larger of the swept current and 1 fA, and the reference is PSP's own terminal current at the applied point. The committed ``reports/table_study_CORNER.md`` give each figure with the point where it occurs.

The figures before this table design (format 4, 5 mV rail bands and 25 mV between, the band on every grid source point, ``make table-study`` at 1b00593 on the tables of b339371) and after it (format 5, ``make table-study`` at c7227c4), worst and p99 in %:

.. list-table::
   :header-rows: 1

   * - type and corner
     - drain
     - gate
     - source
     - body
     - worst charge row
   * - NMOS tt, before
     - 0.16 / 0.063
     - 1.7 / 0.34
     - 0.19 / 0.063
     - 1.1 / 0.40
     - 0.11
   * - NMOS tt, after
     - 0.24 / 0.097
     - 1.7 / 0.44
     - 0.24 / 0.10
     - 6.4 / 1.5
     - 0.11
   * - PMOS tt, before
     - 3.7 / 0.19
     - 7.3 / 0.84
     - 16 / 0.23
     - 0.18 / 0.057
     - 0.14
   * - PMOS tt, after
     - 42 / 0.23
     - 9.9 / 0.99
     - 16 / 0.34
     - 0.40 / 0.11
     - 0.14
   * - NMOS ss, before
     - 0.16 / 0.025
     - 0.81 / 0.20
     - 0.098 / 0.024
     - 1.4 / 0.21
     - 0.057
   * - NMOS ss, after
     - 0.16 / 0.040
     - 0.81 / 0.23
     - 0.099 / 0.042
     - 1.4 / 0.19
     - 0.057
   * - PMOS ss, before
     - 0.31 / 0.018
     - 19 / 0.68
     - 0.10 / 0.018
     - 0.40 / 0.019
     - 0.068
   * - PMOS ss, after
     - 1.2 / 0.036
     - 19 / 0.88
     - 0.14 / 0.033
     - 0.40 / 0.019
     - 0.068

Every worst figure above 2 % is a current under 3 fA, where the error is below 0.5 fA: the tt PMOS drain at 0.26 fA (0.11 fA off), its source at 1.0 fA next to the diagonal, the tt NMOS body at 1.1 fA with the source 0.23 V below VSS, and the ss PMOS gate at 0.26 fA. The largest change is the tt NMOS body current, whose p99 rose from 0.40 % to 1.5 %, from the junction current beyond the rails where the rail band no longer reaches. The charge rows did not move, because the charge sub-grid kept its points. A trial build of the two study types with 50 mV drain and source steps from 0.2 V past each rail onwards (not committed) raised the tt NMOS body p99 to 12 %, so the 25 mV steps reach to the axis ends.

Folders and budget
------------------

Tables are stored as ``build/tables/CORNER/CODE/TYPE.npz``. ``CODE`` is a hash of the format number, the sweep template, the source of the form, rounding and packing functions, the saved vectors, the form scales, the corner and its axes. ``TYPE`` is a hash of the device key and its instance parameters. A folder of older code in a corner's folder, and any loose file there, is removed when the tables of that corner are next built, so a stale table never outlives a change and never takes disk. Each process loads a table once and keeps it (``tables.loaded``), so the solve, the settling runs and the study read each table once a process, not once a cell.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - measured
   * - one table
     - 15 MiB (``test_tables_fit_the_store_budget``)
     - 13.5 to 14.3 MiB at tt, 12.7 to 12.9 MiB at ss (``make tables`` at c7227c4)
   * - the tables of one corner
     - 135 MiB
     - 125 MiB at tt, 116 MiB at ss
   * - grid, band, diagonal and charge points of one session at tt
     - 519,554 (``test_session_points_at_tt``)
     - the same
   * - decoding and the sample checks
     - 5 s CPU per load (test bound)
     - held by ``test_evaluation_and_load_time``

Of a tt table, the packed current splines take 10.7 to 11.3 MiB, the charge matrix on its sub-grid 1.5 to 1.6 MiB, the charge band 0.8 MiB and the channel band 0.4 MiB (read from the nine files). The CPU of a table is in the speed report of ``make bench`` (``reports/speed_CORNER.md``).

Evaluation
----------

``DeviceTable.currents``, ``parts`` and ``capacitance`` evaluate one point in Python. The stack solver and the transient solver instead evaluate every device of a cell in one call of a small C kernel, ``stackleak/kernel.c``, through ``stackleak/kernel.py``: the current spline with its slopes, the band spline and its blend, the forms to the parts as ``part_currents`` gives them, ``COMBINE`` and the shunt, and in a second call the charge matrices with their band. The kernel adds each device's currents, Jacobian and charge into the residual, the Jacobian, the row scales, the rail currents and the charge and coupling matrices of the cell through index arrays that ``stack.Network`` makes once a cell, in the device and terminal order of the Python loops. A point outside a table makes the kernel name the device, and Python then evaluates that device to raise the table's own error, which names the device, the net and the voltage. Laws that are not device tables (the tests' closed forms) keep their own evaluation.

gcc compiles the kernel at first use with ``-O3 -ffp-contract=off`` and no ``-march``, in about 2 s, into ``build/kernel/kernel-HASH.so``, where the hash covers the source, the flags and the compiler's version line, and each process loads it once through ctypes. A missing gcc or a failed build is an error (``KernelError``, a ``TableError``) that names the compiler and its message; there is no fallback.

numba 0.68.1 was measured against it before the choice, on the nand3_1 at tt on one loaded core of this machine. A numba version of the current part alone (no band, no charge) compiled in 8.9 s of CPU in a process without its cache (0.03 s from the cache, plus 0.8 s to import numba), and took 100 us a cell call; passing the typed lists of the tables' arrays to an empty numba function already took 28 us. The C kernel takes 28 us a cell call for the currents with its Python around it (18 us in C) and 16 us for the charge (6 us in C), where the Python evaluation took 1.2 ms and 0.6 ms. numba with llvmlite would also add 208 MB to the venv.

The two evaluations sum the same terms in another order, so they differ by rounding. ``tests/test_tables.py`` holds them together at 1,000 points of a synthetic table of each polarity and of the four nand3_1 and nor4_2 tables at tt, with the grid corners, the first and last interval of every axis and points next to the diagonal in the band, in its blend and past it: a current within 1e-12 of its terminal's summed part magnitudes, a Jacobian entry within 1e-12 of its terminal's summed part slopes (each part's slope taken as its largest over Vd, Vg and Vs, and the channel's with the two terms its slope is the difference of), a charge entry within 1e-12 of itself, each with a floor of 1e-27 A, 1e-27 A/V or 1e-30 F. The worst point used 0.36 of these bounds. A Jacobian entry can differ by more than 1e-12 of itself: in reverse at 2.4 V the channel's slope is the difference of two terms 40 times its size, so the rounding of the form's slope (1.2e-14 of it in the Python evaluation against an extended-precision sum) grows there, and the two evaluations were 2.7e-12 of the entry apart.

Over the 181 changes of ``make settle`` at tt the figures of both agree within 1.5e-11 of t90 and 4.8e-10 of the slope, with the same steps, rejections and Newton iterations in every change (``tests/test_settle.py`` holds three changes of the nand3_1 to 1e-9). The settling proof of all 181 changes against ngspice missed none of its 624 t90 figures, and its CSV came out the same to the last printed digit. Measured by ``time.process_time`` per change, on two pinned cores of a loaded machine and with the ngspice references run on the same cores (CPU of the ngspice processes), on the format-4 tables of b339371, before and after the kernel (99f4156):

.. list-table::
   :header-rows: 1

   * - figure
     - Python evaluation (b339371)
     - compiled kernel
   * - settling model, 181 changes at tt
     - 621 s CPU, 3.4 s a change, 10.8 s at most
     - 42.7 s CPU, 0.24 s a change, 0.69 s at most
   * - against the ngspice references (1,587 s CPU)
     - 0.39
     - 0.027
   * - DC solves of every state, both corners, table loads apart
     - 4.7 s CPU
     - 0.75 s CPU

With the table cache as well, a solve of both corners (``python -m stackleak.cli solve -j 1``) took 17.2 s of CPU against 70.3 s before this format, the kernel and the cache (medians of three paired whole-process runs on one pinned core, this commit's code against b339371's with its own tables).
