# ------------------------------------------------------------------------------
# model_runs.py -- block runs that give the model its parameters
# ------------------------------------------------------------------------------

"""The model bench. It simulates the cells through signoff's header and
netlist at the corner it is run at, writes the parameter record, and prints
the model's figures beside the transistors' gain at 24 dB.

    python3 -m lomar.model_runs [--seeds N]

It runs in $SIGNOFF_DIR and exits non-zero when a simulation fails or a
figure it needs is not printed."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from lomar import model
from lomar import netlist

ROOT   = Path(__file__).resolve().parents[2]
DECKS  = ROOT / "bench" / "model"
CODES  = ("00", "01", "10", "11")
STAGES = ("1", "2")
SIDES  = {"p": ("gp", "outn", "sp"), "n": ("gn", "outp", "sn")}   # gate, drain, source
AC_FREQUENCY = 100e3
NOISE_POINTS = (10e3, 100e3, 1e6)
LEVELS = ("g1p", "o1p", "inp", "cm1", "g2p", "outp")   # DC of the 24 dB operating point
SEEDS = 10

# Stage one's output noise frozen on C2 is integrated from the auto-zero's
# high-pass corner, below which it is still there at the sample and cancels,
# to 1 GHz. That must lie a hundred times past stage one's bandwidth, so that
# less than 1% of a single pole's noise is cut off.
FROZEN_LOW    = model.FLICKER_LOW
FROZEN_HIGH   = 1e9
FROZEN_MARGIN = 100
NGSPICE_MINUTES = 10


class RunError(Exception):
    """A block run failed or printed too little."""


# ------------------------------------------------------------------------------
# Running ngspice
# ------------------------------------------------------------------------------

def run_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=60 * NGSPICE_MINUTES)
    except subprocess.TimeoutExpired as error:
        raise RunError(f"{name}: ngspice did not finish in {NGSPICE_MINUTES} minutes") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RunError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    for line in result.stdout.splitlines() + result.stderr.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "no error" not in line.lower():
            raise RunError(f"{name}: {line.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*(\S+)\s+=\s+(\S+)\s*$", line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
    return values


def take(values, name, run):
    key = name.lower()
    if key not in values or not math.isfinite(values[key]):
        raise RunError(f"{run}: {name} was not printed")
    return values[key]


def head(title, header, cells, params):
    lines = [title, f".include {header}", f".include {cells}"]
    lines += [f".param {name} = {value:.6g}" for name, value in params.items()]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Devices the model reads
# ------------------------------------------------------------------------------

def stage_devices(stage):
    """Names of the stage's devices, by role, found by their connections."""
    devices = {}
    for side, (gate, drain, source) in SIDES.items():
        pair = stage.mos(gate=gate, channel=[drain, source], polarity="n")
        if not pair:
            raise netlist.NetlistError(f"vga_stage: no pair device on {gate}")
        loads = [device for device in stage.on_node(drain)
                 if device.mos_type() == "p" and "vdda" in device.channel()]
        if not loads:
            raise netlist.NetlistError(f"vga_stage: no load on {drain}")
        others = [device for device in stage.on_node(drain) if device not in pair and device not in loads]
        devices[f"pair_{side}"] = pair
        devices[f"load_{side}"] = loads
        devices[f"other_{side}"] = others
        for code in CODES:
            switch = stage.mos(gate=f"sel{code}", channel=[f"t{side}{code}", "cm"])
            if not switch:
                raise netlist.NetlistError(f"vga_stage: no switch from t{side}{code} to cm")
            devices[f"switch_{side}{code}"] = switch
    return devices


def probe(instance, device, parameter):
    return f"@m.{instance}.{device.name}.m{device.model}[{parameter}]"


def device_prints(devices, code):
    """print lines for one operating point, and how to name what they print."""
    lines, names = [], {}
    for stage in STAGES:
        instance = f"xamp{stage}"
        for role, group in devices.items():
            if role.startswith("switch") and not role.endswith(code):
                continue
            parameters = ("gm", "gmbs", "gds", "id") if role.startswith("pair") else ("gds",)
            for device in group:
                for parameter in parameters:
                    text = probe(instance, device, parameter)
                    lines.append(f"print {text}")
                    names.setdefault((stage, role, parameter), []).append(text.lower())
    return lines, names


def summed(values, names, key, run):
    return sum(take(values, name, run) for name in names[key])


# ------------------------------------------------------------------------------
# Amplifier: operating point, AC and noise at every code
# ------------------------------------------------------------------------------

def amplifier_control(devices, vddd):
    lines = [".control", "set num_threads=1", "set noaskquit"]
    names_by_code = {}
    for code in CODES:
        lines += [f"alter vg1 dc = {vddd if code[0] == '1' else 0}",
                  f"alter vg0 dc = {vddd if code[1] == '1' else 0}", "op"]
        prints, names = device_prints(devices, code)
        names_by_code[code] = names
        lines += prints
        if code == "11":
            for node in LEVELS:
                lines += [f"let dc_{node} = v({node})", f"print dc_{node}"]
        lines += [
            f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
            "let omega = 2*pi*frequency",
            f"let gain_{code} = mag(v(outp)-v(outn))/mag(v(inp)-v(inn))",
            f"let c_in1_{code} = real(imag((i(vq1p)-i(vq1n))/(v(g1p)-v(g1n)))/omega)",
            f"let c_in2_{code} = real(imag((i(vq2p)-i(vq2n))/(v(g2p)-v(g2n)))/omega)",
            f"let c_test_{code} = real(imag(-(i(vqtp)-i(vqtn))/(v(a1p)-v(a1n)))/omega)",
            f"let stage1_{code} = mag(v(o1p)-v(o1n))/mag(v(g1p)-v(g1n))",
            f"let stage2_{code} = mag(v(outp)-v(outn))/mag(v(g2p)-v(g2n))",
            f"print gain_{code} c_in1_{code} c_in2_{code} c_test_{code} stage1_{code} stage2_{code}",
        ]
    lines += [
        "ac dec 20 10k 100meg",
        "let response = mag(v(outp)-v(outn))/mag(v(inp)-v(inn))",
        "let level = response[0]/sqrt(2)",
        "meas ac f_3db when response=level fall=1",
        "print f_3db",
        f"noise v(outp,outn) vin dec 10 {NOISE_POINTS[0]:g} {NOISE_POINTS[-1]:g}",
        "setplot previous",
    ]
    for point in NOISE_POINTS:
        tag = f"{point:.0f}"
        lines += [f"let noise_{tag} = inoise_spectrum[{round(10 * math.log10(point / NOISE_POINTS[0]))}]",
                  f"print noise_{tag}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", names_by_code


def read_amplifier(values, names_by_code, run="amplifier"):
    record = {"codes": {}}
    for code in CODES:
        names = names_by_code[code]
        stages = {}
        for stage in STAGES:
            sides = {}
            for side in SIDES:
                sides[side] = {
                    "gm":         summed(values, names, (stage, f"pair_{side}", "gm"), run),
                    "gmb":        summed(values, names, (stage, f"pair_{side}", "gmbs"), run),
                    "gds_pair":   summed(values, names, (stage, f"pair_{side}", "gds"), run),
                    "id":         abs(summed(values, names, (stage, f"pair_{side}", "id"), run)),
                    "gds_load":   summed(values, names, (stage, f"load_{side}", "gds"), run),
                    "gds_other":  sum(take(values, name, run) for name in names.get((stage, f"other_{side}", "gds"), [])),
                    "g_switch":   summed(values, names, (stage, f"switch_{side}{code}", "gds"), run),
                }
            stages[stage] = {"sides": sides, "c_in": take(values, f"c_in{stage}_{code}", run),
                             "stage_gain": take(values, f"stage{stage}_{code}", run)}
        record["codes"][code] = {"stages": stages, "c_test": take(values, f"c_test_{code}", run),
                                 "gain": take(values, f"gain_{code}", run)}
    record["levels"] = {node: take(values, f"dc_{node}", run) for node in LEVELS}
    record["f_3db"] = take(values, "f_3db", run)
    record["noise"] = {f"{point:.0f}": take(values, f"noise_{point:.0f}", run) for point in NOISE_POINTS}
    return record


# ------------------------------------------------------------------------------
# Stage one's output noise, stage two in auto-zero
# ------------------------------------------------------------------------------

def sampling_control(vddd):
    return "\n".join([
        ".control", "set num_threads=1", "set noaskquit",
        f"alter vg1 dc = {vddd}", f"alter vg0 dc = {vddd}", f"alter vaz2 dc = {vddd}", "op",
        f"ac dec 20 10k {FROZEN_HIGH:g}",
        "let response = mag(v(o1p)-v(o1n))/mag(v(inp)-v(inn))",
        "let level = response[0]/sqrt(2)",
        "meas ac stage_one_f_3db when response=level fall=1",
        "print stage_one_f_3db",
        f"noise v(o1p,o1n) vin dec 20 {FROZEN_LOW:g} {FROZEN_HIGH:g}",
        "let stage_one_rms = onoise_total",
        "print stage_one_rms",
        "quit", ".endc", ".end"]) + "\n"


def read_sampling(values, run="sampling"):
    bandwidth = take(values, "stage_one_f_3db", run)
    rms = take(values, "stage_one_rms", run)
    if not bandwidth > 0 or not rms > 0:
        raise RunError(f"{run}: stage one gives no bandwidth or no output noise ({bandwidth:g} Hz, {rms:g} V)")
    if FROZEN_MARGIN * bandwidth > FROZEN_HIGH:
        raise RunError(f"{run}: stage one's bandwidth {bandwidth:.3g} Hz is too near the "
                       f"{FROZEN_HIGH:.3g} Hz end of the noise integral")
    return {"stage_one_rms": rms, "stage_one_f_3db": bandwidth, "low": FROZEN_LOW, "high": FROZEN_HIGH}


# ------------------------------------------------------------------------------
# Switch cell and unit resistors
# ------------------------------------------------------------------------------

def switch_text(geometries):
    lines = ["", "* unit resistors, 1 V across each"]
    for number, (width, length) in enumerate(geometries):
        lines += [f"vru{number} ru{number} 0 1",
                  f"xru{number} ru{number} 0 0 sky130_fd_pr__res_high_po w={width:g} l={length:g}"]
    lines += [".control", "set num_threads=1", "op",
              "let leak_p = -i(vgpa)", "let leak_n = -i(vgna)", "print leak_p leak_n"]
    lines += [f"let r_unit{number} = -1/i(vru{number})" for number in range(len(geometries))]
    lines += [f"print r_unit{number}" for number in range(len(geometries))]
    lines += [f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
              "let omega = 2*pi*frequency",
              "let c_gate = real(imag(-(i(vgpa)-i(vgna)))/omega)",
              "let c_couple = real(imag(i(vgpb)-i(vgnb))/omega)",
              "print c_gate c_couple", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Mismatch: stage two's stored offset and its switch charge
# ------------------------------------------------------------------------------

def seeded_header(header, seed):
    text = Path(header).read_text()
    text, count = re.subn(r"^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", text, flags=re.MULTILINE)
    text, seeds = re.subn(r"^\.option seed=\S+\s*$", f".option seed={seed}", text, flags=re.MULTILINE)
    if count != 1 or seeds != 1:
        raise RunError("the header has no single mismatch switch and seed line to set")
    return text


def mismatch_control(vddd):
    return "\n".join([
        ".control", "set num_threads=1",
        f"alter vg1 dc = {vddd}", f"alter vg0 dc = {vddd}", "op",
        "let gate2_mv = 1000*(v(g2p)-v(g2n))", "print gate2_mv",
        "tran 0.1n 60n",
        "let gate_difference = v(grp)-v(grn)",
        "meas tran before avg gate_difference from=5n to=9n",
        "meas tran after avg gate_difference from=50n to=60n",
        "let pedestal_mv = 1000*(after-before)", "print pedestal_mv",
        "quit", ".endc", ".end"]) + "\n"


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--seeds", type=int, default=SEEDS)
    args = parser.parse_args(argv)

    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        cells_file = os.environ["SIGNOFF_NETLIST"]
        vddd = float(os.environ["SIGNOFF_VDDD"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"model: the sign-off environment is incomplete ({error})", file=sys.stderr)
        return 2

    try:
        cells = netlist.read(cells_file)
        stage = netlist.cell(cells, "vga_stage")
        netlist.cell(cells, "az_switch")
        devices = stage_devices(stage)
        geometries = netlist.geometries(stage)

        # amplifier
        control, names_by_code = amplifier_control(devices, vddd)
        text = head("lomar-vga model run: amplifying phase at every code", header, cells_file,
                    {"g1_level": 0, "g0_level": 0, "vddd": vddd})
        text += f".option sparse\n.include {DECKS / 'amplifier.cir'}\n" + control
        record = read_amplifier(run_deck(folder, "amplifier", text), names_by_code)

        # stage one into stage two in auto-zero
        text = head("lomar-vga model run: stage one's output noise, stage two in auto-zero", header, cells_file,
                    {"g1_level": 0, "g0_level": 0, "vddd": vddd})
        text += f".option sparse\n.include {DECKS / 'amplifier.cir'}\n" + sampling_control(vddd)
        record["sampled"] = read_sampling(run_deck(folder, "sampling", text))

        # switch cell and units
        levels = record["levels"]
        text = head("lomar-vga model run: auto-zero switch cell and unit resistors", header, cells_file,
                    {"v_gate": levels["g1p"], "v_input": levels["inp"], "v_output": levels["o1p"]})
        text += f".include {DECKS / 'switch.cir'}\n" + switch_text(geometries)
        values = run_deck(folder, "switch", text)
        ohms = {geometry: take(values, f"r_unit{number}", "switch") for number, geometry in enumerate(geometries)}
        record["switch"] = {name: take(values, name, "switch") for name in ("leak_p", "leak_n", "c_gate", "c_couple")}
        record["resistors"] = {
            "source_half": 0.5 * (netlist.resistance(stage, "sp", "tail", ohms) + netlist.resistance(stage, "sn", "tail", ohms)),
            "string": {code: 0.5 * (netlist.resistance(stage, "outp", f"tp{code}", ohms)
                                    + netlist.resistance(stage, "outn", f"tn{code}", ohms)) for code in CODES},
        }

        # mismatch seeds
        resistors = record["resistors"]
        stage_two = record["codes"]["11"]["stages"]["2"]
        r_load = model.load_resistance(stage_two["sides"]["p"], resistors["string"]["11"], resistors["source_half"])
        release = {"v_output": levels["outp"], "r_load": r_load, "c_input": stage_two["c_in"],
                   "g1_level": 0, "g0_level": 0, "vddd": vddd}
        mismatch = {"gate2_mv": [], "pedestal_mv": []}
        for seed in range(1, args.seeds + 1):
            seeded = folder / f"header_seed{seed}.spice"
            seeded.write_text(seeded_header(header, seed))
            text = head(f"lomar-vga model run: mismatch seed {seed}", seeded, cells_file, release)
            text += f".include {DECKS / 'amplifier.cir'}\n.include {DECKS / 'release.cir'}\n" + mismatch_control(vddd)
            values = run_deck(folder, f"seed{seed}", text)
            mismatch["gate2_mv"].append(take(values, "gate2_mv", f"seed{seed}"))
            mismatch["pedestal_mv"].append(take(values, "pedestal_mv", f"seed{seed}"))
        record["mismatch"] = mismatch
    except (RunError, netlist.NetlistError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    record["corner"] = {"name": os.environ.get("SIGNOFF_CORNER", ""), "vdd": vdd, "temp": temperature}
    (folder / "parameters.json").write_text(json.dumps(record, indent=1, sort_keys=True))
    return model.main([str(folder / "parameters.json")])


if __name__ == "__main__":
    sys.exit(main())
