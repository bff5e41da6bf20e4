"""GS sequence of the mode-change stress bench.

Run as `python3 -m cavlume.stress [OUT]`; it writes bench/stress_sequence.spice unless told
otherwise and prints a summary of the draw. The sequence is drawn from a fixed seed, so the
committed file only changes when the rules below do, and a pytest case fails while it is stale.
"""

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "bench" / "stress_sequence.spice"

SEED = 1729
CHANGES = 16

CODES = ("00", "01", "10", "11")
MODES = {"00": "off", "01": "high", "10": "medium", "11": "low"}

# Prelude: the supply ramps up in power-down, the IP wakes into the final code and settles,
# and the output there is the reference that the end of the run is compared with.
START_CODE = "00"
FINAL_CODE = "01"
WAKE = 1e-3
REFERENCE_HOLD = 12e-3
REFERENCE_SPAN = 0.5e-3

# Then GS2 toggles between high and low gain every 50 us, the case that once stopped the
# transient at typical, before the drawn part begins.
BURST_CODE = "11"
BURST_PAIRS = 5
BURST_HOLD = 50e-6

# holds are log-uniform over this span, skews uniform over +/- SKEW_MAX
HOLD_MIN = 10e-6
HOLD_MAX = 1e-3
SKEW_MAX = 1e-6
ZERO_SKEW_SHARE = 0.25

# One 00 is shorter than the power-down entry window (8.5 us at fast_hot, the shortest),
# and one lasts long enough to power down, with a second gain code entered before the
# 1 ms wake hold ends, well inside the entry delay of about 3.5 ms.
BRIEF_HOLD = (2e-6, 4e-6)
POWER_DOWN_HOLD = 100e-6
WAKE_WINDOW = 0.9e-3

# One gain code, entered with the IP awake, is left again before the array's entry window
# of about 0.3 ms is over. Awake means this long after the last power-down ended.
ENTRY_WINDOW = 0.3e-3
AWAKE_AFTER = 6e-3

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
    """Codes of the drawn part: a random walk from the final code back to it, with a short 00
    inserted between two gain codes; returns the codes and the index of the short 00, or None."""
    codes, code = [], FINAL_CODE
    for _ in range(CHANGES - 2):
        code = [c for c in CODES if c != code][rng.integers(len(CODES) - 1)]
        codes.append(code)
    if code == FINAL_CODE:
        return None
    codes.append(FINAL_CODE)
    slots = [k for k in range(len(codes)) if codes[k] != "00" and (k == 0 or codes[k - 1] != "00")]
    if not slots:
        return None
    short = slots[rng.integers(len(slots))]
    codes.insert(short, "00")
    return codes, short


def prelude():
    """Fixed changes ahead of the drawn part: the wake-up into the final code and the burst."""
    changes = [Change(WAKE, FINAL_CODE, 0.0, REFERENCE_HOLD)]
    time = WAKE + REFERENCE_HOLD
    for _ in range(BURST_PAIRS):
        for code in (BURST_CODE, FINAL_CODE):
            changes.append(Change(time, code, 0.0, BURST_HOLD))
            time += BURST_HOLD
    return changes


def _changes(rng, codes, short):
    changes = prelude()
    previous = FINAL_CODE
    time = changes[-1].settled() + changes[-1].hold
    for index, code in enumerate(codes):
        if index == len(codes) - 1:
            hold = FINAL_HOLD
        elif index == short:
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


def _short_while_awake(changes, start):
    """True when a gain code entered awake gives way to another before the entry window ends."""
    woke = 0.0 if start != "00" else None
    for k, change in enumerate(changes[:-1]):
        if change.code == "00":
            woke = None if change.hold >= BRIEF_HOLD[1] else woke
            continue
        if woke is None:
            woke = change.time
        awake = change.time - woke >= AWAKE_AFTER
        if awake and change.hold < ENTRY_WINDOW and changes[k + 1].code != "00":
            return True
    return False


def covers(changes, start=START_CODE):
    """Which of the required cases a sequence holds, by name."""
    previous = [start] + [change.code for change in changes[:-1]]
    two_bit = [c for p, c in zip(previous, changes) if _two_bit(p, c.code)]
    wake_change = any(
        changes[k - 1].code == "00" and changes[k - 1].hold >= POWER_DOWN_HOLD
        and changes[k].code != "00" and changes[k].hold < WAKE_WINDOW and changes[k + 1].code != "00"
        for k in range(1, len(changes) - 1))
    holds = [c.hold for c in changes[:-1] if not BRIEF_HOLD[0] <= c.hold <= BRIEF_HOLD[1]]
    return {
        "every_code": {start, *(c.code for c in changes)} == set(CODES),
        "hold_span": bool(holds) and min(holds) <= 2 * HOLD_MIN and max(holds) >= HOLD_MAX / 2,
        "brief_00": any(c.code == "00" and c.hold <= BRIEF_HOLD[1] for c in changes),
        "short_while_awake": _short_while_awake(changes, start),
        "zero_skew": any(c.skew == 0 for c in two_bit),
        "gs1_first": any(c.skew < 0 for c in two_bit),
        "gs2_first": any(c.skew > 0 for c in two_bit),
        "wake_change": wake_change,
        "final_gain": changes[-1].code != "00" and changes[-1].hold >= FINAL_HOLD,
    }


def draw_sequence(seed=SEED):
    """Changes of the first draw from `seed` that covers every case, and the draw's number.

    The prelude's changes come first; the drawn part follows.
    """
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


def reference_window():
    """Span of the settled output after the wake-up, ending 0.1 ms before the burst."""
    end = WAKE + REFERENCE_HOLD - 0.1e-3
    return end - REFERENCE_SPAN, end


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


def summary(changes):
    """Holds, skews and code counts of the drawn part (the prelude and the final hold left out)."""
    skip = len(prelude())
    drawn = changes[skip:]
    holds = [c.hold for c in drawn[:-1]]
    previous = [changes[skip - 1].code] + [c.code for c in drawn[:-1]]
    two_bit = [c.skew for p, c in zip(previous, drawn) if _two_bit(p, c.code)]
    counts = {code: sum(c.code == code for c in drawn) for code in CODES}
    gain_holds = [c.hold for c in drawn[:-1] if c.code != "00"]
    off_holds = [c.hold for c in drawn[:-1] if c.code == "00"]
    return {
        "changes": len(drawn),
        "hold_min": min(holds),
        "hold_max": max(holds),
        "gain_hold_min": min(gain_holds),
        "off_holds": sorted(off_holds),
        "two_bit": len(two_bit),
        "together": sum(s == 0 for s in two_bit),
        "gs2_first": sum(s > 0 for s in two_bit),
        "gs1_first": sum(s < 0 for s in two_bit),
        "skew_max": max(abs(s) for s in two_bit),
        "counts": counts,
    }


def summary_lines(changes):
    s = summary(changes)
    us = 1e6
    counts = ", ".join(f"{code} {MODES[code]} {n}" for code, n in s["counts"].items())
    offs = ", ".join(f"{hold * us:.1f}" for hold in s["off_holds"])
    return [
        f"prelude: wake into {FINAL_CODE} at {WAKE * 1e3:g} ms, held {REFERENCE_HOLD * 1e3:g} ms, then "
        f"{2 * BURST_PAIRS} changes between {BURST_CODE} and {FINAL_CODE} every {BURST_HOLD * 1e6:g} us",
        f"drawn changes: {s['changes']}",
        f"holds: {s['hold_min'] * us:.1f} to {s['hold_max'] * us:.1f} us "
        f"(gain codes from {s['gain_hold_min'] * us:.1f} us), final hold {FINAL_HOLD * 1e3:g} ms",
        f"00 holds: {offs} us",
        f"two-bit changes: {s['two_bit']}, {s['together']} together, {s['gs2_first']} with GS2 first, "
        f"{s['gs1_first']} with GS1 first, largest skew {s['skew_max'] * us:.3f} us",
        f"codes entered: {counts}",
    ]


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
        "* GS sequence of the stress bench",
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


def check_file(path=OUT, seed=SEED):
    """Fails unless the file at `path` is exactly what the generator writes now."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    text, expected = path.read_text(), render(seed)
    if text != expected:
        lines = text.splitlines()
        first = next((k for k, line in enumerate(expected.splitlines())
                      if k >= len(lines) or lines[k] != line), len(expected.splitlines()))
        raise ValueError(f"{path}: differs from the generator's output from line {first + 1}; "
                         f"run `python3 -m cavlume.stress`")


def main(argv):
    target = Path(argv[1]) if len(argv) > 1 else OUT
    try:
        text = render()
        changes, _ = draw_sequence()
    except ValueError as error:
        print(f"cavlume.stress: {error}", file=sys.stderr)
        return 1
    target.write_text(text)
    print("\n".join(summary_lines(changes)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
