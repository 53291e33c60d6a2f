"""The README's results table, generated from one sign-off run's values.

Reads the rows of the specification and the project's rows (signoff/petring.limits.toml and
signoff/petring.toml, [[spec]]) and the figures that `signoff run` wrote to
build/signoff/petring/spec/values.csv, and prints a Markdown table: for each row its limit and,
at tt, ss and ff, the worst value there (the value nearest its limit's wrong side; the corner's
-40 and 125 C runs together where the row runs at both). Rows with both a lower and an upper limit
(loop_bandwidth) print every value of the corner in the order the bench printed them (for the loop
rows: divide by 6, 7, 8); with more than MAX_LISTED (duty_cycle's seeds) their range and count. A value outside its limit is bold. A row with no value at a corner reads
"not measured"; one that the row does not run at (its `corners`) reads "—". Nothing here judges a row: signoff does; this only lays its figures out.

    python3 benches/results_table.py [build/signoff/petring/spec/values.csv]
"""
from __future__ import annotations

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")
MAX_LISTED = 12       # a two-sided row with more values (a seeded run) prints its range and count


def rows() -> list[dict]:
    out = []
    for f in ("signoff/petring.limits.toml", "signoff/petring.toml"):
        out += tomllib.loads((ROOT / f).read_text()).get("spec", [])
    return out


def fmt(v: float) -> str:
    return f"{v:.4g}" if abs(v) < 1000 else f"{v:.0f}"


def outside(r: dict, v: float) -> bool:
    return ("max" in r and v > r["max"]) or ("min" in r and v < r["min"])


def limit(r: dict) -> str:
    u = r.get("unit", "")
    if "min" in r and "max" in r:
        return f"{fmt(r['min'])}–{fmt(r['max'])} {u}".strip()
    if "max" in r:
        return f"≤ {fmt(r['max'])} {u}".strip()
    return f"≥ {fmt(r['min'])} {u}".strip()


def cell(r: dict, vals: list[float]) -> str:
    if not vals:
        return "not measured"
    if "min" in r and "max" in r and len(vals) > MAX_LISTED:
        lo, hi = min(vals), max(vals)
        n_out = sum(outside(r, v) for v in vals)
        s = f"{fmt(lo)}–{fmt(hi)} ({len(vals)} values"
        return (f"**{s}, {n_out} outside**)" if n_out else s + ")")
    if "min" in r and "max" in r:
        return ", ".join(f"**{fmt(v)}**" if outside(r, v) else fmt(v) for v in vals)
    w = max(vals) if "max" in r else min(vals)
    s = fmt(w)
    return f"**{s}**" if outside(r, w) else s


def main() -> int:
    src = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/petring/spec/values.csv"
    vals: dict[tuple[str, str], list[float]] = {}
    with open(src) as fh:
        for rec in csv.DictReader(fh):
            corner = rec["where"].split()[0]
            vals.setdefault((rec["row"], corner), []).append(float(rec["value"]))
    print("| row | limit | tt | ss | ff |")
    print("|---|---|---|---|---|")
    for r in rows():
        name = r["name"] + (" (stretch)" if r.get("stretch") else "")
        cells = [cell(r, vals.get((r["name"], c), [])) if c in r.get("corners", CORNERS)
                 else "—" for c in CORNERS]
        print(f"| {name} | {limit(r)} | " + " | ".join(cells) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
