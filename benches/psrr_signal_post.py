#!/usr/bin/env python3
# ============================================================================
# psrr_signal_post.py  Ripple sidebands from what psrr_signal.sp wrote
# ============================================================================
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from minthold.spectrum import RecordError, analyze_held, one_sided_power, read_record  # noqa: E402

N, CYCLES, RIPPLE_CYCLES = 128, 61, 5


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        rec = read_record(folder / "held.txt", 4)
        r = analyze_held(rec[:, 0], rec[:, 1], CYCLES, n_expected=N, amplitude_in=0.2)
    except (RecordError, OSError) as e:
        print(f"psrr_signal_post: {e}", file=sys.stderr)
        return 1
    p = one_sided_power(rec[:, 1])
    bins = [(CYCLES - RIPPLE_CYCLES) % N, (CYCLES + RIPPLE_CYCLES) % N]
    bins = [min(b, N - b) for b in bins]
    side = max(p[b] for b in bins)
    print(f"sideband_dbc = {10 * math.log10(max(side, 1e-300) / p[CYCLES]):.3f}")
    print(f"sfdr_dbc = {r['sfdr_dbc']:.3f}")
    print(f"sinad_db = {r['sinad_db']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
