* Test cells for the netlist reader: a good inverter, a device with its body off the rail,
* a line that does not parse, a diode with two nodes and a high-voltage device.
.subckt good_inv Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13
+ pd=2.92e-06 ps=2.92e-06 m=1
.ends
.subckt floating_body Y A VDD VSS
XN0 Y A VSS net9 sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
.ends
.subckt garbled Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=13O.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
.ends
.subckt diode A VSS
XD1 A VSS dantenna l=780n w=780n
.ends
.subckt hv_pulldown Y A VDD VSS
XN0 Y A VSS VSS sg13_hv_nmos w=4.4u l=600.00n ng=1 ad=1.496e-12 as=1.496e-12 pd=9.48e-06 ps=9.48e-06 m=1
.ends
