* layout_small -- a small subcircuit for the layout's netlist reader (tests/test_layout.py)
* an inverter, a pair and a resistor: W, L, m and nets as the reader must return them
.subckt layout_small vdd vss a y
XM_P y a vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 m=1
XM_N y a vss vss
+ sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
XM_A d1 a t vss sky130_fd_pr__nfet_01v8 W=2u L=1 m=2 mult=2
XR_1 a y vss sky130_fd_pr__res_xhigh_po_0p35 L=20
.ends layout_small
