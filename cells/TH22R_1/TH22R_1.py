#!/usr/bin/env python3
"""TH22R_1 layout generator"""

from lullgate import table as rule_table
from lullgate.layout import Cell, command

NAME = "TH22R_1"
SITES = 12
NMOS_W, PMOS_W, KEEPER_W, KEEPER_L = 0.74, 1.12, 0.30, 1.50


def draw(table):
    Cell.check_devices(NAME, table, widths={"NMOS_W": NMOS_W, "PMOS_W": PMOS_W, "KEEPER_W": KEEPER_W},
                       lengths={"KEEPER_L": KEEPER_L})
    cell = Cell(NAME, table, SITES)
    cell.template()
    k = table.kit
    contact, to_gate, in_activ = k("Cnt_a"), k("Cnt_f"), k("Cnt_c")
    gate, gate_space, endcap, poly_to_activ = k("Gat_a"), k("Gat_b"), k("Gat_c"), k("Gat_d")
    on_poly, poly_to_contact_activ = k("Cnt_d"), k("Cnt_e")
    metal_space, endcap_metal, activ_space = k("M1_b"), k("M1_c1"), k("Act_b")
    long, short = k("V1_a") / 2 + k("V1_c1"), k("V1_a") / 2 + k("V1_c")
    pad = contact + 2 * on_poly
    strap = contact + 2 * endcap_metal
    half = strap / 2

    # Rows of the two diffusions
    (n_bottom, n_top), (p_bottom, p_top) = Cell.rows(NAME, table, NMOS_W, PMOS_W)
    n_rows = [n_bottom + in_activ + contact / 2, n_top - in_activ - contact / 2]
    p_rows = [p_bottom + in_activ + contact / 2, (p_bottom + p_top) / 2, p_top - in_activ - contact / 2]

    # Contact rows between the diffusions
    low = n_top + poly_to_contact_activ + contact / 2
    high = p_bottom - poly_to_contact_activ - contact / 2

    # Columns: rail | RESET_B | ZB (PMOS) | B | A | ZB (NMOS) | keeper | rail | inverter | Z
    x = {}
    x["rail0"] = table.own("side_margin_um") + in_activ + contact / 2
    x["RB"] = x["rail0"] + contact / 2 + to_gate + gate / 2
    x["zb_p"] = x["RB"] + gate / 2 + to_gate + contact / 2
    x["B"] = x["zb_p"] + contact / 2 + to_gate + gate / 2

    # Set the A pad on the high row a poly space from the B pad on the low row, corner to corner
    corner = cell.corner(gate_space, (high - pad / 2) - (low + pad / 2))
    x["A"] = x["B"] + max(pad / 2 + gate_space + gate / 2, pad + corner)
    a_contact = x["A"]

    # Run the A pin from a landing on the track left of its contact, past the contact to the least area
    a_pin_left = min(cell.track_left(a_contact) - long, a_contact - contact / 2 - endcap_metal)
    a_pin_right = max(a_contact + contact / 2 + endcap_metal, a_pin_left + cell.least(contact + endcap_metal, 0))
    x["zb_n"] = a_pin_right + metal_space + half
    keeper_left = x["zb_n"] + contact / 2 + in_activ + poly_to_activ
    keeper_right = keeper_left + KEEPER_L
    x["zb_k"] = keeper_right + poly_to_activ + in_activ + contact / 2
    zb_k_end = x["zb_k"] + contact / 2 + in_activ
    x["rail1"] = zb_k_end + activ_space + in_activ + contact / 2
    x["inv"] = x["rail1"] + contact / 2 + to_gate + gate / 2
    x["out"] = x["inv"] + gate / 2 + to_gate + contact / 2

    # Set the inverter pad left of its gate, so that ZB drops to it a Metal1 space from the Z strap
    inv_contact = x["out"] - half - metal_space - contact / 2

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

    # Z net, its strap wide enough for a Via1 landing across it on a track
    out_right = max(x["out"] + half, cell.track_right(x["out"] - half + short) + short)
    cell.metal(x["out"] - half, n_rows[0] - contact / 2, out_right, p_rows[2] + contact / 2)
    cell.metal(keeper_contact - contact / 2 - endcap_metal, low - contact / 2, x["out"], low + contact / 2)

    # Input pins
    pin_high = (high - contact / 2 - endcap_metal, high + contact / 2)
    rb_left = min(cell.track_left(x["RB"]) - long, x["RB"] - contact / 2 - endcap_metal)
    rb_right = max(x["RB"] + contact / 2 + endcap_metal, rb_left + cell.least(pin_high[1] - pin_high[0], 0))
    rb_pin = (rb_left, pin_high[0], rb_right, pin_high[1])
    b_pin = (cell.track_left(x["B"]) - short, n_rows[1] - contact / 2, x["B"] + contact / 2 + endcap_metal, low + contact / 2)
    a_pin = (a_pin_left, pin_high[0], a_pin_right, pin_high[1])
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
