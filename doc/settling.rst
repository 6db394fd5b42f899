Settling of stack nodes
=======================

A stack node left floating between two off devices moves to its new DC value only by leakage, in microseconds to milliseconds ("Leakage Power Reduction", sections Stack Effect Time Constants and Stacked Transient Model). Until it settles, the cell leaks more or less than its state's Liberty value says. We give the time every internal net of a cell needs to settle after an input change, from our own transient solver on the device tables, and prove each figure against an ngspice transient of the kit netlist.

Transient solver
----------------

``stackleak/settle.py`` integrates the node charge equation over the same nets as the stack solver, outputs included:

    C(V) dV/dt + K(V) dU/dt + I(V, U) = 0

where V holds the internal nets, U the inputs, I the device currents out of each net, and C and K the charge matrices of ``doc/tables.rst`` stamped on the nets and on the inputs. Every input that changes ramps linearly between the rails in 50 ps, starting at 100 ps, and the others are held.

- The start is the DC solve of the old state, and the run ends once every net is within 5 % of its band of the DC solve of the new state.
- Integration is BDF2 with variable steps. The same weights differentiate V and U, so a fixed capacitance passes the input's charge exactly. The first step after each break point (the two ends of the ramp) is a backward Euler step of 0.1 ps, and neither the predictor nor the error estimate reaches back across a break point, because the inputs' slope jumps there.
- The local error is estimated from the difference between the corrector and a quadratic predictor, scaled by the step over the last three steps, and held below 1 uV plus 1e-5 of the voltage. The step grows by at most two times a step, from 1 ps up to 1 ms, and is held to 5 ps across the ramp.
- Each step is a Newton solve with the analytic current Jacobian and C over the step (the slopes of C are left out), with every update clipped to 0.1 V and at most 50 iterations, as in the DC solver. The charge matrices are evaluated again only where an iterate has moved more than 1 mV. A failed solve takes a quarter of the step.
- The currents, their Jacobian and the charge matrices of all devices of the cell come from one call each of the compiled kernel of ``doc/tables.rst`` (Evaluation). In ``make bench`` at c7227c4 the model took 273 ms of CPU a change at tt and 230 ms at ss, 0.033 and 0.038 of the CPU of the ngspice transients of the same changes (``reports/speed_CORNER.md``).
- A run stops with an error after 20,000 accepted steps, 2,000 rejected ones or 1 s of circuit time. A voltage outside a table axis is the table's error, which names the device, the net and the voltage.

Figure
------

``stackleak/waveform.py`` measures every net the same way for the model and for ngspice.

- The band is 10 % of the net's DC excursion (old state to new state), never below 1 mV.
- A figure is due where the largest departure from the new DC value reaches 10 mV. A net that is kicked away and returns to the same DC value (case S1) therefore has a figure, with a 1 mV band.
- t90 is the last time the net is outside its band, found by linear interpolation, measured from the 50 % point of the ramp.
- The slope dt90/dV is 1 / (dV/dt) at that crossing. It gives how far t90 moves for an error in the final DC value.
- A net without a figure is counted and reported as such, never as zero. A waveform that ends outside its band is an error.

Reference
---------

``decks/cell_settling.sp`` runs the same change in ngspice on the kit netlist with the output unloaded, and saves every net of the cell body that is not a rail or an input. Each changing input is a PWL source, flat until 100 ps, then a 50 ps ramp with a break point every 5 ps, so the step is held to 5 ps across the edge only. Every input source also carries its new-state level as its ``dc`` value. ngspice uses that value for the ``op``, which gives the new-state DC values, and the PWL value at time zero for the initial point of the ``tran``, which starts from the old state (its log says ``dc value used for op instead of transient time=0 value``). Over the 180 single-input changes at tt both agree with a plain operating point of the same state within 2.1 nV.

.. list-table::
   :header-rows: 1

   * - setting
     - value
   * - reltol, abstol, vntol, gmin
     - 1e-7, 1e-15 A, 1e-10 V, 1e-15 S
   * - integration
     - gear (second order)
   * - chgtol
     - 1e-23 C / reltol (1e-16 C at reltol 1e-7)
   * - print step
     - span / 15,000, which is also the largest step
   * - span
     - 1 us first, rerun ten times longer while any net ends farther than 5 % of its band from its new-state DC value, up to 10 ms

Case S1 (sg13g2_a21oi_1, A2 falling from 011 to 001) was seen to stop at 3.84 us with ``Timestep too small`` on the VSS branch under the default trapezoidal integration. That stop could not be reproduced, but trap carries the step error of the edge on as an undamped point-to-point swing in the capacitor currents, about 1e-9 A on the VSS branch of this edge against 7e-11 A of leakage, which makes the convergence test of that branch fragile. Gear has the same order and removes the swing to under 1e-18 A, and no tolerance is loosened for it. The truncation test allows reltol times the larger of a charge and chgtol, and the default chgtol of 1e-14 C is above the charge of every net here, so it let t90 of fast nets move by up to 1.5 %. chgtol is therefore set so that reltol times chgtol is 1e-23 C. At 1e-24 C the step collapses at the start of some edges. Over the 180 changes, trap and gear at the same chgtol agree on t90 within 0.14 %, and within 0.03 % where t90 is above 1 us.

Proof
-----

``make proof`` runs the reference of every change that ``make settle`` ran, and CI runs the committed sample of ``stackleak.toml``. The proof lists the single-input changes of each cell itself and stops where the model results lack one. For every net of every change:

.. list-table::
   :header-rows: 1

   * - figure
     - bound
   * - t90
     - 5 % of the reference t90 (4 % for the model, 1 % for the reference)
   * - final DC value of a net with a figure
     - 5 % of the reference band (design review finding 8 and T3)
   * - whether a figure is due
     - a miss where model and reference disagree, unless the smaller peak departure is within 5 % of 10 mV

The self-check reruns the committed sample at reltol 1e-8 and vntol 1e-11 with a 2.5 ps edge step, and one nand3 change with abstol 1e-16 as well, and each t90 must agree with the normal run within 1 %. A sample that holds no change of the cells named is an error, so neither the sample proof nor the self-check can pass on nothing.

The model results are read from ``build/results/CORNER/settling/stack/`` and the reference results written beside them under ``ngspice/``; ``proof --results FOLDER``, which gives the state proof its model results, moves both to ``FOLDER/settling/``. Each change's runs sit under ``build/runs/settling/CORNER/KIND/CELL/FROM_to_TO/SPAN/``. Once the figures are compared, the raw files of every change that passed are removed, and the deck and log stay. Those of a change that missed, and all of them when a run fails, are kept.

Results
-------

``make report-update`` at commit 8f0a9fd (``reports/settling_CORNER.md`` and ``.csv``) ran 181 changes of the nine cells at each corner: every single-input change and nand3_1 111 to 000. At each corner 624 of the 705 net transitions have a figure and 81 have none, and every figure passed.

.. list-table::
   :header-rows: 1

   * - figure
     - tt_1p20V_27C
     - ss_1p08V_125C
   * - worst t90 error
     - -2.46 % (nand3_1 A 111 to 011, net2, 39.33 ps against 40.32 ps)
     - -1.88 % (nand3_1 A 111 to 011, net2, 50.3 ps against 51.26 ps)
   * - worst final DC error, of its bound
     - 0.017 (nor4_2 D 1010 to 1011, net3)
     - 0.00046 (nand3_1 B 100 to 110, net2)
   * - longest settling
     - 428 us (nor4_2 B 1001 to 1101, net1)
     - 37.8 us (nand3_1 A 100 to 000, net3)
   * - nand3_1 111 to 000, net2
     - 43.8 us
     - 6.73 us
   * - self-check, worst t90 change
     - 0.07 %
     - 0.09 %
   * - model and ngspice time, summed over single-thread runs made six at a time
     - 642 s and 1764 s
     - 556 s and 1228 s

At 125 °C the stack nodes settle six to ten times faster than at 27 °C, because the leakage that charges them is that much larger.

Before design review B11 the junction currents rang in the tables next to the rails, and at ss four final DC values of nor4_2 missed their 5 % band hold (up to 1.96 of the bound) and three t90 into 1111 read 6.0 to 6.5 % long. After it every figure at ss passes.

Design review finding V1 says that PSP's operating-point capacitances split the gate charge between drain and source differently from the charges ngspice integrates, for a device on with Vds across it. Its effect on t90 is inside these figures, because the reference integrates PSP's own charges.
