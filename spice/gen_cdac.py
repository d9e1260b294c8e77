#!/usr/bin/env python3
"""Writes spice/cdac.spice: the top-plate-sampled differential CDAC of opampfreesar.

`make spice/cdac.spice` runs it; the output is committed and says that it is generated.

Per side (P and N alike): 8 split bits whose halves "a" and "b" hold 128, 64, ... 1 unit capacitors,
one LSB unit and the RS capacitor of 16 units: 2*255 + 1 + 16 = 527 units. Every unit is its own
cap_cmim instance of 2.5 x 2.5 um, so each group's area and perimeter are exactly N units' (review R2)
and each unit draws its own mismatch. ctl[i] = 1 puts group i's bottom plate at VREF (two inversions:
a VDD-domain input inverter, then the driver inverter between VREF and VSS).

ctl index, side offset o = 0 (P) or 18 (N): o+2k = half "a", o+2k+1 = half "b" of split bit k
(k = 0: 128-unit halves ... k = 7: 1-unit halves), o+16 = LSB unit, o+17 = RS capacitor.
"""

UNIT_W = UNIT_L = 2.5  # um; cap_cmim 2.5 x 2.5: 9.375 fF of area + 0.40 fF of perimeter = 9.78 fF (Cu)

# Driver sizes (um, L = 0.13) per group size in units, from char/tables/ron_*_ss_hot.csv:
# NMOS R*W = 1040 ohm*um at vs = 0, PMOS R*W = 3160 ohm*um at vs = 1.0 V (gate at 0, VREF source).
# Target R_on * C_group <= 0.3 ns at ss_hot: 128 units = 1.25 pF -> R <= 240 ohm -> Wn 4.3, Wp 13.
# Smaller groups scale with their capacitance, down to a floor that keeps edges under 0.1 ns.
DRIVER = {128: (4.4, 13.2), 64: (2.2, 6.6), 32: (1.1, 3.3), 16: (0.6, 1.8), 8: (0.4, 1.0),
          4: (0.3, 0.6), 2: (0.3, 0.6), 1: (0.3, 0.6)}
# VDD-domain input inverter that takes the logic's 0/VDD level and drives the driver's gates:
# driver gate load is about 0.6 fF/um (cgg/W at L 0.13, gmid_*_tt) x (Wn + Wp): 10 fF for the
# 128-unit driver; an inverter of Wn 0.6 um drives that in about 20 ps (inv_delay_tt).
BUFFER = {128: (0.6, 1.2), 64: (0.4, 0.8), 32: (0.3, 0.6)}
BUFFER_SMALL = (0.2, 0.4)
WIRE_TOP_FF = 40     # estimated top-plate routing over a 23 x 23 unit array (about 75 um across)
WIRE_BOTTOM_FF = 2   # estimated bottom-plate routing, per group, plus 0.15 fF per unit
# Top-plate equalizer (review R15): sized at ss_cold, mid-rail, where the transmission gate is weakest
# (see the comment written beside it below). Odd finger counts keep the two top plates' junctions equal.
EQ_WN, EQ_NGN = 20, 9   # um, fingers of about 2.2 um
EQ_WP, EQ_NGP = 80, 21  # um, fingers of about 3.8 um
EQ_INV1 = (2, 4)        # Wn, Wp of the inverter driving the PMOS gates (cgg 0.57 fF/um, gmid_pmos_ss_cold)
EQ_INV2 = (1, 2)        # Wn, Wp of the inverter driving the NMOS gates
# What the tables' conductance, integrated from a 1.1 V difference over 6.8 ns into 2.75 pF, leaves
# between the plates with these sizes (mV); benches/bootsw_stress.sp measures it (eq_residue_mv).
EQ_ESTIMATE_MV = {"ss_cold": 40, "ss_hot": 0.8, "tt": 0, "ff_hot": 0}
CREF_INSTANCES, CREF_SIDE = 4, 40.8  # 4 x cap_cmim 40.8 x 40.8 um = 4 x 2.50 pF = 10 pF (review R9)


def fingers(width):
    """Fingers of about 2.2 um or less: drain junctions shared, gate resistance short."""
    return max(1, round(width / 2.2))


def groups():
    """(ctl index within a side, name, units) of the 18 groups of one side."""
    out = []
    for k in range(8):
        units = 128 >> k
        out += [(2 * k, f"k{k}a", units), (2 * k + 1, f"k{k}b", units)]
    return out + [(16, "lsb", 1), (17, "rs", 16)]


def side(tag, top, offset):
    lines = [f"* ---- {tag} side: top plate {top}, ctl{offset}..ctl{offset + 17} ----"]
    for index, name, units in groups():
        ctl, bottom, gate = f"ctl{offset + index}", f"b{tag}_{name}", f"g{tag}_{name}"
        wn, wp = DRIVER[units]
        bn, bp = BUFFER.get(units, BUFFER_SMALL)
        ngn, ngp = fingers(wn), fingers(wp)
        lines += [
            f"* group {name}: {units} unit(s), ctl{offset + index} = 1 puts it at VREF",
            f"xbn{tag}_{name} {gate} {ctl} vss vss sg13_lv_nmos w={bn}u l=0.13u ng=1   "
            f"$ input inverter (VDD domain)",
            f"xbp{tag}_{name} {gate} {ctl} vdd vdd sg13_lv_pmos w={bp}u l=0.13u ng=1",
            f"xdn{tag}_{name} {bottom} {gate} vss vss sg13_lv_nmos w={wn}u l=0.13u ng={ngn}   "
            f"$ driver pull-down, R*C <= 0.3 ns at ss_hot",
            f"xdp{tag}_{name} {bottom} {gate} vref vref sg13_lv_pmos w={wp}u l=0.13u ng={ngp}   "
            f"$ driver pull-up from VREF (own well at VREF; off with gate at VDD > VREF)",
            f"xwb{tag}_{name} {bottom} vss cparasitic c={WIRE_BOTTOM_FF + 0.15 * units:.2f}f   "
            f"$ estimated bottom-plate wiring",
        ]
        lines += [f"xc{tag}_{name}_{n} {top} {bottom} cap_cmim w={UNIT_W}u l={UNIT_L}u" for n in range(units)]
    lines.append(f"xwt{tag} {top} vss cparasitic c={WIRE_TOP_FF}f   $ estimated top-plate wiring")
    return lines


def main():
    ports = "topp topn " + " ".join(f"ctl{i}" for i in range(36)) + " eq vref vdd vss"
    lines = [
        "* cdac: both half-arrays of opampfreesar on cap_cmim unit instances, the RS pair, bottom-plate",
        "* drivers on the VREF rail, the top-plate equalizer and CREF.",
        "* GENERATED by spice/gen_cdac.py (make spice/cdac.spice); edit the generator, not this file.",
        f".subckt cdac {ports}",
        *side("p", "topp", 0),
        *side("n", "topn", 18),
        "* ---- equalizer: shorts TOPP to TOPN during DONE (switches off), so every track starts from vcm ----",
        "* Transmission gate. When DONE starts the top plates are back at the last sample (0.05..1.15 V) and",
        "* converge on vcm (0.6 V), so the tail of the settling is at mid-rail, where at ss_cold (1.08 V)",
        "* R*W is 43.8 kohm*um (PMOS) and 1.1 Mohm*um (NMOS, Vgs 0.48 V) at 0.6 V, 184 and 138 kohm*um at",
        "* 0.54 V (ron_pmos_ss_cold, ron_nmos_ss_cold). The difference of the plates decays through R into",
        "* the two arrays in series (about 2.75 pF with the preamp); EQ is on for one clock (7.1 ns).",
        "* Integrating the tables' conductance from a 1.1 V difference over 6.8 ns leaves 0.42 V at ss_cold",
        f"* with a 2/4 um gate; with Wn {EQ_WN} / Wp {EQ_WP} um it leaves "
        + ", ".join(f"{mv:g} mV at {corner}" for corner, mv in EQ_ESTIMATE_MV.items()) + ";",
        "* benches/bootsw_stress.sp prints what is left (eq_residue_mv) against the row eq_residue.",
        "* Odd finger counts: the outer strips are one drain and one source, so both top plates carry the",
        "* same junction capacitance and its nonlinear charge cancels between the sides.",
        f"xeqi1 eqb eq vss vss sg13_lv_nmos w={EQ_INV1[0]}u l=0.13u ng=1   $ input inverter (VDD domain): drives the PMOS gates",
        f"xeqi2 eqb eq vdd vdd sg13_lv_pmos w={EQ_INV1[1]}u l=0.13u ng=1   $ about {0.57 * EQ_WP:.0f} fF of gate; Wn 2 um: 88 ps into 50 fF (inv_delay_ss_cold)",
        f"xeqi3 eqp eqb vss vss sg13_lv_nmos w={EQ_INV2[0]}u l=0.13u ng=1  $ second inverter: true-polarity NMOS gate drive",
        f"xeqi4 eqp eqb vdd vdd sg13_lv_pmos w={EQ_INV2[1]}u l=0.13u ng=1  $ about {0.57 * EQ_WN:.0f} fF of gate; Wn 1 um: 53 ps into 10 fF (inv_delay_ss_cold)",
        f"xeqn topp eqp topn vss sg13_lv_nmos w={EQ_WN}u l=0.13u ng={EQ_NGN}   $ conducts near the low end and at ss_hot (35 kohm*um at 0.54 V)",
        f"xeqp topp eqb topn vdd sg13_lv_pmos w={EQ_WP}u l=0.13u ng={EQ_NGP}   $ carries mid-rail at ss_cold: 43.8 kohm*um / {EQ_WP} um = {43800/EQ_WP:.0f} ohm at 0.6 V",
        f"* ---- CREF: {CREF_INSTANCES} x cap_cmim {CREF_SIDE} x {CREF_SIDE} um on VREF = 10 pF (review R9) ----",
        *(f"xcref{n} vref vss cap_cmim w={CREF_SIDE}u l={CREF_SIDE}u" for n in range(CREF_INSTANCES)),
        ".ends cdac",
    ]
    print("\n".join(lines))


if __name__ == "__main__":
    main()
