#!/usr/bin/env python3
# ------------------------------------------------------------------
# gen_power_up.py    writes the power-up deck of the whole macro
# ------------------------------------------------------------------

import sys
from functools import lru_cache
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from draintimer import deck
from draintimer.netlist import Instance, Scope, library
from draintimer.stimulus import PINS, ROWS

SPICE = Path(__file__).resolve().parent.parent / "spice"

# times in ns
RAMP    = 20
WINDOW  = 10
STOP    = RAMP + 2 * WINDOW
FADE    = RAMP - 3
RELEASE = RAMP - 2
HELD_AT = RAMP - 3.5
STEP    = "50p"
PULL    = 200

LEVELS = {"clk": "{clk_level*vdd}", "en": "{en_level*vdd}",
          "trim0": "{vdd}", "trim1": "{vdd}", "trim2": "{vdd}"}

# forced flip-flops, their outputs and the start state of each
STARTS = [("xfen", "xctl.iclk", "iclk_start"), ("xfwe", "xctl.weq", "we_start"),
          ("xft0", "xctl.tq0", "1"), ("xft1", "xctl.tq1", "1"), ("xft2", "xctl.tq2", "1")]

CASES = ["en", "clk", "iclk", "we"]
PARAMETERS = {"en": "en_level", "clk": "clk_level", "iclk": "iclk_start", "we": "we_start"}


@lru_cache(maxsize=None)
def macro_node(path):
    # a net of the macro by its path inside xdt, named as ngspice names it
    cells = library(*[(SPICE / f"{level}.sp").read_text() for level in deck.LEVELS])
    macro = Instance("xdt", tuple(deck.macro_nodes()), "draintimer")
    return Scope(cells, [macro]).node(f"xdt.{path}")


def ns(value):
    return f"{value:g}n"


def supply():
    ramp = f"pwl(0 0 {ns(RAMP)} {{vdd}})"
    return [
        "* supply and bench rail, ramped together",
        f"vsupply vsource 0    {ramp}",
        "rsupply vsource vlead 1",
        "lsupply vlead   vdd   1n",
        "cbypass vdd     0     100p",
        f"vbench  vb      0     {ramp}",
    ]


def inputs():
    lines = ["", "* inputs, held"]
    for pin in PINS:
        lines.append(f"v{pin:<6} src_{pin:<6} 0 {LEVELS.get(pin, '0')}")
    return lines


def starts():
    lines = [
        "",
        "* ------------------------------------------------------------------",
        "* Flip-flop start states",
        "* ------------------------------------------------------------------",
        "* While hold is 1, the master (M1), slave (S1) and output of each forced",
        f"* flip-flop are pulled through {PULL} ohm to the rail of its start state,",
        f"* against the reset if need be. Hold falls to exactly 0 at {RELEASE:g} ns,",
        f"* before the supply settles at {RAMP:g} ns, and a behavioural source whose",
        "* current and slope are then zero is an open circuit, so nothing of the",
        "* forcing is left in the macro during the check window. The trim",
        "* flip-flops start at code 7, the slowest reset of ICLK.",
        "",
        f"vhold hold 0 pwl(0 1 {ns(FADE)} 1 {ns(RELEASE)} 0)",
    ]
    for flop, output, state in STARTS:
        if state == "1":
            one, zero = "v(vdd)", "0"
        else:
            one, zero = f"({{{state}}}) * v(vdd)", f"({{1-{state}}}) * v(vdd)"
        nodes = [("m1", f"xdt.xctl.{flop}.m1", one), ("s1", f"xdt.xctl.{flop}.s1", zero),
                 ("q", macro_node(output), one)]
        for suffix, node, target in nodes:
            lines.append(f"b{flop[1:]}{suffix:<2} 0 {node:<17} i = v(hold) * "
                         f"({target} - v({node})) / {PULL}")
    return lines


def control():
    rows = " ".join(str(row) for row in range(ROWS))
    indent = "  " * (len(CASES) + 1)
    body = [f"alterparam {PARAMETERS[case]:<10} = ${case}" for case in CASES] + [
        "rusage time",
        "reset",
        "save v(vdd) " + " ".join(f"v({macro_node(path)})"
                                  for path in ("xctl.weq", "iclk", "xrep.rwl")),
        f"foreach row {rows}",
        "  save v(xdt.wl$row)",
        "end",
        f"tran {STEP} {ns(STOP)}",
        "",
        f"let high = (v({macro_node('iclk')}) gt half) + (v({macro_node('xrep.rwl')}) gt half)",
        f"foreach row {rows}",
        "  let high = high + (v(xdt.wl$row) gt half)",
        "end",
        "let last_point = length(time) - 1",
        "let last_high  = abs(1e9 * vecmax(time * (high gt 0)))",
        "let case_ns    = abs(1e9 * vecmax((time - settle) * (time gt settle) * (high gt 0)))",
        f"meas tran held_iclk find v({macro_node('iclk')}) at={ns(HELD_AT)}",
        f"meas tran held_vdd  find v(vdd) at={ns(HELD_AT)}",
        "let iclk_held  = held_iclk gt held_vdd / 2",
        f"let weq_end    = v({macro_node('xctl.weq')})[last_point] gt half",
        "if (high[last_point] gt 0) | (iclk_held ne $iclk) | (weq_end ne $we)",
        "  let case_ns = 1e9 * span",
        "end",
        "echo en $en clk $clk iclk $iclk we $we last high $&last_high ns score $&case_ns ns",
        "let clear_ns = (clear_ns + case_ns + abs(clear_ns - case_ns)) / 2",
        "destroy all",
    ]
    loops = [f"{'  ' * depth}foreach {case} 0 1" for depth, case in enumerate(CASES)]
    ends = [f"{'  ' * depth}end" for depth in reversed(range(len(CASES)))]
    return [
        "* ------------------------------------------------------------------",
        "* Cases",
        "* ------------------------------------------------------------------",
        "* Each case scores the last time after the supply settles at which",
        "* ICLK, RWL or a wordline is above vdd/2. It scores the whole run",
        "* instead if a signal is still high at the end, if ICLK was not at its",
        f"* start state at {HELD_AT:g} ns, or if the WE flip-flop lost its start state,",
        "* so a forcing that did not take cannot read as a pass. EN high is run",
        "* with CLK high only.",
        "",
        ".control",
        "let clear_ns = 0",
        "let case_ns  = 0",
        "",
    ] + loops + [
        f"{'  ' * len(CASES)}if $clk ge $en",
    ] + [f"{indent}{line}" if line else "" for line in body] + [
        f"{'  ' * len(CASES)}end",
    ] + ends + [
        "",
        "print clear_ns",
        "",
        "* analysis CPU time of the last case, for the CI record; each",
        "* reset starts the count again, so every case prints its own",
        "rusage time",
        ".endc",
    ]


def netlist():
    lines = [
        "draintimer power-up, wordlines and ICLK clear after a supply ramp",
        "",
        "* ------------------------------------------------------------------",
        "* power_up.sp    wordlines clear after a supply ramp",
        "* ------------------------------------------------------------------",
        "* Generated by gen_power_up.py; edit that script, not this file.",
        "",
        ".param en_level = 0  clk_level = 0  iclk_start = 0  we_start = 0",
        ".csparam half   = {vdd/2}",
        f".csparam settle = {ns(RAMP)}",
        f".csparam span   = {ns(STOP)}",
        "",
    ] + deck.levels() + [""]
    lines += supply() + deck.buffers() + deck.loads() + deck.macro()
    lines += inputs() + starts()
    lines += [""] + control() + ["", ".end"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    Path(__file__).with_name("power_up.sp").write_text(netlist())
