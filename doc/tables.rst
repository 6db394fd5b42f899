Device tables
=============

A device table holds the currents and the charge of one device type at one corner as cubic tensor splines over the absolute drain, gate and source voltages, with the body on its rail. Two ngspice sessions sweep the type (``decks/device_sweep.sp``): the grid, and a band of points next to the diagonal Vd = Vs. The values are put back on their real terminals, and the splines are fitted, checked and stored as one ``.npz`` file. The stack solver and the transient solver read nothing else.

The drain and source axes are equal, with 5 mV steps within 150 mV of each rail, 25 mV steps between and beyond the rails, and ends 0.6 V past each rail (145 points at tt). The gate axis steps 50 mV from -0.3 V to VDD + 0.3 V (37 points). A table of format 4 holds 777,925 grid points.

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

The PMOS channel form dips by about 0.8 % at Vds = 0 over less than the 5 mV step, and the 25 mV steps do not see the dip at all. A spline over Vd and Vs therefore missed the drain current next to the diagonal by up to 2.2 % between grid points (design review B6 and its review). The second session sweeps the channel at 29 drain-source offsets within 100 mV (1 uV and +/-0.25 mV to +/-100 mV, finest near zero) for every gate and source point, and its form is splined over (Vds, Vg, Vs). The band spline alone gives the channel form for |Vds| up to 60 mV, and a smooth step hands over to the grid spline at 100 mV. The band sweep agrees with the grid sweep only to the solver's tolerance, so the grid checks and the load's sample check read the grid spline alone, and the band has a sample of its own.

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

The body is on a rail, so its charge and voltage never enter. The matrix is splined on a sub-grid of the sweep with points at least 48 mV apart (every 50 mV at tt, 49 x 37 x 49). A device in inversion changes its charge within a few Vt of Vds = 0 as well, where that grid missed a 260 nm NMOS by 0.77 % of the row. The band sweep therefore also gives the matrix at 25 of its offsets (1 uV and 5 to 100 mV either side), splined over (Vds, Vg, Vs) with the sub-grid's source points, and blended in with the same weight as the channel. The table step checks the blended matrix at every sweep point to 0.5 % of the largest entry of its row.

Packing
-------

The current coefficient array (145 x 37 x 145 x 11 float64 at tt, 68 MB) is stored quantity by quantity, and the band and charge coefficients in the same way. Each 64-bit word is XORed with its neighbour along the source axis, the eight byte planes are separated, and the result is deflated at zlib level 6. Neighbouring coefficients of a smooth form share their sign, exponent and leading mantissa bytes, so those planes compress well where raw doubles compress by about a quarter only. The packing is exact for every bit pattern, and a CRC-32 of the unpacked coefficients is stored beside them.

Checks
------

The table step stops with an error that names the device type, the grid point and the quantity when any of these fails:

- the rebuilt terminal currents against PSP's own terminal currents (to rounding) and against the source currents (1e-6 relative plus 1e-15 A) at every grid point,
- every stored form against its spline at every grid point (1e-12 of the form's largest magnitude),
- the packed coefficients unpacking to themselves, bit for bit,
- every part and every terminal current from the unpacked splines against the sweep at every grid point.

The last check holds a part within 1e-9 of its value plus 1e-9 of its asinh scale, and a terminal current within 1e-9 of the summed magnitudes of its parts, each plus 1e-27 A. Both are needed. ``igidl`` and ``iavld`` have the same terminal rows, so only the part check sees the two exchanged, while the terminal check is the tighter one where every part is near zero. On the four tt tables of the nand3_1 and nor4_2 types the worst grid point used 0.014 to 0.039 of these bounds (``grid_ratio`` in each table, written by ``make test`` at the commit of this note).

Each table keeps the raw parts and source currents of 512 grid points of its own sweep: the eight corners of the grid and a draw with a fixed seed. A load decodes the coefficients, checks their CRC and then repeats the part and terminal check at those points. A table written by other code, a file that does not unzip, or one that lacks a field is refused with its path. A separate sweep cannot serve as this sample, because each dc point starts Newton from the previous one. A sub-grid sweep of the nand3 types gave parts that differ from the full sweep by up to 1.7e-18 A.

Folders and budget
------------------

Tables are stored as ``build/tables/CORNER/CODE/TYPE.npz``. ``CODE`` is a hash of the format number, the sweep template, the source of the form and packing functions, the form scales, the corner and its axes. ``TYPE`` is a hash of the device key and its instance parameters. A folder of older code in a corner's folder, and any loose file there, is removed when the tables of that corner are next built, so a stale table never outlives a change and never takes disk.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - measured at tt
   * - one table
     - 40 MiB
     - 37.7 to 38.8 MiB (make tables at commit d1505dc)
   * - the tables of one corner
     - 400 MiB
     - 345 MiB for the nine types of the plan
   * - decoding and the sample checks
     - 5 s CPU per load (test bound)
     - held by ``test_evaluation_and_load_time``
   * - one ``currents()`` call
     - 1 ms CPU (test bound)
     - held by ``test_evaluation_and_load_time``

Of a table, the packed current splines take 30.2 to 31.3 MiB, the charge matrix on its grid 4.2 to 4.3 MiB, the charge band 2.2 MiB and the channel band 1.0 MiB (three of the nine tt tables, read from their files).

Evaluation
----------

``DeviceTable.currents``, ``parts`` and ``capacitance`` evaluate one point in Python. The stack solver and the transient solver instead evaluate every device of a cell in one call of a small C kernel, ``stackleak/kernel.c``, through ``stackleak/kernel.py``: the current spline with its slopes, the band spline and its blend, the forms to the parts as ``part_currents`` gives them, ``COMBINE`` and the shunt, and in a second call the charge matrices with their band. The kernel adds each device's currents, Jacobian and charge into the residual, the Jacobian, the row scales, the rail currents and the charge and coupling matrices of the cell through index arrays that ``stack.Network`` makes once a cell, in the device and terminal order of the Python loops. A point outside a table makes the kernel name the device, and Python then evaluates that device to raise the table's own error, which names the device, the net and the voltage. Laws that are not device tables (the tests' closed forms) keep their own evaluation.

gcc compiles the kernel at first use with ``-O3 -ffp-contract=off`` and no ``-march``, in about 2 s, into ``build/kernel/kernel-HASH.so``, where the hash covers the source, the flags and the compiler's version line, and each process loads it once through ctypes. A missing gcc or a failed build is an error (``KernelError``, a ``TableError``) that names the compiler and its message; there is no fallback.

numba 0.68.1 was measured against it before the choice, on the nand3_1 at tt on one loaded core of this machine. A numba version of the current part alone (no band, no charge) compiled in 8.9 s of CPU in a process without its cache (0.03 s from the cache, plus 0.8 s to import numba), and took 100 us a cell call; passing the typed lists of the tables' arrays to an empty numba function already took 28 us. The C kernel takes 28 us a cell call for the currents with its Python around it (18 us in C) and 16 us for the charge (6 us in C), where the Python evaluation took 1.2 ms and 0.6 ms. numba with llvmlite would also add 208 MB to the venv.

The two evaluations sum the same terms in another order, so they differ by rounding. ``tests/test_tables.py`` holds them together at 1,000 points of a synthetic table of each polarity and of the four nand3_1 and nor4_2 tables at tt, with the grid corners, the first and last interval of every axis and points next to the diagonal in the band, in its blend and past it: a current within 1e-12 of its terminal's summed part magnitudes, a Jacobian entry within 1e-12 of its terminal's summed part slopes (each part's slope taken as its largest over Vd, Vg and Vs, and the channel's with the two terms its slope is the difference of), a charge entry within 1e-12 of itself, each with a floor of 1e-27 A, 1e-27 A/V or 1e-30 F. The worst point used 0.36 of these bounds. A Jacobian entry can differ by more than 1e-12 of itself: in reverse at 2.4 V the channel's slope is the difference of two terms 40 times its size, so the rounding of the form's slope (1.2e-14 of it in the Python evaluation against an extended-precision sum) grows there, and the two evaluations were 2.7e-12 of the entry apart.

Over the 181 changes of ``make settle`` at tt the figures of both agree within 1.5e-11 of t90 and 4.8e-10 of the slope, with the same steps, rejections and Newton iterations in every change (``tests/test_settle.py`` holds three changes of the nand3_1 to 1e-9). The settling proof of all 181 changes against ngspice missed none of its 624 t90 figures, and its CSV came out the same to the last printed digit. Measured by ``time.process_time`` per change, on two pinned cores of a loaded machine and with the ngspice references run on the same cores (CPU of the ngspice processes):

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

``make solve`` took 72 to 80 s before and 64 to 94 s after on the same cores: 64 s of it is loading the tables again for each cell, and the solves themselves are the last row above.
