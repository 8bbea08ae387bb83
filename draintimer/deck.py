# ------------------------------------------------------------------
# deck.py    bench fixture around the macro for ngspice decks
# ------------------------------------------------------------------

import tomllib

from draintimer.stimulus import ADDRESS_BITS, DATA_BITS, PINS, TRIM_BITS

MACRO_PINS = (["CLK", "EN", "WE"]
              + [f"A{bit}" for bit in range(ADDRESS_BITS)]
              + [f"DIN{bit}" for bit in range(DATA_BITS)]
              + [f"TRIM{bit}" for bit in range(TRIM_BITS)]
              + [f"DOUT{bit}" for bit in range(DATA_BITS)]
              + ["VDD", "VSS"])

DOUT_LOAD = "10f"

LEVELS = ["row_decoder", "replica_column", "column_group", "control", "array", "draintimer"]


def _nfet(name, drain, gate, source, width):
    return (f"{name} {drain} {gate} {source} {source} sky130_fd_pr__nfet_01v8 "
            f"w={width} l=0.15 ad={width * 0.29:.4g} as={width * 0.29:.4g} "
            f"pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}")


def _pfet(name, drain, gate, source, width):
    return (f"{name} {drain} {gate} {source} {source} sky130_fd_pr__pfet_01v8 "
            f"w={width} l=0.15 ad={width * 0.29:.4g} as={width * 0.29:.4g} "
            f"pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}")


def inverter(name, output, input_, supply, pwidth=0.84, nwidth=0.42):
    return [_pfet(f"xp{name}", output, input_, supply, pwidth),
            _nfet(f"xn{name}", output, input_, "0", nwidth)]


def drawn(netlist_text):
    # levels that the sign-off netlist already holds, such as the
    # extracted column group, so the hand-written copy is left out
    found = set()
    for line in netlist_text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] in LEVELS:
            found.add(words[1])
    return found


def drawn_in(config):
    # levels that a sign-off configuration gives a layout, so that its
    # deck benches simulate them extracted
    with open(config, "rb") as handle:
        cells = tomllib.load(handle).get("cell", [])
    return {cell["name"] for cell in cells if cell.get("layout") and cell["name"] in LEVELS}


def without_levels(netlist_text):
    # the sign-off netlist with the drawn levels' subcircuits taken out
    kept, inside = [], False
    for line in netlist_text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] in LEVELS:
            inside = True
        if not inside:
            kept.append(line)
        if inside and words and words[0].lower() == ".ends":
            inside = False
    return "\n".join(kept) + "\n"


def levels(folder="../spice", skip=()):
    return [f".include {folder}/{level}.sp" for level in LEVELS if level not in skip]


# ------------------------------------------------------------------
# Supply
# ------------------------------------------------------------------
# The bench rail feeds the input buffers and DOUT loads, so the macro's
# own current is the current of vsupply less the bleed.
#
# The bleed keeps the current of vsupply and lsupply well above the
# macro's leakage. At sf_cold the macro leaks about 3 nA, and ngspice's
# test on those branch currents (reltol times the current, plus 1 pA)
# then failed or drew out the operating point.

BLEED = 100e3

def supply(vdd="{vdd}"):
    return [
        "* supply",
        f"vsupply vsource 0    {vdd}",
        "rsupply vsource vlead 1",
        "lsupply vlead   vdd   1n",
        "cbypass vdd     0     100p",
        f"rbleed  vdd     0     {BLEED:g}",
        f"vbench  vb      0     {vdd}",
    ]


# ------------------------------------------------------------------
# Input buffers and output loads
# ------------------------------------------------------------------

def buffers():
    lines = ["", "* input buffers, two kit inverters each"]
    for pin in PINS:
        lines += inverter(f"{pin}1", f"mid_{pin}", f"src_{pin}", "vb")
        lines += inverter(f"{pin}2", pin, f"mid_{pin}", "vb", 1.68, 0.84)
    return lines


def loads():
    lines = ["", "* DOUT loads"]
    for bit in range(DATA_BITS):
        lines += inverter(f"load{bit}", f"doutb{bit}", f"dout{bit}", "vb")
        lines.append(f"cdout{bit} dout{bit} 0 {DOUT_LOAD}")
    return lines


def macro_nodes():
    return [pin.lower() for pin in MACRO_PINS[:-2]] + ["vdd", "0"]


def macro(instance="xdt"):
    nodes = macro_nodes()
    return ["", "* macro", f"{instance} " + " ".join(nodes[:16]),
            "+ " + " ".join(nodes[16:]) + " draintimer"]


def fixture():
    return supply() + buffers() + loads() + macro()
