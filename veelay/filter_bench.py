"""The decks of the filter's benches: the biquad, the deglitcher and the VCMI buffer at transistor level, driven
by the phases, the hold and the bias currents that the clock generator and the bias cell will give them."""

from dataclasses import dataclass

from .filter.equations import FC

VDD = 1.2
VREF = 0.6
PERIOD = 1 / FC
EDGE = 0.5e-9

# phase edges after the rising (phase 2 to 1) or falling (1 to 2) edge of CLK: the early phase opens
# first, the main phase next, and the other phase closes after the non-overlap
EARLY_OPENS = 1e-9
MAIN_OPENS = 2e-9
NEXT_CLOSES = 4e-9

# the hold is released at this rising edge of CLK, about when the bias cell raises READY, and the phases
# start a whole period later, so that the OTAs' second stages have come back before a switch opens
RELEASE_PERIOD = 23
START_DELAY = 1

# wrdata columns after time
COLUMNS = ("v(vout)", "v(v1)", "v(v2)")

OPTIONS = ".options reltol=1e-4 abstol=1e-13 vntol=1e-8 chgtol=1e-17 method=gear interp"


@dataclass(frozen=True)
class Bias:
    """Running output currents of the bias cell in A."""
    ota: float
    ota2: float
    ota_deglitcher: float
    vcmi: float


def pulse(name, node, first, edge, width):
    """A source at level first until edge, then at the other level for width, once a period."""
    other = 0 if first else VDD
    flat = width - EDGE
    return (f"{name} {node} 0 pulse({first:g} {other:g} {edge * 1e9:.4f}n {EDGE * 1e9:g}n {EDGE * 1e9:g}n "
            f"{flat * 1e9:.4f}n {PERIOD * 1e9:.4f}n)")


def phases(release=RELEASE_PERIOD):
    """Phase 1 and its early phase held on until the falling edge a period after the release, phase 2 held off."""
    fall = (release + START_DELAY) * PERIOD + PERIOD / 2
    lines = []
    for name, opens in (("p1", MAIN_OPENS), ("p1e", EARLY_OPENS)):
        low = PERIOD / 2 + NEXT_CLOSES - opens
        lines += [pulse(f"v{name}", name, VDD, fall + opens, low), pulse(f"v{name}b", f"{name}b", 0, fall + opens, low)]
    for name, opens in (("p2", MAIN_OPENS), ("p2e", EARLY_OPENS)):
        high = PERIOD / 2 - NEXT_CLOSES + opens
        lines += [pulse(f"v{name}", name, 0, fall + NEXT_CLOSES, high), pulse(f"v{name}b", f"{name}b", VDD, fall + NEXT_CLOSES, high)]
    release_at = release * PERIOD + EARLY_OPENS
    lines += [f"vhold hold 0 pwl(0 {VDD:g} {release_at:.6g} {VDD:g} {release_at + EDGE:.6g} 0)",
              f"vholdb holdb 0 pwl(0 0 {release_at:.6g} 0 {release_at + EDGE:.6g} {VDD:g})"]
    return lines


def held(levels, change):
    """A PWL source text for VIN: one level a period from the rising edge k, changing change after it."""
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            at = k * PERIOD + change
            points += [(at, levels[k - 1]), (at + EDGE, levels[k])]
    return "vvin vin 0 pwl(" + " ".join(f"{t:.9g} {v:.9g}" for t, v in points) + ")"


def circuit(bias):
    """The biquad, the deglitcher and the VCMI buffer with their supplies, references and loads."""
    phase_nets = "p1 p1b p1e p1eb p2 p2b p2e p2eb hold holdb"
    return [
        f"vdd vdd 0 {VDD:g}", "vss vss 0 0",
        f"vrefsrc vrefsrc 0 {VREF:g}", "rref vrefsrc vref 100",
        f"xbq vin v1 v2 vref vcmi vcmq {phase_nets} ib1 ib2 vdd vss biquad",
        f"xdg v2 vout vref vcmi vcmq {phase_nets} ib3 vdd vss deglitcher",
        "xcm vcmi vcmq ib4 vref vdd vss vcmi",
        f"iota ib1 vss {bias.ota:.6g}", f"iota2 ib2 vss {bias.ota2:.6g}",
        f"iotad ib3 vss {bias.ota_deglitcher:.6g}", f"ivcmi ib4 vss {bias.vcmi:.6g}",
        "cload vout vss 2p", "rload vout vref 100k",
    ]


def deck(title, header, netlist, bias, vin, stop, release=RELEASE_PERIOD, output="response.txt"):
    """One transient of the filter, the outputs written on a grid of an eighth of a period."""
    lines = [title, header, netlist, *circuit(bias), *phases(release), vin, OPTIONS,
             ".control", "set num_threads=1", f"tran {PERIOD / 8:.6g} {stop:.6g}",
             "set wr_singlescale", "set wr_vecnames", f"wrdata {output} {' '.join(COLUMNS)}", ".endc", ".end", ""]
    return "\n".join(lines)
