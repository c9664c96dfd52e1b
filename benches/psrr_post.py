#!/usr/bin/env python3
# ============================================================================
# psrr_post.py  Ripple rejection from the held psrr record
# ============================================================================
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from minthold.spectrum import RecordError, read_record, tone_amplitude  # noqa: E402

HOLDS = 25        # 250 MS/s over one 10 MHz period
RIPPLE_V = 0.025  # peak ripple on vdd

# Only mismatch makes a differential ripple. A run without it leaves 0.1 pV
# (signoff sim psrr, tt, --samples 0) against 2.2 uV for the least of 30
# mismatch samples (make crossings): below 1 nV the mismatch models did not load.
FLOOR_V = 1e-9


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        rec = read_record(folder / "ripple.txt", 2)
        diff = tone_amplitude(rec[:, 0], 1, n_expected=HOLDS)
        cm = tone_amplitude(rec[:, 1], 1, n_expected=HOLDS)
    except (RecordError, OSError) as e:
        print(f"psrr_post: {e}", file=sys.stderr)
        return 1
    if cm <= 0:
        print("psrr_post: no common-mode ripple in the record; no figure", file=sys.stderr)
        return 1
    if diff < FLOOR_V:
        print(f"psrr_post: differential held ripple {diff:.3g} V is below {FLOOR_V:.0e} V, "
              "which only a run without mismatch reaches; no figure", file=sys.stderr)
        return 1
    print(f"psrr_db = {20 * math.log10(RIPPLE_V / diff):.3f}")
    print(f"psrr_cm_db = {20 * math.log10(RIPPLE_V / cm):.3f}")
    print(f"ripple_diff_uv = {diff * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
