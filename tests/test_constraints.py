# Setup, hold and nominal delay on a stand-in flip-flop
import numpy as np
import pytest

from oxsyncsheet import cells
from oxsyncsheet.measure import constraints
from oxsyncsheet.measure.bench import CAPTURE_START
from oxsyncsheet.ngspice import SimulationError

VDD = 1.8
CLOCK_SLEWS = [10e-12, 122.5e-12]
DATA_SLEWS = [10e-12, 122.5e-12]

# synthetic flip-flop, not from a run: clock-to-Q per output edge, setup and
# hold boundaries, and a push-out that grows as the data nears a boundary
TCO = {"rise": 0.32e-9, "fall": 0.36e-9}
SLEW_SHARE = 0.5
BOUNDARY = {"setup": 60e-12, "hold": -30e-12}
PUSH = 1e-21
OUTPUT_SLEW = 60e-12


def fifty(corners):
    """50% times of the ramps in a list of PWL corners."""
    return [(first[0] + second[0]) / 2 for first, second in zip(corners[0::2], corners[1::2])]


class FlipFlop:
    def __init__(self):
        self.cell = cells.cell("sky130_fd_sc_hd__dfxtp_1")
        self.vdd = VDD
        self.pace = 1.0
        self.capture = CAPTURE_START
        self.stops = []
        self.rules = []

    def set_load(self, farads):
        self.load = farads

    def transient(self, stimulus, clock, data, stop, rule, kind):
        self.rules.append(rule)
        event = fifty(clock)[-1]
        clock_slew = (clock[-1][0] - clock[-2][0]) * 0.6
        arrivals = fifty(data)
        data_time = arrivals[-1]
        prepared = len(arrivals) == 2
        old_level = data[-2][1]
        new_level = data[-1][1]
        self.stops.append(stop - event)

        # the level held before the event and the level sampled by it
        before = new_level if prepared else old_level
        if prepared:
            distance = data_time - event - BOUNDARY["hold"]
            sampled = new_level if distance <= 0 else old_level
        else:
            distance = event - data_time - BOUNDARY["setup"]
            sampled = new_level if distance > 0 else old_level

        # output ramp at the clock-to-Q of its edge plus the push-out
        time = np.arange(0.0, stop, 1e-12)
        if sampled == before:
            return {"time": time, "q": np.full_like(time, before)}
        edge = "rise" if sampled > before else "fall"
        moment = event + TCO[edge] + SLEW_SHARE * clock_slew + PUSH / distance
        full = OUTPUT_SLEW / 0.6
        volts = np.interp(time, [moment - full / 2, moment + full / 2], [before, sampled])
        return {"time": time, "q": volts}

    def output(self, waves):
        return waves["q"]


def nominal(edge, clock_slew):
    """The stand-in's clock-to-Q with the data half a nanosecond before its ramp."""
    distance = DATA_SLEWS[0] / 0.6 + 0.5e-9 - BOUNDARY["setup"]
    return TCO[edge] + SLEW_SHARE * clock_slew + PUSH / distance


def test_nominal_delay_is_taken_from_the_sampling_event():
    flop = FlipFlop()
    for edge in ("rise", "fall"):
        delay = constraints.nominal_delay(flop, CLOCK_SLEWS[0], DATA_SLEWS[0], edge, 3e-9)
        stand_in = nominal(edge, CLOCK_SLEWS[0])
        print(f"{edge} data: nominal {delay * 1e12:.3f} ps, stand-in {stand_in * 1e12:.3f} ps")
        assert delay == pytest.approx(stand_in, abs=0.05e-12)


def check_setup_and_hold(result, reference_of):
    """Every setup and hold of the tables against the stand-in's boundary, pushed out by the limit over its nominal delay.

    reference_of(edge, clock_slew) gives the stand-in's nominal clock-to-Q.
    """
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        for row, clock_slew in enumerate(CLOCK_SLEWS):
            reference = {name: reference_of(name, clock_slew) for name in ("rise", "fall")}
            setup = BOUNDARY["setup"] + PUSH / ((1 + constraints.PUSH_OUT) * reference[edge] - TCO[edge] - SLEW_SHARE * clock_slew)
            hold = BOUNDARY["hold"] + PUSH / ((1 + constraints.PUSH_OUT) * reference[other] - TCO[other] - SLEW_SHARE * clock_slew)
            for column in range(len(DATA_SLEWS)):
                found_setup = result[f"setup_{edge}"][row][column]
                found_hold = result[f"hold_{edge}"][row][column]
                print(f"{edge} data, clock slew {clock_slew:.3g} s: setup {found_setup * 1e12:.2f} ps "
                      f"(stand-in {setup * 1e12:.2f}), hold {found_hold * 1e12:.2f} ps (stand-in {hold * 1e12:.2f})")
                assert setup <= found_setup <= setup + constraints.RESOLUTION
                assert hold <= found_hold <= hold + constraints.RESOLUTION


def test_setup_and_hold_of_the_stand_in():
    flop = FlipFlop()
    result = constraints.measure(flop, CLOCK_SLEWS, DATA_SLEWS, 3.4e-15)
    for row, clock_slew in enumerate(CLOCK_SLEWS):
        for name in ("rise", "fall"):
            assert result[f"nominal_{name}"][row] == pytest.approx(nominal(name, clock_slew), abs=0.05e-12)
    check_setup_and_hold(result, nominal)


def test_window_holds_the_pushed_out_output():
    # every run must last past the latest passing output edge and its ramp
    flop = FlipFlop()
    constraints.measure(flop, CLOCK_SLEWS, DATA_SLEWS, 3.4e-15)
    latest = (1 + constraints.PUSH_OUT) * max(TCO.values()) + SLEW_SHARE * max(CLOCK_SLEWS) + OUTPUT_SLEW / 0.6 / 2
    print(f"shortest run {min(flop.stops) * 1e12:.1f} ps after the event, latest edge ends at {latest * 1e12:.1f} ps")
    assert min(flop.stops) > latest


def test_missing_output_edge_fails():
    flop = FlipFlop()
    flop.transient = lambda *args, **kwargs: {"time": np.linspace(0, 3e-9, 101), "q": np.zeros(101)}
    with pytest.raises(SimulationError, match="no rising crossing"):
        constraints.nominal_delay(flop, CLOCK_SLEWS[0], DATA_SLEWS[0], "rise", 3e-9)
