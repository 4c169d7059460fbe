# ------------------------------------------------------------------------------
# tester_records.py -- tester step records with known gain and offset
# ------------------------------------------------------------------------------

"""Writes the step record files under tests/cases/tester/.

Run as PYTHONPATH=python python3 tests/cases/tester_records.py. Every file it
writes says so in its first line. Each good record is exact to the 0.1 uV of
its four decimals, so every code gives its gain and offset whichever of its
records are used."""

import sys
from dataclasses import dataclass
from pathlib import Path

from lomar.tester import injected_step_mv

FOLDER  = Path(__file__).resolve().parent / "tester"
MARK    = "# written by tests/cases/tester_records.py"
HEADER  = "record,code,step_mV,before_mV,after_mV"
CODES   = ("00", "01", "10", "11")
ORDER   = ("10", "00", "11", "01")    # record order within a round
STEPS   = (10.0, 5.0, 12.5)            # mV, input step of each round


@dataclass
class Device:
    name: str
    gain_db: dict       # code -> dB
    offset_mv: dict     # code -> mV at the input

    def gain(self, code):
        return 10 ** (self.gain_db[code] / 20)

    def row(self, code, step, polarity=1):
        before = self.offset_mv[code] * self.gain(code)
        after = before + polarity * step * self.gain(code)
        return f"{{n}},{code},{step:.4f},{before:.4f},{after:.4f}"

    def rows(self, rounds=3, skip=()):
        return [self.row(code, STEPS[index]) for index in range(rounds)
                for code in ORDER if code not in skip]

    def injected_row(self, code, vdda):
        """A tm_step record at supply vdda in volts."""
        before = self.offset_mv[code] * self.gain(code)
        after = before + injected_step_mv(vdda) * self.gain(code)
        return f"{{n}},{code},tm_step,{before:.4f},{after:.4f}"


def device(name, gain_db, offset_mv):
    return Device(name, dict(zip(CODES, gain_db)), dict(zip(CODES, offset_mv)))


# ------------------------------------------------------------------------------
# Devices with known figures
# ------------------------------------------------------------------------------

KNOWN = device("LV0101", (6.21, 12.05, 18.32, 24.12), (0.412, -0.238, 0.157, -0.093))
BASE  = (6.05, 12.02, 17.96, 23.98), (0.05, -0.04, 0.03, -0.02)

WORST = {
    "worst_gain_low":    device("LV0111", (7.20, 12.02, 17.96, 23.70), BASE[1]),
    "worst_gain_high":   device("LV0112", (6.30, 12.02, 17.96, 22.30), BASE[1]),
    "worst_step_middle": device("LV0113", (6.05, 12.02, 18.72, 24.52), BASE[1]),
    "worst_step_high":   device("LV0114", (6.05, 12.02, 18.22, 23.52), BASE[1]),
    "worst_offset_high": device("LV0115", BASE[0], (0.20, -0.04, 0.03, -1.20)),
    "worst_offset_low":  device("LV0116", BASE[0], (1.30, -0.04, 0.03, -0.20)),
}

INVERTED = device("LV0121", *BASE)

# Auto-zero frame of the teststep bench at 24 dB: vdda in V, the output before
# the step (outp_base less outn_base) and test_step_mv, both in mV. From
# signoff run signoff/lomar_vga.toml on commit 7ad6517, slice leaves extracted,
# bias_cgm and step_div schematic.
TESTSTEP = {
    "typical":   (1.80, 0.0160, 149.3970),
    "slow_cold": (1.62, 0.0128, 136.4131),
    "fast_hot":  (1.98, 0.0170, 160.3760),
}


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def supply(volts):
    return f"vdda_V,{volts:.3f}"


def text(name, rows, header=HEADER, cut=False, notes=(), above=()):
    """File text with the record numbers filled in, in order of the rows.

    notes are comment lines under the mark, above lines between the device line
    and the column header."""
    lines = [MARK, *notes, f"device,{name}", *above, header]
    number = 0
    for row in rows:
        if "{n}" in row:
            number += 1
            row = row.format(n=number)
        lines.append(row)
    body = "\n".join(lines)
    return body if cut else body + "\n"


def averaged():
    rows = [
        "{n},00,10.0000,0.6000,20.6000",
        "{n},11,10.0000,-3.0000,157.0000",
        "{n},01,10.0000,2.0000,42.0000",
        "{n},00,10.0000,1.0000,20.4000",
        "{n},10,10.0000,-1.6000,78.4000",
        "{n},11,5.0000,-5.0000,80.0000",
    ]
    return text("LV0131", rows)


def inverted():
    rows = [INVERTED.row(code, STEPS[index], polarity=-1 if code == "01" else 1)
            for index in range(3) for code in ORDER]
    return text(INVERTED.name, rows)


def injected():
    """Code 11 by tm_step at 1.8 V, then a retest of codes 11 and 00 at 1.62 V."""
    rows = KNOWN.rows(skip=("11",)) + [KNOWN.injected_row("11", 1.8) for _ in range(3)]
    retest = [supply(1.62), KNOWN.injected_row("11", 1.62), KNOWN.injected_row("00", 1.62)]
    return text("LV0141", rows + retest, above=[supply(1.8)])


def teststep(corner):
    vdda, before, step = TESTSTEP[corner]
    note = (f"# teststep bench at {corner}, commit 7ad6517, slice leaves extracted: "
            f"signoff run signoff/lomar_vga.toml")
    row = f"{{n}},11,tm_step,{before:.4f},{before + step:.4f}"
    return text(f"teststep_{corner}", [row], notes=[note], above=[supply(vdda)])


def bad_cases():
    rows = KNOWN.rows()
    cases = {}

    cases["missing_code"] = text("LV0201", KNOWN.rows(skip=("10",)))
    cases["truncated_fields"] = text("LV0202", rows[:4] + ["{n},01,10.0000"] + rows[4:])
    cases["truncated_cut"] = text("LV0203", rows + ["{n},11,10.0000,-1.4760,1"], cut=True)

    # record 6 twice, the copy 50 uV higher after the step
    fields = rows[5].format(n=6).split(",")
    fields[4] = f"{float(fields[4]) + 0.05:.4f}"
    duplicated = rows[:6] + [",".join(fields)] + rows[6:]
    cases["duplicated"] = text("LV0204", duplicated)

    cases["garbled_value"] = text("LV0205", rows[:3] + ["{n},10,10.0000,1.2x34,83.0000"]
                                  + rows[3:9] + ["{n},00,10.0000,nan,20.0000"] + rows[9:])
    cases["garbled_code"] = text("LV0206", rows[:7] + ["{n},1x,10.0000,0.8398,21.2244"]
                                 + rows[7:])
    cases["unknown_code"] = text("LV0207", rows[:2] + ["{n},100,10.0000,0.8398,21.2244"]
                                 + rows[2:])
    cases["zero_step"] = text("LV0208", rows[:10] + ["{n},11,0.0000,-1.4800,-1.4800"]
                              + rows[10:])
    cases["negative_step"] = text("LV0209", rows[:5] + ["{n},00,-10.0000,0.8400,-19.5000"]
                                  + rows[5:])

    # a retest logged in uV under its own header
    retest = ["record,code,step_mV,before_uV,after_mV", "{n},11,10.0000,-1476.0,158.7",
              "{n},00,10.0000,840.1,21.3"]
    cases["wrong_unit"] = text("LV0210", rows + retest)
    volts = [row.replace(",10.0000,", ",0.0100,").replace(",5.0000,", ",0.0050,")
             .replace(",12.5000,", ",0.0125,") for row in rows]
    cases["wrong_unit_volts"] = text("LV0211", volts, header="record,code,step_V,before_mV,after_mV")

    # tm_step records after the twelve good ones
    tm_step = KNOWN.injected_row("11", 1.8)
    cases["tm_step_no_supply"] = text("LV0212", rows + [tm_step])
    cases["tm_step_garbled_supply"] = text("LV0213", rows + ["vdda_V,1.8x0", tm_step])
    cases["tm_step_supply_unit"] = text("LV0214", rows + ["vdda_mV,1800", tm_step])
    cases["tm_step_supply_range"] = text("LV0215", rows + ["vdda_V,18.000", tm_step])
    cases["tm_step_garbled"] = text("LV0216", rows + [supply(1.8),
                                                       tm_step.replace("tm_step", "tm-step")])
    return cases


def cases():
    """File name -> text of every case."""
    result = {"known.csv": text(KNOWN.name, KNOWN.rows()),
              "averaged.csv": averaged(),
              "inverted.csv": inverted(),
              "tm_step.csv": injected()}
    for corner in TESTSTEP:
        result[f"teststep_{corner}.csv"] = teststep(corner)
    for name, case in WORST.items():
        result[f"{name}.csv"] = text(case.name, case.rows(rounds=1))
    for name, case in bad_cases().items():
        result[f"{name}.csv"] = case
    return result


def main():
    FOLDER.mkdir(exist_ok=True)
    for name, case in cases().items():
        (FOLDER / name).write_text(case)
    return 0


if __name__ == "__main__":
    sys.exit(main())
