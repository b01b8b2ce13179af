#!/usr/bin/env python3
"""TH22R_1 layout generator"""

from lullgate import table as rule_table
from lullgate.layout import Cell, command

NAME = "TH22R_1"
SITES = 12
NMOS_W, PMOS_W, KEEPER_W, KEEPER_L = 0.74, 1.12, 0.30, 1.50


def draw(table):
    cell = Cell(NAME, table, SITES)
    cell.template()
    k = table.kit
    contact, to_gate, in_activ = k("Cnt_a"), k("Cnt_f"), k("Cnt_c")
    gate, gate_space, endcap, poly_to_activ = k("Gat_a"), k("Gat_b"), k("Gat_c"), k("Gat_d")
    on_poly, poly_to_contact_activ = k("Cnt_d"), k("Cnt_e")
    metal_space, endcap_metal, activ_space = k("M1_b"), k("M1_c1"), k("Act_b")
    pad = contact + 2 * on_poly
    strap = contact + 2 * endcap_metal
    half = strap / 2

    # Rows of the two diffusions
    n_bottom = 0.49
    n_top = n_bottom + NMOS_W
    p_bottom = table.measured("nwell_bottom_um") + k("NW_c")
    p_top = p_bottom + PMOS_W
    n_rows = [n_bottom + in_activ + contact / 2, n_top - in_activ - contact / 2]
    p_rows = [p_bottom + in_activ + contact / 2, (p_bottom + p_top) / 2, p_top - in_activ - contact / 2]

    # Contact rows between the diffusions
    low = n_top + poly_to_contact_activ + contact / 2
    high = p_bottom - poly_to_contact_activ - contact / 2

    # Columns: rail | RESET_B | ZB (PMOS) | B | A | ZB (NMOS) | keeper | rail | inverter | Z
    x = {}
    x["rail0"] = 0.20 + in_activ + contact / 2
    x["RB"] = x["rail0"] + contact / 2 + to_gate + gate / 2
    x["zb_p"] = x["RB"] + gate / 2 + to_gate + contact / 2
    x["B"] = x["zb_p"] + contact / 2 + to_gate + gate / 2
    x["A"] = x["B"] + 0.485
    a_contact = x["A"]
    a_pin_right = a_contact + contact / 2 + endcap_metal
    x["zb_n"] = a_pin_right + metal_space + half
    keeper_left = x["zb_n"] + contact / 2 + in_activ + poly_to_activ
    keeper_right = keeper_left + KEEPER_L
    x["zb_k"] = keeper_right + poly_to_activ + in_activ + contact / 2
    zb_k_end = x["zb_k"] + contact / 2 + in_activ
    x["rail1"] = zb_k_end + activ_space + in_activ + contact / 2
    x["inv"] = x["rail1"] + contact / 2 + to_gate + gate / 2
    inv_contact = x["inv"] - 0.10
    x["out"] = max(x["inv"] + gate / 2 + to_gate + contact / 2, inv_contact + contact / 2 + metal_space + half)

    # NMOS diffusion: VSS [RESET_B] [B] [A] ZB [keeper] VSS [inverter] Z
    n_neck = (n_top - KEEPER_W, n_top)
    n_left = x["rail0"] - contact / 2 - in_activ
    cell.activ(n_left, n_bottom, x["zb_n"] + contact / 2 + in_activ, n_top)
    cell.activ(x["zb_n"] + contact / 2 + in_activ, n_neck[0], keeper_right + poly_to_activ, n_neck[1])
    cell.activ(keeper_right + poly_to_activ, n_bottom, x["out"] + contact / 2 + in_activ, n_top)

    # PMOS diffusion: VDD [RESET_B] ZB [B] [A] VDD [keeper] ZB, then VDD [inverter] Z
    p_neck = (p_bottom, p_bottom + KEEPER_W)
    cell.activ(n_left, p_bottom, x["zb_n"] + contact / 2 + in_activ, p_top)
    cell.activ(x["zb_n"] + contact / 2 + in_activ, p_neck[0], keeper_right + poly_to_activ, p_neck[1])
    cell.activ(keeper_right + poly_to_activ, p_neck[0], zb_k_end, p_neck[1])
    cell.activ(x["rail1"] - contact / 2 - in_activ, p_bottom, x["out"] + contact / 2 + in_activ, p_top)

    # Gates
    n_end, p_end = n_bottom - endcap, p_top + endcap
    for column in ("RB", "B", "A", "inv"):
        cell.poly(x[column] - gate / 2, n_end, x[column] + gate / 2, p_end)
    cell.poly(keeper_left, n_neck[0] - endcap, keeper_right, p_neck[1] + endcap)

    # Gate pads
    cell.poly(x["RB"] - pad / 2, high - pad / 2, x["RB"] + pad / 2, high + pad / 2)
    cell.poly(x["B"] - pad / 2, low - pad / 2, x["B"] + pad / 2, low + pad / 2)
    cell.poly(a_contact - pad / 2, high - pad / 2, a_contact + pad / 2, high + pad / 2)
    cell.poly(inv_contact - pad / 2, high - pad / 2, inv_contact + pad / 2, high + pad / 2)

    # Diffusion contacts
    for column, rows in (("rail0", n_rows[:1] + p_rows), ("zb_p", p_rows), ("zb_n", n_rows + p_rows[1:]),
                         ("zb_k", p_rows[:1]), ("rail1", n_rows + p_rows[1:]), ("out", n_rows + p_rows)):
        for y in rows:
            cell.contact(x[column], y)

    # Gate contacts
    keeper_contact = x["zb_n"] + half + metal_space + endcap_metal + contact / 2
    for point in ((x["RB"], high), (x["B"], low), (a_contact, high), (keeper_contact, low), (inv_contact, high)):
        cell.contact(*point)

    # Supply straps
    y_vss, y_vdd = table.measured("vss_rail_centre_um"), table.measured("vdd_rail_centre_um")
    cell.metal(x["rail0"] - half, y_vss, x["rail0"] + half, n_rows[0] + contact / 2)
    cell.metal(x["rail1"] - half, y_vss, x["rail1"] + half, n_rows[1] + contact / 2)
    cell.metal(x["rail0"] - half, p_rows[0] - contact / 2, x["rail0"] + half, y_vdd)
    cell.metal(x["zb_n"] - half, p_rows[1] - contact / 2, x["zb_n"] + half, y_vdd)
    cell.metal(x["rail1"] - half, p_rows[1] - contact / 2, x["rail1"] + half, y_vdd)

    # ZB net: the NMOS drain rises to a line along the PMOS bottom row
    bottom_row = (p_rows[0] - contact / 2, p_rows[0] + contact / 2)
    cell.metal(x["zb_p"] - half, bottom_row[0], x["zb_p"] + half, p_rows[2] + contact / 2)
    cell.metal(x["zb_n"] - half, n_rows[0] - contact / 2, x["zb_n"] + half, bottom_row[1])
    cell.metal(x["zb_p"] - half, bottom_row[0], inv_contact + contact / 2, bottom_row[1])
    cell.metal(inv_contact - contact / 2, high - contact / 2 - endcap_metal, inv_contact + contact / 2, bottom_row[1])

    # Z net
    out_right = x["out"] + half + 0.35
    cell.metal(x["out"] - half, n_rows[0] - contact / 2, out_right, p_rows[2] + contact / 2)
    cell.metal(keeper_contact - contact / 2 - endcap_metal, low - contact / 2, x["out"], low + contact / 2)

    # Input pins
    pin_high = (high - contact / 2 - endcap_metal, high + contact / 2)
    rb_pin = (x["RB"] - contact / 2 - endcap_metal - 0.14, pin_high[0], x["RB"] + contact / 2 + endcap_metal + 0.03, pin_high[1])
    b_pin = (x["B"] - contact / 2 - 0.18, n_rows[1] - contact / 2, x["B"] + contact / 2 + endcap_metal, low + contact / 2)
    a_pin = (x["B"] + gate / 2 + 0.115, pin_high[0], a_pin_right, pin_high[1])
    for net, box in (("RESET_B", rb_pin), ("B", b_pin), ("A", a_pin)):
        cell.metal(*box)
        cell.track_pin(net, *box)

    # Output pin
    cell.track_pin("Z", x["out"] - half, low - contact / 2, out_right, high + contact / 2)

    # Internal nodes for the decks
    cell.node("ZB", x["zb_n"], (low + high) / 2)
    cell.node("ns1", (x["RB"] + x["B"]) / 2, (n_bottom + n_top) / 2)
    cell.node("ns2", (x["B"] + x["A"]) / 2, (n_bottom + n_top) / 2)
    cell.node("pr1", (x["B"] + x["A"]) / 2, (p_bottom + p_top) / 2)
    return cell



if __name__ == "__main__":
    rule_table.main_guard(lambda: command(NAME, draw))
