#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# vga_stage.py -- types out the gain stage netlist
# ------------------------------------------------------------------------------
"""Writes netlist/vga_stage.sp. The R_cm strings are 34 unit resistors a side,
so the stage is typed out from the tables below rather than by hand."""

from fractions import Fraction
from pathlib import Path

# ------------------------------------------------------------------------------
# Design values
# ------------------------------------------------------------------------------

UNIT_RES = "w=2.85 l=2.3"          # R_U, about 405 ohm
SOURCE_UNITS = 8                   # R_S
TAPS = [(13, "00"), (18.5, "01"), (26.5, "10"), (38.5, "11")]   # units from the output to each tap
SWITCH_W_AT_FIRST_TAP = 100.0      # um, LVT PMOS, L = 0.35
FINEST = 8                         # finest fraction of a unit a stop may take
PARTS = tuple(2 ** k for k in range(1, FINEST.bit_length()))   # 1/2 down to 1/FINEST

PAIR_FINGERS = 8                   # W=7 L=1 each, 5 uA, the density of the bias M1
TAIL_UNITS = 16                    # UN, W=4 L=2 at 5 uA
CAP_SIDE = 15.8                    # um, the slice's unit MIM capacitor, 0.51 pF
FIXED_UNITS = 6                    # UP, W=4 L=4 at 5 uA
CMFB_UNITS = 2                     # W=10 L=1, each a copy of the OTA diode


def annotate(line, reason):
    return f"{line:<104} $ {reason}" if reason else line


def mos(name, drain, gate, source, body, model, w, l, reason):
    area, perimeter = round(0.29 * w, 4), round(2 * (w + 0.29), 4)
    geometry = f"w={w:g} l={l:g} ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"
    return annotate(f"{name:<9} {drain:<6} {gate:<6} {source:<6} {body:<5} sky130_fd_pr__{model:<15} {geometry}", reason)


def resistor(name, plus, minus, reason=""):
    return annotate(f"{name:<9} {plus:<6} {minus:<6} vssa  sky130_fd_pr__res_high_po {UNIT_RES}", reason)


def capacitor(name, top, bottom, side, reason):
    """A square MIM capacitor, top plate first."""
    return annotate(f"{name:<9} {top:<6} {bottom:<6} sky130_fd_pr__cap_mim_m3_1 w={side:g} l={side:g}", reason)


def rule(title):
    return ["", "*" + "-" * 79, f"* {title}", "*" + "-" * 79]


def chain(prefix, start, stops, reason):
    """Unit resistors in series from start, a named node at each stop (in units).

    The fraction of a stop is built from binary parts down to an eighth, each
    part 1/n as n units in parallel, so every unit has the same shape and
    current density. Returns the lines."""
    lines, node, done, count = [], start, Fraction(0), 0
    for units, name in stops:
        stop = Fraction(units)
        if stop.denominator > FINEST or stop <= done:
            raise ValueError(f"stop {units} at {name} is not a rising multiple of 1/{FINEST}")
        whole = int(stop - done)
        parts = [n for n in PARTS if int((stop - done - whole) * n) % 2]
        for step in range(whole):
            count += 1
            nxt = name if step == whole - 1 and not parts else f"{prefix}{count}"
            lines.append(resistor(f"x{prefix}{count}", node, nxt, reason))
            node, done = nxt, done + 1
        for index, n in enumerate(parts):
            count += 1
            nxt = name if index == len(parts) - 1 else f"{prefix}{count}"
            for unit in range(n):
                lines.append(resistor(f"x{prefix}{count}{chr(97 + unit)}", node, nxt, f"1/{n} unit, {n} in parallel"))
            node, done = nxt, done + Fraction(1, n)
        if done != stop:
            raise ValueError(f"{name}: {float(done)} units built for a stop at {units}")
    return lines


def string(side, output):
    """One side's R_cm string, a tap at each code's count of units."""
    return chain(f"r{side}", output, [(units, f"t{side}{code}") for units, code in TAPS], "R_U, R_cm unit")


def netlist():
    out = [
        "*" + "-" * 79,
        "* vga_stage.sp -- degenerated pair, R_cm load, gain taps",
        "*" + "-" * 79,
        "* Typed out by netlist/vga_stage.py; edit the script, not this file.",
        "*",
        "* Gain is G_m R_cm with G_m = gm/(1 + gm R_S/2). gm comes from the constant-gm",
        "* bias through a device of the same W, L and current (5 uA in a pair finger),",
        "* so the gain is a ratio of R_U units. outp is the drain of the",
        "* gn device, so the stage does not invert. The tap counts and R_S include the",
        "* r_o loading of about 500 units, and with the leaves extracted every code",
        "* lies within 0.1 dB of nominal at typical.",
        "*",
        "* The pair is LVT because its 1/f noise at 100 kHz is a third of the regular",
        "* device's at the same area, and it leaves the tails more headroom. Its branch",
        "* is still cut in power-down by the regular tail and loads.",
        "*",
        "* One tail of sixteen units sits at the midpoint of R_S, so its noise current",
        "* is common mode. Split tails made it differential, and it reached the input",
        "* as i_n R_S/2: 59% of the noise power hot with high-resistance passives.",
        "*",
        "* The residual offset is this stage's own offset over (1 + A2) A1 when it is the",
        "* output stage. Runs with one threshold shift a device group put 55% of its",
        "* variance in the pair, 19% in the fixed loads, 16% in the CMFB copies and 9% in",
        "* R_S. The pair has eight fingers a side in three rows, and the fixed loads are",
        "* UP units of L = 4, which doubles their area and lowers their gm at the same",
        "* current. The eighth fingers add gate-to-drain capacitance whose Miller part",
        "* weighs most at the high codes, so the first taps take fractions of a unit.",
        "* Longer CMFB copies were tried and cost the CM loop 20 degrees for a 2%",
        "* smaller offset, so they stay at L = 1.",
        "",
        ".subckt vga_stage vdda vssa pd g1 g0 vbn vbp vcmfb gp gn outp outn cm",
    ]

    out += rule("Input pair and tail at the midpoint of R_S")
    for finger in range(1, PAIR_FINGERS + 1):
        reason = "bias M1 device and density, eight a side for offset area" if finger == 1 else "finger of xmp"
        out.append(mos(f"xmp{finger}", "outn", "gp", "sp", "vssa", "nfet_01v8_lvt", 7, 1, reason))
    for finger in range(1, PAIR_FINGERS + 1):
        out.append(mos(f"xmn{finger}", "outp", "gn", "sn", "vssa", "nfet_01v8_lvt", 7, 1, "matched to xmp" if finger == 1 else "finger of xmn"))
    for unit in range(1, TAIL_UNITS + 1):
        out.append(mos(f"xt{unit}", "tail", "vbn", "vssa", "vssa", "nfet_01v8", 4, 2, "UN, 80 uA in sixteen, area for 1/f" if unit == 1 else "UN unit"))
    half = SOURCE_UNITS // 2
    out += chain("rsp", "sp", [(half, "tail")], f"R_U, R_S of {SOURCE_UNITS:g} sets G_m with the taps")
    out += chain("rsn", "sn", [(half, "tail")], "R_U, other half of R_S")

    out += rule("Loads: fixed part and CMFB part")
    for side, node in (("p", "outn"), ("n", "outp")):
        for unit in range(1, FIXED_UNITS + 1):
            reason = f"UP, {FIXED_UNITS} balance the tail, L = 4 halves gm against offset" if unit == 1 and side == "p" else "UP unit"
            out.append(mos(f"xlf{side}{unit}", node, "vbp", "vdda", "vdda", "pfet_01v8", 4, 4, reason))
        for unit in range(1, CMFB_UNITS + 1):
            reason = "OTA diode size, twice its current, 10 uA" if unit == 1 and side == "p" else "copy of the OTA diode"
            out.append(mos(f"xlc{side}{unit}", node, "vcmfb", "vdda", "vdda", "pfet_01v8", 10, 1, reason))

    out += rule("CM loop load")
    out.append("* Stage one drives only C2 in series with stage two's input when amplifying,")
    out.append("* and the CM crossover there would come too near the vcmfb pole.")
    out.append(capacitor("xclp", "outp", "vssa", CAP_SIDE, "one unit, CM crossover near 10 MHz at the lightest load"))
    out.append(capacitor("xcln", "outn", "vssa", CAP_SIDE, "matched to xclp"))

    out.append("* The sense node sees R_cm/2 and the tap switches, and that pole falls with")
    out.append("* the code. A capacitor across each string cancels it and loads only the")
    out.append("* differential mode. Bottom plates sit on the outputs.")
    out.append(capacitor("xcfp", "cm", "outp", CAP_SIDE, "one unit, about twice the switch capacitance on cm"))
    out.append(capacitor("xcfn", "cm", "outn", CAP_SIDE, "matched to xcfp"))

    out += rule("R_cm strings")
    out += string("p", "outp")
    out += string("n", "outn")

    out += rule("Tap switches to the centre node")
    out.append("* One LVT PMOS a side a code, W inversely proportional to the tap's units, so")
    out.append("* R_on/R_cm is the same at every code and cancels in the steps. Wells sit at")
    out.append("* vdda so no junction can forward-bias in power-down.")
    for units, code in TAPS:
        width = round(SWITCH_W_AT_FIRST_TAP * TAPS[0][0] / units, 2)
        reason = "R_on under 3% of R_cm at slow_cold" if code == "00" else f"W x {TAPS[0][0]}/{units:g}"
        for side in "pn":
            out.append(mos(f"xs{side}{code}", f"t{side}{code}", f"sel{code}", "cm", "vdda", "pfet_01v8_lvt", width, 0.35, reason))

    out += rule("Code decoder")
    for name, node, source in (("g1", "g1b", "g1"), ("g0", "g0b", "g0")):
        out.append(mos(f"xi{name}n", node, source, "vssa", "vssa", "nfet_01v8", 0.42, 0.15, "minimum inverter"))
        out.append(mos(f"xi{name}p", node, source, "vdda", "vdda", "pfet_01v8", 0.84, 0.15, "minimum inverter"))
    for code in ("00", "01", "10", "11"):
        first = "g1" if code[0] == "1" else "g1b"
        second = "g0" if code[1] == "1" else "g0b"
        out.append(mos(f"xd{code}a", f"sel{code}", first, "vdda", "vdda", "pfet_01v8", 0.84, 0.15, "NAND2, low selects"))
        out.append(mos(f"xd{code}b", f"sel{code}", second, "vdda", "vdda", "pfet_01v8", 0.84, 0.15, "NAND2, minimum"))
        out.append(mos(f"xd{code}c", f"sel{code}", first, f"m{code}", "vssa", "nfet_01v8", 0.84, 0.15, "NAND2, twice minimum in series"))
        out.append(mos(f"xd{code}d", f"m{code}", second, "vssa", "vssa", "nfet_01v8", 0.84, 0.15, "NAND2, twice minimum in series"))

    out += rule("Output pull-downs in power-down")
    out.append(mos("xpdp", "outn", "pd", "vssa", "vssa", "nfet_01v8", 1, 0.5, "discharges 1 pF in well under 1 us"))
    out.append(mos("xpdn", "outp", "pd", "vssa", "vssa", "nfet_01v8", 1, 0.5, "matched to xpdp"))

    out += ["", ".ends vga_stage", ""]
    return "\n".join(out)


if __name__ == "__main__":
    Path(__file__).with_name("vga_stage.sp").write_text(netlist())
