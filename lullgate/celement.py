"""C-element layout of the THnn gates"""

import math

from .layout import Cell

NMOS_W, PMOS_W, KEEPER_W = 0.74, 1.12, 0.30


def draw(name, table, sites, inputs, fingers, keeper_l):
    """A THnn gate: every input in series in both networks, a keeper of keeper_l, an inverter of one or two fingers."""
    Cell.check_devices(name, table, widths={"NMOS_W": NMOS_W, "PMOS_W": PMOS_W, "KEEPER_W": KEEPER_W},
                       lengths={"KEEPER_L": keeper_l})
    cell = Cell(name, table, sites)
    cell.template()
    k = table.kit
    contact, to_gate, in_activ = k("Cnt_a"), k("Cnt_f"), k("Cnt_c")
    gate, gate_space, endcap, poly_to_activ = k("Gat_a"), k("Gat_b"), k("Gat_c"), k("Gat_d")
    on_poly, poly_to_contact_activ = k("Cnt_d"), k("Cnt_e")
    metal_space, endcap_metal = k("M1_b"), k("M1_c1")
    landing = k("V1_a") / 2 + k("V1_c1")
    pitch = table.measured("pin_track_pitch_um")
    pad = contact + 2 * on_poly
    strap = contact + 2 * endcap_metal
    half = strap / 2

    # Rows of the two diffusions
    (n_bottom, n_top), (p_bottom, p_top) = Cell.rows(name, table, NMOS_W, PMOS_W)
    n_rows = [n_bottom + in_activ + contact / 2, n_top - in_activ - contact / 2]
    p_rows = [p_bottom + in_activ + contact / 2, (p_bottom + p_top) / 2, p_top - in_activ - contact / 2]

    # Contact rows between the diffusions, taken in turn by the inputs
    low = n_top + poly_to_contact_activ + contact / 2
    high = p_bottom - poly_to_contact_activ - contact / 2
    rows = [low if at % 2 == 0 else high for at in range(len(inputs))]

    # Columns: rail | inputs | ZB | keeper | rail | inverter | Z, then | inverter | rail for a second finger
    x = {}
    x["rail0"] = table.own("side_margin_um") + in_activ + contact / 2
    x[inputs[0]] = x["rail0"] + contact / 2 + to_gate + gate / 2

    # Set the first pad left of its gate, so that the second pad fits at the least gate pitch
    first_contact = x[inputs[0]] + gate / 2 - pad / 2
    x[inputs[1]] = x[inputs[0]] + gate / 2 + gate_space + pad / 2
    for before, pin in zip(inputs[1:], inputs[2:]):
        x[pin] = x[before] + pad + gate_space
    x["zb"] = x[inputs[-1]] + contact / 2 + endcap_metal + metal_space + half
    keeper_left = x["zb"] + contact / 2 + in_activ + poly_to_activ
    keeper_right = keeper_left + keeper_l
    x["rail1"] = keeper_right + poly_to_activ + in_activ + contact / 2
    x["inv"] = x["rail1"] + contact / 2 + to_gate + gate / 2
    inv_pad_left = keeper_right + gate_space
    inv_contact = inv_pad_left + on_poly + contact / 2
    x["out"] = max(inv_contact + contact / 2 + endcap_metal + metal_space + half,
                   x["inv"] + gate / 2 + to_gate + contact / 2)
    inverters, rails, last = ["inv"], ["rail0", "rail1"], "out"
    if fingers == 2:
        x["inv2"] = x["out"] + contact / 2 + to_gate + gate / 2
        x["rail2"] = x["inv2"] + gate / 2 + to_gate + contact / 2
        inverters, rails, last = ["inv", "inv2"], ["rail0", "rail1", "rail2"], "rail2"
    elif fingers != 1:
        raise ValueError(f"{name}: an output inverter of {fingers} fingers is not drawn")

    # NMOS diffusion with the keeper neck
    n_neck = (n_top - KEEPER_W, n_top)
    left, zb_end = x["rail0"] - contact / 2 - in_activ, x["zb"] + contact / 2 + in_activ
    rail_start, right = x["rail1"] - contact / 2 - in_activ, x[last] + contact / 2 + in_activ
    cell.activ(left, n_bottom, zb_end, n_top)
    cell.activ(zb_end, n_neck[0], rail_start, n_neck[1])
    cell.activ(rail_start, n_bottom, right, n_top)

    # PMOS diffusion with the keeper neck
    p_neck = (p_bottom, p_bottom + KEEPER_W)
    cell.activ(left, p_bottom, zb_end, p_top)
    cell.activ(zb_end, p_neck[0], rail_start, p_neck[1])
    cell.activ(rail_start, p_bottom, right, p_top)

    # Gates
    n_end, p_end = n_bottom - endcap, p_top + endcap
    for column in list(inputs) + inverters:
        cell.poly(x[column] - gate / 2, n_end, x[column] + gate / 2, p_end)
    cell.poly(keeper_left, n_neck[0] - endcap, keeper_right, p_neck[1] + endcap)

    # Gate pads, and the inverter pad bridged to its second finger
    contacts = [first_contact] + [x[pin] for pin in inputs[1:]]
    for centre, row in zip(contacts, rows):
        cell.poly(centre - pad / 2, row - pad / 2, centre + pad / 2, row + pad / 2)
    cell.poly(inv_pad_left, high - pad / 2, x[inverters[-1]] + gate / 2 if fingers == 2 else inv_pad_left + pad, high + pad / 2)

    # Diffusion contacts
    for column in ["rail0", "zb"] + rails[1:2] + ["out"] + rails[2:]:
        for y in (n_rows[:1] + p_rows if column == "rail0" else n_rows + p_rows):
            cell.contact(x[column], y)

    # Gate contacts
    keeper_contact = x["zb"] + half + metal_space + endcap_metal + contact / 2
    for point in list(zip(contacts, rows)) + [(keeper_contact, low), (inv_contact, high)]:
        cell.contact(*point)

    # Supply straps
    y_vss, y_vdd = table.measured("vss_rail_centre_um"), table.measured("vdd_rail_centre_um")
    cell.metal(x["rail0"] - half, y_vss, x["rail0"] + half, n_rows[0] + contact / 2)
    for column in rails[1:]:
        cell.metal(x[column] - half, y_vss, x[column] + half, n_rows[1] + contact / 2)
    for column in rails:
        cell.metal(x[column] - half, p_rows[0] - contact / 2, x[column] + half, y_vdd)

    # ZB net
    cell.metal(x["zb"] - half, n_rows[0] - contact / 2, x["zb"] + half, p_rows[2] + contact / 2)
    cell.metal(x["zb"] - half, high - contact / 2, inv_contact + contact / 2 + endcap_metal, high + contact / 2)

    # Z net, its link to the keeper raised to hold a Via1 landing
    link_top = low + contact / 2 + endcap_metal
    cell.metal(x["out"] - half, n_rows[0] - contact / 2, x["out"] + half, p_rows[2] + contact / 2)
    cell.metal(keeper_contact - contact / 2 - endcap_metal, low - contact / 2, x["out"], link_top)

    # Input pins, grown away from the other contact row until the Metal1 area rule is met
    def pin_box(centre, row):
        track = round(centre / pitch) * pitch
        x1, x2 = min(track - landing, centre - contact / 2 - endcap_metal), centre + contact / 2 + endcap_metal
        height = math.ceil(k("M1_d") / (x2 - x1) / k("grid") - 1e-6) * k("grid")
        if row == high:
            return x1, row - contact / 2, x2, row - contact / 2 + height
        return x1, row + contact / 2 - height, x2, row + contact / 2

    for net, centre, row in zip(inputs, contacts, rows):
        box = pin_box(centre, row)
        cell.metal(*box)
        cell.track_pin(net, *box)

    # Output pin on the last track that the Z strap holds
    z_track = int((x["out"] + half - landing) / pitch) * pitch
    cell.track_pin("Z", z_track - landing, low - contact / 2, x["out"] + half, link_top)

    # Internal nodes for the decks
    cell.node("ZB", x["zb"], (low + high) / 2)
    for at, (before, pin) in enumerate(zip(inputs, inputs[1:]), 1):
        cell.node(f"ns{at}", (x[before] + x[pin]) / 2, (n_bottom + n_top) / 2)
        cell.node(f"pr{at}", (x[before] + x[pin]) / 2, (p_bottom + p_top) / 2)
    return cell
