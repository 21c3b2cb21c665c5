"""The pair-skew bench: its pick, its floor, its readers, and one edge of each side against a
deck written apart and a sum of Liberty arcs."""

import shutil
from pathlib import Path

import pytest

import liberty
import pair_skew
import spice
from spice import BenchError

ROOT = Path(__file__).resolve().parents[2]
EXTRACTED = ROOT / "build" / "extracted"
TT_LIB = ROOT / "lib" / "oxcade__tt_025C_1v80.lib"


def row(ratio, case="c"):
    return {"part": "inverter", "case": case, "output": "Q fall", "ngspice_ps": ratio * 100, "opensta_ps": 100, "ratio": ratio}


# the worst pick

def test_the_worst_ratio_is_picked_in_either_order():
    assert pair_skew.worst([row(1.02, "a"), row(1.07, "b")])["case"] == "b"
    assert pair_skew.worst([row(1.07, "b"), row(1.02, "a")])["case"] == "b"
    assert pair_skew.worst([row(1.04, "a"), row(1.04, "b")])["case"] == "a"


def test_no_edge_to_compare_fails():
    with pytest.raises(BenchError, match="no output edge"):
        pair_skew.worst([])


# the floor under which the rule's 2 ps clause would bind

def edge(delay):
    cell = pair_skew.Cell("ox_dcvsxor2_2")
    case = pair_skew.Case("t", cell, 0, True, {"B": 1}, orientation="A")
    return pair_skew.Edge(case, "Q", False, delay, 40e-12)


def test_an_opensta_delay_just_over_40_ps_is_compared():
    rows = pair_skew.compare([edge(42e-12)], [40.1e-12])
    assert rows[0]["ratio"] == pytest.approx(42 / 40.1)


def test_an_opensta_delay_just_under_40_ps_fails():
    with pytest.raises(BenchError, match="under the 40 ps"):
        pair_skew.compare([edge(42e-12)], [39.9e-12])


# cases and their levels

def test_the_cases_cover_every_edge_orientation_and_side_state():
    cells = [pair_skew.Cell("ox_dcvsxor2_2"), pair_skew.Cell("ox_dcvsmux2_2")]
    inverter = pair_skew.inverter_cases(cells)
    assert len(inverter) == 2 * 2 + 3 * 2
    assert all(len(cases) == 4 for tag, cases in inverter.items() if "xor" in tag)
    assert all(len(cases) == 8 for tag, cases in inverter.items() if "mux" in tag)
    skewed = pair_skew.skew_cases(cells, 50e-12)
    assert sorted(len(cases) for cases in skewed.values()) == [8, 8, 16, 16, 16]
    case = pair_skew.Case("t", cells[0], 0, True, {"B": 1})
    assert case.levels(False) == {"A": 0, "AN": 1, "B": 1, "BN": 0}
    assert case.levels(True) == {"A": 1, "AN": 0, "B": 1, "BN": 0}
    assert case.switching() == ([("Q", False), ("QN", True)], [])


def test_a_port_on_the_complement_moves_against_the_true_pin():
    cell = pair_skew.Cell("ox_dcvsxor2_2")
    rising = pair_skew.Case("t", cell, 0, True, {"B": 0}, orientation="AN")
    points = pair_skew.waves(rising, 1.8)["vsrc_t"]
    assert points[0][1] == 1.8 and points[-1][1] == 0.0
    assert pair_skew.queries(pair_skew.Edge(rising, "Q", True, 1e-10)) == [("port", "fall")]


def test_a_skewed_case_ramps_the_late_pin_skew_after_the_leader():
    cell = pair_skew.Cell("ox_dcvsxor2_2")
    case = pair_skew.Case("t", cell, 0, False, {"B": 1}, slew=50e-12, leader="AN", skew=30e-12)
    found = pair_skew.waves(case, 1.8)
    assert found["va_t"][1][0] == pytest.approx(pair_skew.FIRST_EDGE + 30e-12)
    assert found["van_t"][1][0] == pytest.approx(pair_skew.FIRST_EDGE)
    assert found["va_t"][0][1] == 1.8 and found["van_t"][-1][1] == 1.8
    assert pair_skew.queries(pair_skew.Edge(case, "QN", False, 1e-10)) == [("A", "fall"), ("AN", "rise")]


# OpenSTA's reports

def report(arrival, edge_time=0.0):
    return [
        "Startpoint: port (input port clocked by virtual)",
        "Endpoint: Q (output port clocked by virtual)",
        "Path Group: virtual",
        "Path Type: max",
        "",
        "      Cap      Slew     Delay      Time   Description",
        "-" * 79,
        f"             0.0000    {edge_time:.4f}    {edge_time:.4f}   clock virtual (rise edge)",
        f"                       0.0000    {edge_time:.4f}   clock network delay (ideal)",
        f"                       0.0000    {edge_time:.4f} ^ input external delay",
        f"   0.0148    0.0400    0.0000    {edge_time:.4f} ^ port (in)",
        f"   0.0100    0.1464    {arrival - edge_time:.4f}    {arrival:.4f} ^ dut/Q (ox_dcvsxor2_2)",
        f"             0.1464    0.0000    {arrival:.4f} ^ Q (out)",
        f"                                 {arrival:.4f}   data arrival time",
        "",
        "             0.0000   10.0000   10.0000   clock virtual (rise edge)",
        "                       0.0000   10.0000   clock network delay (ideal)",
        "                       0.0000   10.0000   clock reconvergence pessimism",
        "                       0.0000   10.0000   output external delay",
        "                                10.0000   data required time",
        "-" * 79,
        "                                10.0000   data required time",
        f"                                -{arrival:.4f}   data arrival time",
        "-" * 79,
        f"                                 {10 - arrival:.4f}   slack (MET)",
        "",
    ]


def answers(*reports, end=True):
    lines = []
    for number, found in enumerate(reports):
        lines += [f"@query {number}", *found]
    return "\n".join(lines + (["@end"] if end else [])) + "\n"


def test_reports_give_each_arrival_less_the_launching_edge():
    text = answers(report(0.1489), ["No paths found."], report(2.2, edge_time=2.0))
    arrivals = pair_skew.parse_reports(text, 3)
    assert arrivals[0] == pytest.approx(148.9e-12)
    assert arrivals[1] is None
    assert arrivals[2] == pytest.approx(200e-12)


@pytest.mark.parametrize("text, message", [
    (answers(report(0.15), end=False), "stops before"),
    (answers(report(0.15)), "1 queries, not 2"),
    (answers(report(0.15)[:-12], report(0.15)), "lacks"),
    (answers(report(0.15) + ["  garbled line"], report(0.15)), "unparsed line"),
    (answers(report(0.15) + report(0.16), report(0.15)), "more than one path"),
    ("stray\n" + answers(report(0.15), report(0.15)), "before its first query"),
    (answers(report(0.15), []), "reports nothing"),
])
def test_a_cut_or_garbled_report_fails(text, message):
    with pytest.raises(BenchError, match=message):
        pair_skew.parse_reports(text, 2)


def test_an_edge_that_opensta_cannot_time_fails(tmp_path, monkeypatch):
    cell = pair_skew.Cell("ox_dcvsxor2_2")
    case = pair_skew.Case("s_t", cell, 0, True, {"B": 1}, slew=50e-12, leader="A")
    found = pair_skew.Edge(case, "Q", False, 1.5e-10)

    class Done:
        returncode = 0
        stdout = answers(["No paths found."], ["No paths found."])
        stderr = ""

    monkeypatch.setattr(pair_skew.subprocess, "run", lambda *args, **kwargs: Done())
    with pytest.raises(BenchError, match="finds no path to Q"):
        pair_skew.timed(TT_LIB, {"s_t": [case]}, [found], tmp_path)


def test_a_missing_liberty_or_opensta_fails(tmp_path):
    cell = pair_skew.Cell("ox_dcvsxor2_2")
    case = pair_skew.Case("s_t", cell, 0, True, {"B": 1}, slew=50e-12, leader="A")
    found = pair_skew.Edge(case, "Q", False, 1.5e-10)
    with pytest.raises(BenchError, match="missing Liberty"):
        pair_skew.timed(tmp_path / "none.lib", {"s_t": [case]}, [found], tmp_path)
    with pytest.raises(BenchError, match="not on PATH"):
        pair_skew.timed(TT_LIB, {"s_t": [case]}, [found], tmp_path, sta="no-such-sta")


# ngspice's log

def test_a_missing_or_unsettled_measure_fails(tmp_path):
    cell = pair_skew.Cell("ox_dcvsxor2_2")
    case = pair_skew.Case("s_t", cell, 0, True, {"B": 1}, slew=50e-12, leader="A")
    instances = {"s_t": [case]}
    good = "o_s_t_0_q = 3.0e-10\nl_s_t_0_q = 0.01\no_s_t_0_qn = 3.1e-10\nl_s_t_0_qn = 1.79\n"
    edges, _ = pair_skew.simulated(good, instances, 1.8, "log")
    assert [round(found.delay * 1e12, 3) for found in edges] == [
        round((3.0e-10 - pair_skew.FIRST_EDGE - pair_skew.ramp(50e-12) / 2) * 1e12, 3),
        round((3.1e-10 - pair_skew.FIRST_EDGE - pair_skew.ramp(50e-12) / 2) * 1e12, 3)]
    with pytest.raises(BenchError, match="no result for o_s_t_0_qn"):
        pair_skew.simulated(good.replace("o_s_t_0_qn", "x"), instances, 1.8, "log")
    with pytest.raises(BenchError, match="garbled"):
        pair_skew.simulated(good.replace("3.1e-10", "nan"), instances, 1.8, "log")
    with pytest.raises(BenchError, match="settles at 0.300 V"):
        pair_skew.simulated(good.replace("l_s_t_0_q = 0.01", "l_s_t_0_q = 0.3"), instances, 1.8, "log")


def test_the_held_output_that_moves_most_is_reported_in_either_order():
    cell = pair_skew.Cell("ox_dcvsmux2_2")
    # A0 switching while S selects A1: both outputs hold
    first = pair_skew.Case("s_t", cell, 0, True, {"S": 1, "A1": 0}, slew=50e-12, leader="A0")
    second = pair_skew.Case("s_t", cell, 0, False, {"S": 1, "A1": 0}, slew=50e-12, leader="A0")
    assert first.switching()[0] == []
    levels = {0: (0.02, -0.01, 1.81, 1.70), 1: (0.20, -0.01, 1.81, 1.79)}

    def log(order):
        lines = []
        for number, (q_high, q_low, qn_high, qn_low) in zip(range(2), (levels[order[0]], levels[order[1]])):
            lines += [f"hi_s_t_{number}_q = {q_high}", f"lo_s_t_{number}_q = {q_low}",
                      f"hi_s_t_{number}_qn = {qn_high}", f"lo_s_t_{number}_qn = {qn_low}"]
        return "\n".join(lines) + "\n"

    for order in ((0, 1), (1, 0)):
        _, moved = pair_skew.simulated(log(order), {"s_t": [first, second]}, 1.8, "log")
        assert moved == pytest.approx(0.20 / 1.8)


# one figure of each side against a second reckoning

def needs():
    for tool in ("ngspice", "sta"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    for name in ("ox_dcvsxor2_2", "ox_inv_4", "ox_buf_8"):
        if not (EXTRACTED / f"{name}.spice").is_file():
            pytest.fail(f"no extracted netlist of {name}; run make first")


def second_deck(tmp_path):
    """The xor with A falling from an ox_buf_8, AN from an ox_inv_4 and B high, written apart
    from the bench: QN's fall after A's 50 percent point, and A's 20 to 80 percent slew."""
    models = spice.pdk_file(spice.MODEL_LIB)
    deck = "\n".join([
        "* pair skew second simulation: A falling through ox_buf_8, AN from ox_inv_4, B high",
        f'.lib "{models}" tt',
        ".temp 25",
        *(f'.include "{EXTRACTED / name}.spice"' for name in ("ox_dcvsxor2_2", "ox_inv_4", "ox_buf_8")),
        "vpower vp 0 1.8",
        "vin in 0 pwl(0 1.8 100p 1.8 183.333p 0)",
        "xdriver in 0 0 vp vp a ox_buf_8",
        "xinverter a 0 0 vp vp an ox_inv_4",
        "vb b 0 1.8",
        "vbn bn 0 0",
        "xdut a an b bn q qn 0 0 vp vp ox_dcvsxor2_2",
        "cq q 0 10f",
        "cqn qn 0 10f",
        ".control",
        "set num_threads=1",
        "tran 0.5p 1.5n",
        "meas tran ta when v(a)=0.9 fall=1",
        "meas tran tqn when v(qn)=0.9 fall=1",
        "meas tran slew trig v(a) val=1.44 fall=1 targ v(a) val=0.36 fall=1",
        "let qn_delay = tqn - ta",
        "print qn_delay",
        ".endc",
        ".end",
    ])
    text, log = spice.simulate(deck, tmp_path, "second", "ngspice")
    found = spice.measures(text, ["qn_delay", "slew"], log)
    return found["qn_delay"], found["slew"]


def test_the_bench_against_a_second_deck_and_a_sum_of_liberty_arcs(tmp_path):
    needs()
    cell = pair_skew.Cell("ox_dcvsxor2_2")
    header, ports, vdd, _, _ = pair_skew.setting(EXTRACTED, "tt", tmp_path)
    case = pair_skew.Case("i_t", cell, 0, False, {"B": 1}, orientation="A")
    instances = {"i_t": [case]}
    text, log = spice.simulate(pair_skew.deck_text("one case", header, instances, ports, vdd), tmp_path, "bench", "ngspice")
    edges, _ = pair_skew.simulated(text, instances, vdd, log)
    qn = next(found for found in edges if found.output == "QN")

    # ngspice: the bench's deck against the one written here
    delay, slew = second_deck(tmp_path / "second")
    assert qn.delay == pytest.approx(delay, rel=0.005)
    assert qn.port_slew == pytest.approx(slew, rel=0.01)

    # OpenSTA: its path from A falling to QN falling against the latest of the Liberty's two
    # routes, A straight to QN and A through the inverter to AN and on to QN
    sta = pair_skew.timed(TT_LIB, instances, [qn], tmp_path / "sta")[0]
    xor = liberty.cell(TT_LIB, "ox_dcvsxor2_2")
    inverter = liberty.cell(TT_LIB, "ox_inv_4")
    an_load = float(liberty.attribute(liberty.top_level(liberty.group(xor, "pin", "AN")), "capacitance"))
    inverter_timing = liberty.group(liberty.group(inverter, "pin", "Y"), "timing")
    slew_ns = qn.port_slew * 1e9
    inverter_rise = liberty.interpolate(liberty.table(inverter_timing, "cell_rise"), slew_ns, an_load)
    an_slew = liberty.interpolate(liberty.table(inverter_timing, "rise_transition"), slew_ns, an_load)
    routes = []
    for timing in (inner for _, inner in liberty.groups(liberty.group(xor, "pin", "QN"), "timing")):
        top = liberty.top_level(timing)
        if liberty.attribute(top, "when") != "B":
            continue
        related, sense = liberty.attribute(top, "related_pin"), liberty.attribute(top, "timing_sense")
        table = liberty.table(timing, "cell_fall")
        if related == "A" and sense == "positive_unate":
            routes.append(liberty.interpolate(table, slew_ns, 0.010))
        if related == "AN" and sense == "negative_unate":
            routes.append(inverter_rise + liberty.interpolate(table, an_slew, 0.010))
    assert routes, "no arc from A or AN to QN when B"
    assert sta * 1e9 == pytest.approx(max(routes), rel=0.01)


# the rule file's pair skew

def test_the_pair_skew_is_read_in_seconds_and_bounded(tmp_path):
    assert spice.pair_skew() == pytest.approx(50e-12)
    rules = tmp_path / "rules.toml"
    for value, good in (("500", True), ("500.5", False), ("0", False), ("-5", False), ('"50"', False), ("true", False)):
        rules.write_text(f"[stated]\npair_skew_ps = {value}\n")
        if good:
            assert spice.pair_skew(rules) == pytest.approx(float(value) * 1e-12)
        else:
            with pytest.raises(BenchError, match="pair_skew_ps"):
                spice.pair_skew(rules)
    rules.write_text("[stated]\nload_per_drive_ff = 5\n")
    with pytest.raises(BenchError, match="pair_skew_ps"):
        spice.pair_skew(rules)
    rules.write_text("[stated\n")
    with pytest.raises(BenchError, match="cannot read"):
        spice.pair_skew(rules)
