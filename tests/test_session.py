# libngspice session
import ctypes
import json
from pathlib import Path

import pytest

from oxsyncsheet.ngspice import END_GAP, LINE_LIMIT, Session, SimulationError

DECK = """* session test divider
.temp {temp}
Btemp ntemp 0 V=temper
Vpwr vpwr 0 1.8
R1 vpwr mid 1k
R2 mid 0 1k
Cmid mid 0 1p
.end
"""


@pytest.fixture
def session():
    print("opening a libngspice session on a resistor divider")
    opened = Session("divider", "tt_025C_1v80")
    yield opened
    opened.close()


def test_refuses_reset_and_alterparam(session):
    session.load(DECK.format(temp=25), 25)
    for command in ("reset", "alterparam r1=2k", "  RESET"):
        with pytest.raises(SimulationError, match="refused"):
            session.command(command)
        with pytest.raises(SimulationError, match="refused"):
            session.run(command, "tt_025C_1v80", "refusal", [])


def test_alter_and_readback(session):
    session.load(DECK.format(temp=25), 25)
    session.alter("vpwr", 1.2)
    waves = session.run("tran 10p 1n", "tt_025C_1v20", "divider", ["v(mid)", "v(vpwr)"], supply=1.2)
    assert waves["v(mid)"][-1] == pytest.approx(0.6, rel=1e-3, abs=0)
    assert session.runs == 1


def test_option_temp_moves_the_circuit(session):
    session.load(DECK.format(temp=25), 25)
    session.set_temperature(100)
    session.run("op", "tt_100C_1v80", "divider", ["v(mid)"])
    assert session.temperature == 100


def test_temperature_check_names_both_values(session):
    # a deck that lost its .temp line runs at ngspice's default of 27 C
    session.load(DECK.replace(".temp {temp}\n", ""), 25)
    with pytest.raises(SimulationError, match=r"ran at 27 C, the point is at 25 C"):
        session.run("op", "tt_025C_1v80", "divider", ["v(mid)"])


def test_supply_check(session):
    session.load(DECK.format(temp=25), 25)
    with pytest.raises(SimulationError, match="supply check failed.*1.8 V, the point is at 1.62 V"):
        session.run("op", "tt_025C_1v62", "divider", ["v(vpwr)"], supply=1.62)


def test_ngspice_error_names_cell_point_and_stimulus(session):
    session.load(DECK.format(temp=25), 25)
    with pytest.raises(SimulationError, match="divider at tt_025C_1v80, step 3"):
        session.run("tran 10p 1n 0 bogus", "tt_025C_1v80", "step 3", ["v(mid)"])


def test_garbled_deck_fails_to_load(session):
    with pytest.raises(SimulationError, match="could not load"):
        session.load("* broken\nR1 a\nXbad a b nosuchsubckt\n.end\n", 25)


def test_run_before_a_deck_fails(session):
    with pytest.raises(SimulationError, match="load a deck first"):
        session.run("op", "tt_025C_1v80", "no deck", [])


def test_one_session_per_process(session):
    with pytest.raises(SimulationError, match="one session"):
        Session("other", "tt_025C_1v80")


# line limit
STIMULUS_DECK = DECK.format(temp=25).replace(".end\n", "Vstim stim 0 pwl(0 0 1n 1.8)\nRstim stim 0 1k\n.end\n")


class Sending:
    """The loaded library, keeping every command passed to ngSpice_Command."""

    def __init__(self, library):
        self.library, self.sent = library, []

    def ngSpice_Command(self, command):
        self.sent.append(command)
        return self.library.ngSpice_Command(command)

    def __getattr__(self, name):
        return getattr(self.library, name)


@pytest.fixture
def watched(session):
    session.load(STIMULUS_DECK, 25)
    session._library = Sending(session._library)
    return session


def stimulus_of_length(length):
    """PWL corners whose alter command is exactly length bytes long, ending at a level between 1 and 2 V.

    The corners past 1 ns lie beyond every run here and only fill the line.
    """
    levels = ["1", "-1"] + [f"{1 + 2.0 ** -power:.17g}" for power in range(1, 17)]
    for count in range(200):
        corners = [0.0, 0.0, 1e-9, 1.5] + [value for second in range(2, count + 2) for value in (second, 1.0)]
        for level in levels:
            values = corners + [count + 2, float(level)]
            if len(alter_line(values)) == length:
                return values
    raise AssertionError(f"no stimulus gives an alter command of {length} bytes")


def alter_line(values):
    return "alter @vstim[pwl] = [ " + " ".join(f"{number:.17g}" for number in values) + " ]"


def test_line_limit_is_1023_bytes():
    assert LINE_LIMIT == 1023


def test_command_of_1023_bytes_is_sent_whole(watched):
    text = "x" * (1023 - len("echo "))
    lines = watched.command(f"echo {text}")
    print(f"sent {len(watched._library.sent[-1])} bytes, got back {len(lines)} lines")
    assert watched._library.sent[-1] == f"echo {text}".encode()
    assert any(line.split(" ", 1)[-1].strip() == text for line in lines)


def test_command_of_1024_bytes_is_refused_unsent(watched):
    with pytest.raises(SimulationError, match="is 1024 bytes long") as raised:
        watched.command("echo " + "x" * (1024 - len("echo ")))
    print(raised.value)
    assert watched._library.sent == []


def test_alter_of_1023_bytes_reaches_the_source(watched):
    # run past the last corner, whose level no other corner has, so that the end of the list must have arrived
    values = stimulus_of_length(1023)
    watched.alter("@vstim[pwl]", values)
    stop = values[-2] + 1
    waves = watched.run(f"tran 1 {stop:g}", "tt_025C_1v80", "long stimulus", ["v(stim)"])
    print(f"{len(values) // 2} corners in {len(watched._library.sent[0])} bytes, v(stim) {waves['v(stim)'][-1]:.12f} V at {stop:g} s")
    assert watched._library.sent[0] == alter_line(values).encode() and len(watched._library.sent[0]) == 1023
    assert waves["v(stim)"][-1] == pytest.approx(values[-1], rel=0, abs=1e-9)
    assert values[-1] not in values[1:-2:2]


def test_alter_of_1024_bytes_is_refused_unsent(watched):
    values = stimulus_of_length(1024)
    with pytest.raises(SimulationError, match="is 1024 bytes long") as raised:
        watched.alter("@vstim[pwl]", values)
    print(raised.value)
    assert watched._library.sent == []


def test_run_of_1023_bytes_is_sent(watched):
    # pad the analysis with blanks, which ngspice skips
    analysis = "tran 10p 1n".ljust(1023)
    waves = watched.run(analysis, "tt_025C_1v80", "long analysis", ["v(mid)"])
    print(f"sent {len(watched._library.sent[0])} bytes, v(mid) {waves['v(mid)'][-1]:.6f} V")
    assert watched._library.sent[0] == analysis.encode()
    assert watched.runs == 1


def test_run_of_1024_bytes_is_refused_unsent(watched):
    with pytest.raises(SimulationError, match="divider at tt_025C_1v80, long analysis.* is 1024 bytes long") as raised:
        watched.run("tran 10p 1n".ljust(1024), "tt_025C_1v80", "long analysis", ["v(mid)"])
    print(raised.value)
    assert watched._library.sent == [] and watched.runs == 0


# steps near a PWL corner
CORNER_CASE = json.loads((Path(__file__).parent / "cases" / "pwl_corner_dfxtp_1_ss_n40C_1v60.json").read_text())


def sync(session, time, step, location, redo=0):
    """The step that the callback leaves in ngspice's delta."""
    delta = (ctypes.c_double * 1)(step)
    session._on_sync(time, delta, 0.0, redo, 0, location, None)
    assert session._sync_error is None
    return delta[0]


def next_step(session, time, proposed, corner):
    """The step from an accepted point: the callback at its end, ngspice's cut to the corner, the callback at the start."""
    held = sync(session, time, proposed, 1)
    aimed = corner - time if time + held >= corner else held
    return sync(session, time, aimed, 0)


@pytest.fixture
def limited(session):
    failure = CORNER_CASE["failure"]
    session.step_limit = lambda time: failure["limit"]
    yield session, failure
    session.step_limit = None


def test_failing_step_now_ends_on_the_corner(limited):
    # the limit alone ended this step a sliver short of the clock corner, and the run failed on the next step
    session, failure = limited
    time, limit, corner = failure["time"], failure["limit"], failure["corner"]
    assert corner - (time + limit) == failure["short"] and 0 < failure["short"] < END_GAP
    taken = next_step(session, time, failure["proposed"], corner)
    print(f"at {time!r} s the limit of {limit:g} s ends {failure['short']:.4g} s short of {corner!r} s, now {taken!r} s is taken")
    assert time + taken == corner


def test_callback_repeats_the_recorded_steps(limited):
    # ngspice places a PWL breakpoint a few units in the last place away from the corner, so its aim is replayed as recorded
    session, _ = limited
    for step in CORNER_CASE["steps"]:
        held = sync(session, step["time"], step["proposed"], 1)
        taken = sync(session, step["time"], step["aimed"], 0)
        print(f"at {step['time']!r} s: {held!r} s held, {taken!r} s taken, {step['taken']!r} s in the run")
        assert held == step["held"] and taken == step["taken"]
        assert step["time"] + taken == pytest.approx(step["corner"], rel=0, abs=1e-21)


@pytest.mark.parametrize("share, lands", [(0.9, True), (1.1, False)])
def test_corner_just_inside_and_just_outside_the_gap(limited, share, lands):
    session, failure = limited
    time, limit = failure["time"], failure["limit"]
    corner = time + (limit + share * END_GAP)
    taken = next_step(session, time, failure["proposed"], corner)
    print(f"corner {share} END_GAP past the limit: {taken!r} s taken")
    if lands:
        assert time + taken == corner
    else:
        assert taken == limit


def test_redone_step_is_held_to_the_limit(limited):
    session, failure = limited
    assert sync(session, failure["time"], failure["limit"] + END_GAP / 2, 1, redo=1) == failure["limit"]
