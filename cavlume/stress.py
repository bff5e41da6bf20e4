"""GS sequence of the mode-change stress bench.

Run as `python3 -m cavlume.stress [OUT]`; it writes bench/stress_sequence.spice unless told
otherwise. The sequence is drawn from a fixed seed, so the committed file only changes when
the rules below do, and a pytest case fails while it is stale.
"""

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "bench" / "stress_sequence.spice"

SEED = 1729
CHANGES = 20

# the bench starts from the operating point in high gain and ends in it
START_CODE = "01"
FINAL_CODE = "01"
CODES = ("00", "01", "10", "11")
MODES = {"00": "off", "01": "high", "10": "medium", "11": "low"}

# holds are log-uniform over this span, skews uniform over +/- SKEW_MAX
HOLD_MIN = 10e-6
HOLD_MAX = 1e-3
SKEW_MAX = 1e-6
ZERO_SKEW_SHARE = 0.25

# One 00 is shorter than the power-down entry window (8.5 us at fast_hot, the shortest),
# and one lasts long enough to power down, with a second gain code entered before the
# 1 ms wake hold ends.
BRIEF_HOLD = (2e-6, 4e-6)
POWER_DOWN_HOLD = 100e-6
WAKE_WINDOW = 0.9e-3

FINAL_HOLD = 10e-3
EDGE = 100e-9
# the stop time is rounded up to this, so that the deck's six-digit echo of it is exact
STOP_GRID = 10e-6
ATTEMPTS = 1000


@dataclass(frozen=True)
class Change:
    """One GS change: the first edge at `time`, GS1's edge `skew` after GS2's, then `hold`."""

    time: float
    code: str
    skew: float
    hold: float

    def edges(self, previous):
        """Edge start times of GS2 and GS1 (None for a bit that stays)."""
        gs2_moves = previous[0] != self.code[0]
        gs1_moves = previous[1] != self.code[1]
        if gs2_moves and gs1_moves:
            first = self.time
            return ((first, first + self.skew) if self.skew >= 0 else (first - self.skew, first))
        return (self.time if gs2_moves else None, self.time if gs1_moves else None)

    def settled(self):
        """Time of the last edge start of the change."""
        return self.time + abs(self.skew)


def _two_bit(old, new):
    return old[0] != new[0] and old[1] != new[1]


def _log_uniform(rng, low, high):
    return float(np.exp(rng.uniform(np.log(low), np.log(high))))


def _codes(rng):
    """Codes of one candidate: a random walk ending in FINAL_CODE, with a brief 00 inserted
    between two gain codes; returns the codes and the index of the brief 00, or None."""
    codes, code = [], START_CODE
    for _ in range(CHANGES - 2):
        code = [c for c in CODES if c != code][rng.integers(len(CODES) - 1)]
        codes.append(code)
    if code == FINAL_CODE:
        return None
    codes.append(FINAL_CODE)
    slots = [k for k in range(len(codes)) if codes[k] != "00" and (k == 0 or codes[k - 1] != "00")]
    if not slots:
        return None
    brief = slots[rng.integers(len(slots))]
    codes.insert(brief, "00")
    return codes, brief


def _changes(rng, codes, brief):
    changes, previous = [], START_CODE
    time = _log_uniform(rng, HOLD_MIN, HOLD_MAX)
    for index, code in enumerate(codes):
        if index == len(codes) - 1:
            hold = FINAL_HOLD
        elif index == brief:
            hold = float(rng.uniform(*BRIEF_HOLD))
        else:
            hold = _log_uniform(rng, HOLD_MIN, HOLD_MAX)
        skew = 0.0
        if _two_bit(previous, code) and rng.uniform() >= ZERO_SKEW_SHARE:
            skew = float(rng.uniform(-SKEW_MAX, SKEW_MAX))
        change = Change(time, code, skew, hold)
        changes.append(change)
        time = change.settled() + hold
        previous = code
    return changes


def covers(changes, start=START_CODE):
    """Which of the required cases a sequence holds, by name."""
    previous = [start] + [change.code for change in changes[:-1]]
    two_bit = [c for p, c in zip(previous, changes) if _two_bit(p, c.code)]
    wake_change = any(
        changes[k - 1].code == "00" and changes[k - 1].hold >= POWER_DOWN_HOLD
        and changes[k].code != "00" and changes[k].hold < WAKE_WINDOW and changes[k + 1].code != "00"
        for k in range(1, len(changes) - 1))
    return {
        "every_code": {start, *(c.code for c in changes)} == set(CODES),
        "brief_00": any(c.code == "00" and c.hold <= BRIEF_HOLD[1] for c in changes),
        "zero_skew": any(c.skew == 0 for c in two_bit),
        "gs1_first": any(c.skew < 0 for c in two_bit),
        "gs2_first": any(c.skew > 0 for c in two_bit),
        "wake_change": wake_change,
        "final_gain": changes[-1].code != "00" and changes[-1].hold >= FINAL_HOLD,
    }


def draw_sequence(seed=SEED):
    """Changes of the first draw from `seed` that covers every case, and the draw's number."""
    rng = np.random.default_rng(seed)
    for attempt in range(1, ATTEMPTS + 1):
        drawn = _codes(rng)
        if drawn is None:
            continue
        changes = _changes(rng, *drawn)
        if all(covers(changes).values()):
            return changes, attempt
    raise ValueError(f"no draw from seed {seed} covers every case in {ATTEMPTS} attempts")


def stop_time(changes):
    last = changes[-1]
    return float(np.ceil((last.settled() + last.hold) / STOP_GRID - 1e-9) * STOP_GRID)


def pwl_points(changes, start=START_CODE):
    """Breakpoints of GS2 and GS1 as (time, level) with level 0 or 1."""
    points = {0: [(0.0, int(start[0]))], 1: [(0.0, int(start[1]))]}
    previous = start
    for change in changes:
        for bit, edge in enumerate(change.edges(previous)):
            if edge is None:
                continue
            points[bit].append((edge, int(previous[bit])))
            points[bit].append((edge + EDGE, int(change.code[bit])))
        previous = change.code
    for bit in (0, 1):
        times = [t for t, _ in points[bit]]
        if any(b <= a for a, b in zip(times, times[1:])):
            raise ValueError(f"GS{2 - bit} breakpoints do not increase")
    return points[0], points[1]


def _seconds(value):
    return f"{value * 1e6:.4f}u"


def _pwl_line(name, node, points):
    pairs = [f"{_seconds(t)} {'{vdd}' if level else '0'}" for t, level in points]
    lines = [f"{name} {node} 0 PWL("]
    for k in range(0, len(pairs), 6):
        lines.append("+ " + " ".join(pairs[k:k + 6]))
    lines[-1] += ")"
    return lines


def render(seed=SEED):
    changes, attempt = draw_sequence(seed)
    gs2, gs1 = pwl_points(changes)
    out = [
        "* GS sequence of bench/stress.sp",
        f"* Generated by `python3 -m cavlume.stress` from seed {seed} (draw {attempt}); do not edit.",
        "* change, first edge (us), code, mode, skew of GS1 after GS2 (us), hold (us)",
    ]
    previous = START_CODE
    for number, change in enumerate(changes, 1):
        skew = f"{change.skew * 1e6:+.3f}" if _two_bit(previous, change.code) else "-"
        out.append(f"* {number:2d} {change.time * 1e6:10.3f} {change.code} {MODES[change.code]:6s} "
                   f"{skew:>7s} {change.hold * 1e6:9.3f}")
        previous = change.code
    out += _pwl_line("VGS2", "gs2", gs2)
    out += _pwl_line("VGS1", "gs1", gs1)
    out.append(f".csparam stress_stop = {stop_time(changes):.6g}")
    return "\n".join(out) + "\n"


def main(argv):
    target = Path(argv[1]) if len(argv) > 1 else OUT
    try:
        text = render()
    except ValueError as error:
        print(f"cavlume.stress: {error}", file=sys.stderr)
        return 1
    target.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
