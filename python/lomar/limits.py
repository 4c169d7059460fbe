# ------------------------------------------------------------------------------
# limits.py -- row bounds from the specification's limits file
# ------------------------------------------------------------------------------

"""Bounds of the specification rows, read from the limits file that the
sign-off configuration includes."""

import tomllib
from pathlib import Path

LIMITS_FILE = Path(__file__).resolve().parents[2] / "signoff" / "lomar_vga.limits.toml"


class LimitsError(Exception):
    """The limits file cannot give a row's bounds."""


def spec_rows(path=LIMITS_FILE):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LimitsError(f"cannot read limits {path}: {error}") from None


def bounds(rows, figure, path=LIMITS_FILE, stretch=False):
    """(min, max) of the one row, or stretch row, on figure."""
    matches = [row for row in rows if row.get("figure") == figure
               and bool(row.get("stretch", False)) == stretch]
    if len(matches) != 1 or "min" not in matches[0] or "max" not in matches[0]:
        kind = "stretch row" if stretch else "row"
        raise LimitsError(f"{path}: no single {kind} with min and max for {figure}")
    return float(matches[0]["min"]), float(matches[0]["max"])
