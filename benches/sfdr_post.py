#!/usr/bin/env python3
# ============================================================================
# sfdr_post.py  Held-sample spectrum from what sfdr.sp wrote
# ============================================================================
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from minthold.spectrum import RecordError, analyze_held, hold_terms, read_record  # noqa: E402

N = 64          # holds in the record
CYCLES = 31     # fin = 31/64 fs
AMPLITUDE_IN = 0.2  # V, differential peak at the source (400 mVpp)
FS = 250e6


def conditions():
    """Tone bin and differential input peak; signoff sim --at ain=... or fin=... moves them."""
    cycles, amplitude = CYCLES, AMPLITUDE_IN
    if os.environ.get("SIGNOFF_AIN"):
        amplitude = 2 * float(os.environ["SIGNOFF_AIN"])
    if os.environ.get("SIGNOFF_FIN"):
        k = float(os.environ["SIGNOFF_FIN"]) * N / FS
        if abs(k - round(k)) > 1e-6 or round(k) % 2 == 0:
            raise RecordError(f"fin = {os.environ['SIGNOFF_FIN']} Hz is not an odd number of cycles in {N} holds")
        k = int(round(k)) % N
        cycles = min(k, N - k)  # a tone above fs/2 folds back
    return cycles, amplitude


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        cycles, amplitude = conditions()
        rec = read_record(folder / "held.txt", 5)
        r = analyze_held(rec[:, 0], rec[:, 1], cycles, n_expected=N, amplitude_in=amplitude)
        r.update(hold_terms(rec[:, 2], rec[:, 1], cycles, n_expected=N))
    except (RecordError, OSError) as e:
        print(f"sfdr_post: {e}", file=sys.stderr)
        return 1
    step_mv = 1e3 * float((rec[:, 4] - rec[:, 3]).mean())
    for name in ("sfdr_dbc", "sinad_db", "hd2_dbc", "hd3_dbc", "gain_db", "hold_change_mv",
                 "track_hd3_dbc", "track_hd3_deg", "hold_term_dbc", "hold_term_deg", "cancel_db"):
        print(f"{name} = {r[name]:.3f}")
    print(f"hold_step_mv = {step_mv:.3f}")
    print(f"spur_bin = {r['spur_bin']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
