# ------------------------------------------------------------------------------
# runs.py -- synthetic sign-off run folders for the crossing table
# ------------------------------------------------------------------------------

from pathlib import Path


def write_run(folder: Path, records):
    """A run folder whose spec/values.csv holds (row, where, value) records."""
    spec = folder / "spec"
    spec.mkdir(parents=True, exist_ok=True)
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{row},{where},{value},unit,schematic" for row, where, value in records]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    return folder
