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
    case = pair_skew.Case("t", "inverter", cell, 0, True, {"B": 1}, orientation="A", driver="ox_buf_8", slew=50e-12)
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
    case = pair_skew.Case("t", "skew", cells[0], 0, True, {"B": 1})
    assert case.levels(False) == {"A": 0, "AN": 1, "B": 1, "BN": 0}
    assert case.levels(True) == {"A": 1, "AN": 0, "B": 1, "BN": 0}
    assert case.switching() == ([("Q", False), ("QN", True)], [])
    assert pair_skew.chain_cases(cells, stages=2)["c_ox_dcvsxor2_2_a"][0].stages == 2


def test_the_input_and_chain_parts_cover_every_source_orientation_and_carrying_state():
    cells = [pair_skew.Cell("ox_dcvsxor2_2"), pair_skew.Cell("ox_dcvsmux2_2")]
    found = pair_skew.input_cases(cells)
    # a ramp instance and a kit-buffer instance for each pin of each pair
    assert len(found) == 2 * (2 * 2 + 3 * 2)
    ramps = [tag for tag in found if tag.startswith("p_")]
    # both edges of every slew, in the two states of the other pairs that move an output (all of the xor's)
    assert all(len(found[tag]) == len(pair_skew.INPUT_SLEWS) * 4 for tag in ramps)
    assert all(case.switching()[0] for cases in found.values() for case in cases)
    assert all(case.buffered and case.driver == pair_skew.KIT_DRIVER for tag in found if tag.startswith("k_") for case in found[tag])
    assert sorted({case.slew for tag in ramps for case in found[tag]}) == list(pair_skew.INPUT_SLEWS)
    direct = pair_skew.input_cases(cells, buffered=False)
    assert sorted(direct) == sorted(f"d{tag}" for tag in found)
    assert all(case.part == "direct" and not case.buffered for cases in direct.values() for case in cases)
    chains = pair_skew.chain_cases(cells)
    # every pair of either cell, in the side states that carry the edge: the xor in both, the mux's data
    # pairs only while the select pair chooses them and its select pair only while the data differ
    assert sorted((tag, len(cases)) for tag, cases in chains.items()) == [
        ("c_ox_dcvsmux2_2_a0", 4), ("c_ox_dcvsmux2_2_a1", 4), ("c_ox_dcvsmux2_2_s", 4),
        ("c_ox_dcvsxor2_2_a", 4), ("c_ox_dcvsxor2_2_b", 4)]
    assert all(case.switching()[1] == [] for cases in chains.values() for case in cases)


def test_a_chain_inverts_at_each_stage_that_inverts():
    cell = pair_skew.Cell("ox_dcvsxor2_2")
    # B high makes each xor an inverter: four stages give the first pin's sense back, three its opposite
    four = pair_skew.Case("c_t", "chain", cell, 0, True, {"B": 1}, slew=50e-12, leader="A", stages=4)
    three = pair_skew.Case("c_t", "chain", cell, 0, True, {"B": 1}, slew=50e-12, leader="A", stages=3)
    assert four.switching()[0] == [("Q", True), ("QN", False)]
    assert three.switching()[0] == [("Q", False), ("QN", True)]


def test_a_chain_stage_reads_the_q_and_qn_of_the_one_before():
    cell = pair_skew.Cell("ox_dcvsxor2_2")
    case = pair_skew.Case("c_t", "chain", cell, 0, True, {"B": 0}, slew=50e-12, leader="A", stages=3)
    ports = {"ox_dcvsxor2_2": ["A", "AN", "B", "BN", "Q", "QN", "VGND", "VNB", "VPB", "VPWR"]}
    lines, nodes = pair_skew.instance_lines("c_t", [case], ports, 1.8, 10e-15)
    stages = [line.split() for line in lines if line.startswith("xc_t")]
    assert [words[1:7] for words in stages] == [
        ["a_c_t", "an_c_t", "b_c_t", "bn_c_t", "q0_c_t", "qn0_c_t"],
        ["q0_c_t", "qn0_c_t", "b_c_t", "bn_c_t", "q1_c_t", "qn1_c_t"],
        ["q1_c_t", "qn1_c_t", "b_c_t", "bn_c_t", "q_c_t", "qn_c_t"]]
    # the load sits on the last stage alone, and the sources keep the first pair's nodes
    assert [line for line in lines if line.startswith("cl")] == ["clq_c_t q_c_t 0 10f", "clqn_c_t qn_c_t 0 10f"]
    assert (nodes["A"], nodes["Q"]) == ("a_c_t", "q_c_t")
    text = pair_skew.verilog_text({"c_t": [case]})
    assert "ox_dcvsxor2_2 stage1 (.A(Q_0), .AN(QN_0), .B(B), .BN(BN), .Q(Q_1), .QN(QN_1));" in text
    assert "ox_dcvsxor2_2 dut (.A(Q_1), .AN(QN_1), .B(B), .BN(BN), .Q(Q), .QN(QN));" in text


def test_a_mapped_input_reaches_the_pin_through_the_buffer_and_the_inverter_reads_the_pin():
    cell = pair_skew.Cell("ox_dcvsxor2_2")
    case = pair_skew.Case("p_t", "input", cell, 0, True, {"B": 0}, orientation="AN", buffered=True, slew=250e-12)
    ports = {"ox_dcvsxor2_2": ["A", "AN", "B", "BN", "Q", "QN", "VGND", "VNB", "VPB", "VPWR"],
             "ox_buf_8": ["A", "VGND", "VNB", "VPB", "VPWR", "X"], "ox_inv_4": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]}
    lines, nodes = pair_skew.instance_lines("p_t", [case], ports, 1.8, 10e-15)
    assert "vsrc_p_t port_p_t 0 PWL(0 0 1 0)" in lines
    assert "xbuf_p_t port_p_t 0 0 vdd vdd an_p_t ox_buf_8" in lines
    assert "xinv_p_t an_p_t 0 0 vdd vdd a_p_t ox_inv_4" in lines
    assert nodes[pair_skew.PORT] == "port_p_t"
    # the port falls, since it is on the complement of a rising true pin, over the ramp's whole swing
    points = pair_skew.waves(case, 1.8)["vsrc_p_t"]
    assert points[0][1] == 1.8 and points[-1][1] == 0.0
    assert points[-1][0] - points[1][0] == pytest.approx(250e-12 / 0.6)
    text = pair_skew.verilog_text({"p_t": [case]})
    assert "ox_buf_8 input_buffer (.A(port), .X(rail));" in text
    assert "ox_inv_4 complement (.A(rail), .Y(inverted));" in text
    assert "ox_dcvsxor2_2 dut (.A(inverted), .AN(rail), .B(B), .BN(BN), .Q(Q), .QN(QN));" in text


def test_unknown_parts_fail():
    with pytest.raises(BenchError, match="parts must be some of"):
        pair_skew.run(EXTRACTED, only=["chains"])
    with pytest.raises(BenchError, match="parts must be some of"):
        pair_skew.run(EXTRACTED, only=[])


def test_a_port_on_the_complement_moves_against_the_true_pin():
    cell = pair_skew.Cell("ox_dcvsxor2_2")
    rising = pair_skew.Case("t", "inverter", cell, 0, True, {"B": 0}, orientation="AN", driver="ox_buf_8", slew=50e-12)
    points = pair_skew.waves(rising, 1.8)["vsrc_t"]
    assert points[0][1] == 1.8 and points[-1][1] == 0.0
    assert pair_skew.queries(pair_skew.Edge(rising, "Q", True, 1e-10)) == [("port", "fall")]


def test_a_skewed_case_ramps_the_late_pin_skew_after_the_leader():
    cell = pair_skew.Cell("ox_dcvsxor2_2")
    case = pair_skew.Case("t", "skew", cell, 0, False, {"B": 1}, slew=50e-12, leader="AN", skew=30e-12)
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
    case = pair_skew.Case("s_t", "skew", cell, 0, True, {"B": 1}, slew=50e-12, leader="A")
    found = pair_skew.Edge(case, "Q", False, 1.5e-10)

    class Done:
        returncode = 0
        stdout = answers(["No paths found."], ["No paths found."])
        stderr = ""

    monkeypatch.setattr(pair_skew.subprocess, "run", lambda *args, **kwargs: Done())
    with pytest.raises(BenchError, match="finds no path to Q"):
        pair_skew.timed(TT_LIB, {"s_t": [case]}, [found], tmp_path)


def test_each_edge_gets_its_own_arrival_whatever_the_order_of_the_edges(tmp_path, monkeypatch):
    cell = pair_skew.Cell("ox_dcvsxor2_2")
    first = pair_skew.Case("s_a", "skew", cell, 0, True, {"B": 1}, slew=50e-12, leader="A")
    second = pair_skew.Case("s_b", "skew", cell, 1, True, {"A": 1}, slew=50e-12, leader="B")
    instances = {"s_a": [first], "s_b": [second]}
    # the edges in the other order than the instances; each has two queries, asked instance by instance
    edges = [pair_skew.Edge(second, "Q", False, 2e-10), pair_skew.Edge(first, "Q", False, 1.5e-10)]

    class Done:
        returncode = 0
        stdout = answers(report(0.11), report(0.12), report(0.21), report(0.22))
        stderr = ""

    monkeypatch.setattr(pair_skew.subprocess, "run", lambda *args, **kwargs: Done())
    assert pair_skew.timed(TT_LIB, instances, edges, tmp_path) == [pytest.approx(220e-12), pytest.approx(120e-12)]
    with pytest.raises(BenchError, match="belongs to no instance"):
        pair_skew.timed(TT_LIB, {"s_a": [first]}, edges, tmp_path)


def test_a_missing_liberty_or_opensta_fails(tmp_path):
    cell = pair_skew.Cell("ox_dcvsxor2_2")
    case = pair_skew.Case("s_t", "skew", cell, 0, True, {"B": 1}, slew=50e-12, leader="A")
    found = pair_skew.Edge(case, "Q", False, 1.5e-10)
    with pytest.raises(BenchError, match="missing Liberty"):
        pair_skew.timed(tmp_path / "none.lib", {"s_t": [case]}, [found], tmp_path)
    with pytest.raises(BenchError, match="not on PATH"):
        pair_skew.timed(TT_LIB, {"s_t": [case]}, [found], tmp_path, sta="no-such-sta")


# ngspice's log

def test_a_missing_or_unsettled_measure_fails(tmp_path):
    cell = pair_skew.Cell("ox_dcvsxor2_2")
    case = pair_skew.Case("s_t", "skew", cell, 0, True, {"B": 1}, slew=50e-12, leader="A")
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
    first = pair_skew.Case("s_t", "skew", cell, 0, True, {"S": 1, "A1": 0}, slew=50e-12, leader="A0")
    second = pair_skew.Case("s_t", "skew", cell, 0, False, {"S": 1, "A1": 0}, slew=50e-12, leader="A0")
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


def second_deck(tmp_path, ramp_ps=83.333, start="a"):
    """The xor with B high, A falling from an ox_buf_8 driven by a ramp of ramp_ps at node in, and
    AN from an ox_inv_4 on A, written apart from the bench: QN's fall after the 50 percent point of
    node `start` (a, the pin, or in, the port before the buffer), and that node's 20 to 80 percent slew."""
    models = spice.pdk_file(spice.MODEL_LIB)
    deck = "\n".join([
        "* pair skew second simulation: A falling through ox_buf_8, AN from ox_inv_4, B high",
        f'.lib "{models}" tt',
        ".temp 25",
        *(f'.include "{EXTRACTED / name}.spice"' for name in ("ox_dcvsxor2_2", "ox_inv_4", "ox_buf_8")),
        "vpower vp 0 1.8",
        f"vin in 0 pwl(0 1.8 100p 1.8 {100 + ramp_ps}p 0)",
        "xdriver in 0 0 vp vp a ox_buf_8",
        "xinverter a 0 0 vp vp an ox_inv_4",
        "vb b 0 1.8",
        "vbn bn 0 0",
        "xdut a an b bn q qn 0 0 vp vp ox_dcvsxor2_2",
        "cq q 0 10f",
        "cqn qn 0 10f",
        ".control",
        "set num_threads=1",
        "tran 0.5p 2n",
        f"meas tran ta when v({start})=0.9 fall=1",
        "meas tran tqn when v(qn)=0.9 fall=1",
        f"meas tran slew trig v({start}) val=1.44 fall=1 targ v({start}) val=0.36 fall=1",
        "let qn_delay = tqn - ta",
        "print qn_delay",
        ".endc",
        ".end",
    ])
    text, log = spice.simulate(deck, tmp_path, "second", "ngspice")
    found = spice.measures(text, ["qn_delay", "slew"], log)
    return found["qn_delay"], found["slew"]


def capacitance(cell_body, pin):
    return float(liberty.attribute(liberty.top_level(liberty.group(cell_body, "pin", pin)), "capacitance"))


def latest_route_to_qn(a_arrival, a_slew):
    """OpenSTA's QN fall of the xor with B high, in ns, from A falling at a_arrival with a_slew: the
    later of A straight to QN and A through the ox_inv_4 to AN and on to QN."""
    xor = liberty.cell(TT_LIB, "ox_dcvsxor2_2")
    inverter_timing = liberty.group(liberty.group(liberty.cell(TT_LIB, "ox_inv_4"), "pin", "Y"), "timing")
    an_load = capacitance(xor, "AN")
    an_arrival = a_arrival + liberty.interpolate(liberty.table(inverter_timing, "cell_rise"), a_slew, an_load)
    an_slew = liberty.interpolate(liberty.table(inverter_timing, "rise_transition"), a_slew, an_load)
    straight = liberty.table(timing(xor, "QN", "A", "positive_unate", "B"), "cell_fall")
    partner = liberty.table(timing(xor, "QN", "AN", "negative_unate", "B"), "cell_fall")
    return max(a_arrival + liberty.interpolate(straight, a_slew, 0.010), an_arrival + liberty.interpolate(partner, an_slew, 0.010))


def test_the_bench_against_a_second_deck_and_a_sum_of_liberty_arcs(tmp_path):
    needs()
    cell = pair_skew.Cell("ox_dcvsxor2_2")
    header, ports, vdd, _, _ = pair_skew.setting(EXTRACTED, "tt", tmp_path)
    case = pair_skew.Case("i_t", "inverter", cell, 0, False, {"B": 1}, orientation="A", driver="ox_buf_8", slew=50e-12)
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
    assert sta * 1e9 == pytest.approx(latest_route_to_qn(0.0, qn.port_slew * 1e9), rel=0.01)


def timing(cell_body, output, related, sense, when):
    """The timing group of an output from a pin, by its sense and condition."""
    for _, inner in liberty.groups(liberty.group(cell_body, "pin", output), "timing"):
        top = liberty.top_level(inner)
        if (liberty.attribute(top, "related_pin"), liberty.attribute(top, "timing_sense"), liberty.attribute(top, "when")) == (related, sense, when):
            return inner
    raise AssertionError(f"no {sense} arc from {related} to {output} when {when}")


def largest_slew(cell_body, output, edge, slews, load):
    """OpenSTA's slew at an output's edge: the largest over every arc into it, each at its pin's slew."""
    found = []
    for _, inner in liberty.groups(liberty.group(cell_body, "pin", output), "timing"):
        related = liberty.attribute(liberty.top_level(inner), "related_pin")
        found.append(liberty.interpolate(liberty.table(inner, f"{edge}_transition"), slews[related], load))
    return max(found)


def chain_by_hand(stages):
    """OpenSTA's arrival at the last QN of a chain of xors with B low, the first A rising and AN
    falling together at 50 ps, summed from the Liberty: at each stage the latest arrival of the arcs
    from A and from AN, and the largest slew of every arc (B and BN held at 50 ps), into the next
    stage's pin or the 10 fF load."""
    xor = liberty.cell(TT_LIB, "ox_dcvsxor2_2")
    pin_load = {pin: capacitance(xor, pin) for pin in ("A", "AN")}
    # (arrival, slew) in ns on the rail into A (rising) and the rail into AN (falling)
    true, complement = (0.0, 0.05), (0.0, 0.05)
    for stage in range(stages):
        last = stage == stages - 1
        rails = []
        for output, edge, load in (("Q", "rise", 0.010 if last else pin_load["A"]), ("QN", "fall", 0.010 if last else pin_load["AN"])):
            senses = {"A": "positive_unate" if output == "Q" else "negative_unate"}
            senses["AN"] = "negative_unate" if output == "Q" else "positive_unate"
            arrivals = []
            for related, (arrival, slew) in (("A", true), ("AN", complement)):
                found = timing(xor, output, related, senses[related], "BN")
                arrivals.append(arrival + liberty.interpolate(liberty.table(found, f"cell_{edge}"), slew, load))
            slews = {"A": true[1], "AN": complement[1], "B": 0.05, "BN": 0.05}
            rails.append((max(arrivals), largest_slew(xor, output, edge, slews, load)))
        true, complement = rails
    return complement[0] * 1e-9


def second_chain_deck(tmp_path, stages):
    """The chain of xors with B low written apart from the bench: the last QN's fall after the
    first pair's 50 percent point."""
    models = spice.pdk_file(spice.MODEL_LIB)
    lines = [
        "* pair skew second simulation: a chain of xors, B low, the first A rising with AN falling",
        f'.lib "{models}" tt', ".temp 25", f'.include "{EXTRACTED / "ox_dcvsxor2_2"}.spice"',
        "vpower vp 0 1.8", "va a0 0 pwl(0 0 100p 0 183.333p 1.8)", "van an0 0 pwl(0 1.8 100p 1.8 183.333p 0)",
        "vb b 0 0", "vbn bn 0 1.8"]
    lines += [f"x{stage} a{stage} an{stage} b bn a{stage + 1} an{stage + 1} 0 0 vp vp ox_dcvsxor2_2" for stage in range(stages)]
    lines += [f"cq a{stages} 0 10f", f"cqn an{stages} 0 10f", ".control", "set num_threads=1", "tran 0.5p 2n",
              f"meas tran tqn when v(an{stages})=0.9 fall=1", "let qn_delay = tqn - 141.6667p", "print qn_delay", ".endc", ".end"]
    text, log = spice.simulate("\n".join(lines), tmp_path, "second_chain", "ngspice")
    return spice.measures(text, ["qn_delay"], log)["qn_delay"]


def test_the_chain_against_a_second_deck_and_a_sum_of_liberty_arcs(tmp_path):
    needs()
    cell = pair_skew.Cell("ox_dcvsxor2_2")
    header, ports, vdd, _, _ = pair_skew.setting(EXTRACTED, "tt", tmp_path)
    case = pair_skew.Case("c_t", "chain", cell, 0, True, {"B": 0}, slew=50e-12, leader="A", stages=4)
    instances = {"c_t": [case]}
    text, log = spice.simulate(pair_skew.deck_text("one chain", header, instances, ports, vdd), tmp_path, "bench", "ngspice")
    edges, _ = pair_skew.simulated(text, instances, vdd, log)
    qn = next(found for found in edges if found.output == "QN")
    assert qn.delay == pytest.approx(second_chain_deck(tmp_path / "second", 4), rel=0.005)
    sta = pair_skew.timed(TT_LIB, instances, [qn], tmp_path / "sta")[0]
    assert sta == pytest.approx(chain_by_hand(4), rel=0.01)


def test_a_mapped_input_against_a_second_deck_and_a_sum_of_liberty_arcs(tmp_path):
    needs()
    cell = pair_skew.Cell("ox_dcvsxor2_2")
    header, ports, vdd, _, _ = pair_skew.setting(EXTRACTED, "tt", tmp_path)
    case = pair_skew.Case("p_t", "input", cell, 0, False, {"B": 1}, orientation="A", buffered=True, slew=150e-12)
    instances = {"p_t": [case]}
    text, log = spice.simulate(pair_skew.deck_text("one input", header, instances, ports, vdd), tmp_path, "bench", "ngspice")
    edges, _ = pair_skew.simulated(text, instances, vdd, log)
    qn = next(found for found in edges if found.output == "QN")

    # ngspice: the port falls over a 150 ps ramp (250 ps of swing) into the buffer, whose output is A
    delay, slew = second_deck(tmp_path / "second", ramp_ps=250, start="in")
    assert qn.delay == pytest.approx(delay, rel=0.005)
    assert qn.port_slew == pytest.approx(slew, rel=0.01)

    # OpenSTA: the buffer's fall into A, then the latest route on to QN
    sta = pair_skew.timed(TT_LIB, instances, [qn], tmp_path / "sta")[0]
    xor, inverter = liberty.cell(TT_LIB, "ox_dcvsxor2_2"), liberty.cell(TT_LIB, "ox_inv_4")
    buffer_timing = liberty.group(liberty.group(liberty.cell(TT_LIB, "ox_buf_8"), "pin", "X"), "timing")
    a_load = capacitance(xor, "A") + capacitance(inverter, "A")
    a_arrival = liberty.interpolate(liberty.table(buffer_timing, "cell_fall"), 0.150, a_load)
    a_slew = liberty.interpolate(liberty.table(buffer_timing, "fall_transition"), 0.150, a_load)
    assert sta * 1e9 == pytest.approx(latest_route_to_qn(a_arrival, a_slew), rel=0.01)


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
