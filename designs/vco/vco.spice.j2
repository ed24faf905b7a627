{#- Netlist template of the oscillator "vco", rendered by gibsize.render into one file a cell (cells/).
    A cell is the comment lines right above `.subckt NAME` through `.ends NAME`.

defaults:
    r_vi_l     = 248    um, L of R_VI (res_xhigh_po_0p35, vco_vi)
    mir_w      = 1      um, finger width of M_SINK, M_TAIL and M_REF (vco_vi), nfet
    mir_m      = 2      fingers each of M_SINK, M_TAIL and M_REF, even (common centroid)
    mir_l      = 8      um, L of M_SINK, M_TAIL and M_REF
    ota_ld_w   = 2      um, finger width of the pfet mirror M_LD1, M_LD2 (vco_ota)
    ota_ld_l   = 8      um, L of M_LD1, M_LD2
    ota_ld_m   = 2      fingers each of M_LD1 and M_LD2, even (common centroid)
    cmp_pair_w = 2      um, W of M_INP and M_INN (vco_cmp), L = 1
    cmp_tail_m = 4      unit sinks (nfet W=1 L=4 on vbn) of M_CTAIL (vco_cmp)
    cmp_out_m  = 2      units each of M_OUTA and M_OUTB (vco_cmp), copies of the first stage's diodes
    r_hys1_l   = 147    um, L of R_HYS1 (res_xhigh_po_0p35, vmid to x, vco_cmp)
    r_hys2_l   = 147    um, L of R_HYS2 (res_xhigh_po_0p35, x to vsw, vco_cmp)
    c_t_w      = 23     um, W = L of each square cap_mim_m3_1 unit of C_T (vco), 30 at most
    c_t_m      = 4      units of C_T (vco)
-#}
* vco_bias -- pnp_05v5 bias core: reference current, the ladder vos, vlo, vmid, vhi and the gates vbp, vbn
.subckt vco_bias vdd vss vbp vbn vos vlo vmid vhi
* PNP CORE
XQ_1 vss vss a sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1
XQ_2 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=24
XR_0 b e2 vss sky130_fd_pr__res_xhigh_po_0p35 L=142.7
XR_1A a vss vss sky130_fd_pr__res_xhigh_po_0p35 L=1046.6
XR_1B b vss vss sky130_fd_pr__res_xhigh_po_0p35 L=1046.6
* CASCODED SOURCES
XM_PA pa vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=8 m=1
XM_PAC a vbpc pa vdd sky130_fd_pr__pfet_01v8 W=1 L=4 m=1
XM_PB pb vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=8 m=1
XM_PBC b vbpc pb vdd sky130_fd_pr__pfet_01v8 W=1 L=4 m=1
XM_PL pl vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=8 m=4
XM_PLC vhi vbpc pl vdd sky130_fd_pr__pfet_01v8 W=1 L=4 m=4
XM_PN pn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3.5 L=8 m=1
XM_PNC vbn vbpc pn vdd sky130_fd_pr__pfet_01v8 W=1 L=4 m=1
XM_ND vbn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 m=1
* CORE AMPLIFIER
XR_T tail vss vss sky130_fd_pr__res_xhigh_po_0p35 L=277
XM_OA od b tail vss sky130_fd_pr__nfet_01v8_lvt W=2 L=4 m=2
XM_OB vbp a tail vss sky130_fd_pr__nfet_01v8_lvt W=2 L=4 m=2
XM_OL1 od od vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=16 m=1
XM_OL2 vbp od vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=16 m=1
XC_C vbp vdd sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=1
* CASCODE BIAS
XM_PCB pcb pcb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 m=1
XR_PCB pcb vbpc vss sky130_fd_pr__res_xhigh_po_0p35 L=258.7
XM_NCB vbpc vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 m=1
* LADDER
XR_L1 vhi vmid vss sky130_fd_pr__res_xhigh_po_0p35 L=53.57
XR_L2 vmid vlo vss sky130_fd_pr__res_xhigh_po_0p35 L=53.57
XR_L3 vlo vos vss sky130_fd_pr__res_xhigh_po_0p35 L=43.07
XR_L4 vos vss vss sky130_fd_pr__res_xhigh_po_0p35 L=74.57
* START-UP
XM_SUP su vhi vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 m=1
XM_SUD su vhi vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 m=1
XM_SUI vbp su vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 m=1
XM_SUI2 vbpc su vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 m=1
.ends vco_bias

* vco_vi -- resistor-first voltage-to-current stage; its copies of the V-to-I current are tail and iref
.subckt vco_vi vdd vss vctrl vos vbp tail iref
* V-TO-I RESISTOR AND SINK
XR_VI vctrl vx vss sky130_fd_pr__res_xhigh_po_0p35 L={{ r_vi_l }}
XM_SINK vx vgn vss vss sky130_fd_pr__nfet_01v8 W={{ mir_w }} L={{ mir_l }} m={{ mir_m }}
* CHARGE PUMP COPIES
* M_TAIL sets the down current and M_REF the up mirror's reference.  Both are 1:1 copies of M_SINK and
* sit here with it so that the three are common-centroid, since their ratios set f and the duty.
XM_TAIL tail vgn vss vss sky130_fd_pr__nfet_01v8 W={{ mir_w }} L={{ mir_l }} m={{ mir_m }}
XM_REF iref vgn vss vss sky130_fd_pr__nfet_01v8 W={{ mir_w }} L={{ mir_l }} m={{ mir_m }}
* ERROR AMPLIFIER
XM_EATAIL ea vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=20 m=1
XM_EAP d1 vx ea vdd sky130_fd_pr__pfet_01v8 W=1 L=2 m=2
XM_EAN vgn vos ea vdd sky130_fd_pr__pfet_01v8 W=1 L=2 m=2
XM_EAL1 d1 d1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 m=1
XM_EAL2 vgn d1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 m=1
* MILLER CAPACITOR
XC_C vgn vx sky130_fd_pr__cap_mim_m3_1 W=22 L=22 m=1
.ends vco_vi

* vco_ota -- current-steering charge pump on the timing capacitor
.subckt vco_ota vdd vss iref tail q qb out
* UP MIRROR
XM_LD1 iref iref vdd vdd sky130_fd_pr__pfet_01v8 W={{ ota_ld_w }} L={{ ota_ld_l }} m={{ ota_ld_m }}
XM_LD2 up iref vdd vdd sky130_fd_pr__pfet_01v8 W={{ ota_ld_w }} L={{ ota_ld_l }} m={{ ota_ld_m }}
* STEERING
* Both currents always flow. q high sends the up current into out and the down current to vdd; q low
* sends the up current to vss and takes the down current from out.
XM_UPON out qb up vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 m=1
XM_UPOFF vss q up vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 m=1
XM_DNON out qb tail vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 m=1
XM_DNOFF vdd q tail vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 m=1
.ends vco_ota

* vco_cmp -- comparator with res_xhigh_po hysteresis; q is high while vcap is below x
.subckt vco_cmp vdd vss vcap vmid vhi vlo vbn q qb
* HYSTERESIS DIVIDER
XR_HYS1 vmid x vss sky130_fd_pr__res_xhigh_po_0p35 L={{ r_hys1_l }}
XR_HYS2 x vsw vss sky130_fd_pr__res_xhigh_po_0p35 L={{ r_hys2_l }}
* INPUT STAGE
* The pair is lvt: at the lower threshold (x near 0.6 V) a standard pair would leave the tail in
* triode at -40 C. The bleed sinks keep both diodes conducting, so dp and dn never rest near vdd.
XM_CTAIL ctail vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 m={{ cmp_tail_m }}
XM_INP dp x ctail vss sky130_fd_pr__nfet_01v8_lvt W={{ cmp_pair_w }} L=1 m=1
XM_INN dn vcap ctail vss sky130_fd_pr__nfet_01v8_lvt W={{ cmp_pair_w }} L=1 m=1
XM_LDP dp dp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 m=1
XM_LDN dn dn vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 m=1
XM_BLP dp vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 m=1
XM_BLN dn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 m=1
* OUTPUT STAGE
XM_OUTA na dp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 m={{ cmp_out_m }}
XM_OUTB o2 dn vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 m={{ cmp_out_m }}
XM_MRA na na vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 m=1
XM_MRB o2 na vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 m=1
* REGENERATION
* Two unit sinks hold o2 low for a pulse after q rises, so a kick on x as the threshold switches move
* cannot turn q back. The pulse ends when qdb, pulled down by one unit sink through the gate of M_FB2,
* passes its threshold, so the hold is gone before the next decision.
XM_FB o2 q fb2 vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 m=1
XM_FB2 fb2 qdb fb vss sky130_fd_pr__nfet_01v8 W=2 L=2 m=1
XM_FBS fb vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 m=2
XM_DLP qdb q vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=1 m=1
XM_DLN qdb q dls vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 m=1
XM_DLS dls vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 m=1
* INVERTERS
* At a slow upper decision o2 can rest at the inverter's threshold, and with q halfway both threshold
* switches conduct and short vhi to vlo, which lifts x back over vcap. M_I2NF holds sn up while q is
* high, so once q starts to fall the pull-down strengthens and q drops in one edge.
XM_I2P q o2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 m=1
XM_I2N q o2 sn vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=1
XM_I2NT sn o2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=1
XM_I2NF sn q vdd vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 m=1
XM_I3P qb q vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 m=1
XM_I3N qb q vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 m=1
* THRESHOLD SWITCHES
* lvt pfets: at 1.62 V and -40 C a standard pfet passing vhi (near 1 V) is barely on.
XM_SWHN vsw q vhi vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=1
XM_SWHP vsw qb vhi vdd sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.35 m=1
XM_SWLN vsw qb vlo vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=1
XM_SWLP vsw q vlo vdd sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.35 m=1
.ends vco_cmp

* vco -- voltage-controlled relaxation oscillator
.subckt vco vdd vss vctrl fout
Xbias vdd vss vbp vbn vos vlo vmid vhi vco_bias
Xvi vdd vss vctrl vos vbp tail iref vco_vi
Xota vdd vss iref tail q qb vcap vco_ota
Xcmp vdd vss vcap vmid vhi vlo vbn q qb vco_cmp
* TIMING CAPACITOR
XC_T vcap vss sky130_fd_pr__cap_mim_m3_1 W={{ c_t_w }} L={{ c_t_w }} m={{ c_t_m }}
* OUTPUT BUFFER
XM_BUF1P qb2 q vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 m=1
XM_BUF1N qb2 q vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 m=1
XM_BUF2P fout qb2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 m=1
XM_BUF2N fout qb2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=1
.ends vco
