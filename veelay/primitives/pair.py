"""Common-centroid differential pair: two-finger units in ABBA order, a dummy finger at each end."""

from . import mosfet


def pattern(units):
    """ABBA order of two-finger units, `units` of each side."""
    if units < 2 or units % 2:
        raise ValueError(f"a common-centroid pair in one row needs an even number of units a side, not {units}")
    return ["A", "B", "B", "A"] * (units // 2)


def draw(layout, name, kind, width, length, fingers, nets=("DA", "DB", "GA", "GB", "S"), rail=None):
    """Each side has `fingers` fingers, a multiple of 4; nets are drain A, drain B, gate A, gate B, common source."""
    if fingers % 4:
        raise ValueError(f"each side of the pair needs a multiple of 4 fingers, not {fingers}")
    drain_a, drain_b, gate_a, gate_b, source = nets
    rail = rail or ("VSS" if kind == "n" else "VDD")
    gates, diffusions = [source], [source, source]
    for unit in pattern(fingers // 2):
        gate, drain = (gate_a, drain_a) if unit == "A" else (gate_b, drain_b)
        gates += [gate, gate]
        diffusions += [drain, source]
    gates.append(source)
    diffusions.append(source)
    row = mosfet.draw(layout, name, kind, width, length, gates, diffusions, rail)
    return row
