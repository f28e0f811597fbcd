# D flip-flop stimulus
from .bench import RAMP_SHARE, edge_window, ramp


class Timeline:
    """Stimulus of one sampling event: a preconditioning event, the opposite edge, then the sampling event.

    Delta is the data's 50% time minus the sampling event's 50% time. The data
    starts at its old level, so the preconditioning event stores the old value
    before the data moves. With prepare, the data starts at the new level
    instead and moves to the old one between the events, so that the sampling
    event must switch the output to the old value.
    """

    def __init__(self, cell, vdd, clock_slew, data_slew, delta, edge, window, prepare=False, pace=1.0):
        settle, lead, gap = 0.4e-9 * pace, 0.1e-9 * pace, 0.6e-9 * pace
        clock_full, data_full = clock_slew / RAMP_SHARE, data_slew / RAMP_SHARE
        high = vdd
        rest, active = (0.0, high) if cell.event == "rise" else (high, 0.0)
        old, new = (0.0, high) if edge == "rise" else (high, 0.0)

        # place the three clock edges
        first = clock_full / 2 + lead
        second = first + clock_full + settle
        earliest_data = first + clock_full / 2 + settle
        event = max(second + clock_full + settle, earliest_data - delta + data_full / 2)
        if prepare:
            earliest_data = max(earliest_data, second) + data_full / 2
            event = max(event, earliest_data + data_full + settle + gap, earliest_data + data_full + lead - delta)
        self.first, self.second, self.event = first, second, event
        self.clock_slew, self.data_slew, self.delta = clock_slew, data_slew, delta
        self.prepare_time = earliest_data if prepare else None
        self.data_time = event + delta
        self.stop = event + clock_full / 2 + window
        self.clock = ramp(first, clock_slew, rest, active) + ramp(second, clock_slew, active, rest) + ramp(event, clock_slew, rest, active)
        self.data = ramp(self.data_time, data_slew, old, new)
        if prepare:
            self.data = ramp(earliest_data, data_slew, new, old) + self.data
        self.old, self.new, self.vdd = old, new, vdd
        self.stored = old if prepare else new

    def windows(self, capture, data_span=None):
        """Windows of the fine step: around each clock edge, the capture after the sampling event, and the data edges.

        The sampling data edge's window spans the data arrivals of data_span,
        a (earliest, latest) pair of deltas, so that it stays fixed while the
        data edge moves inside it. Without data_span it is the edge's own.
        """
        found = [edge_window(time, self.clock_slew) for time in (self.first, self.second, self.event)]
        found.append((self.event, self.event + self.clock_slew / RAMP_SHARE / 2 + capture))
        if self.prepare_time is not None:
            found.append(edge_window(self.prepare_time, self.data_slew))
        earliest, latest = data_span or (self.delta, self.delta)
        found.append((edge_window(self.event + earliest, self.data_slew)[0], edge_window(self.event + latest, self.data_slew)[1]))
        return found

    def clock_pwl(self):
        return self.clock

    def data_pwl(self):
        return self.data


class ClockToOutput:
    """Stimulus of the clock-to-output run: three clock events that store a 1, a 0 and a 1.

    The data falls and rises again between the events, so the second event
    gives the falling arc and the third the rising one. settle is the time
    after each clock edge, already stretched by the pace.
    """

    def __init__(self, cell, vdd, slew, data_slew, settle, pace=1.0):
        full = slew / RAMP_SHARE
        rest, active = (0.0, vdd) if cell.event == "rise" else (vdd, 0.0)
        period = 2 * (full + settle)

        # place the clock events, each followed by its return edge but the last
        self.events = [full / 2 + 0.1e-9 * pace + k * period for k in range(3)]
        clock = []
        for event in self.events:
            clock += ramp(event, slew, rest, active) + ramp(event + full + settle, slew, active, rest)
        self.clock = clock[:-2]
        self.stop = self.events[-1] + full / 2 + settle

        # move the data between the events, from a 1 held since the start
        self.data_times = (self.events[0] + 0.75 * period, self.events[1] + 0.75 * period)
        self.data = [(1e-12, vdd)] + ramp(self.data_times[0], data_slew, vdd, 0.0) + ramp(self.data_times[1], data_slew, 0.0, vdd)

        self.full = full
        self.edges = [edge_window(event + shift, slew) for event in self.events for shift in (0.0, full + settle)][:-1]
        self.edges += [edge_window(moment, data_slew) for moment in self.data_times]

    def windows(self, capture):
        """Windows of the fine step: around every input edge and over the capture span after each clock event."""
        return self.edges + [(event, event + self.full / 2 + capture) for event in self.events]
