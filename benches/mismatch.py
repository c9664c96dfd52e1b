#!/usr/bin/env python3
# ============================================================================
# mismatch.py  Statistics of signoff's mismatch samples, one line a figure
# ============================================================================
import csv
import math
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

CONFIG = Path("signoff/minthold.toml")


def rows(config):
    """Every [[spec]] row of a configuration and the files it includes."""
    data = tomllib.loads(config.read_text())
    found = list(data.get("spec", []))
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        found += rows(Path(name))
    return found


def main(folders):
    spec = rows(CONFIG)
    figure_of = {r["name"]: r["figure"] for r in spec}
    limits = defaultdict(list)
    for r in spec:
        for side in ("min", "max"):
            if side in r:
                limits[r["figure"]].append((r["name"], side, r[side], r.get("stretch", False)))

    # samples by (figure, corner), from each run folder's values.csv
    samples = defaultdict(dict)
    for folder in folders:
        table = Path(folder) / "spec" / "values.csv"
        if not table.exists():
            sys.exit(f"mismatch: {table} is missing")
        with table.open() as f:
            for line in csv.DictReader(f):
                where = line["where"].split()
                if len(where) != 3 or where[1] != "sample":
                    continue
                samples[(figure_of[line["row"]], where[0])][int(where[2])] = float(line["value"])
    if not samples:
        sys.exit("mismatch: no samples found")

    # ---- one line a figure and corner --------------------------------------------
    for (figure, corner), by_seed in sorted(samples.items()):
        values = list(by_seed.values())
        n = len(values)
        mean = sum(values) / n
        sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (n - 1)) if n > 1 else 0.0
        bounds = limits[figure]
        lower = any(side == "min" for _, side, _, _ in bounds)
        worst_seed = (min if lower else max)(by_seed, key=by_seed.get)
        counts = []
        for name, side, bound, stretch in bounds:
            failing = sum(1 for v in values if (v < bound if side == "min" else v > bound))
            word = "under" if side == "min" else "over"
            tag = ", stretch" if stretch else ""
            counts.append(f"{failing} {word} {bound:g} ({name}{tag})")
        print(f"{figure} {corner}: {n} samples, mean {mean:.3f}, sigma {sigma:.3f}, "
              f"worst {by_seed[worst_seed]:.3f} (sample {worst_seed}); " + "; ".join(counts))


if __name__ == "__main__":
    main(sys.argv[1:])
