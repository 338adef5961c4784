"""Parameter file of the real-number model (model/fercal_model.sv)."""

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

SETS = ("first", "a", "b")
DECISIONS = (0, 1, 2)
MAX_POINTS = 257

SCALARS = (
    "temperature_k",
    "track_tau_ns",
    "input_noise_v",
    "cycle_noise_v",
    "refresh_gate_cap_f",
    "refresh_sensitivity_first",
    "refresh_sensitivity_a",
    "refresh_sensitivity_b",
    "threshold_hi_v",
    "threshold_lo_v",
    "noise_seed",
)


@dataclass
class Table:
    """Residue (V) of one set and decision on a uniform grid of stage input (V)."""
    start: float
    step: float
    values: np.ndarray

    def __call__(self, x):
        position = (np.asarray(x, dtype=float) - self.start) / self.step
        index = np.clip(np.floor(position).astype(int), 0, self.values.size - 2)
        return self.values[index] + (position - index) * (self.values[index + 1]
                                                          - self.values[index])


@dataclass
class Parameters:
    scalars: dict
    tables: dict = field(default_factory=dict)

    def residue(self, set_name, decisions, x):
        """Residue of a set for each (decision, stage input) pair, noise left out."""
        decisions = np.asarray(decisions)
        x = np.asarray(x, dtype=float)
        out = np.empty(np.broadcast(decisions, x).shape)
        decisions, x = np.broadcast_arrays(decisions, x)
        for d in DECISIONS:
            chosen = decisions == d
            out[chosen] = self.tables[(set_name, d)](x[chosen])
        return out

    def check(self):
        missing = [name for name in SCALARS if name not in self.scalars]
        if missing:
            raise ValueError(f"model parameters missing: {', '.join(missing)}")
        for name in SCALARS:
            if not math.isfinite(self.scalars[name]):
                raise ValueError(f"model parameter {name} is not finite")
        for set_name in SETS:
            for d in DECISIONS:
                table = self.tables.get((set_name, d))
                if table is None:
                    raise ValueError(f"model table {set_name}, decision {d} is missing")
                if not 2 <= table.values.size <= MAX_POINTS or not table.step > 0:
                    raise ValueError(f"model table {set_name}, decision {d} is malformed")
                if not np.all(np.isfinite(table.values)):
                    raise ValueError(f"model table {set_name}, decision {d} is not finite")


def write(path, parameters, first_line):
    parameters.check()
    lines = ["# " + first_line]
    for name in SCALARS:
        value = parameters.scalars[name]
        lines.append(f"{name} = {int(value)}" if name == "noise_seed" else f"{name} = {value:.9g}")
    for set_name in SETS:
        for d in DECISIONS:
            table = parameters.tables[(set_name, d)]
            stem = f"residue_{set_name}_d{d}"
            lines.append(f"{stem}_start = {table.start:.9g}")
            lines.append(f"{stem}_step = {table.step:.9g}")
            lines.append(f"{stem}_points = {table.values.size}")
            lines.extend(f"{stem}_{i} = {v:.9g}" for i, v in enumerate(table.values))
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    scalars = {}
    fields = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        name, equals, value = line.partition("=")
        name = name.strip()
        try:
            value = float(value)
        except ValueError:
            raise ValueError(f"{path}:{number}: cannot read '{line}'") from None
        if not equals or not name:
            raise ValueError(f"{path}:{number}: cannot read '{line}'")
        if name.startswith("residue_"):
            parts = name.split("_")
            if len(parts) != 4 or parts[1] not in SETS or parts[2] not in ("d0", "d1", "d2"):
                raise ValueError(f"{path}:{number}: bad table entry {name}")
            fields.setdefault((parts[1], int(parts[2][1])), {})[parts[3]] = value
        elif name in SCALARS:
            scalars[name] = value
        else:
            raise ValueError(f"{path}:{number}: unknown parameter {name}")

    tables = {}
    for key, entries in fields.items():
        try:
            count = int(entries["points"])
            values = np.array([entries[str(i)] for i in range(count)])
            tables[key] = Table(entries["start"], entries["step"], values)
        except KeyError as missing:
            raise ValueError(f"{path}: table {key} lacks {missing}") from None
    parameters = Parameters(scalars, tables)
    parameters.check()
    return parameters
