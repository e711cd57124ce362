"""Current mirror on one row: two-finger units spread evenly, a dummy finger at each end."""

from . import mosfet


def pattern(units):
    """Spreads the units {drain net: count} along the row, reference and outputs alternating as evenly as counts allow."""
    total = sum(units.values())
    if total < 1 or any(count < 1 for count in units.values()):
        raise ValueError(f"every branch of a mirror needs at least one unit: {units}")
    order, given = [], {net: 0 for net in units}
    for step in range(total):
        # the branch furthest behind its share goes next
        net = max(units, key=lambda n: (units[n] * (step + 1) / total - given[n], units[n]))
        order.append(net)
        given[net] += 1
    return order


def draw(layout, name, kind, width, length, branches, gate, rail=None):
    """branches {drain net: fingers}, each an even count.

    gate is the net of every gate, which is the reference's drain, or {drain net: gate net} of each
    branch, where at least one branch is the reference with its gate on its own drain.
    """
    if isinstance(gate, dict):
        if set(gate) != set(branches):
            raise ValueError(f"the gate nets {sorted(gate)} must name exactly the branches {sorted(branches)}")
        if not any(gate[net] == net for net in branches):
            raise ValueError(f"no branch has its gate on its own drain: {gate}")
        gates_of = dict(gate)
    elif gate not in branches:
        raise ValueError(f"the gate net {gate} must be the drain of one branch")
    else:
        gates_of = dict.fromkeys(branches, gate)
    for net, fingers in branches.items():
        if fingers < 2 or fingers % 2:
            raise ValueError(f"branch {net} needs an even number of fingers, not {fingers}")
    rail = rail or ("VSS" if kind == "n" else "VDD")
    gates, diffusions = [rail], [rail, rail]
    for drain in pattern({net: fingers // 2 for net, fingers in branches.items()}):
        gates += [gates_of[drain]] * 2
        diffusions += [drain, rail]
    gates.append(rail)
    diffusions.append(rail)
    return mosfet.draw(layout, name, kind, width, length, gates, diffusions, rail)
