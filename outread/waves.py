import bisect
import math
import os
import sys
from pathlib import Path

from outread import patterns

LOW_SHARE = 0.3
HIGH_SHARE = 0.7
NS = 1e-9
SUPPLY = "v(vddb)"
CLOCK = "v(clk)"
OUTPUT = "v(q)"
MATCH_WINDOW_NS = 0.5
SETTLED_SHARE = 0.1


class ScoreError(Exception):
    pass


class Waves:
    def __init__(self, path, names, rows):
        self.path = path
        self.time = [row[0] for row in rows]
        self.columns = {name: [row[index] for row in rows] for index, name in enumerate(names)}

    @property
    def end(self):
        return self.time[-1]

    def column(self, name):
        return self.columns[name.lower()]

    def at(self, name, time):
        if not self.time[0] <= time <= self.time[-1]:
            raise ScoreError(f"{self.path}: {time / NS:.3f} ns lies outside the run ({self.time[0] / NS:.3f} to {self.end / NS:.3f} ns)")
        values = self.column(name)
        right = bisect.bisect_left(self.time, time)
        if self.time[right] == time or right == 0:
            return values[right]
        left = right - 1
        share = (time - self.time[left]) / (self.time[right] - self.time[left])
        return values[left] + share * (values[right] - values[left])

    def crossings(self, name, level, start, stop, rising):
        """Times within [start, stop] at which the column passes level in one direction."""
        values, found = self.column(name), []
        first = max(bisect.bisect_left(self.time, start) - 1, 0)
        for index in range(first, len(self.time) - 1):
            if self.time[index] > stop:
                break
            before, after = values[index], values[index + 1]
            if (before < level <= after) if rising else (before > level >= after):
                time = self.time[index] + (level - before) / (after - before) * (self.time[index + 1] - self.time[index])
                if start <= time <= stop:
                    found.append(time)
        return found


def read_waves(path, needed):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise ScoreError(f"{path} is missing: the deck wrote no waveforms")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise ScoreError(f"{path} is empty")
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time":
        raise ScoreError(f"{path}: the first line is not a header that starts with time")
    missing = [name for name in needed if name.lower() not in names]
    if missing:
        raise ScoreError(f"{path} has no column {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ScoreError(f"{path}, line {number}: not a row of numbers: {line[:80]!r}") from None
        if len(row) != len(names) or not all(map(math.isfinite, row)):
            raise ScoreError(f"{path}, line {number}: {len(row)} values where the header names {len(names)}, or one is not finite")
        if rows and row[0] < rows[-1][0]:
            raise ScoreError(f"{path}, line {number}: time runs backwards")
        rows.append(row)
    if len(rows) < 2:
        raise ScoreError(f"{path} holds fewer than two rows")
    return Waves(path, names, rows)


def _complete(waves, plan):
    if waves.end < plan.stop_ns * NS * (1 - 1e-6):
        raise ScoreError(f"{waves.path} ends at {waves.end / NS:.3f} ns, before the end of the run at {plan.stop_ns:.3f} ns")


def capture_column(bench, bit):
    return "v(qcap)" if bench.circuit == "slice" else f"v(qcap{bit})"


def level_of(value, supply):
    """1, 0, or None for a level between 30 and 70 % of the supply."""
    if value >= HIGH_SHARE * supply:
        return 1
    if value <= LOW_SHARE * supply:
        return 0
    return None


def check_reads(bench, plan, waves, report):
    """Count the wrong bits of every read, sampled from the capture flip-flops."""
    errors = checked = 0
    for item in plan.reads:
        time = item.sample_ns * NS
        supply = waves.at(SUPPLY, time)
        for bit in bench.bits:
            checked += 1
            value = waves.at(capture_column(bench, bit), time)
            if item.expected is None:
                errors += 1
                report(f"read in cycle {item.index} of word {item.address}, which was never written")
                continue
            want, got = item.expected >> bit & 1, level_of(value, supply)
            if got != want:
                errors += 1
                seen = "undecided" if got is None else str(got)
                report(f"read in cycle {item.index} of word {item.address}: bit {bit} is {seen} ({value:.3f} V), expected {want}")
    return errors, checked


def _one_crossing(waves, name, level, near, rising, what):
    found = waves.crossings(name, level, near - MATCH_WINDOW_NS * NS, near + MATCH_WINDOW_NS * NS, rising)
    if len(found) != 1:
        raise ScoreError(f"{what}: {len(found)} {'rising' if rising else 'falling'} crossings of {name} near {near / NS:.3f} ns, not one")
    return found[0]


def clock_crossings(plan, waves, half):
    start, stop = (patterns.FIRST_EDGE_NS - patterns.PERIOD_NS / 2) * NS, plan.stop_ns * NS
    found = waves.crossings(CLOCK, half, start, stop, True)
    if len(found) != len(plan.clock_edges):
        raise ScoreError(f"{CLOCK} rises {len(found)} times where the stimulus has {len(plan.clock_edges)} edges")
    for edge, time in zip(plan.clock_edges, found):
        if abs(time - edge * NS) > MATCH_WINDOW_NS * NS:
            raise ScoreError(f"{CLOCK} rises at {time / NS:.3f} ns, far from its edge at {edge:.3f} ns")
    return dict(zip(plan.clock_edges, found))


def applied_setups(bench, plan, waves, half, clock):
    """Setup of every input edge at the pins, from its crossing to the clock's."""
    setups, start, stop = [], (patterns.FIRST_EDGE_NS - patterns.PERIOD_NS / 2) * NS, plan.stop_ns * NS
    for signal in bench.signals:
        name, level, wanted = f"v({signal})", 0, []
        for (time, cycle), edge in zip(plan.changes, plan.clock_edges):
            if cycle.level(signal) != level:
                level = cycle.level(signal)
                wanted.append((edge, bool(level)))
        rises = waves.crossings(name, half, start, stop, True)
        falls = waves.crossings(name, half, start, stop, False)
        if len(rises) + len(falls) != len(wanted):
            raise ScoreError(f"{name} crosses {len(rises) + len(falls)} times where the stimulus switches it {len(wanted)} times")
        for edge, rising in wanted:
            what = f"input {signal} for the edge at {edge:.3f} ns"
            pin = _one_crossing(waves, name, half, edge * NS - patterns.T_SU_NS * NS, rising, what)
            setups.append((clock[edge] - pin, signal, edge))
    return setups


def access_times(plan, waves, half, clock):
    """Clock to Q at every read that must move Q, split by the direction of Q."""
    rise, fall = [], []
    for item in plan.reads:
        if item.previous is None or item.expected is None:
            continue
        now, before = item.expected >> patterns.FAR_BIT & 1, item.previous >> patterns.FAR_BIT & 1
        if now == before:
            continue
        start, stop = clock[item.edge_ns], clock[item.next_edge_ns]
        found = waves.crossings(OUTPUT, half, start, stop, bool(now))
        if not found:
            raise ScoreError(f"read in cycle {item.index} of word {item.address}: {OUTPUT} never {'rose' if now else 'fell'} before the next clock edge")
        (rise if now else fall).append(found[-1] - start)
    if not rise or not fall:
        raise ScoreError("the reads of the access bench must move Q both ways")
    return rise, fall


def wordline_skews(plan, waves, half, clock):
    """RWL against RWLB of the far row at both edges of every read of that row."""
    skews = []
    for item in plan.reads:
        if item.address != patterns.WORDS - 1:
            continue
        start, stop = clock[item.edge_ns], clock[item.next_edge_ns]
        edges = {}
        for name in (patterns.RWL_PROBE, patterns.RWLB_PROBE):
            for rising in (True, False):
                found = waves.crossings(name, half, start, stop, rising)
                if len(found) != 1:
                    raise ScoreError(f"read in cycle {item.index}: {name} {'rises' if rising else 'falls'} {len(found)} times, not once")
                edges[name, rising] = found[0]
        skews.append(edges[patterns.RWLB_PROBE, False] - edges[patterns.RWL_PROBE, True])
        skews.append(edges[patterns.RWLB_PROBE, True] - edges[patterns.RWL_PROBE, False])
    if not skews:
        raise ScoreError("the access bench reads no word of the far row")
    return skews


def window_slacks(plan, waves, half, clock, report):
    """ENR falling less the receiver output settling, at every read that moves RBL.

    The receiver output has settled once it stays within SETTLED_SHARE of the supply from its
    final rail. A read whose output has not settled by the next clock edge is given that edge
    as its settling time, so its slack is negative.
    """
    slacks = []
    for item in plan.reads:
        if item.previous is None or item.expected is None:
            continue
        now, before = item.expected >> patterns.FAR_BIT & 1, item.previous >> patterns.FAR_BIT & 1
        if now == before:
            continue
        start, stop = clock[item.edge_ns], clock[item.next_edge_ns]
        falls = waves.crossings(patterns.ENABLE_PROBE, half, start, stop, False)
        if len(falls) != 1:
            raise ScoreError(f"read in cycle {item.index}: {patterns.ENABLE_PROBE} falls {len(falls)} times, not once")
        supply = waves.at(SUPPLY, stop)
        # the receiver inverts RBL, which carries the stored bit
        rising = not now
        band = supply * (1 - SETTLED_SHARE) if rising else supply * SETTLED_SHARE
        entries = waves.crossings(patterns.RECEIVER_PROBE, band, start, stop, rising)
        final = waves.at(patterns.RECEIVER_PROBE, stop)
        if not entries or (final < band if rising else final > band):
            report(f"read in cycle {item.index} of word {item.address}: {patterns.RECEIVER_PROBE} has not settled by the next clock edge")
            settled = stop
        else:
            settled = entries[-1]
        slacks.append(falls[0] - settled)
    if not slacks:
        raise ScoreError("the access bench has no read that moves RBL")
    return slacks


def score_access(bench, plan, waves, report):
    half = waves.at(SUPPLY, plan.clock_edges[0] * NS) / 2
    clock = clock_crossings(plan, waves, half)
    setups = applied_setups(bench, plan, waves, half, clock)
    worst = max(setups, key=lambda setup: abs(setup[0] - patterns.T_SU_NS * NS))
    if abs(worst[0] - patterns.T_SU_NS * NS) > patterns.SETUP_TOLERANCE_NS * NS:
        raise ScoreError(f"input {worst[1]} reaches its pin {worst[0] / NS:.4f} ns ahead of the clock edge at {worst[2]:.3f} ns, "
                         f"not {patterns.T_SU_NS:.3f} ns within {patterns.SETUP_TOLERANCE_NS * 1000:.0f} ps")
    rise, fall = access_times(plan, waves, half, clock)
    skew = max(abs(value) for value in wordline_skews(plan, waves, half, clock))
    slack = min(window_slacks(plan, waves, half, clock, report))
    errors, checked = check_reads(bench, plan, waves, report)
    return [
        ("t_access_ns", f"{max(rise + fall) / NS:.4f}"),
        ("t_access_rise_ns", f"{max(rise) / NS:.4f}"),
        ("t_access_fall_ns", f"{max(fall) / NS:.4f}"),
        ("rwl_skew_ps", f"{skew / 1e-12:.2f}"),
        ("window_slack_ps", f"{slack / 1e-12:.1f}"),
        ("bit_errors", errors),
        ("bits_checked", checked),
        ("t_su_applied_ns", f"{min(setup[0] for setup in setups) / NS:.4f}"),
    ]


def needed_columns(bench):
    names = [SUPPLY] + [capture_column(bench, bit) for bit in bench.bits]
    if bench.launch == "pins":
        names += [CLOCK, OUTPUT, patterns.RWL_PROBE, patterns.RWLB_PROBE, patterns.RECEIVER_PROBE, patterns.ENABLE_PROBE]
        names += [f"v({signal})" for signal in bench.signals]
    return names


def score(bench, folder, report=None):
    """Figures of a bench as (name, value) pairs, from BENCH.waves in its run folder."""
    if not bench.scored:
        raise ScoreError(f"the {bench.name} bench prints its own figures")
    report = report or (lambda line: print(line, file=sys.stderr))
    plan = patterns.schedule(bench)
    waves = read_waves(Path(folder) / f"{bench.name}.waves", needed_columns(bench))
    _complete(waves, plan)
    if bench.launch == "pins":
        return score_access(bench, plan, waves, report)
    errors, checked = check_reads(bench, plan, waves, report)
    return [("bit_errors", errors), ("bits_checked", checked)]


def main(arguments):
    if len(arguments) != 2 or arguments[0] != "score" or arguments[1] not in patterns.BENCHES:
        print(f"usage: python3 -m outread.waves score BENCH, where BENCH is one of {', '.join(patterns.BENCHES)}",
              file=sys.stderr)
        return 2
    name = arguments[1]
    try:
        if name in patterns.stale_stimulus():
            raise ScoreError(f"{patterns.stimulus_path(name)} differs from its generator")
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise ScoreError("SIGNOFF_DIR is not set, so there is no run folder to read")
        for key, value in score(patterns.BENCHES[name], Path(folder)):
            print(f"{key} = {value}")
    except ScoreError as error:
        print(f"score {name}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
