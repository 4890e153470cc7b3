# ------------------------------------------------------------------------------
# row_cell.py  synthetic cell drawn from the row template
# ------------------------------------------------------------------------------

import klayout.db as db

from wadsum.layers import ACTIV, CONT, GATPOLY, METAL1, NWELL, PSD

GATE_LENGTH = 0.13
ACTIV_INSET = 0.30


def build_cell(row, name="rowcase", sites=4, width=None, rail_widths=None,
               nwell_bottom=None, nmos_bottom=None):
    """Layout holding one cell that fits the row unless an argument moves an edge."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)

    def draw(layer, left, bottom, right, top):
        index = layout.layer(*layer)
        cell.shapes(index).insert(db.DBox(left, bottom, right, top))

    site, rail, tie = row["site"], row["rail"], row["tie"]
    nwell, psd, diffusion = row["nwell"], row["psd"], row["diffusion"]
    width = sites * site["width"] if width is None else width
    rail_widths = (rail["width"], rail["width"]) if rail_widths is None else rail_widths
    nwell_bottom = nwell["bottom"] if nwell_bottom is None else nwell_bottom
    nmos_bottom = diffusion["nmos_bottom"] if nmos_bottom is None else nmos_bottom

    # boundary
    boundary = (row["boundary"]["layer"], row["boundary"]["datatype"])
    draw(boundary, 0, 0, width, site["height"])

    # rails and ties
    half_tie, half_contact = tie["activ_height"] / 2, tie["contact"] / 2
    for y, rail_width in zip((rail["vss_y"], rail["vdd_y"]), rail_widths):
        draw(METAL1, 0, y - rail_width / 2, width, y + rail_width / 2)
        draw(ACTIV, 0, y - half_tie, width, y + half_tie)
        x = tie["contact_first_x"]
        while x + half_contact <= width + 1e-9:
            draw(CONT, x - half_contact, y - half_contact, x + half_contact, y + half_contact)
            x += tie["contact_pitch"]

    # wells and implants
    draw(NWELL, -nwell["overhang_x"], nwell_bottom, width + nwell["overhang_x"], nwell["top"])
    draw(PSD, -psd["overhang_x"], psd["tie_bottom"], width + psd["overhang_x"], psd["tie_top"])
    draw(PSD, -psd["overhang_x"], psd["pmos_bottom"], width + psd["overhang_x"], psd["pmos_top"])

    # one NMOS and one PMOS sharing a gate
    draw(ACTIV, ACTIV_INSET, nmos_bottom, width - ACTIV_INSET, diffusion["nmos_top"])
    draw(ACTIV, ACTIV_INSET, diffusion["pmos_bottom"], width - ACTIV_INSET, diffusion["pmos_top"])
    draw(GATPOLY, (width - GATE_LENGTH) / 2, diffusion["nmos_bottom"] - 0.18,
         (width + GATE_LENGTH) / 2, diffusion["pmos_top"] + 0.18)
    return layout
