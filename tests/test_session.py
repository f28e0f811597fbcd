# libngspice session
import pytest

from oxsyncsheet.ngspice import Session, SimulationError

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
