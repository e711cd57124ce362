"""The bias cell's wake bench at tt and at every point of the OTA rows and crossings, as a table."""

import argparse
import concurrent.futures
import sys
import tempfile
import tomllib
from pathlib import Path

from . import bias_bench, bias_law, ota_loops, spice

ROOT = Path(__file__).resolve().parent.parent
TABLE_FILE = ROOT / "veelay" / "bias_points.toml"
NETLIST = ROOT / "build" / "extracted" / "bias.spice"
COMMAND = "python -m veelay.bias_points"

POINTS = {"tt": ("tt", 27, "nom"), **ota_loops.POINTS}
FIGURES = ("ibias_ota_ua", "ibias_ota2_ua", "ibias_ota_deglitcher_ua", "ibias_vcmi_ua", "ripple_pct", "bias_idd_ua",
           "bias_settle_us", "ready_us", "ready_margin_us", "idd_off_ua")
BUDGET_UA = 25.0


def run_point(netlist, point, folder):
    process, temperature, passives = POINTS[point]
    figures = bias_bench.measure(spice.header(process, temperature, passives), netlist, Path(folder) / point)
    return point, {name: figures[name] for name in FIGURES}


def table_text(table, source):
    lines = [f"# Written by {COMMAND} --write from {source}; do not edit.",
             "# The wake bench of the bias cell at each point: running output currents, ripple, supply, settling from",
             "# EN, READY and the supply with EN low, as python -m veelay.bias_bench prints them."]
    for point, figures in table.items():
        process, temperature, passives = POINTS[point]
        values = ", ".join(f"{name} = {value:.4f}" for name, value in figures.items())
        lines.append(f'{point} = {{ process = "{process}", temperature = {temperature}, passives = "{passives}", {values} }}')
    return "\n".join(lines) + "\n"


def read_table(path=TABLE_FILE):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"there is no table {path}")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path} is not TOML: {error}") from None
    missing = [point for point in POINTS if point not in table]
    if missing:
        raise ValueError(f"{path} has no {', '.join(missing)}")
    for point in POINTS:
        for name in FIGURES:
            value = table[point].get(name)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ValueError(f"{path} [{point}] {name} = {value!r} is not a number")
    return table


def law_ratio(table, design):
    """{point: the cell's output over the bias law's current} for an OTA design."""
    nominal = bias_law.nominal(design)
    return {point: table[point][f"ibias_{design}_ua"]
            / bias_law.current(nominal, POINTS[point][2], POINTS[point][1]) for point in POINTS}


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="runs the wake bench of the bias cell at every point")
    parser.add_argument("--netlist", type=Path, default=NETLIST, help="the bias cell (default: %(default)s)")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--write", action="store_true", help=f"write the table to {TABLE_FILE.name}")
    args = parser.parse_args(argv)
    if not args.netlist.is_file():
        print(f"bias_points: {args.netlist} does not exist; make bias-extract writes it", file=sys.stderr)
        return 1
    netlist = args.netlist.read_text()
    with tempfile.TemporaryDirectory(prefix="bias_points_") as folder:
        with concurrent.futures.ProcessPoolExecutor(args.workers) as pool:
            jobs = [pool.submit(run_point, netlist, point, folder) for point in POINTS]
            try:
                table = dict(sorted((job.result() for job in jobs), key=lambda item: list(POINTS).index(item[0])))
            except (RuntimeError, ValueError) as error:
                print(f"bias_points: {error}", file=sys.stderr)
                return 1
    source = args.netlist.resolve()
    source = source.relative_to(ROOT) if source.is_relative_to(ROOT) else source
    text = table_text(table, source)
    print(text, end="")
    over = [point for point, figures in table.items() if figures["bias_idd_ua"] > BUDGET_UA]
    if over:
        print(f"bias_points: the bias cell draws more than {BUDGET_UA:g} uA at {', '.join(over)}", file=sys.stderr)
    if args.write:
        TABLE_FILE.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
