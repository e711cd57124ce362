"""One sky130_fd_pr__cap_mim_m3_1: capm on a met3 bottom plate, with via3 up to a met4 top plate."""

import klayout.db as db

from .. import geometry as geo
from .. import tech


def check_sizes(width, length):
    for value in (width, length):
        if value < tech.CAPM_WIDTH - 1e-9:
            raise ValueError(f"a capm side of {value} um is below the {tech.CAPM_WIDTH} um of capm.1")
        if abs(tech.snap(value) - value) > 1e-9:
            raise ValueError(f"{value} um is off the {tech.GRID} um grid")


def draw(layout, name, width, length, strip=tech.MIM_BOT_STRIP):
    """Draws a capm of width (x) by length (y) um and returns the cell with {port: DBox of its metal}.

    The met3 plate starts at the origin. The BOT box is the strip of met3, `strip` um wide, left of the capm's
    enclosure, where a via2 may land.
    """
    check_sizes(width, length)
    cell = layout.create_cell(name)
    around = tech.MET3_AROUND_CAPM
    left = strip + around

    # plates
    plate = geo.box(cell, tech.MET3, 0, 0, left + width + around, length + 2 * around)
    capm = geo.box(cell, tech.CAPM, left, around, left + width, around + length)
    inset = tech.CAPM_AROUND_VIA3 - tech.MET4_AROUND_VIA3
    top = geo.box(cell, tech.MET4, capm.left + inset, capm.bottom + inset, capm.right - inset, capm.top - inset)

    # via3 array on capm
    half = tech.VIA3_SIZE / 2
    columns = geo.cuts(capm.left + tech.CAPM_AROUND_VIA3, capm.right - tech.CAPM_AROUND_VIA3, tech.VIA3_SIZE, tech.VIA3_SPACE)
    rows = geo.cuts(capm.bottom + tech.CAPM_AROUND_VIA3, capm.top - tech.CAPM_AROUND_VIA3, tech.VIA3_SIZE, tech.VIA3_SPACE)
    for x in columns:
        for y in rows:
            geo.box(cell, tech.VIA3, x - half, y - half, x + half, y + half)

    # ports
    bottom = db.DBox(plate.left, plate.bottom, plate.left + strip, plate.top)
    geo.label(cell, tech.MET4, "TOP", top.center().x, top.center().y, top)
    geo.label(cell, tech.MET3, "BOT", bottom.center().x, bottom.center().y, bottom)
    return cell, {"TOP": top, "BOT": bottom}
