"""The shipped trim code of each corner, read from the committed table cells/trim_codes.csv."""

import csv
from pathlib import Path

TABLE = Path(__file__).resolve().parents[1] / "cells/trim_codes.csv"
NOMINAL_CODE = 3
CODES = range(8)
COLUMNS = ["corner", "vdd", "temp", "code"]


class TrimError(ValueError):
    """A trim table that is missing, garbled, or has no row for the corner asked for."""


def read_table(path=TABLE):
    """{corner: (vdd, temp, code)} from the CSV table."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise TrimError(f"can't read {path}: {error}") from None
    if not rows or [word.strip() for word in rows[0]] != COLUMNS:
        raise TrimError(f"{path} must start with the header {','.join(COLUMNS)}")
    table = {}
    for number, row in enumerate(rows[1:], start=2):
        if not any(word.strip() for word in row):
            continue
        if len(row) != len(COLUMNS):
            raise TrimError(f"{path} line {number} has {len(row)} fields, not {len(COLUMNS)}")
        name = row[0].strip()
        try:
            vdd, temp, code = float(row[1]), float(row[2]), int(row[3])
        except ValueError:
            raise TrimError(f"{path} line {number} holds a value that is not a number") from None
        if code not in CODES:
            raise TrimError(f"{path} line {number}: code {code} is outside 0 to 7")
        if name in table:
            raise TrimError(f"{path} names corner {name} twice")
        if any(abs(vdd - other[0]) < 5e-3 and abs(temp - other[1]) < 0.5 for other in table.values()):
            raise TrimError(f"{path} line {number}: two corners share the supply and temperature {vdd} V {temp} C")
        table[name] = (vdd, temp, code)
    if not table:
        raise TrimError(f"{path} holds no corner")
    return table


def shipped_code(corner, table=None):
    table = read_table() if table is None else table
    if corner not in table:
        raise TrimError(f"the trim table has no corner {corner}")
    return table[corner][2]


def code_at(vdd, temp, table=None):
    """The code of the table's corner at this supply and temperature, matched as the benches' trim pins match it."""
    table = read_table() if table is None else table
    for corner_vdd, corner_temp, code in table.values():
        if abs(vdd - corner_vdd) < 5e-3 and abs(temp - corner_temp) < 0.5:
            return code
    raise TrimError(f"the trim table has no corner at {vdd:g} V and {temp:g} C")


def spice_lines(table):
    """Behavioural sources that set the trim pins from the corner's supply and temperature.

    The bits are taken from the code rounded to a whole number, because a behavioural source's value carries a
    rounding error that a bare floor() turns into a wrong bit.

    A deck sets trim_override to a code to force it; otherwise the code is the table's for the corner whose supply
    and temperature match, or -1 where none does, which the benches' post scripts refuse.
    """
    choice = "-1"
    for vdd, temp, code in reversed(list(table.values())):
        choice = f"(abs({{vdd}}-{vdd:g}) < 0.005 && abs(temper-({temp:g})) < 0.5 ? {code} : {choice})"
    return [
        ".param trim_override=-1",
        f"btrim_code trim_code 0 v={{trim_override}} >= 0 ? {{trim_override}} : {choice}",
        "btrim0 trim0 0 v={vdd}*(floor(v(trim_code)+0.5)-2*floor((v(trim_code)+0.5)/2))",
        "btrim1 trim1 0 v={vdd}*(floor((v(trim_code)+0.5)/2)-2*floor((v(trim_code)+0.5)/4))",
        "btrim2 trim2 0 v={vdd}*(floor((v(trim_code)+0.5)/4)-2*floor((v(trim_code)+0.5)/8))",
    ]


def applied_code(samples):
    """The code that a run's v(trim_code) held, which must be one whole code for the whole run."""
    samples = [float(value) for value in samples]
    if not samples:
        raise TrimError("the run holds no trim code samples")
    code = round(samples[0])
    if any(abs(value - code) > 1e-3 for value in samples) or code not in CODES:
        raise TrimError(f"the run's trim code is not one code from 0 to 7 (it reads {min(samples):g} to {max(samples):g})")
    return code


def check_shipped(samples, corner, table=None):
    """The applied code, which must be the table's for the corner."""
    code, wanted = applied_code(samples), shipped_code(corner, table)
    if code != wanted:
        raise TrimError(f"the run applied code {code}, but the trim table ships code {wanted} at {corner}")
    return code
