#!/usr/bin/env python3
"""TH23_1 layout generator"""

from lullgate import table as rule_table
from lullgate.layout import Cell, command

NAME = "TH23_1"
SITES = 12
NMOS_W, PMOS_W, KEEPER_W, KEEPER_L = 0.74, 1.12, 0.30, 1.00


def draw(table):
    Cell.check_devices(NAME, table, widths={"NMOS_W": NMOS_W, "PMOS_W": PMOS_W, "KEEPER_W": KEEPER_W},
                       lengths={"KEEPER_L": KEEPER_L})
    cell = Cell(NAME, table, SITES)
    cell.template()
    k = table.kit
    contact, to_gate, in_activ = k("Cnt_a"), k("Cnt_f"), k("Cnt_c")
    gate, gate_space, endcap, poly_to_activ = k("Gat_a"), k("Gat_b"), k("Gat_c"), k("Gat_d")
    on_poly, poly_to_contact_activ = k("Cnt_d"), k("Cnt_e")
    metal_space, endcap_metal = k("M1_b"), k("M1_c1")
    long, short = k("V1_a") / 2 + k("V1_c1"), k("V1_a") / 2 + k("V1_c")
    pad = contact + 2 * on_poly
    strap = contact + 2 * endcap_metal

    # Rows of the two diffusions
    (n_bottom, n_top), (p_bottom, p_top) = Cell.rows(NAME, table, NMOS_W, PMOS_W)
    n_rows = [n_bottom + in_activ + contact / 2, n_top - in_activ - contact / 2]
    p_rows = [p_bottom + in_activ + contact / 2, (p_bottom + p_top) / 2, p_top - in_activ - contact / 2]

    # Contact rows between the diffusions
    low = n_top + poly_to_contact_activ + contact / 2
    high = p_bottom - poly_to_contact_activ - contact / 2

    # Columns, left to right
    x = {}
    x["n0"] = table.own("side_margin_um") + in_activ + contact / 2
    x["A1"] = x["n0"] + contact / 2 + to_gate + gate / 2
    x["B1"] = x["A1"] + pad / 2 + gate_space + gate / 2
    x["n2"] = x["B1"] + gate / 2 + to_gate + contact / 2
    x["B2"] = x["n2"] + contact / 2 + to_gate + gate / 2
    x["C1"] = x["B2"] + gate + gate_space
    x["n4"] = x["C1"] + gate / 2 + to_gate + contact / 2
    x["C2"] = x["n4"] + contact / 2 + to_gate + gate / 2
    x["A2"] = x["C2"] + gate / 2 + gate_space + pad / 2
    a_pad_right = x["A2"] + contact / 2 + endcap_metal
    x["n6"] = a_pad_right + metal_space + strap / 2
    keeper_left = x["n6"] + contact / 2 + in_activ + poly_to_activ
    keeper_right = keeper_left + KEEPER_L
    x["rail"] = keeper_right + poly_to_activ + in_activ + contact / 2
    x["inv"] = x["rail"] + contact / 2 + to_gate + gate / 2
    inv_pad_left = keeper_right + gate_space
    inv_contact = inv_pad_left + on_poly + contact / 2
    x["out"] = inv_contact + contact / 2 + endcap_metal + metal_space + strap / 2
    x["out"] = max(x["out"], x["inv"] + gate / 2 + to_gate + contact / 2)

    # NMOS diffusion with the keeper neck
    n_neck = (n_top - KEEPER_W, n_top)
    cell.activ(x["n0"] - contact / 2 - in_activ, n_bottom, x["n6"] + contact / 2 + in_activ, n_top)
    cell.activ(x["n6"] + contact / 2 + in_activ, n_neck[0], x["rail"] - contact / 2 - in_activ, n_neck[1])
    cell.activ(x["rail"] - contact / 2 - in_activ, n_bottom, x["out"] + contact / 2 + in_activ, n_top)

    # PMOS diffusion with the keeper neck
    p_neck = (p_bottom, p_bottom + KEEPER_W)
    vdd_left = x["B2"] - gate / 2 - to_gate - contact / 2
    cell.activ(vdd_left - contact / 2 - in_activ, p_bottom, x["n6"] + contact / 2 + in_activ, p_top)
    cell.activ(x["n6"] + contact / 2 + in_activ, p_neck[0], x["rail"] - contact / 2 - in_activ, p_neck[1])
    cell.activ(x["rail"] - contact / 2 - in_activ, p_bottom, x["out"] + contact / 2 + in_activ, p_top)

    # Gates
    n_end, p_end = n_bottom - endcap, p_top + endcap
    stop_below_p = p_bottom - poly_to_activ
    for column in ("A1", "B1", "C1"):
        top = low + pad / 2 if column == "A1" else stop_below_p
        cell.poly(x[column] - gate / 2, n_end, x[column] + gate / 2, top)
    for column in ("B2", "C2", "A2", "inv"):
        cell.poly(x[column] - gate / 2, n_end, x[column] + gate / 2, p_end)
    cell.poly(keeper_left, n_neck[0] - endcap, keeper_right, p_neck[1] + endcap)

    # Input pads and bridges
    cell.poly(x["A1"] - pad / 2, low - pad / 2, x["A1"] + pad / 2, low + pad / 2)
    cell.poly(x["A2"] - pad / 2, low - pad / 2, x["A2"] + pad / 2, low + pad / 2)
    for first, second in (("B1", "B2"), ("C1", "C2")):
        cell.poly(x[first] - gate / 2, high - pad / 2, x[second] + gate / 2, high + pad / 2)
    cell.poly(inv_pad_left, high - pad / 2, inv_pad_left + pad, high + pad / 2)

    # Diffusion contacts
    for column, rows in (("n0", n_rows), ("n2", n_rows), ("n4", n_rows[:1]), ("n6", n_rows + p_rows),
                         ("rail", n_rows + p_rows), ("out", n_rows + p_rows)):
        for y in rows:
            cell.contact(x[column], y)
    for y in p_rows:
        cell.contact(vdd_left, y)

    # Gate contacts, B and C in the middle of their bridges
    b_contact, c_contact = x["n2"], x["n4"]
    keeper_contact = x["n6"] + strap / 2 + metal_space + endcap_metal + contact / 2
    for point in ((x["A1"], low), (x["A2"], low), (b_contact, high), (c_contact, high),
                  (keeper_contact, low), (inv_contact, high)):
        cell.contact(*point)

    # Supply straps
    half = strap / 2
    y_vss, y_vdd = table.measured("vss_rail_centre_um"), table.measured("vdd_rail_centre_um")
    cell.metal(x["n0"] - half, y_vss, x["n0"] + half, n_rows[1] + contact / 2)
    cell.metal(x["n4"] - half, y_vss, x["n4"] + half, n_rows[0] + contact / 2)
    cell.metal(x["rail"] - half, y_vss, x["rail"] + half, n_rows[1] + contact / 2)
    cell.metal(vdd_left - half, p_rows[0] - contact / 2, vdd_left + half, y_vdd)
    cell.metal(x["rail"] - half, p_rows[0] - contact / 2, x["rail"] + half, y_vdd)

    # ZB net
    cell.metal(x["n2"] - half, n_rows[0] - contact / 2, x["n2"] + half, n_rows[1] + contact / 2)
    cell.metal(x["n2"] - half, n_rows[1] - contact / 2, x["n6"] + half, n_rows[1] + contact / 2)
    cell.metal(x["n6"] - half, n_rows[0] - contact / 2, x["n6"] + half, p_rows[2] + contact / 2)
    cell.metal(x["n6"] - half, high - contact / 2, inv_contact + contact / 2 + endcap_metal, high + contact / 2)

    # Z net, its strap wide enough for a Via1 landing across it on a track
    out_right = max(x["out"] + half, cell.track_right(x["out"] - half + short) + short)
    cell.metal(x["out"] - half, n_rows[0] - contact / 2, out_right, p_rows[2] + contact / 2)
    cell.metal(keeper_contact - contact / 2 - endcap_metal, low - contact / 2, x["out"], low + contact / 2)

    # A net and its pin
    a_left = x["A1"] - contact / 2 - endcap_metal
    cell.metal(a_left, low - contact / 2, a_pad_right, low + contact / 2)
    a_pin_left, a_pin_right = min(cell.track_left(x["A1"]) - long, a_left), x["A1"] + contact / 2 + endcap_metal
    a_pin = (a_pin_left, low - contact / 2, a_pin_right, low - contact / 2 + cell.least(a_pin_right - a_pin_left, 2 * short))
    cell.metal(*a_pin)
    cell.track_pin("A", *a_pin)

    # B and C pins from the contact to a landing on the next track, widened to the least area
    pin_bottom, pin_top = high - contact / 2 - endcap_metal, high + contact / 2

    def pin_box(centre):
        right = max(centre + contact / 2 + endcap_metal, cell.track_right(centre) + long)
        left = min(centre - contact / 2 - endcap_metal, right - cell.least(pin_top - pin_bottom, 0))
        return left, pin_bottom, right, pin_top

    b_pin, c_pin = pin_box(b_contact), pin_box(c_contact)
    for net, box in (("B", b_pin), ("C", c_pin)):
        cell.metal(*box)
        cell.track_pin(net, *box)

    # Output pin
    cell.track_pin("Z", x["out"] - half, low - contact / 2, out_right, high + contact / 2)

    # Internal nodes for the decks
    cell.node("ZB", x["n6"], (low + high) / 2)
    cell.node("nab", (x["A1"] + x["B1"]) / 2, (n_bottom + n_top) / 2)
    cell.node("nbc", (x["B2"] + x["C1"]) / 2, (n_bottom + n_top) / 2)
    cell.node("nca", (x["C2"] + x["A2"]) / 2, (n_bottom + n_top) / 2)
    cell.node("pr1", (x["B2"] + x["C2"]) / 2, (p_bottom + p_top) / 2)
    cell.node("pr2", (x["C2"] + x["A2"]) / 2, (p_bottom + p_top) / 2)
    return cell



if __name__ == "__main__":
    rule_table.main_guard(lambda: command(NAME, draw))
