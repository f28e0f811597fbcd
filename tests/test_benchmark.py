# Session against batch benchmark, without ngspice
import inspect
import io
import json
import struct
from pathlib import Path

import numpy as np
import pytest

from oxsyncsheet import benchmark, cells
from oxsyncsheet.benchmark import BenchmarkError, Side
from oxsyncsheet.measure import bench as benchmodule
from oxsyncsheet.measure import tables
from oxsyncsheet.measure.bench import pwl
from oxsyncsheet.ngspice import Session

CASES = Path(__file__).resolve().parent / "cases" / "benchmark"
CELL = cells.cell("sky130_fd_sc_hd__dfxtp_1")
VDD = 1.8


def sample(name):
    return (CASES / name).read_text().splitlines()


# ngspice's analysis time

def test_batch_analysis_time_from_captured_output():
    # the Total line, not the Transient line beside it (0.175448)
    value = benchmark.analysis_seconds(sample("batch_point.txt"), "batch sample")
    print(f"batch sample: {value} s")
    assert value == 0.178471


def test_session_analysis_time_from_captured_rusage():
    assert benchmark.analysis_seconds(sample("session_rusage_time.txt"), "session sample") == 0.176642
    assert benchmark.analysis_seconds(sample("session_rusage_all.txt"), "session sample") == 0.176642


def test_missing_analysis_line_fails():
    lines = [line for line in sample("batch_point.txt") if not line.startswith("Total analysis time")]
    assert any(line.startswith("Transient analysis time") for line in lines)
    with pytest.raises(BenchmarkError, match="no 'Total analysis time"):
        benchmark.analysis_seconds(lines, "batch sample")
    with pytest.raises(BenchmarkError, match="no 'Total analysis time"):
        benchmark.analysis_seconds([], "empty output")


@pytest.mark.parametrize("value, message", [("0.17x8", "not a number"), ("", "not a number"), ("nan", "not a time"),
                                            ("-0.2", "not a time"), ("inf", "not a time")])
def test_garbled_analysis_line_fails(value, message):
    lines = [f"Total analysis time (seconds) = {value}" if line.startswith("Total analysis time") else line
             for line in sample("batch_point.txt")]
    with pytest.raises(BenchmarkError, match=message):
        benchmark.analysis_seconds(lines, "batch sample")


def test_two_analysis_lines_fail():
    lines = sample("session_rusage_time.txt") * 2
    with pytest.raises(BenchmarkError, match="2 'Total analysis time"):
        benchmark.analysis_seconds(lines, "session sample")


def test_run_without_analysis_time_fails():
    assert benchmark.positive(1e-6, "a run") == 1e-6
    for value in (0.0, -0.01):
        with pytest.raises(BenchmarkError, match="analysis time of"):
            benchmark.positive(value, "a run")


# ratios and overheads

def sides(session_delays=None, batch_delays=None):
    session = Side("session", cpu=20.0, wall=25.0, analysis=[2.0, 3.0], delays=session_delays or [])
    batch = Side("batch", cpu=300.0, wall=310.0, analysis=[4.0, 6.0], delays=batch_delays or [])
    return session, batch


def test_ratios_and_overheads_by_hand():
    # 300 / 20, 310 / 25, 25 / (2 + 3), 310 / (4 + 6)
    found = benchmark.figures(*sides())
    print(found)
    assert found == pytest.approx({"cpu_ratio": 15.0, "wall_ratio": 12.4, "session_overhead": 5.0, "batch_overhead": 31.0})


def test_figures_refuse_missing_times():
    session, batch = sides()
    session.analysis = []
    with pytest.raises(BenchmarkError, match="session side has no time"):
        benchmark.figures(session, batch)
    session, batch = sides()
    batch.cpu = 0.0
    with pytest.raises(BenchmarkError, match="batch side has no time"):
        benchmark.figures(session, batch)
    session, batch = sides()
    batch.analysis = [10.0]
    with pytest.raises(BenchmarkError, match="session ran 2 points and the batch 1"):
        benchmark.figures(session, batch)


def arcs(value=3e-10, **changed):
    return {**{name: value for name in tables.NAMES}, **changed}


def test_largest_difference_in_both_orders():
    first = [arcs(), arcs(cell_fall=3.4e-10)]
    second = [arcs(cell_rise=3.2e-10), arcs()]
    for one, other in ((first, second), (second, first)):
        difference, number, name = benchmark.largest_difference(one, other)
        assert (number, name) == (2, "cell_fall") and difference == pytest.approx(0.4e-10)
    with pytest.raises(BenchmarkError, match="measured 2 and 1 points"):
        benchmark.largest_difference(first, second[:1])


def test_sides_agree_up_to_the_limit_and_not_past_it():
    planned = [benchmark.Point(50e-12, 5e-15)] * 2
    for step, agree in ((benchmark.AGREEMENT, True), (benchmark.AGREEMENT * 1.01, False)):
        stream = io.StringIO()
        session, batch = sides([arcs(0.0), arcs(0.0)], [arcs(0.0), arcs(0.0, rise_transition=step)])
        assert benchmark.report(session, batch, planned, stream) is agree
        print(stream.getvalue())
        assert ("DISAGREE" in stream.getvalue()) is not agree
        assert "rise_transition" in stream.getvalue()


# stimulus and measurement shared with the tables

class TablesBench:
    """Stands in for the testbench: records what arc_run applies and answers with a made-up output."""

    def __init__(self, pace=benchmark.PACE):
        self.cell, self.vdd, self.pace, self.capture = CELL, VDD, pace, benchmodule.CAPTURE_START
        self.load, self.applied = None, None

    def set_load(self, farads):
        self.load = farads

    def transient(self, what, clock, data, stop, rule, kind):
        self.applied = {"clock": clock, "data": data, "stop": stop, "rule": rule}
        self.events = [clock[0][0] + (clock[1][0] - clock[0][0]) / 2 + k * (clock[4][0] - clock[0][0]) for k in range(3)]
        time = np.linspace(0.0, stop, 20001)
        return {"time": time, "v(out_q)": self.wave(time)}

    def wave(self, time):
        first, second = self.events[1], self.events[2]
        # fall centred 300 ps after the second event over 100 ps, rise centred 260 ps after the third over 120 ps
        corners = [(0.0, VDD), (first + 250e-12, VDD), (first + 350e-12, 0.0), (second + 200e-12, 0.0), (second + 320e-12, VDD)]
        times, volts = zip(*corners)
        return np.interp(time, times, volts)

    def output(self, waves):
        return waves["v(out_q)"]


def measured(slew, load):
    point = benchmark.Point(slew, load)
    benchmark.measure_point(TablesBench(), point)
    return point


def test_both_sides_are_measured_by_arc_run_at_every_point():
    planned = benchmark.index()
    assert len(planned) == 49
    for point in planned:
        stand_in = TablesBench()
        found = benchmark.measure_point(stand_in, point)
        applied = stand_in.applied
        assert stand_in.load == point.load
        assert (applied["clock"], applied["data"], applied["stop"]) == (point.clock, point.data, point.stop)
        assert applied["rule"].coarse == benchmark.STEP and applied["rule"].windows == []
        assert stand_in.transient is not None and "recording" not in repr(stand_in.transient)

        # the batch side measures its own waveforms through arc_run too
        waves = stand_in.transient("again", point.clock, point.data, point.stop, None, "tables")
        assert tables.arc_run(benchmark.Replayed(CELL, VDD, point, waves), point.slew, point.load) == found
    print(f"{len(planned)} points match, last {found}")

    # cell fall 300 ps, cell rise 260 ps, transitions 60% of 100 ps and of 120 ps
    assert found == pytest.approx({"cell_fall": 300e-12, "cell_rise": 260e-12, "fall_transition": 60e-12, "rise_transition": 72e-12},
                                  abs=0.01e-12)


def test_point_stepped_by_windows_fails():
    # a paced point gets a coarse step outside the windows, which a plain .tran cannot repeat
    with pytest.raises(BenchmarkError, match="windows"):
        benchmark.measure_point(TablesBench(pace=2.0), benchmark.Point(50e-12, 5e-15))


def test_replayed_run_refuses_another_stimulus_or_load():
    point = measured(50e-12, 5e-15)
    time = np.linspace(0.0, point.stop, 1001)
    replayed = benchmark.Replayed(CELL, VDD, point, {"time": time, "v(out_q)": np.full_like(time, VDD)})
    with pytest.raises(BenchmarkError, match="load of 6e-15 F"):
        replayed.set_load(6e-15)
    with pytest.raises(BenchmarkError, match="another stimulus"):
        replayed.transient("point", point.clock, point.data, point.stop * 2, None, "tables")


def test_unsettled_output_fails():
    point = measured(50e-12, 5e-15)
    time = np.linspace(0.0, point.stop, 1001)
    waves = {"time": time, "v(out_q)": np.full_like(time, VDD / 2)}
    with pytest.raises(Exception, match="not settled"):
        tables.arc_run(benchmark.Replayed(CELL, VDD, point, waves), point.slew, point.load)


def test_session_side_sends_the_plain_tran_and_the_applied_stimulus():
    point = measured(50e-12, 5e-15)
    sent = {}

    class Stand:
        def alter(self, target, value):
            sent[target] = value

    bench = object.__new__(benchmodule.Bench)
    bench.cell, bench.session, bench.point = CELL, Stand(), "tt_025C_1v80"
    bench.run = lambda analysis, stimulus, names, kind, step_limit=None: sent.update(analysis=analysis, limit=step_limit)
    bench.transient("point", point.clock, point.data, point.stop, benchmodule.StepRule(benchmark.STEP), "benchmark")
    print(sent["analysis"])
    assert sent["analysis"] == benchmark.tran_line(point.stop) and sent["limit"] is None
    assert sent["@vclock[pwl]"] == pwl(point.clock, point.stop) and sent["@vdata[pwl]"] == pwl(point.data, point.stop)


def test_batch_side_reads_the_settings_the_session_sends():
    source = inspect.getsource(Session.__init__)
    for line in benchmark.SPICEINIT.splitlines():
        assert f'"{line}"' in source


# the batch deck

def rendered_deck():
    return benchmodule.render("testbench.sp.j2", cell=CELL.name, point="tt_025C_1v80", header=None, models="/nokit/models.lib",
                              process="tt", netlist="/nokit/cell_latch.spice", temp=25.0, options="reltol=1e-3", vdd=VDD,
                              clock_level=0, held={}, outputs=CELL.outputs, load=3.44e-15, latches=["master", "slave"],
                              connections=["clock", "data", "vgnd", "vgnd", "vpwr", "vpwr", "out_q"], subckt="cell_latch")


def test_batch_deck_writes_the_point_into_the_session_deck():
    deck = rendered_deck()
    point = measured(1.5e-9, 162e-15)
    text = benchmark.batch_deck(deck, CELL, point)
    print(text[-400:])
    lines = text.splitlines()
    clock = next(line for line in lines if line.startswith("Vclock "))
    values = [float(word) for word in clock.split("pwl(")[1].rstrip(")").split()]
    assert values == pwl(point.clock, point.stop)
    load = next(line for line in lines if line.startswith("Cload_q out_q 0 "))
    assert float(load.split()[-1]) == point.load == 162e-15
    assert lines[-4:] == [".option acct", ".save v(clock) v(data) v(out_q) v(vpwr) v(ntemp)",
                          f".{benchmark.tran_line(point.stop)}", ".end"]

    # every other line stays as the session loads it
    kept = [line for line in deck.splitlines() if not line.startswith(("Vclock ", "Vdata ", "Cload_q ", ".end"))]
    assert [line for line in lines if line in kept] == kept


def test_batch_deck_refuses_a_deck_of_another_shape():
    deck = rendered_deck().replace("Vclock clock 0 pwl(", "Vclk clock 0 pwl(")
    with pytest.raises(BenchmarkError, match="0 lines starting 'Vclock clock 0 pwl\\(', not one"):
        benchmark.batch_deck(deck, CELL, measured(50e-12, 5e-15))


def raw_file(path, rows, names=("time", "v(out_q)"), cut=0):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = b"".join(struct.pack("<" + "d" * len(row), *row) for row in rows)
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body[:len(body) - cut])
    return path


def test_raw_file_read_by_hand(tmp_path):
    waves = benchmark.read_raw(raw_file(tmp_path / "point.raw", [(0.0, 1.8), (1e-12, 0.9), (2e-12, 0.0)]))
    assert list(waves) == ["time", "v(out_q)"]
    assert list(waves["v(out_q)"]) == [1.8, 0.9, 0.0] and waves["time"][1] == 1e-12


def test_garbled_or_missing_raw_file_fails(tmp_path):
    with pytest.raises(BenchmarkError, match="no raw file"):
        benchmark.read_raw(tmp_path / "none.raw")
    with pytest.raises(BenchmarkError, match="holds 40 bytes for 2 vectors of 3 points"):
        benchmark.read_raw(raw_file(tmp_path / "short.raw", [(0.0, 1.8), (1e-12, 0.9), (2e-12, 0.0)], cut=8))
    (tmp_path / "text.raw").write_text("Title: test\nValues:\n 0 0\n")
    with pytest.raises(BenchmarkError, match="no 'Binary:' line"):
        benchmark.read_raw(tmp_path / "text.raw")


# cost of the shipped-corner batch

def hand_record(folder, corner, runs, seconds, cell=CELL.name):
    record = {"cell": cell, "corner": corner, "vdd": 1.8, "temp": 25.0, "hashes": {},
              "runs": {"tables": runs // 2, "total": runs}, "seconds": seconds, "section_seconds": {"tables": seconds / 2}}
    path = Path(folder) / corner / f"{cell}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record))
    return path


def outcome(corner, status="measured", reason=None, seconds=10.0):
    return {"cell": CELL.name, "corner": corner, "status": status, "reason": reason, "seconds": seconds}


def test_corner_costs_of_two_hand_records(tmp_path):
    hand_record(tmp_path, "tt_025C_1v80", 400, 500.0)
    hand_record(tmp_path, "ss_100C_1v60", 200, 100.0)
    stream = io.StringIO()
    totals = benchmark.print_costs(benchmark.corner_costs(tmp_path), stream)
    print(stream.getvalue())
    lines = stream.getvalue().splitlines()

    # 500 s / 400 runs and 100 s / 200 runs; 600 s over 600 runs and over 2 corners
    assert lines[1].split() == ["ss_100C_1v60", "dfxtp_1", "200", "100.0", "0.50", "-"]
    assert lines[2].split() == ["tt_025C_1v80", "dfxtp_1", "400", "500.0", "1.25", "-"]
    assert totals == {"measured": 2, "failed": 0, "runs": 600, "seconds": 600.0, "per_run": 1.0, "per_corner": 300.0}
    assert "600 runs, 600.0 s, 1.00 s per run, 300.0 s per corner" in lines[-1]


def test_failed_job_printed_with_its_reason(tmp_path):
    hand_record(tmp_path, "tt_025C_1v80", 400, 500.0)
    hand_record(tmp_path, "ss_100C_1v40", 300, 900.0)
    reason = "exit code 1: oxsyncsheet: sky130_fd_sc_hd__dfxtp_1 at ff_n40C_1v56 failed after 12 runs: timestep too small"
    jobs = [outcome("tt_025C_1v80", seconds=530.0), outcome("ff_n40C_1v56", "failed", reason),
            outcome("ss_100C_1v40", "failed", "the job's process was killed by signal 9")]
    stream = io.StringIO()
    totals = benchmark.print_costs(benchmark.corner_costs(tmp_path, jobs), stream)
    print(stream.getvalue())
    text = stream.getvalue()
    assert f"ff_n40C_1v56    dfxtp_1       failed: {reason}" in text
    assert "failed: the job's process was killed by signal 9, its record in the folder not counted" in text
    assert "530.0" in text
    assert totals["measured"] == 1 and totals["failed"] == 2 and totals["runs"] == 400 and totals["seconds"] == 500.0


def test_measured_job_without_record_fails(tmp_path):
    hand_record(tmp_path, "tt_025C_1v80", 400, 500.0)
    with pytest.raises(BenchmarkError, match="measured sky130_fd_sc_hd__dfxtp_1 at ss_100C_1v60, but .* holds no record"):
        benchmark.corner_costs(tmp_path, [outcome("tt_025C_1v80"), outcome("ss_100C_1v60")])


def test_record_without_costs_fails(tmp_path):
    path = hand_record(tmp_path, "tt_025C_1v80", 400, 500.0)
    record = json.loads(path.read_text())
    for key, value, message in (("runs", {"tables": 3}, "no positive runs total"), ("seconds", None, "no positive seconds"),
                                ("section_seconds", None, "no section_seconds")):
        changed = {**record}
        if value is None:
            del changed[key]
        else:
            changed[key] = value
        path.write_text(json.dumps(changed))
        with pytest.raises(BenchmarkError, match=message):
            benchmark.corner_costs(tmp_path)


def test_garbled_outcome_file_fails(tmp_path):
    path = tmp_path / "batch.json"
    path.write_text('[{"cell": "x", ')
    with pytest.raises(BenchmarkError, match="not valid JSON"):
        benchmark.read_outcomes(path)
    path.write_text(json.dumps([{"cell": CELL.name, "corner": "tt_025C_1v80", "status": "measured"}]))
    with pytest.raises(BenchmarkError, match="job 1 of .* has no reason, seconds"):
        benchmark.read_outcomes(path)


def test_records_fall_back_to_the_committed_folder(tmp_path, monkeypatch):
    hand_record(tmp_path / "committed", "tt_025C_1v80", 685, 833.7)
    hand_record(tmp_path / "committed" / "grid", "tt_025C_1v20", 100, 100.0)
    monkeypatch.setattr(benchmark, "RESULTS", tmp_path / "batch" / "results")
    monkeypatch.setattr(benchmark, "FALLBACK", tmp_path / "committed")
    monkeypatch.setattr(benchmark, "OUTCOMES", tmp_path / "batch" / "runs" / "batch.json")
    stream = io.StringIO()
    totals = benchmark.costs(stream=stream)
    print(stream.getvalue())
    assert "does not exist, so the records are read from" in stream.getvalue()
    assert "no batch outcome file" in stream.getvalue()
    # 833.7 s / 685 runs, the grid record left out
    assert totals["runs"] == 685 and totals["per_run"] == pytest.approx(1.2171, abs=1e-4)
    with pytest.raises(BenchmarkError, match="does not exist"):
        benchmark.costs(tmp_path / "elsewhere", stream=stream)
    with pytest.raises(BenchmarkError, match="outcome file .* does not exist"):
        benchmark.costs(tmp_path / "committed", tmp_path / "none.json", stream=stream)
