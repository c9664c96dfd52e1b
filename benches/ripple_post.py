#!/usr/bin/env python3
# ============================================================================
# ripple_post.py  Ripple sidebands of the track, the held value and the edge
# ============================================================================
# Reads ripple.txt from benches/ripple.sp. For the track record and the held
# record: each sideband against the tone (dBc, and its phase in deg), the larger
# one, and its split into a gain part (am) and a time part (pm). For the hold
# edge: its peak-to-peak movement, its slope against the supply, and the time
# part of a sideband that this movement alone would give. The hold's own term
# is the held parts less the track parts (as complex numbers); its time part
# gives the movement of the effective sampling instant. A period whose edge the
# deck did not find fails the run.
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from minthold.spectrum import RecordError, read_record, sidebands  # noqa: E402

N = 64                      # holds in the record
CYCLES = 31                 # fin = 31/64 fs
RIPPLE_CYCLES = 3           # fripple = 3/64 fs
FIN = CYCLES / N * 250e6


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        rec = read_record(folder / "ripple.txt", 4)
        track = sidebands(rec[:, 0], CYCLES, RIPPLE_CYCLES, n_expected=N)
        held = sidebands(rec[:, 1], CYCLES, RIPPLE_CYCLES, n_expected=N)
    except (RecordError, OSError) as e:
        print(f"ripple_post: {e}", file=sys.stderr)
        return 1
    edge, supply = rec[:, 2], rec[:, 3]
    if np.any(edge == -999):
        print(f"ripple_post: hold's edge was not found within 1.5 ns of the clock in "
              f"{int(np.sum(edge == -999))} of {N} periods; no figure", file=sys.stderr)
        return 1
    if np.ptp(supply) <= 0:
        print("ripple_post: the supply carries no ripple; no figure", file=sys.stderr)
        return 1
    edge_pp = float(np.ptp(edge))
    slope = float(np.polyfit(supply, edge, 1)[0])
    db = lambda z: 20 * math.log10(max(abs(z), 1e-15))  # noqa: E731

    # time modulation of peak dt gives sidebands of pi fin dt against the tone
    edge_pm = db(math.pi * FIN * edge_pp / 2 * 1e-12)
    hold_am = held["am"] - track["am"]
    hold_pm = held["pm"] - track["pm"]
    sample_pp = 2 * abs(hold_pm) / (math.pi * FIN) * 1e12
    for prefix, r in (("track_", track), ("", held)):
        for name in ("lower_dbc", "upper_dbc", "lower_deg", "upper_deg", "am_dbc", "pm_dbc", "sideband_dbc"):
            print(f"{prefix}{name} = {r[name]:.3f}")
    print(f"ripple_sfdr_dbc = {-held['sideband_dbc']:.3f}")
    print(f"edge_pp_ps = {edge_pp:.3f}")
    print(f"edge_ps_per_v = {slope:.2f}")
    print(f"edge_pm_dbc = {edge_pm:.3f}")
    print(f"edge_mean_ps = {float(edge.mean()):.2f}")
    print(f"hold_am_dbc = {db(hold_am):.3f}")
    print(f"hold_pm_dbc = {db(hold_pm):.3f}")
    print(f"sample_pp_ps = {sample_pp:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
