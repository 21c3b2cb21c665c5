"""The oxroute router against a networkx model of the same grid."""

import json
import os
import shlex
import subprocess
import tomllib
from functools import lru_cache
from pathlib import Path

import networkx as nx
import pytest

ROOT = Path(__file__).resolve().parents[2]
CASE_DIR = ROOT / "tests" / "cases" / "router"
CASES = sorted(CASE_DIR.glob("*.toml"))

LI1, MET1 = 0, 1
SOURCE, SINK = ("source",), ("sink",)

# the router's grid bound
MAX_COLUMNS, MAX_TRACKS = 1024, 64

# Cases that are not valid TOML cannot carry their expected error, so it is
# kept here.
NOT_TOML = {
    "case_toml_line": "not valid TOML at line 7: duplicate key `columns`",
}


def router_command():
    prefix = os.environ.get("OXCADE_ROUTE_CMD")
    if prefix:
        return shlex.split(prefix)
    return ["cargo", "run", "-q", "-p", "oxcade", "--", "route"]


@lru_cache(maxsize=None)
def run_router(case_path):
    return subprocess.run(
        router_command() + [str(case_path)],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=1800,
    )


def load_case(case_path):
    with open(case_path, "rb") as handle:
        return tomllib.load(handle)


def base_graph(case):
    """Both layers, minus absent met1 tracks and blocked nodes; steps and
    vias are edges of cost 1."""
    columns, tracks = case["columns"], case["tracks"]
    off = set(case.get("met1_off_tracks", []))
    blocked = {tuple(node) for node in case.get("blocked", [])}
    graph = nx.Graph()
    for layer in (LI1, MET1):
        for col in range(columns):
            for track in range(tracks):
                node = (layer, col, track)
                if layer == MET1 and track in off:
                    continue
                if node not in blocked:
                    graph.add_node(node)
    for layer, col, track in list(graph.nodes):
        for step in ((layer, col + 1, track), (layer, col, track + 1)):
            if step in graph:
                graph.add_edge((layer, col, track), step)
        if layer == LI1 and (MET1, col, track) in graph:
            graph.add_edge((LI1, col, track), (MET1, col, track))
    return graph


def owners(case):
    claims = {}
    for entry in case.get("owned", []):
        for node in entry["nodes"]:
            claims.setdefault(tuple(node), set()).add(entry["net"])
    return claims


def net_graph(base, claims, net, taken, barred_sites):
    """The graph that `net` may use: nodes owned by other nets and nodes of
    earlier nets removed, and no via on a barred (col, track)."""
    graph = base.copy()
    graph.remove_nodes_from(
        [node for node in graph.nodes if claims.get(node, set()) - {net}]
    )
    graph.remove_nodes_from([node for node in taken if node in graph])
    for col, track in barred_sites:
        if graph.has_edge((LI1, col, track), (MET1, col, track)):
            graph.remove_edge((LI1, col, track), (MET1, col, track))
    return graph


def distance(graph, sources, targets):
    """Shortest step count from any of `sources` to any of `targets`, or
    None when none is reachable."""
    search = graph.copy()
    search.add_edges_from((SOURCE, node) for node in sources if node in graph)
    search.add_edges_from((node, SINK) for node in targets if node in graph)
    if SOURCE not in search or SINK not in search:
        return None
    try:
        return nx.shortest_path_length(search, SOURCE, SINK) - 2
    except nx.NetworkXNoPath:
        return None


def keepout(vias):
    return {(col, track + side) for col, track in vias for side in (-1, 1)}


def check_path(graph, path, tree, targets, length, where):
    problems = []
    if not path:
        return [f"{where}: empty path"]
    if len(path) - 1 != length:
        problems.append(f"{where}: path has {len(path) - 1} steps, length says {length}")
    if path[0] not in tree:
        problems.append(f"{where}: path starts at {path[0]}, off the tree")
    if path[-1] not in targets:
        problems.append(f"{where}: path ends at {path[-1]}, not on the terminal")
    if len(set(path)) != len(path):
        problems.append(f"{where}: path visits a node twice")
    for node in path:
        if node not in graph:
            problems.append(f"{where}: path uses {node}, which the net may not use")
    for a, b in zip(path, path[1:]):
        if a in graph and b in graph and not graph.has_edge(a, b):
            problems.append(f"{where}: {a} -> {b} is not an edge the net may use")
    return problems


def check_routing(case, result):
    """Every problem found in `result` (the router's JSON for `case`)."""
    problems = []
    if result["cell"] != case["cell"]:
        problems.append(f"cell is {result['cell']!r}, case says {case['cell']!r}")
    requests = case["net"]
    reported = result["nets"]
    if [net["name"] for net in reported] != [request["name"] for request in requests]:
        return problems + ["nets reported differ from the nets requested"]

    base = base_graph(case)
    claims = owners(case)
    taken = set()
    all_vias = []
    for request, net in zip(requests, reported):
        name = request["name"]
        terminals = [{tuple(node) for node in terminal} for terminal in request["terminals"]]
        # terminal 0's candidates that the net may use seed its tree
        tree = {
            node
            for node in terminals[0]
            if node in base and not claims.get(node, set()) - {name} and node not in taken
        }
        remaining = set(range(1, len(terminals)))
        net_vias = []
        for number, connection in enumerate(net["connections"]):
            where = f"net {name} connection {number}"
            chosen = connection["terminal"]
            if chosen not in remaining:
                problems.append(f"{where}: terminal {chosen} is not left to connect")
                break
            graph = net_graph(base, claims, name, taken, keepout(all_vias + net_vias))
            reach = {k: distance(graph, tree, terminals[k]) for k in sorted(remaining)}
            shortest = reach[chosen]
            if shortest is None:
                problems.append(f"{where}: terminal {chosen} is unreachable in the model")
            elif connection["length"] != shortest:
                problems.append(
                    f"{where}: length {connection['length']}, shortest is {shortest}"
                )
            nearest = min((d for d in reach.values() if d is not None), default=None)
            first = min((k for k, d in reach.items() if d == nearest), default=None)
            if nearest is not None and chosen != first:
                problems.append(
                    f"{where}: connected terminal {chosen}, but terminal {first} "
                    f"is the nearest (at {nearest})"
                )
            path = [tuple(node) for node in connection["path"]]
            problems += check_path(
                graph, path, tree, terminals[chosen], connection["length"], where
            )
            net_vias += [(a[1], a[2]) for a, b in zip(path, path[1:]) if a[0] != b[0]]
            tree |= set(path)
            remaining.discard(chosen)
        if remaining:
            problems.append(f"net {name}: terminals {sorted(remaining)} left unconnected")
        if sorted(tree) != sorted(tuple(node) for node in net["nodes"]):
            problems.append(f"net {name}: reported nodes differ from its tree")
        if sorted(net_vias) != sorted(tuple(via) for via in net["vias"]):
            problems.append(f"net {name}: reported vias differ from its paths")
        taken |= tree
        all_vias += net_vias

    placed = set(all_vias)
    for col, track in sorted(placed):
        if (col, track + 1) in placed:
            problems.append(f"vias at ({col}, {track}) and ({col}, {track + 1}) are too close")
    return problems


def routed(case_path):
    outcome = run_router(case_path)
    assert outcome.returncode == 0, outcome.stderr
    return json.loads(outcome.stdout)


def test_the_case_set_is_complete():
    names = {path.stem for path in CASES}
    assert {
        "case_plain",
        "case_detour",
        "case_order",
        "case_multi",
        "case_rails",
        "case_walled",
        "case_gap_open",
        "case_gap_closed",
        "case_candidates",
        "case_no_candidate",
        "case_at_bound",
        "case_columns_past",
        "case_tracks_past",
        "case_huge",
        "case_toml_line",
    } <= names


def failed_cleanly(case_path, outcome):
    """A refused case exits with the command's own status 1 and names its
    file; a panic exits with 101 and an abort by a signal."""
    assert outcome.returncode == 1, outcome.stderr
    assert "panicked" not in outcome.stderr
    assert outcome.stdout.strip() == ""
    assert f"{case_path.name}: " in outcome.stderr


@pytest.mark.parametrize("case_path", CASES, ids=[path.stem for path in CASES])
def test_case(case_path):
    if case_path.stem in NOT_TOML:
        outcome = run_router(case_path)
        failed_cleanly(case_path, outcome)
        assert NOT_TOML[case_path.stem] in outcome.stderr
        return
    case = load_case(case_path)
    if "expect_error" in case:
        outcome = run_router(case_path)
        failed_cleanly(case_path, outcome)
        assert f"cell {case['cell']}" in outcome.stderr
        if "expect_error_net" in case:
            assert f"net {case['expect_error_net']}" in outcome.stderr
        assert case["expect_error"] in outcome.stderr
    else:
        assert case["columns"] <= MAX_COLUMNS and case["tracks"] <= MAX_TRACKS
        problems = check_routing(case, routed(case_path))
        assert problems == []


def test_a_missing_key_is_named(tmp_path):
    text = (CASE_DIR / "case_plain.toml").read_text()
    assert "\ntracks = 8\n" in text
    case_path = tmp_path / "no_tracks.toml"
    case_path.write_text(text.replace("\ntracks = 8\n", "\n"))
    outcome = run_router(case_path)
    assert outcome.returncode != 0
    assert "no_tracks.toml" in outcome.stderr
    assert "`tracks`" in outcome.stderr


def test_a_garbled_key_is_named(tmp_path):
    text = (CASE_DIR / "case_plain.toml").read_text()
    case_path = tmp_path / "garbled.toml"
    case_path.write_text(text.replace("columns = 6", 'columns = "six"'))
    outcome = run_router(case_path)
    assert outcome.returncode != 0
    assert "garbled.toml" in outcome.stderr
    assert "`columns`" in outcome.stderr


def test_the_checker_catches_a_wrong_length():
    case_path = CASE_DIR / "case_order.toml"
    case = load_case(case_path)
    result = routed(case_path)
    assert check_routing(case, result) == []
    result["nets"][1]["connections"][0]["length"] -= 1
    problems = check_routing(case, result)
    assert any("net B connection 0: length" in problem for problem in problems), problems


def test_the_checker_catches_a_via_in_the_keepout():
    # B straight across on track 5 is 4 long, but its vias would sit next to
    # A's at (2, 4) and (4, 4).
    case_path = CASE_DIR / "case_order.toml"
    case = load_case(case_path)
    result = routed(case_path)
    b = result["nets"][1]
    b["connections"][0] = {
        "terminal": 1,
        "length": 4,
        "path": [[0, 2, 5], [1, 2, 5], [1, 3, 5], [1, 4, 5], [0, 4, 5]],
    }
    b["nodes"] = sorted(b["connections"][0]["path"])
    b["vias"] = [[2, 5], [4, 5]]
    problems = check_routing(case, result)
    assert any("length 4, shortest is 6" in problem for problem in problems), problems
    assert any("is not an edge" in problem for problem in problems), problems
