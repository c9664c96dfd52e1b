#!/usr/bin/env python3
# ============================================================================
# sfdr_post.py  Held-sample spectrum from what sfdr.sp wrote
# ============================================================================
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from minthold.spectrum import RecordError, analyze_held, read_record  # noqa: E402

N = 64          # holds in the record
CYCLES = 31     # fin = 31/64 fs
AMPLITUDE_IN = 0.2  # V, differential peak at the source (400 mVpp)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        rec = read_record(folder / "held.txt", 4)
        r = analyze_held(rec[:, 0], rec[:, 1], CYCLES, n_expected=N, amplitude_in=AMPLITUDE_IN)
    except (RecordError, OSError) as e:
        print(f"sfdr_post: {e}", file=sys.stderr)
        return 1
    step_mv = 1e3 * float((rec[:, 3] - rec[:, 2]).mean())
    for name in ("sfdr_dbc", "sinad_db", "hd2_dbc", "hd3_dbc", "gain_db", "hold_change_mv"):
        print(f"{name} = {r[name]:.3f}")
    print(f"hold_step_mv = {step_mv:.3f}")
    print(f"spur_bin = {r['spur_bin']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
