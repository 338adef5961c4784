"""Collect the crossing runs of `make crossings` and write doc/crossings.md."""

import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
STATUS_KEYS = ("command", "commit", "deck", "changed", "started", "finished", "exit")
VALUE_FIELDS = ["row", "where", "value", "unit", "netlist"]
FINDINGS = Path("signoff/crossings/findings.md")


@dataclass
class Result:
    row: dict
    crossing: str
    value: float | None
    status: str
    note: str = ""
    netlist: str = ""


def load_config(path, root):
    """Corners of the file itself, every row of it and its includes, and the included corners."""
    data = tomllib.loads(Path(root, path).read_text())
    rows = list(data.get("spec", []))
    included = []
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        corners, more_rows, more_corners = load_config(include, root)
        rows.extend(more_rows)
        included.extend(corners + more_corners)
    return list(data.get("corner", [])), rows, included


def read_values(path):
    """Figures and netlists of signoff's spec/values.csv, keyed by (row, where)."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUE_FIELDS:
        raise ValueError(f"{path}:1: expected the header {','.join(VALUE_FIELDS)}")
    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUE_FIELDS):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected 5")
        try:
            value = float(fields[2])
        except ValueError:
            raise ValueError(f"{path}:{number}: {fields[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: {fields[2]!r} is not a finite number")
        values[fields[0], fields[1]] = value, fields[4]
    return values


def read_status(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file, the bench was not run")
    status = {}
    for line in path.read_text().splitlines():
        key, _, text = line.partition(":")
        status[key.strip()] = text.strip()
    missing = [key for key in STATUS_KEYS if key not in status]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}; the run did not finish")
    return status


def run_log(folder):
    for name in ("run.log", "command.log"):
        if (folder / name).is_file():
            return folder / name
    return None


def printed_figures(log):
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures


def failure_reason(log, summary, bench, crossing):
    """The bench's own error line, else what signoff said of the run."""
    failure = re.compile(rf"^{bench}:|\berror\b", re.IGNORECASE)
    for line in log.read_text(errors="replace").splitlines() if log else []:
        if failure.search(line) and not line.startswith("Warning"):
            return line.strip()
    prefix = f"{bench} {crossing}: "
    for line in summary:
        if line.startswith(prefix) and not re.match(r"\w+=", line[len(prefix):]):
            return line[len(prefix):].strip()
    return "no figure printed" if log else "no log of the run"


def printed_table(runs, bench, crossings):
    """Every figure that an unjudged bench printed, a column each."""
    folder = Path(runs) / bench / "spec" / bench
    printed = {}
    for crossing in crossings:
        log = run_log(folder / crossing)
        printed[crossing] = printed_figures(log) if log else {}
    names = []
    for figures in printed.values():
        names += [name for name in figures if name not in names]
    if not names:
        return []
    lines = ["| Crossing | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    for crossing, figures in printed.items():
        cells = [f"{figures[name]:.4g}" if name in figures else "none" for name in names]
        lines.append(f"| {crossing} | " + " | ".join(cells) + " |")
    return lines


def judge(row, value):
    if "max" in row and "min" not in row and value < 0:
        return "missed"
    if "max" in row and value > row["max"]:
        return "missed"
    if "min" in row and value < row["min"]:
        return "missed"
    return "met"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    text = " and ".join(parts)
    if "samples" in row:
        text += f", {row.get('statistic', 'every one')} of {row['samples']} mismatch samples"
    return text


def bench_rows(rows, bench, signoff_names):
    """Rows of one bench that bind at every sign-off corner, so at the crossings too."""
    return [row for row in rows if row["figure"].split(".")[0] == bench
            and not row.get("stretch") and set(row.get("corners", signoff_names)) >= signoff_names]


def collect(rows, crossings, runs, bench, signoff_names):
    """Every row of one bench at every crossing, from the run folder under runs/bench."""
    folder = Path(runs) / bench / "spec"
    values = read_values(folder / "values.csv") if (folder / "values.csv").is_file() else {}
    summary_log = Path(runs) / f"{bench}.log"
    summary = summary_log.read_text(errors="replace").splitlines() if summary_log.is_file() else []
    results = []
    for crossing in crossings:
        log = run_log(folder / bench / crossing)
        printed = printed_figures(log) if log else {}
        for row in bench_rows(rows, bench, set(signoff_names)):
            figure = row["figure"].split(".", 1)[1]
            if "samples" in row:
                value, netlist = printed.get(figure), "run log"
                status = "shown" if value is not None else "no figure"
            else:
                # signoff writes no values.csv when any crossing failed, so the others come
                # from their own run logs
                value, netlist = values.get((row["name"], crossing), (printed.get(figure), "run log"))
                status = judge(row, value) if value is not None else "no figure"
            note = failure_reason(log, summary, bench, crossing) if status == "no figure" else ""
            results.append(Result(row, crossing, value, status, note, netlist))
    if not results:
        raise ValueError(f"{bench}: no row of the configuration uses this bench")
    return results


def listing(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def dvdd(corner):
    return corner.get("params", {}).get("dvdd", corner["vdd"])


def setup_text(corners, signoff_corners):
    text = []
    passives = {corner["process"]: (corner.get("res"), corner.get("cap"))
                for corner in signoff_corners}
    swapped = [corner["name"] for corner in corners if corner["process"] in passives
               and (corner.get("res"), corner.get("cap")) != passives[corner["process"]]]
    if swapped:
        text.append("Every crossing keeps the passives that the sign-off gives its process, "
                    f"except {listing(swapped)}.")
    split = [corner["name"] for corner in corners if dvdd(corner) != corner["vdd"]]
    if split:
        text.append(f"DVDD follows AVDD except at {listing(split)}.")
    for corner in corners:
        same = [other["name"] for other in signoff_corners
                if {k: v for k, v in other.items() if k != "name"}
                == {k: v for k, v in corner.items() if k != "name"}]
        if same:
            text.append(f"The crossing {corner['name']} is the sign-off's {same[0]} corner, "
                        "run again here through this configuration.")
    return " ".join(text)


def crossing_table(corners):
    lines = ["| Crossing | Process | AVDD (V) | DVDD (V) | Temperature (C) | Resistors and capacitors |",
             "|---|---|---|---|---|---|"]
    for corner in corners:
        passives = corner.get("res", "nominal")
        if corner.get("cap", passives) != passives:
            passives += f", cap {corner['cap']}"
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} "
                     f"| {dvdd(corner):g} "
                     f"| {corner['temp']:g} | {passives} |")
    return lines


def value_text(result):
    if result.value is None:
        return "none"
    unit = result.row.get("unit", "")
    return f"{result.value:.4g} {unit}".strip()


def result_table(results):
    lines = ["| Crossing | Value | Source | Status |", "|---|---|---|---|"]
    for result in results:
        status = result.status
        if result.status in ("missed", "no figure"):
            status = f"**{status}**"
        if result.note:
            status += f" ({result.note})"
        netlist = result.netlist if result.value is not None else ""
        lines.append(f"| {result.crossing} | {value_text(result)} | {netlist or '-'} "
                     f"| {status} |")
    return lines


def deck_text(status):
    path, _, blob = status["deck"].partition(" ")
    state = "uncommitted change" if path in status["changed"] else "as committed"
    return f"{path} (blob {blob[:10]}, {state})"


def runs_table(benches, statuses):
    lines = ["| Bench | Commit | Deck | Started | Finished | signoff exit |",
             "|---|---|---|---|---|---|"]
    for bench in benches:
        status = statuses[bench]
        lines.append(f"| {bench} | {status['commit'][:10]} | {deck_text(status)} "
                     f"| {status['started']} | {status['finished']} | {status['exit']} |")
    return lines


def write_document(path, corners, signoff_corners, results_by_bench, statuses, findings,
                   printed):
    benches = list(results_by_bench)
    results = [result for bench in benches for result in results_by_bench[bench]]
    misses = [result for result in results if result.status in ("missed", "no figure")]
    commits = sorted({statuses[bench]["commit"] for bench in benches})
    changed = sorted({item for bench in benches for item in statuses[bench]["changed"].split()
                      if "/" in item})

    text = [
        "<!-- generated by `make crossings` (fercal/crossings.py) from the runs in build/crossings "
        f"and {FINDINGS}; do not edit -->",
        "# Crossings of the supply and temperature ranges",
        "",
        "The sign-off judges every row at three corners (typ, slow_cold and fast_hot). The "
        "specification's ranges are 1.62 to 1.98 V and -40 to 105 C, so every block's shortest "
        "bench is also run once, outside CI, at the crossings of those ranges listed below. The "
        "limits are those of the sign-off rows, and every block is simulated as the sign-off "
        "simulates it.",
        "",
        *crossing_table(corners),
        "",
        setup_text(corners, signoff_corners),
        "",
        "## Results",
        "",
        "Values are the figures that signoff recorded in each bench's spec/values.csv, judged "
        "against the row's limit, and the Source column gives the netlist that signoff "
        "recorded with them. Where any crossing of a bench failed, signoff writes no values, "
        "and the other crossings' figures are read from their own run logs (Source: run log). "
        "Rows over mismatch samples are not judged here, because the crossings run without "
        "mismatch (the comparator with --samples 0). Their nominal figure is shown, and a run "
        "that prints none is a miss because the bench did not finish.",
    ]
    for bench in benches:
        seen = []
        for result in results_by_bench[bench]:
            if result.row["name"] not in seen:
                seen.append(result.row["name"])
        for name in seen:
            group = [result for result in results_by_bench[bench] if result.row["name"] == name]
            row = group[0].row
            text += ["", f"### {row.get('about', name)}", "",
                     f"Row {name}, figure {row['figure']}, {limit_text(row)}.", "",
                     *result_table(group)]
            if "samples" in row and printed.get(bench):
                text += ["", f"Everything that {bench} printed without mismatch:", "",
                         *printed.pop(bench)]

    text += ["", "## Misses", ""]
    if misses:
        text += [f"- {result.row['name']} at {result.crossing}: {value_text(result)}, "
                 f"{result.status} against {limit_text(result.row)}"
                 + (f" ({result.note})" if result.note else "") + "."
                 for result in misses]
    else:
        text.append("Every judged row was met at every crossing.")
    if findings:
        text += ["", "## Findings", "", findings.strip()]

    text += ["", "## Runs", "",
             "Every bench was run by `make crossings` with the command below, two ngspice runs "
             "at a time, at the commit in the table.", ""]
    text += [f"    {statuses[bench]['command']}" for bench in benches]
    text += ["", *runs_table(benches, statuses), ""]
    if len(commits) > 1:
        text.append("Note that the benches ran at more than one commit.")
    if changed:
        text.append("Files that differed from the commit when the benches ran: "
                    + ", ".join(f"`{item}`" for item in changed) + ".")
    Path(path).write_text("\n".join(text).rstrip() + "\n")
    return misses


def main(argv):
    if len(argv) < 4:
        print("usage: python -m fercal.crossings CONFIG RUNS DOC BENCH...", file=sys.stderr)
        return 2
    config, runs, doc, benches = argv[0], Path(argv[1]), argv[2], argv[3:]
    try:
        corners, rows, signoff_corners = load_config(config, ".")
        crossings = [corner["name"] for corner in corners]
        statuses = {bench: read_status(runs / f"{bench}.status") for bench in benches}
        signoff_names = {corner["name"] for corner in signoff_corners}
        results = {bench: collect(rows, crossings, runs, bench, signoff_names)
                   for bench in benches}
        printed = {bench: printed_table(runs, bench, crossings) for bench in benches}
    except (ValueError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    findings = FINDINGS.read_text() if FINDINGS.is_file() else ""
    misses = write_document(doc, corners, signoff_corners, results, statuses, findings, printed)
    print(f"crossings: {doc} written, {len(misses)} misses")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
