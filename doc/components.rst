Leakage components
==================

The total leakage of a state is the current that the cell draws from VDD and from the inputs held high, as in equation 6 of "Gate Leakage Reduction for Scaled Devices Using Transistor Stacking" (Section III). The stack solver computes it from the terminal currents at the fixed nets. We split the same current into the parts that the paper reports (Sections III and VI): channel (subthreshold), gate-to-source, gate-to-drain, gate-to-body and junction.

Device currents
---------------

After a state has converged, every device's currents are evaluated at the solution and stored in its results (``currents``, one entry per device). Each mechanism is a branch between two of the device's nets, signed positive in the direction given below, and the branches add up to the terminal currents that KCL solved.

.. list-table::
   :header-rows: 1
   :widths: 16 24 30

   * - mechanism
     - positive from, to
     - part
   * - ``channel``
     - drain, source
     - channel
   * - ``igs``
     - gate, source
     - gate-to-source
   * - ``igd``
     - gate, drain
     - gate-to-drain
   * - ``igb``
     - gate, body
     - gate-to-body
   * - ``ijs``, ``ijd``
     - body, source or drain
     - junction
   * - ``igisl``, ``igidl``
     - source or drain, body
     - junction
   * - ``iavls``, ``iavld``
     - source or drain, body
     - junction

``igs`` and ``igd`` hold the channel and overlap tunnelling currents of PSP, so ``igcs`` and ``igcd`` are stored for reference but are not branches of their own. GIDL and GISL belong to the junction part, because PSP reports them apart from the junction diodes but they flow between the same nets. The channel holds the solver's 1e-15 S shunt (1.2 fA at most in a state at tt_1p20V_27C), so that the branches meet KCL exactly.

The tracing rule
----------------

The parts are defined by what reaches a sink. A sink is VSS or an input held low, and the parts of a state add up to the current that the sinks take, which is the total by KCL.

- Current is followed through the nets in proportion. At every net the current that leaves on each branch carries the mix of everything that entered.
- Current enters the cell untagged at VDD or an input held high.
- Crossing an oxide (``igs``, ``igd``, ``igb``) or a junction tags the current with that part, and a later crossing replaces the tag. A channel keeps the tag.
- What reaches a sink untagged is channel current.

So each unit of current is counted once, by the last oxide or junction it crossed. A sink that passes current on (VSS into a net below ground, which does not occur in the nine cells) passes on the mix it received. The trace solves one linear system over the nets, which is triangular because a channel carries current only from the higher to the lower net.

Simpler rules fail on the cells of this release. The cases below were worked in ngspice by the second and third reviews of "Design review of the stackleak plan", and each is a test in ``tests/test_split.py`` that holds the model to the review's figures within 5 %.

- Summing the channel current of the devices at the VSS cut counts the gate current of the upper devices twice. In nand3_1 111 at tt_1p20V_27C, XN2 carries 203.4 pA against a total of 213.6 pA, because 54.6 pA of its current crossed an oxide or a junction above it. The trace gives 148.7 pA of channel current (case S2).
- Tagging every crossing counts twice what crosses a junction and then an oxide. In nor4_2 1001 at ss_1p08V_125C, 68.1 pA of n-well junction current enters the PMOS stack nets, and 3.8 pA of it leaves through the XP1 and XP2 oxides into the low inputs B and C. The parts would exceed the total by 0.77 % (case T1).
- Tracing from the sources cannot tell current that VDD feeds through a channel into an oxide or a junction. In buf_1 with A high, 18.8 pA (20.9 % of the total) is gate current of the output stage that reaches VSS through XN0, and such a trace reads it as channel current (case T2). In mux2_1 and xor2_1 the gate current of devices on inner nets is up to 23 % of the total (mux2_1 010 in the model at tt_1p20V_27C).

Figures per state
-----------------

.. list-table::
   :header-rows: 1
   :widths: 18 50

   * - field
     - meaning
   * - ``components``
     - ``channel``, ``igs``, ``igd``, ``igb`` and ``junction`` in A, each as it reaches the sinks
   * - ``gate_ratio``
     - (``igs`` + ``igd`` + ``igb``) over the total

The proof checks that the parts add up to the total within 0.1 %, and compares the gate ratio with the gate terminal currents of the ngspice run (``doc/proof.rst``). The two gate figures differ by current that crosses an oxide and then a junction, which the trace counts as junction current and the reference as gate current, and by current that crosses two oxides, which the trace counts once and the reference twice.
