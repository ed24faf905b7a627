"""The relaxation oscillator's period equation (derivation: the note *Period equation*).

An OTA drives +I_up or -I_dn into C; an inverting Schmitt trigger whose output
is V_mid +/- V_o, with R1 from its threshold node to V_mid and R2 from that node
to its output, switches at V_mid +/- V_o*R1/(R1+R2). The comparator's output
rises t_dr after the ramp crosses the low threshold and falls t_df after it
crosses the high one. The ramp overshoots each threshold by its slope times the
delay, so both ramps cross the same widened swing

    W_eff = 2*V_o*R1/(R1+R2) + (I_dn*t_dr + I_up*t_df)/C

and t_high = C*W_eff/I_up, t_low = C*W_eff/I_dn. With I_up = I_dn = I this is
f = 1/(1/f0 + 2*(t_dr + t_df)), f0 = I*(R1+R2)/(4*R1*C*V_o); the duty is
I_dn/(I_up + I_dn) whatever the delays. The current I is Gm*V_o: gm*V_o in the
OTA's linear regime, I_tail when the swing steers the whole tail current.
"""


def period_equation(c, r1, r2, v_o, i_up, i_dn=None, t_dr=0.0, t_df=0.0):
    """(f in Hz, duty as a fraction high) for SI inputs; i_dn defaults to i_up.

    c timing capacitor (F); r1 threshold node to V_mid, r2 threshold node to
    the output (ohm); v_o half swing of the comparator output (V); i_up, i_dn
    magnitudes of the charging and discharging currents (A); t_dr, t_df the
    comparator's rise and fall delays (s). The output is high while charging.
    """
    if i_dn is None:
        i_dn = i_up
    if min(c, r1, r2, v_o, i_up, i_dn) <= 0 or min(t_dr, t_df) < 0:
        raise ValueError("period_equation: c, r1, r2, v_o and the currents must be > 0, delays >= 0")
    w_eff = 2 * v_o * r1 / (r1 + r2) + (i_dn * t_dr + i_up * t_df) / c
    t_high = c * w_eff / i_up
    t_low = c * w_eff / i_dn
    return 1 / (t_high + t_low), t_high / (t_high + t_low)
