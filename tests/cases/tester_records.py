# ------------------------------------------------------------------------------
# tester_records.py -- tester step records with known gain and offset
# ------------------------------------------------------------------------------

"""Writes the step record files under tests/cases/tester/.

Run as python3 tests/cases/tester_records.py. Every file it writes says so in
its first line. Each good record is exact to the 0.1 uV of its four decimals,
so every code gives its gain and offset whichever of its records are used."""

import sys
from dataclasses import dataclass
from pathlib import Path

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


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def text(name, rows, header=HEADER, cut=False):
    """File text with the record numbers filled in, in order of the rows."""
    lines = [MARK, f"device,{name}", header]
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
    return cases


def cases():
    """File name -> text of every case."""
    result = {"known.csv": text(KNOWN.name, KNOWN.rows()),
              "averaged.csv": averaged(),
              "inverted.csv": inverted()}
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
