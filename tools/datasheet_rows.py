#!/usr/bin/env python3
# ==============================================================================================
# datasheet_rows.py  rows by corner from a signoff run
# ==============================================================================================
"""python3 tools/datasheet_rows.py VALUES_CSV CONFIG.toml... > TABLE.md

Writes a Markdown table of every [[spec]] row of the configurations (limits file included):
its limit, its figure at each corner (the worst of the samples where the row has samples),
its unit and what was simulated. VALUES_CSV is the spec/values.csv of a `signoff run`.
A row with no figure at one of its corners is printed as "not measured".
"""

import csv
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
# what each bench simulates
SOURCE = {
    "function": "extracted slice",
    "supply": "extracted slice, kit-cell rotator",
    "inl_high": "extracted slice",
    "inl_low": "extracted slice",
    "settle": "extracted slice",
    "mismatch": "extracted slice",
    "noise": "schematic",
    "stability": "schematic",
    "ota": "schematic",
    "ron": "schematic",
    "model": "model against extracted slice",
    "logic": "RTL and model (Icarus)",
    "flow": "routed rotator (OpenROAD)",
    "slice_ratio": "extracted slice",
}


class RowsError(Exception):
    pass


def load_specs(paths):
    """[[spec]] rows of the configurations, with included files, in order."""
    specs, seen = [], set()

    def load(path):
        if path in seen:
            return
        seen.add(path)
        try:
            with open(path, "rb") as f:
                cfg = tomllib.load(f)
        except (OSError, tomllib.TOMLDecodeError) as e:
            raise RowsError(f"{path}: {e}") from None
        if "include" in cfg:
            load(os.path.join(ROOT, cfg["include"]))
        specs.extend(cfg.get("spec", []))

    for p in paths:
        load(p)
    return specs


def read_values(path):
    """{row: {corner: [values]}} from spec/values.csv."""
    if not os.path.exists(path):
        raise RowsError(f"missing {path}")
    out = {}
    with open(path, newline="") as f:
        reader = csv.DictReader(f)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise RowsError(f"{path}: no row,where,value header")
        for rec in reader:
            corner = rec["where"].split()[0] if rec["where"] else ""
            if corner not in CORNERS:
                raise RowsError(f"{path}: row {rec['row']}: unknown corner {rec['where']!r}")
            try:
                v = float(rec["value"])
            except ValueError:
                raise RowsError(f"{path}: row {rec['row']}: value {rec['value']!r}") from None
            out.setdefault(rec["row"], {}).setdefault(corner, []).append(v)
    return out


def worst(spec, values):
    """The worst of values by the row's bound: the greatest under a max, the least under a min
    alone."""
    if "max" in spec:
        return max(values)
    if "min" in spec:
        return min(values)
    raise RowsError(f"row {spec['name']} has no bound")


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"≥ {spec['min']:g}")
    if "max" in spec:
        parts.append(f"≤ {spec['max']:g}")
    return ", ".join(parts)


def table(specs, values):
    head = ("| row | limit | " + " | ".join(CORNERS) + " | unit | simulated |\n"
            "|---|---|" + "---|" * len(CORNERS) + "---|---|\n")
    lines = []
    for spec in specs:
        bench = spec["figure"].split(".")[0]
        # mismatch samples run at the typical corner unless the row names its corners
        corners = spec.get("corners", ["tt"] if spec.get("samples") else CORNERS)
        got = values.get(spec["name"], {})
        cells = []
        for c in CORNERS:
            if c not in corners:
                cells.append("")
            elif c in got:
                cells.append(f"{worst(spec, got[c]):.4g}")
            else:
                cells.append("not measured")
        name = spec["name"] + (" (stretch)" if spec.get("stretch") else "")
        src = SOURCE.get(bench, "")
        if spec.get("samples"):
            src += f", worst of {spec['samples']} mismatch samples"
        lines.append(f"| {name} | {limit_text(spec)} | " + " | ".join(cells)
                     + f" | {spec.get('unit', '')} | {src} |")
    return head + "\n".join(lines) + "\n"


def main(argv):
    if len(argv) < 3:
        print("usage: python3 tools/datasheet_rows.py VALUES_CSV CONFIG.toml...", file=sys.stderr)
        return 2
    try:
        text = table(load_specs(argv[2:]), read_values(argv[1]))
    except RowsError as e:
        print(f"datasheet_rows: error: {e}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
