"""Temperature factors of the res_xhigh_po body as the kit declares them, which ngspice does not apply."""

import argparse
import ast
import operator
import os
import re
import tempfile
from pathlib import Path

from . import spice

# corner files of each resistor corner, in libs.tech/combined and in the older libs.tech/ngspice
CORNERS = {
    "low": ("parameters_res_low.spice", "res_low__cap_low__lin.spice"),
    "nom": ("parameters_res_nom.spice", "res_typical__cap_typical__lin.spice"),
    "high": ("parameters_res_high.spice", "res_high__cap_high__lin.spice"),
}

# the sizing corner takes the high resistor and the current corner the low one
COLD = ("high", -40)
HOT = ("low", 125)

TEMPERATURES = {"cold": -40, "room": 27, "hot": 125}

# bias current of the budget at ff_hot before the coefficient, in A
BUDGET = (265e-6, 322e-6)

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.USub: operator.neg, ast.UAdd: operator.pos}


def evaluate(expression, names):
    """Value of a kit expression of numbers, names, + - * / and parentheses."""
    def walk(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id.lower() in names:
            return names[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise ValueError(f"cannot evaluate {ast.unparse(node)!r} in {expression!r}")

    try:
        tree = ast.parse(expression.strip().strip("{}"), mode="eval")
    except SyntaxError as error:
        raise ValueError(f"cannot read {expression!r}") from error
    return walk(tree.body)


def body_model(text):
    """(tc1, tc2, tnom) expressions of the resbody model inside the res_xhigh_po subcircuit."""
    subckt = re.search(r"(?ims)^\.subckt\s+sky130_fd_pr__res_xhigh_po\s.*?^\.ends\b", text)
    if not subckt:
        raise ValueError("no subcircuit sky130_fd_pr__res_xhigh_po")
    line = re.search(r"(?im)^\.model\s+resbody\s+r\s+(.*)$", subckt[0])
    if not line:
        raise ValueError("sky130_fd_pr__res_xhigh_po has no resbody model")
    values = {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[1])}
    if not {"tc1", "tc2", "tnom"} <= set(values):
        raise ValueError(f"resbody needs tc1, tc2 and tnom: {line[0]}")
    return values["tc1"], values["tc2"], values["tnom"]


def parameter(text, name):
    """Expression of the last '.param name = ...' or '+ name = ...' of a kit file."""
    found = re.findall(rf"(?im)^(?:\.param|\+)\s+{re.escape(name)}\s*=\s*(\{{[^}}]*\}}|\S+)(.*)$", text)
    if not found:
        raise ValueError(f"{name} is not set")
    return found[-1]


def combined(root, corner):
    """(sheet resistance, tc1, tc2, tnom) of the body at a resistor corner, from libs.tech/combined."""
    kit = Path(root, "sky130A/libs.tech/combined")
    factors = set(re.findall(r"(?im)^\.param\s+corner_factor\s*=\s*(\S+)", (kit / "sky130.lib.spice").read_text()))
    if len(factors) != 1:
        raise ValueError(f"sky130.lib.spice sets corner_factor to {sorted(factors) or 'nothing'}")
    sheet, rest = parameter((kit / "continuous" / CORNERS[corner][0]).read_text(), "sw_sky130_fd_pr__res_xhigh_po_rs")

    # The Monte Carlo term after the braces is zero because every corner section sets MC_PR_SWITCH=0.
    if rest.strip() and "mc_pr_switch" not in rest.lower():
        raise ValueError(f"unexpected term after the sheet resistance: {rest.strip()}")
    sheet = evaluate(sheet, {"corner_factor": evaluate(factors.pop(), {})})

    tc1, tc2, tnom = body_model((kit / "continuous" / "models_resistors.spice").read_text())
    names = {"sw_sky130_fd_pr__res_xhigh_po_rs": sheet}
    return sheet, evaluate(tc1, names), evaluate(tc2, names), evaluate(tnom, names)


def older(root, corner):
    """The same from libs.ref and the corner files of libs.tech/ngspice, which scale a fixed sheet by var_mult."""
    text = Path(root, "sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__res_xhigh_po.model.spice").read_text()
    rsheet = evaluate(parameter(text, "rsheet")[0], {})
    corner_text = Path(root, "sky130A/libs.tech/ngspice/r+c", CORNERS[corner][1]).read_text()
    multiplier = evaluate(parameter(corner_text, "sky130_fd_pr__res_xhigh_po__var_mult")[0], {})
    tc1, tc2, tnom = body_model(text)
    names = {"sky130_fd_pr__res_xhigh_po__var_mult": multiplier, "rsheet": rsheet}
    return rsheet * (1 + multiplier), evaluate(tc1, names), evaluate(tc2, names), evaluate(tnom, names)


def factor(tc1, tc2, tnom, temperature, reference=None):
    """R at temperature over R at reference (by default tnom), both in C."""
    def scale(t):
        return 1 + tc1 * (t - tnom) + tc2 * (t - tnom) ** 2
    return scale(temperature) / scale(tnom if reference is None else reference)


def currents(cold, hot, budget=BUDGET):
    """Bias current of a beta multiplier (I as 1/R^2, gm as 1/R) at ff_hot for each end of the budget.

    cold and hot are R over its simulated value at the sizing and the current corner. Returns the
    currents with the coefficient applied, and again once R is lowered by cold to restore gm there.
    """
    applied = [current / hot ** 2 for current in budget]
    return applied, [current * cold ** 2 for current in applied]


def deck():
    lines = ["res_xhigh_po at three temperatures, W = 0.35 um, L = 10 um, 1 V, tt",
             spice.models("tt")[0],
             "v1 top 0 1",
             "xr top bottom 0 sky130_fd_pr__res_xhigh_po W=0.35 L=10",
             "vsense bottom 0 0",
             ".control"]
    for name, temperature in TEMPERATURES.items():
        lines += [f"option temp={temperature}", "op", f"let current_{name} = i(vsense)", f"print current_{name}"]
    return "\n".join(lines + [".endc", ".end", ""])


def simulate(folder):
    """Current in A of one resistor at each of TEMPERATURES, as ngspice gives it."""
    log = spice.run(folder, "resistor_tc", deck())
    return {temperature: abs(spice.figure(log, f"current_{name}")) for name, temperature in TEMPERATURES.items()}


def main():
    parser = argparse.ArgumentParser(description="temperature factors of the res_xhigh_po body and the bias current that follows")
    parser.parse_args()
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set")

    for title, read in (("libs.tech/combined, loaded by signoff and the benches", combined),
                        ("libs.ref with the libs.tech/ngspice corners", older)):
        print(title)
        print(f"{'corner':8}{'sheet':>7}{'tc1 1/K':>11}{'tc2 1/K2':>10}{'tnom':>6}"
              f"{'125/27':>8}{'-40/27':>8}{'125/tnom':>10}{'-40/tnom':>10}")
        coefficients = {}
        for corner in CORNERS:
            sheet, *coefficients[corner] = read(root, corner)
            print(f"{corner:8}{sheet:7.0f}{coefficients[corner][0]:11.3e}{coefficients[corner][1]:10.2e}{coefficients[corner][2]:6.0f}"
                  + "".join(f"{factor(*coefficients[corner], t, 27):8.3f}" for t in (125, -40))
                  + "".join(f"{factor(*coefficients[corner], t):10.3f}" for t in (125, -40)))

        # ngspice holds the body at its value at tnom, so the simulated currents carry that value
        cold = factor(*coefficients[COLD[0]], COLD[1])
        hot = factor(*coefficients[HOT[0]], HOT[1])
        applied, restored = currents(cold, hot)
        print(f"beta multiplier, I as 1/R^2: {BUDGET[0] * 1e6:.0f} to {BUDGET[1] * 1e6:.0f} uA at ff_hot becomes "
              f"{applied[0] * 1e6:.0f} to {applied[1] * 1e6:.0f} uA, and {restored[0] * 1e6:.0f} to "
              f"{restored[1] * 1e6:.0f} uA with R lowered by {cold:.3f} to restore gm at ss_cold")
        print()

    with tempfile.TemporaryDirectory() as folder:
        simulated = simulate(folder)
    print("ngspice, one resistor of W = 0.35 um, L = 10 um at 1 V, tt: "
          + ", ".join(f"{current * 1e6:.2f} uA at {temperature} C" for temperature, current in simulated.items()))


if __name__ == "__main__":
    main()
