"""Write doc/datasheet.md from a sign-off run's values.csv and the configuration's rows."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ("typ", "slow_cold", "fast_hot")
MODEL_BENCHES = ("agreement", "sndr")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
# what a row's own text leaves out: the wake bench's input, and where the wake fails
ROW_NOTES = {
    "wake_time": "figure at x = +0.5, and at x = -0.5 in wake_time_negative_input. Near full "
                 "scale the wake fails at fast_hot: the first code misses its settled value by "
                 "more than 2 LSB, and the first valid code comes one conversion later, past 2 us",
    "wake_time_stretch": "figure at x = +0.5",
}

INTRODUCTION = """\
# fercal datasheet

fercal is a 10-bit, 1 MS/s cyclic ADC for SKY130. One 1.5-bit residue stage with a
pseudo-differential cascode-inverter amplifier is used for all 12 decisions of a conversion, and
an LMS-trained third-order inverse map in the logic undoes the stage's nonlinear transfer. The
converter wakes from power-down, converts and sleeps again; the coefficients are kept on the
always-on logic supply.

## Operating conditions

| Quantity | Value |
|---|---|
| AVDD, DVDD | 1.62 to 1.98 V |
| Temperature | -40 to 105 C |
| Input | 1.2 Vpp differential full scale about 0.40 V, 50 ohm per side |
| References | VREFP 0.70 V, VCMO 0.55 V, VREFN 0.40 V, VTHH 0.5875 V, VTHL 0.5125 V, 25 ohm each |
| Clock | 12 MHz, 12 clocks a conversion |

The calibrated figures hold at the supply and temperature where the coefficients were trained:
coefficients trained at typ and held at slow_cold or fast_hot miss the conversion rows' 1 LSB by
several LSB.

## Pins

| Pin | Direction | Use |
|---|---|---|
| AVDD, VSS | supply | analog supply and ground |
| DVDD | supply | always-on logic supply |
| VINP, VINN | in | differential input |
| VREFP, VCMO, VREFN, VTHH, VTHL | in | references and comparator thresholds |
| clk, rst_n, pd | in | 12 MHz clock, power-on reset, power-down request |
| test, csn, sdi, sdo | in, out | test mode and serial port |
| dout[9:0], dvalid, frame | out | calibrated code, its strobe, clock-0 marker |
"""


def read_values(path):
    """Rows of values.csv as (row, where, value, unit, netlist); a garbled file fails."""
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != VALUES_HEADER:
        raise ValueError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    values = []
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise ValueError(f"{path}: line {number} has {len(fields)} fields")
        row, where, value, unit, netlist = fields
        try:
            number_value = float(value)
        except ValueError:
            raise ValueError(f"{path}: line {number}: {value!r} is not a number") from None
        values.append((row, where, number_value, unit, netlist))
    if not values:
        raise ValueError(f"{path}: no values")
    return values


def read_rows(config):
    """Every [[spec]] of a configuration and of the file it includes, paths from the project root."""
    data = tomllib.loads(Path(config).read_text())
    rows = []
    if "include" in data:
        rows.extend(read_rows(data["include"]))
    rows.extend(data.get("spec", []))
    return rows


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) or "reported"


def source(row, netlists):
    if row["figure"].split(".")[0] in MODEL_BENCHES:
        return "model"
    return "/".join(sorted(netlists)) or "none"


def table(rows, values):
    by_row = {}
    for name, where, value, unit, netlist in values:
        corner = where.split()[0].rstrip(",")
        by_row.setdefault(name, {}).setdefault(corner, []).append(value)
        by_row[name].setdefault("netlists", set()).add(netlist)

    lines = ["| Row | Limit | Unit | " + " | ".join(CORNERS) + " | Source |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|"]
    for row in rows:
        found = by_row.get(row["name"], {})
        cells = []
        for corner in CORNERS:
            numbers = found.get(corner, [])
            worst = (min(numbers) if "min" in row and "max" not in row else max(numbers)) \
                if numbers else None
            cells.append("" if worst is None else f"{worst:.4g}")
        stretch = " (stretch)" if row.get("stretch") else ""
        note = f"; {ROW_NOTES[row['name']]}" if row["name"] in ROW_NOTES else ""
        lines.append(f"| {row.get('about', row['name'])} ({row['name']}{stretch}){note} | "
                     f"{limit_text(row)} | {row.get('unit', '')} | " + " | ".join(cells)
                     + f" | {source(row, found.get('netlists', set()))} |")
    return "\n".join(lines)


def write(values_path, config, run_name, output):
    values = read_values(values_path)
    rows = read_rows(config)
    text = [f"<!-- Generated by fercal/datasheet.py from {run_name}, do not edit -->",
            INTRODUCTION,
            "## Results",
            "",
            f"Every figure below comes from {run_name}. A blank cell is a corner that the row does "
            "not judge or that did not run. Rows not met are listed with their reasons in "
            "signoff/pending. Noise figures are estimates from .noise and kT/C, because ngspice "
            "has no periodic noise analysis. The source is the sign-off's label of the netlist: "
            "'model' is the real-number model, 'configured' a command bench on the extracted "
            "stage, and 'schematic' a plain deck whose sampler, comparators and bias are "
            "schematic, with the stage extracted in the whole-circuit and power-down decks and "
            "schematic in the comparator, bias, switch, loop and capacitor-match decks.",
            "",
            table(rows, values),
            "",
            "## Layout",
            "",
            "![fercal_stage layout](fercal_stage_layout.png)",
            ""]
    Path(output).write_text("\n".join(text))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fercal.datasheet")
    parser.add_argument("values", help="values.csv of a sign-off run")
    parser.add_argument("config", help="the configuration that the run judged")
    parser.add_argument("run", help="the run that made the values, as the datasheet names it")
    parser.add_argument("output")
    arguments = parser.parse_args(argv)
    try:
        write(arguments.values, arguments.config, arguments.run, arguments.output)
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
