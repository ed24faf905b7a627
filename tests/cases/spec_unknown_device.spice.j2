{#- Template of a bad spec (tests/test_spec.py): XM_BAD names a model that is not a kit device.
defaults:
    w_in = 2    um, W of XM_IN
-#}
* vco -- a two-device cell, one of them not a kit device
.subckt vco vdd vss vctrl fout
XM_IN fout vctrl vss vss sky130_fd_pr__nfet_01v8 W={{ w_in }} L=1 m=1
XM_BAD fout vctrl vdd vdd made_up_pfet W=1 L=1 m=1
.ends vco
