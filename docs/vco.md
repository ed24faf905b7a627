# The oscillator `vco`

A voltage-controlled relaxation oscillator on SKY130 that turns the biopotential amplifier's output
VCTRL (0.5 … 1.3 V) into a square wave for a counter. Cells (SPICE under cells/, written by
`gibsize size` from the template designs/vco/vco.spice.j2; each cell's header gives its purpose,
operating point, headroom and hand calculation):

| cell | ports | what it does |
|---|---|---|
| vco_bias | vdd vss vbp vbn vos vlo vmid vhi | pnp_05v5 current-mode bandgap (Banba) with cascoded pfet sources and a start-up inverter; one res_xhigh_po ladder gives vos ≈ 0.35, vlo ≈ 0.55, vmid ≈ 0.80, vhi ≈ 1.05 V as length ratios times a bandgap voltage |
| vco_vi | vdd vss vctrl vos vbp vgn | resistor-first V-to-I: VCTRL touches only R_VI; a pfet-input error amplifier holds R_VI's far end at vos by driving the sink M_SINK, whose gate vgn sets the OTA's tail (Miller-compensated, C_C) |
| vco_ota | vdd vss vgn inp inn out | nfet pair fully steered by vsw = vhi or vlo against vmid: a current switch of ± I_T into the timing capacitor; pfet mirror load |
| vco_cmp | vdd vss vcap vmid vhi vlo vbn vsw q | inverting Schmitt trigger: 5T first stage, common-source second stage (the mirror's twin, tripping at the first stage's balance point), inverters, transmission gates putting vsw at vhi or vlo, res_xhigh_po divider R_HYS1/R_HYS2 |
| vco | vdd vss vctrl fout | the four cells, the cap_mim_m3_1 timing capacitor C_T and a two-inverter output buffer |

f = I_T / (2·C·W) before the comparator's delays, with I_T = (VCTRL − V_os)/R_VI and the threshold
window W set by the divider across the ladder (the project's note *Period equation of the relaxation
oscillator*).

**Load on VCTRL** (what the amplifier that drives it sees): VCTRL sinks (VCTRL − V_os)/R_VI into vx,
held at V_os ≈ 0.35 V: a resistor R_VI to a 0.35 V source, plus the resistor's capacitance to the
substrate. The value of R_VI is in cells/vco_vi.spice (generated); its lowest value is at the ff corner
(R_sheet − 15 %).

Layouts: vco_ota and vco_cmp are drawn from Python as Magic Tcl (`make views`) and pass signoff's drc
(Magic and KLayout) and lvs; the bias core, the V-to-I, C_T, the buffer and the top are not laid out
yet, so every row is judged on the schematic (signoff's ROW/schematic items) and the rows themselves
stay open in signoff/pending.
