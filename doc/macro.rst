Comparator macro
================

The block is a magnitude comparator of two unsigned words (``blocks/cmp4/cmp4.v``, inputs ``a[3:0]`` and ``b[3:0]``, outputs ``lt``, ``eq`` and ``gt``). We characterise it as a macro from the cell results, so that a power tool sees its leakage in every standby vector and the vector in which to park it during standby, as "Leakage Power Reduction" describes in its section Standby Leakage Input Vector Activation.

Mapping
-------

``make block`` writes a library of the characterised cells of each corner (``build/cmp4/CORNER/cells.lib``), renders ``synth/cmp4.ys`` into the same folder and runs Yosys on it. The script reads the RTL with its width parameter, runs ``synth -flatten`` and ``abc -liberty`` onto that library, names the instances ``u0`` onwards and writes the mapped netlist as Verilog and as Yosys JSON. ``make lib`` then writes the corner's library with ``cmp4`` in it and maps the block once more onto that written library, which must give the same netlist. ABC leaves ``cmp4`` itself alone, because it has three outputs.

The reader of the mapped netlist refuses an instance of a cell that is not characterised at the corner and names the instance and the cell. It also refuses a pin tied to a constant, a net with two drivers or none, an output driven straight from an input, and a loop.

Both corners map to the same 31 instances (12 inv_1, 7 nand2_1, 5 a21oi_1, 3 o21ai_1, 2 xor2_1, 1 nand3_1 and 1 nor4_2, in the run of ``make lib`` behind the committed reports), because our libraries carry no timing and ABC maps by area alone. No buf_1 or mux2_1 is used. The area is 248.5728 um², the sum of the instances' LEF areas. ``make block`` also writes a LEF abstract of the macro (``build/cmp4/cmp4.lef``), its cells abutted in one row of 65.76 by 3.78 um with its pins and no shapes, which signoff reads for the macro's area and pins.

Leakage of a vector
-------------------

For a standby vector the mapped netlist is evaluated gate by gate in topological order. Each cell's logic is its own solved output level in each state, the same data that its Liberty ``function`` comes from. The state that every instance sees then gives its leakage, and the macro's leakage is the sum over the instances.

A cell's figure is the current that it draws from VDD and from its inputs held high, with its output unloaded (equation 6 of "Gate Leakage Reduction for Scaled Devices Using Transistor Stacking", Section III, and ``doc/components.rst``). The sum neither misses nor counts twice the gate current that one cell's output passes into the next cell's input.

- Where the net between them is high, the gate current into the receiving cell's input is already in that cell's figure, counted as current drawn from an input held high. In the block the driver supplies it from VDD through its pull-up, so the block's VDD current exceeds the sum of the drivers' unloaded VDD currents by exactly the current that the receivers' figures already hold.
- Where the net is low, the current that leaves the receiver's input was drawn by the receiver from VDD or from its high inputs, so it is in the receiver's figure. In the block it returns to VSS through the driver's pull-down and adds nothing at VDD.

The block's total, its VDD current plus the currents into the primary inputs held high, is therefore the sum of the cell figures. The only difference is the small shift of a driver's output level under the gate current of its load. Over all 256 vectors the sum agrees with flat ngspice within 0.00022 % at tt_1p20V_27C and 0.0013 % at ss_1p08V_125C (``reports/cmp4_CORNER.md``, from ``stackleak proof-block`` at fa55705). The gate current is not small: the flat runs of the design review put it at up to 34.8 % of the block's leakage at tt (section Review of the comparator macro in ``doc/design_review.rst``), so leaving it out, or adding it again at the driver, would miss the 5 % bound.

Least-leakage vector
--------------------

The search is a depth-first branch and bound over the primary inputs, taken from the most significant pair down (``a[3]``, ``b[3]``, ``a[2]`` and so on). A node holds a partial vector, where each input is 0, 1 or unknown, and its bound comes from a three-valued evaluation of the netlist. An instance whose inputs are not all known contributes the least leakage among the states that agree with its known inputs, and its output is unknown unless all those states give the same level. The bound ignores that two unknown nets may be tied to each other, so it can only be lower than the leakage of any vector below the node.

- The root counts as a node, and a node counts when it is visited. Both children are evaluated, and a child is kept only if its bound is below the best leakage found so far. The child of lower bound is visited first, 0 first on a tie.
- A node whose bound is no longer below the best when it comes off the stack is dropped and not counted. A whole vector is a leaf, where the bound is exact.
- The node limit is an argument (default 1,000,000). When the search would visit one node more than the limit, it stops and returns the best vector so far with its leakage, the floor (the least bound among the nodes left) and the gap between the two. It then claims no minimum.

The least vector depends on the corner, as "Gate Leakage Reduction for Scaled Devices Using Transistor Stacking" (Section VI) finds when the temperature rises and subthreshold current overtakes gate current. At tt_1p20V_27C it is 00000111 (a = 0, b = 7), with 00000100 only 0.02 % above it, and at ss_1p08V_125C it is 11000000 (a = 12, b = 0). A block is parked in one vector, so each report gives every corner's least vector at every corner. In the committed reports the ss vector costs 1.1 % more than the least at tt, while the tt vector costs 25 % more than the least at ss, so the ss vector is the better choice for both. The choice is left to the design that uses the macro.

``make block`` runs the search, lists all 256 vectors, and stops with an error unless the two agree exactly. It then reruns the search with its limit one node short of the count it needed and stops with an error unless that run reports a positive gap and no minimum. On a netlist whose greedy path is wrong (``test_greedy_choice_is_wrong_and_the_search_is_not``), following the child of least bound leads to a vector of 10 while the search finds 6 after five nodes.

Proof
-----

``make block`` also writes the flat netlist that ngspice and signoff simulate (``build/cmp4/CORNER/cmp4.sp``). It is written from Yosys' JSON by the reference side's own reading, with the kit's cell SPICE included and every instance's nodes in the order of the kit's ``.subckt`` card, so the macro model's netlist reader has no part in it. The deck ``decks/block_vectors.sp`` runs an operating point per vector at the operating-point tolerances of the state proof (reltol 1e-5, abstol 1e-15, vntol 1e-9, gmin 1e-15). The tight transient set of the settling proof does not converge on the block (finding 11 of ``doc/design_review.rst``).

- Every vector's total leakage must agree with the macro within 5 % or 10 pA, whichever is larger, and its output levels with the macro's logic. A level within 10 % of VDD of mid-rail is an error.
- The committed sample of ``stackleak.toml`` is rerun in every block proof with reltol, abstol and vntol ten times tighter, and must agree within 1 %. It holds the least-leakage vector of each corner, all zeros, all ones, and the four vectors that fell back to a transient operating point in the design review's tight run (case M1).
- ``make proof`` proves all 256 vectors at each corner. CI runs ``make proof VECTORS=sample``, which proves the committed sample only.
- Where gmin and source stepping both fail, ngspice 45 falls back to a transient operating point of 10 us, too short for a stack node, and reports success. The deck sets that transient to 10 ms with ``optran``, the report counts the vectors that fell back, and one that starts and does not finish is an error.

The report (``reports/cmp4_CORNER.md``, with every vector in ``reports/cmp4_CORNER.csv``) gives the mapping, the search against the exhaustive listing, the proof, and the time of one vector from the macro model against one flat ngspice operating point, both measured in the same run of the proof. In the committed reports a vector took 46 us of CPU in the model and 0.30 s in ngspice at tt_1p20V_27C, and 54 us against 0.26 s at ss_1p08V_125C. The ngspice figure includes each session's start and model loading, spread over its vectors.

Liberty
-------

Each corner's library holds ``cmp4`` after the nine cells, with ``bus (a)`` and ``bus (b)`` of a library type ``bus4`` (``bit_from 3``, ``bit_to 0``, ``downto true``), and pins ``lt``, ``eq`` and ``gt``. Each output's ``function`` is the minimised sum of products of its levels over the 256 vectors, checked against them before the library is written. There is one ``leakage_power`` group per vector with its ``when`` over the eight bits, and ``cell_leakage_power`` is their mean. OpenSTA and Yosys read the library with no warning, and the Liberty playback plays every vector through the bus pins with ``set_case_analysis`` and compares the vectors that the last block proof ran.

Larger widths
-------------

``make scale`` maps the same RTL with WIDTH 16 and 32 onto the tt cells and runs the search with its default limit, beside a random search of as many whole vectors as the search made evaluations, with a fixed seed. It is a measurement, written to ``reports/cmp4_scale.md`` by ``make scale-update``, and gates nothing.

In the committed report (``make scale`` at 4d8631f) the search stops at its limit at both widths. At 16 bits (103 instances) it reached 8845.8 pW with a floor of 5838.4 pW in 134 s, and the random search of the same two million evaluations found 8795.6 pW. At 32 bits (217 instances) the two found 20092.9 and 19609.2 pW. Depth first, the search spends its nodes under one setting of the most significant bits, and its bound, which ignores how unknown nets are tied, leaves a gap of a third of the leakage. A better first vector or a best-first order would help there, and neither is built.
