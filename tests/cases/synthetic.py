"""Waveform files with known answers, in the format that ngspice's wrdata writes."""

import bisect

from outread import patterns

VDD = 1.2
RAMP_NS = 0.04
BUFFER_NS = 0.07
CAPTURE_NS = 0.15


class Trace:
    """A piecewise linear signal whose 50 % crossings fall exactly at the times given."""

    def __init__(self, level=0.0):
        self.points = [(0.0, level)]

    def move(self, time_ns, level):
        old = self.points[-1][1]
        if level != old:
            self.points += [(time_ns - RAMP_NS / 2, old), (time_ns + RAMP_NS / 2, level)]
        return self

    def hold(self, time_ns, level):
        """Jump to level at time_ns and stay there, whatever came before."""
        self.points += [(time_ns - RAMP_NS / 2, self.points[-1][1]), (time_ns + RAMP_NS / 2, level)]
        return self

    def at(self, time_ns):
        points = self.points
        right = bisect.bisect_right([time for time, _ in points], time_ns)
        if right == len(points):
            return points[-1][1]
        if right == 0:
            return points[0][1]
        (left, low), (end, high) = points[right - 1], points[right]
        return low + (high - low) * (time_ns - left) / (end - left)


def text(traces, stop_ns):
    """wrdata text on the union of the traces' breakpoints."""
    times = sorted({0.0, stop_ns, *(time for trace in traces.values() for time, _ in trace.points if 0 <= time <= stop_ns)})
    names = ["time", *traces]
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    for time in times:
        values = [time * 1e-9] + [trace.at(time) for trace in traces.values()]
        lines.append(" " + " ".join(f"{value:.8e}" for value in values) + " ")
    return "\n".join(lines) + "\n"


def captured(bench, faults=None):
    """Capture flip-flop outputs holding each read's expected bits.

    faults maps (read number, bit) to a voltage that replaces the captured level.
    """
    faults = faults or {}
    plan = patterns.schedule(bench)
    traces = {"v(vddb)": Trace(VDD)}
    for bit in bench.bits:
        name = "v(qcap)" if bench.circuit == "slice" else f"v(qcap{bit})"
        trace = traces[name] = Trace(0.0)
        for number, item in enumerate(plan.reads):
            level = VDD * ((item.expected or 0) >> bit & 1)
            trace.hold(item.next_edge_ns + CAPTURE_NS, faults.get((number, bit), level))
    return traces, plan.stop_ns


ENABLE_NS = 0.2


def access(bench, rise_ns=0.9, fall_ns=0.6, slow=None, skew_on_ps=20.0, skew_off_ps=-35.0,
           late_input=None, late_ps=0.0, dead_read=None, receiver_rise_ns=0.7, receiver_fall_ns=0.5,
           late_receiver=None, stuck_receiver=None):
    """Pins, output, far-row wordlines, receiver output and ENR of the access bench.

    slow maps a read number to extra access time in ns; late_input names an input whose
    pin edges come late_ps after the exact setup point; dead_read is a read whose Q stays.
    The receiver output moves receiver_rise_ns or receiver_fall_ns after the clock edge, plus
    late_receiver[read number]; at stuck_receiver it stops halfway.
    """
    slow = slow or {}
    plan = patterns.schedule(bench)
    traces, stop = captured(bench)
    clock = traces["v(clk)"] = Trace()
    for edge in plan.clock_edges:
        clock.move(edge + BUFFER_NS, VDD)
        clock.move(edge + BUFFER_NS + patterns.DUTY * patterns.PERIOD_NS, 0.0)

    for signal in bench.signals:
        trace = traces[f"v({signal})"] = Trace()
        delay = late_ps * 1e-3 if signal == late_input else 0.0
        for edge, (_, cycle) in zip(plan.clock_edges, plan.changes):
            trace.move(edge + BUFFER_NS - patterns.T_SU_NS + delay, VDD * cycle.level(signal))

    receiver = traces[patterns.RECEIVER_PROBE] = Trace(VDD)
    enable = traces[patterns.ENABLE_PROBE] = Trace()
    late_receiver = late_receiver or {}
    for number, item in enumerate(plan.reads):
        start = item.edge_ns + BUFFER_NS
        enable.move(start + ENABLE_NS, VDD).move(start + ENABLE_NS + patterns.DUTY * patterns.PERIOD_NS, 0.0)
        level = (item.expected or 0) >> patterns.FAR_BIT & 1
        delay = (receiver_fall_ns if level else receiver_rise_ns) + late_receiver.get(number, 0.0)
        receiver.move(start + delay, VDD / 2 if number == stuck_receiver else VDD * (1 - level))

    output = traces["v(q)"] = Trace()
    rwl = traces[patterns.RWL_PROBE] = Trace()
    rwlb = traces[patterns.RWLB_PROBE] = Trace(VDD)
    for number, item in enumerate(plan.reads):
        start = item.edge_ns + BUFFER_NS
        level = (item.expected or 0) >> patterns.FAR_BIT & 1
        if number != dead_read:
            output.move(start + (rise_ns if level else fall_ns) + slow.get(number, 0.0), VDD * level)
        if item.address == patterns.WORDS - 1:
            on, off = start + 0.3, start + 0.3 + patterns.DUTY * patterns.PERIOD_NS
            rwl.move(on, VDD).move(off, 0.0)
            rwlb.move(on + skew_on_ps * 1e-3, 0.0).move(off + skew_off_ps * 1e-3, VDD)
    return traces, stop
