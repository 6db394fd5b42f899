Settling reference
==================

The settling reference is an ngspice transient of one input change of a kit cell, with the output unloaded. The deck (``decks/cell_settling.sp``) includes the kit netlist file and instantiates the cell by its ``.subckt`` card, as the state proof does, and the pins, directions and nets are read from the kit netlist and LEF. Every net of the cell body that is not a rail or an input is saved, outputs included.

The changing input is a PWL source from its old rail to its new rail. It is flat until 100 ps, ramps linearly over 50 ps with a break point every edge step (5 ps), and is flat after. The break points hold the step to the edge step across the edge only. Every input source also carries ``dc`` at its new-state level. ngspice uses that value for the ``op``, which gives the new-state DC, and the PWL value at time zero for the initial point of the ``tran``, which gives the old-state DC (ngspice notes this as ``dc value used for op instead of transient time=0 value``). Across the 180 transitions of the nine tt cells, both agree with a plain operating point of the same state within 2.1 nV.

Settings
--------

.. list-table::
   :header-rows: 1

   * - setting
     - value
   * - reltol, abstol, vntol
     - 1e-7, 1e-15 A, 1e-10 V
   * - gmin
     - 1e-15 S
   * - integration
     - gear (second order)
   * - chgtol
     - 1e-23 C / reltol (1e-16 C at reltol 1e-7)
   * - print step
     - span / 15000, which is also the largest step
   * - edge
     - 100 ps start, 50 ps ramp, 5 ps edge step

Trap is not used because it carries the step error of the edge on as an undamped point-to-point swing in the capacitor currents. In sg13g2_a21oi_1 with A2 falling from 011 to 001 the swing is about 1e-9 A on the VSS branch against 7e-11 A of leakage, and gear removes it. Over the 180 transitions at tt, trap and gear at the same chgtol agree on t90 within 0.14 %, and within 0.03 % where t90 is above 1 µs.

The truncation test of ngspice allows reltol times the larger of a capacitor's charge and chgtol. The default chgtol of 1e-14 C is above the charge of every net of these cells, and with it the t90 of nets that settle within 1 ns moved by up to 1.5 % between trap and gear. reltol times chgtol is therefore held at 1e-23 C, also in reruns at a tighter reltol. At 1e-24 C and below, several edges stop at their start with ``Timestep too small`` on the VSS branch or an input branch.

Span
----

A transition runs first over 1 µs. A run in which any net ends farther than 5 % of its band from its new-state DC is run again with a ten times longer span, up to five spans (1 µs to 10 ms). The band of a net is 10 % of its DC excursion (old-state DC to new-state DC) or 1 mV, whichever is larger. Each try has its own run folder, named by its span, under the folder of the transition.

Errors
------

Each of the following is a ``SettleProofError`` that names the cell and the transition (for example ``sg13g2_nand3_1 A 111 to 011``), and the net where one is at fault:

* a missing, garbled or truncated raw file, or a log with an ngspice error line (``Timestep too small`` among them), where the node that ngspice names is given as the cell net,
* a net missing from a raw file, or a value that is not finite,
* an input that is not at the level of its state in the op, at the first point or at the last point,
* a run that ends before its span,
* a net that has not settled after 10 ms.
