#!/usr/bin/env python3
"""TH34W2_1 layout generator"""

from lullgate import table as rule_table
from lullgate.layout import Cell, command

NAME = "TH34W2_1"
SITES = 15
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
    metal_space, endcap_metal = k("M1_b"), k("M1_c1")
    long, short = k("V1_a") / 2 + k("V1_c1"), k("V1_a") / 2 + k("V1_c")
    pad = contact + 2 * on_poly
    strap = contact + 2 * endcap_metal
    half = strap / 2
    pad_pitch = pad / 2 + gate_space + gate / 2

    # Rows of the two diffusions
    (n_bottom, n_top), (p_bottom, p_top) = Cell.rows(NAME, table, NMOS_W, PMOS_W)
    n_rows = [n_bottom + in_activ + contact / 2, n_top - in_activ - contact / 2]
    p_rows = [p_bottom + in_activ + contact / 2, (p_bottom + p_top) / 2, p_top - in_activ - contact / 2]
    bottom_row = (p_rows[0] - contact / 2, p_rows[0] + contact / 2)

    # Contact rows between the diffusions
    low = n_top + poly_to_contact_activ + contact / 2
    high = p_bottom - poly_to_contact_activ - contact / 2

    # Columns: ZB [B] [C] [D] VSS [D] n1 [C] VSS [B] n1 [A] ZB [keeper] rail [inverter] Z
    x = {}
    x["zb0"] = table.own("side_margin_um") + in_activ + contact / 2
    x["B1"] = x["zb0"] + half + metal_space + half

    # Set the C pad on the low row a poly space from the B pad on the high row, corner to corner
    corner = cell.corner(gate_space, (high - pad / 2) - (low + pad / 2))
    x["C1"] = x["B1"] + max(pad_pitch, pad + corner)
    x["D1"] = x["C1"] + pad_pitch
    x["vss3"] = x["D1"] + gate / 2 + to_gate + contact / 2
    x["D2"] = x["vss3"] + contact / 2 + to_gate + gate / 2
    x["n4"] = x["D2"] + gate / 2 + to_gate + contact / 2
    x["C2"] = x["n4"] + contact / 2 + to_gate + gate / 2
    x["vss5"] = x["C2"] + gate / 2 + to_gate + contact / 2
    x["B2"] = x["vss5"] + contact / 2 + to_gate + gate / 2
    x["n6"] = x["B2"] + gate / 2 + to_gate + contact / 2
    x["A"] = x["n6"] + contact / 2 + to_gate + gate / 2
    a_pad_right = x["A"] + contact / 2 + endcap_metal
    x["zb7"] = a_pad_right + metal_space + half
    keeper_left = x["zb7"] + contact / 2 + in_activ + poly_to_activ
    keeper_right = keeper_left + KEEPER_L
    x["rail"] = keeper_right + poly_to_activ + in_activ + contact / 2
    x["inv"] = x["rail"] + contact / 2 + to_gate + gate / 2
    inv_pad_left = keeper_right + gate_space
    inv_contact = inv_pad_left + on_poly + contact / 2
    x["out"] = max(inv_contact + contact / 2 + endcap_metal + metal_space + half,
                   x["inv"] + gate / 2 + to_gate + contact / 2)

    # NMOS diffusion with the keeper neck
    n_neck = (n_top - KEEPER_W, n_top)
    cell.activ(x["zb0"] - contact / 2 - in_activ, n_bottom, x["zb7"] + contact / 2 + in_activ, n_top)
    cell.activ(x["zb7"] + contact / 2 + in_activ, n_neck[0], x["rail"] - contact / 2 - in_activ, n_neck[1])
    cell.activ(x["rail"] - contact / 2 - in_activ, n_bottom, x["out"] + contact / 2 + in_activ, n_top)

    # PMOS diffusion from the VDD contact over the first D gate, with the keeper neck
    p_neck = (p_bottom, p_bottom + KEEPER_W)
    p_left = x["vss3"] - contact / 2 - in_activ
    cell.activ(p_left, p_bottom, x["zb7"] + contact / 2 + in_activ, p_top)
    cell.activ(x["zb7"] + contact / 2 + in_activ, p_neck[0], x["rail"] - contact / 2 - in_activ, p_neck[1])
    cell.activ(x["rail"] - contact / 2 - in_activ, p_bottom, x["out"] + contact / 2 + in_activ, p_top)

    # Gates
    n_end, p_end = n_bottom - endcap, p_top + endcap
    cell.poly(x["B1"] - gate / 2, n_end, x["B1"] + gate / 2, high + pad / 2)
    cell.poly(x["C1"] - gate / 2, n_end, x["C1"] + gate / 2, low + pad / 2)
    for column in ("D2", "C2", "B2", "A", "inv"):
        cell.poly(x[column] - gate / 2, n_end, x[column] + gate / 2, p_end)
    cell.poly(keeper_left, n_neck[0] - endcap, keeper_right, p_neck[1] + endcap)

    # Input pads
    for column, row in (("B1", high), ("C1", low), ("C2", low), ("B2", high), ("A", low)):
        cell.poly(x[column] - pad / 2, row - pad / 2, x[column] + pad / 2, row + pad / 2)
    cell.poly(inv_pad_left, high - pad / 2, inv_pad_left + pad, high + pad / 2)

    # D: the short gate rises into a strip that joins the long one and climbs to a pad clear of the PMOS
    strip = (low + pad / 2 + gate_space, low + pad / 2 + gate_space + gate)
    d_riser = x["C1"]
    d_pad_y = bottom_row[1] + metal_space + contact / 2 + endcap_metal
    cell.poly(x["D1"] - gate / 2, n_end, x["D1"] + gate / 2, strip[1])
    cell.poly(d_riser - gate / 2, strip[0], x["D2"] + gate / 2, strip[1])
    cell.poly(d_riser - gate / 2, strip[0], d_riser + gate / 2, d_pad_y)
    cell.poly(d_riser - pad / 2, d_pad_y - pad / 2, d_riser + pad / 2, d_pad_y + pad / 2)

    # Diffusion contacts
    for column, rows in (("zb0", n_rows), ("vss3", n_rows[:1] + p_rows[1:]), ("n4", n_rows[1:]),
                         ("vss5", n_rows[:1]), ("n6", n_rows[1:]), ("zb7", n_rows + p_rows),
                         ("rail", n_rows + p_rows), ("out", n_rows + p_rows)):
        for y in rows:
            cell.contact(x[column], y)

    # Gate contacts
    keeper_contact = x["zb7"] + half + metal_space + endcap_metal + contact / 2
    for point in ((x["B1"], high), (x["C1"], low), (x["C2"], low), (x["B2"], high), (x["A"], low),
                  (d_riser, d_pad_y), (keeper_contact, low), (inv_contact, high)):
        cell.contact(*point)

    # Supply straps
    y_vss, y_vdd = table.measured("vss_rail_centre_um"), table.measured("vdd_rail_centre_um")
    for column, top in (("vss3", n_rows[0]), ("vss5", n_rows[0]), ("rail", n_rows[1])):
        cell.metal(x[column] - half, y_vss, x[column] + half, top + contact / 2)
    for column, bottom in (("vss3", p_rows[1]), ("rail", p_rows[0])):
        cell.metal(x[column] - half, bottom - contact / 2, x[column] + half, y_vdd)

    # n1 along the NMOS top row
    cell.metal(x["n4"] - half, n_rows[1] - contact / 2, x["n6"] + half, n_rows[1] + contact / 2)

    # ZB: both NMOS ends joined along the PMOS bottom row, then to the inverter
    cell.metal(x["zb0"] - half, n_rows[0] - contact / 2, x["zb0"] + half, bottom_row[1])
    cell.metal(x["zb0"] - half, bottom_row[0], x["zb7"] + half, bottom_row[1])
    cell.metal(x["zb7"] - half, n_rows[0] - contact / 2, x["zb7"] + half, p_rows[2] + contact / 2)
    cell.metal(x["zb7"] - half, high - contact / 2, inv_contact + contact / 2 + endcap_metal, high + contact / 2)

    # Z net, its strap wide enough for a Via1 landing across it on a track
    out_right = max(x["out"] + half, cell.track_right(x["out"] - half + short) + short)
    cell.metal(x["out"] - half, n_rows[0] - contact / 2, out_right, p_rows[2] + contact / 2)
    cell.metal(keeper_contact - contact / 2 - endcap_metal, low - contact / 2, x["out"], low + contact / 2)

    # B and C links between their two gates
    cell.metal(x["B1"] - contact / 2 - endcap_metal, high - contact / 2, x["B2"] + contact / 2 + endcap_metal, high + contact / 2)
    cell.metal(x["C1"] - contact / 2 - endcap_metal, low - contact / 2, x["C2"] + contact / 2 + endcap_metal, low + contact / 2)

    # Input pins
    b_track, c_track = cell.track_right(x["C2"]), cell.track_right(x["vss3"])
    a_track, d_track = cell.track_left(x["n6"]), cell.track_left(d_riser)
    b_pin = (b_track - long, high + contact / 2 - 2 * short, b_track + long, high + contact / 2)
    c_pin = (c_track - long, low + contact / 2 - 2 * short, c_track + long, low + contact / 2)
    a_pin = (a_track - long, low - contact / 2, a_pad_right, low - contact / 2 + 2 * short)
    d_pin = (d_track - long, d_pad_y - contact / 2 - endcap_metal, d_riser + contact / 2 + endcap_metal,
             d_pad_y - contact / 2 - endcap_metal + 2 * short)
    for net, box in (("A", a_pin), ("B", b_pin), ("C", c_pin), ("D", d_pin)):
        cell.metal(*box)
        cell.track_pin(net, *box)

    # Output pin
    cell.track_pin("Z", x["out"] - half, low - contact / 2, out_right, high + contact / 2)

    # Internal nodes for the decks
    middle_n, middle_p = (n_bottom + n_top) / 2, (p_bottom + p_top) / 2
    cell.node("ZB", x["zb7"], (low + high) / 2)
    cell.node("n1", (x["n4"] + x["n6"]) / 2, n_rows[1])
    cell.node("nx", (x["B1"] + x["C1"]) / 2, middle_n)
    cell.node("ny", (x["C1"] + x["D1"]) / 2, middle_n)
    cell.node("p1", x["n4"], middle_p)
    cell.node("p2", x["vss5"], middle_p)
    cell.node("p3", x["n6"], middle_p)
    return cell



if __name__ == "__main__":
    rule_table.main_guard(lambda: command(NAME, draw))
