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

## Where each row stands

`signoff run signoff/vco.toml` in `CI=true bash .ci/run` on a clean clone of commit 99d0e9c (SIGNOFF
OPEN, exit 0): every binding row is met on the schematic at the nine corner-temperatures (kit reading,
as signoff simulates); the rows themselves stay open because the whole oscillator has no layout yet.

| row | limit | worst on the schematic | where |
|---|---|---|---|
| supply_current | ≤ 10 µA | 2.62 µA | ff 85 °C |
| f_at_vctrl_min | ≤ 60 kHz | 51.8 kHz | ff −40 °C |
| f_at_vctrl_max | ≥ 140 kHz | 164.5 kHz | ss 85 °C |
| linearity | ≤ 2 % | 1.78 % | ff −40 °C |
| duty_min | ≥ 45 % | 48.46 % | ss −40 °C |
| duty_max | ≤ 55 % | 49.29 % | ss 85 °C |
| supply_shift | ≤ 3 % | 2.32 % | ss −40 °C |
| duty_mc_min (30 samples, tt) | ≥ 45 % | 48.00 % | sample 20 |
| duty_mc_max (30 samples, tt) | ≤ 55 % | 50.38 % | sample 30 |
| startup | ≤ 200 µs | 52.8 µs | ss −40 °C |
| area | ≤ 40 000 µm² | not measured: no layout of the whole oscillator | — |
| mc_sigma (stretch) | ≤ 0.03 | 0.0336: not met | tt, 30 samples |
| temp_drift (stretch) | ≤ 100 ppm/°C | not measured: no drift bench | — |
| period_jitter (stretch) | ≤ 1000 ppm | not measured: no jitter bench | — |

In the silicon reading (the resistors' card slope restored, which signoff does not simulate) the
sizing run of reports/size-vco.md found the frequency rows tighter: f_at_vctrl_max 143.5 kHz at ss
−40 °C and f_at_vctrl_min 57.6 kHz at ff 85 °C, both met (with the benches of commit 9a1a7e4).
