//! Net-by-net maze routing: Lee wavefront expansion from the net's tree,
//! ordered by an A* bound.
//!
//! Every step and every via costs 1, so each connection is a shortest path
//! in step plus via count. The frontier is a binary heap keyed by
//! (f, h, layer, track, col), where f = g + h; the key is unique per node, so
//! the search never depends on insertion or hashing order.

use std::cmp::Reverse;
use std::collections::{BTreeSet, BinaryHeap, VecDeque};
use std::fmt;

use crate::grid::{landing_nodes, via_keepout, Grid, Layer, Node, Obstacle};

/// A net to route. Each terminal lists candidate nodes that are already
/// joined to each other, such as the nodes of a contact strip, a pad or a
/// pin. Terminal 0's candidates seed the tree together, and each later
/// terminal is reached at any one of its candidates. A candidate that is
/// blocked or owned by another net is passed over, so only a terminal with
/// no candidate left fails the net. A node off the grid or on a met1 track
/// the grid lacks is a mistake in the request and fails the net outright.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct NetRequest {
    pub name: String,
    pub terminals: Vec<Vec<Node>>,
}

/// One connection of a net: `path` runs from a node of the tree to a node
/// of terminal `terminal` (0-based), both ends included, and `length` is its
/// number of steps plus vias. A terminal that already touches the tree has a
/// one-node path of length 0.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Connection {
    pub terminal: usize,
    pub length: u32,
    pub path: Vec<Node>,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct RoutedNet {
    pub name: String,
    /// In the order they were made.
    pub connections: Vec<Connection>,
    /// Terminal 0's usable candidates and every path node, sorted.
    pub nodes: Vec<Node>,
    /// (col, track) of every via, sorted.
    pub vias: Vec<(i32, i32)>,
}

/// A net that could not be routed. `message` continues the sentence begun
/// by "cell C: net N ", as in "cannot be routed: terminal 2 of 2
/// unreachable"; terminals in it are counted from 1.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct RouteError {
    pub cell: String,
    pub net: String,
    pub message: String,
}

impl fmt::Display for RouteError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "cell {}: net {} {}", self.cell, self.net, self.message)
    }
}

impl std::error::Error for RouteError {}

/// Routes `nets` one at a time in the order given. Each routed net's nodes
/// become its own and its vias keep later vias off their neighbouring
/// tracks. On success the grid holds all of that; on an error it is left as
/// it was and nothing is returned for the nets already routed.
pub fn route(grid: &mut Grid, cell: &str, nets: &[NetRequest]) -> Result<Vec<RoutedNet>, RouteError> {
    let mut work = grid.clone();
    let mut routed = Vec::with_capacity(nets.len());
    for (position, request) in nets.iter().enumerate() {
        if nets[..position].iter().any(|earlier| earlier.name == request.name) {
            return Err(RouteError {
                cell: cell.to_string(),
                net: request.name.clone(),
                message: "cannot be routed: the net is requested twice".to_string(),
            });
        }
        routed.push(route_net(&mut work, cell, request)?);
    }
    *grid = work;
    Ok(routed)
}

fn route_net(grid: &mut Grid, cell: &str, request: &NetRequest) -> Result<RoutedNet, RouteError> {
    let fail =
        |message: String| RouteError { cell: cell.to_string(), net: request.name.clone(), message: format!("cannot be routed: {message}") };
    let terminals = &request.terminals;
    if terminals.is_empty() {
        return Err(fail("it has no terminals".to_string()));
    }
    let mut candidates = Vec::with_capacity(terminals.len());
    for (number, terminal) in terminals.iter().enumerate() {
        let number = number + 1;
        if terminal.is_empty() {
            return Err(fail(format!("terminal {number} has no nodes")));
        }
        let mut usable = Vec::with_capacity(terminal.len());
        let mut passed_over = Vec::new();
        for &node in terminal {
            match grid.obstacle(node, &request.name) {
                None => usable.push(node),
                Some(Obstacle::OffGrid) => {
                    return Err(fail(format!("terminal {number} node {node} is off the {} x {} grid", grid.columns(), grid.tracks())))
                }
                Some(Obstacle::Absent) => return Err(fail(format!("terminal {number} node {node} is {}", Obstacle::Absent))),
                Some(obstacle) => passed_over.push(format!("{node} is {obstacle}")),
            }
        }
        if usable.is_empty() {
            return Err(fail(no_candidate_left(number, &passed_over)));
        }
        candidates.push(usable);
    }

    let net = grid.net_id(&request.name);
    let mut in_tree = vec![false; grid.node_count()];
    let mut tree = BTreeSet::new();
    for &node in &candidates[0] {
        in_tree[grid.index(node)] = true;
        tree.insert(node);
        grid.take(node, net);
    }

    let mut remaining: Vec<usize> = (1..terminals.len()).collect();
    let mut connections = Vec::with_capacity(remaining.len());
    let mut vias = BTreeSet::new();
    while !remaining.is_empty() {
        let Some((terminal, path)) = connect(grid, net, &in_tree, &candidates, &remaining) else {
            let numbers: Vec<String> = remaining.iter().map(|k| (k + 1).to_string()).collect();
            let noun = if numbers.len() == 1 { "terminal" } else { "terminals" };
            return Err(fail(format!("{noun} {} of {} unreachable", numbers.join(", "), terminals.len())));
        };
        let path_vias: Vec<(i32, i32)> =
            path.windows(2).filter(|pair| pair[0].layer != pair[1].layer).map(|pair| (pair[0].col, pair[0].track)).collect();
        // With unit costs and node obstacles, a shortest path never holds two
        // vias that keep each other out: the two would sit on neighbouring
        // free nodes of both layers, and a single step would have been
        // shorter. A wider keep-out would need the search to track them.
        debug_assert!(path_vias.iter().all(|&(col, track)| {
            let barred = via_keepout(col, track);
            path_vias.iter().all(|&(c, t)| !barred.contains(&Node::new(Layer::Li1, c, t)))
        }));
        for &(col, track) in &path_vias {
            place_via(grid, net, col, track);
            vias.insert((col, track));
        }
        for &node in &path {
            in_tree[grid.index(node)] = true;
            tree.insert(node);
            grid.take(node, net);
        }
        remaining.retain(|&k| k != terminal);
        connections.push(Connection { terminal, length: (path.len() - 1) as u32, path });
    }

    Ok(RoutedNet { name: request.name.clone(), connections, nodes: tree.into_iter().collect(), vias: vias.into_iter().collect() })
}

/// The message for a terminal whose every candidate was passed over. A long
/// terminal names its first few candidates only, to keep the line readable.
fn no_candidate_left(number: usize, passed_over: &[String]) -> String {
    const NAMED: usize = 4;
    if let [only] = passed_over {
        return format!("terminal {number} node {only}");
    }
    let mut list = passed_over[..passed_over.len().min(NAMED)].join(", ");
    if passed_over.len() > NAMED {
        list += &format!(" and {} more", passed_over.len() - NAMED);
    }
    format!("terminal {number} has no node the net may use: {list}")
}

fn place_via(grid: &mut Grid, net: usize, col: i32, track: i32) {
    for site in via_keepout(col, track) {
        grid.bar_via_site(site.col, site.track);
    }
    for node in landing_nodes(col, track) {
        if grid.contains(node) {
            grid.take(node, net);
        }
    }
}

/// Whether `net` may put a via at the site of `node`.
fn via_allowed(grid: &Grid, net: usize, node: Node) -> bool {
    grid.via_site_free(node.col, node.track)
        && grid.usable_by(Node::new(node.layer.other(), node.col, node.track), net)
        && landing_nodes(node.col, node.track).into_iter().all(|landing| grid.contains(landing) && grid.usable_by(landing, net))
}

/// The admissible, consistent lower bound on the cost from every node to the
/// nearest of `targets`: Manhattan distance plus 1 across layers. That is the
/// breadth-first distance on the grid with its obstacles left out, so one
/// sweep finds it for all nodes, and a terminal with many candidates costs no
/// more per step than one with a single node.
fn bounds(grid: &Grid, targets: &[Node]) -> Vec<u32> {
    let mut distance = vec![u32::MAX; grid.node_count()];
    let mut queue = VecDeque::new();
    for &target in targets {
        let index = grid.index(target);
        if distance[index] == u32::MAX {
            distance[index] = 0;
            queue.push_back(target);
        }
    }
    while let Some(node) = queue.pop_front() {
        let next_distance = distance[grid.index(node)] + 1;
        let around = [
            Node::new(node.layer, node.col - 1, node.track),
            Node::new(node.layer, node.col + 1, node.track),
            Node::new(node.layer, node.col, node.track - 1),
            Node::new(node.layer, node.col, node.track + 1),
            Node::new(node.layer.other(), node.col, node.track),
        ];
        for next in around {
            if grid.contains(next) && distance[grid.index(next)] == u32::MAX {
                distance[grid.index(next)] = next_distance;
                queue.push_back(next);
            }
        }
    }
    distance
}

type Key = Reverse<(u32, u32, Layer, i32, i32)>;

/// Finds the nearest remaining terminal and a shortest path to it from the
/// tree. Among terminals at the same distance the lowest numbered wins, and
/// among its nodes at that distance the lowest `Node`.
fn connect(grid: &Grid, net: usize, in_tree: &[bool], terminals: &[Vec<Node>], remaining: &[usize]) -> Option<(usize, Vec<Node>)> {
    let count = grid.node_count();
    let mut target_of: Vec<Option<usize>> = vec![None; count];
    let mut targets = Vec::new();
    for &k in remaining {
        for &node in &terminals[k] {
            let slot = &mut target_of[grid.index(node)];
            if slot.is_none() {
                *slot = Some(k);
            }
            targets.push(node);
        }
    }

    let bound = bounds(grid, &targets);
    let key = |node: Node, g: u32| -> Key {
        let h = bound[grid.index(node)];
        Reverse((g + h, h, node.layer, node.track, node.col))
    };
    let mut cost = vec![u32::MAX; count];
    let mut parent: Vec<Option<usize>> = vec![None; count];
    let mut closed = vec![false; count];
    let mut frontier = BinaryHeap::new();
    for (index, _) in in_tree.iter().enumerate().filter(|(_, &inside)| inside) {
        cost[index] = 0;
        frontier.push(key(grid.node_at(index), 0));
    }

    let mut best: Option<u32> = None;
    let mut reached: Vec<(usize, Node)> = Vec::new();
    while let Some(Reverse((f, _, layer, track, col))) = frontier.pop() {
        if best.is_some_and(|distance| f > distance) {
            break;
        }
        let node = Node::new(layer, col, track);
        let index = grid.index(node);
        if closed[index] {
            continue;
        }
        closed[index] = true;
        if let Some(k) = target_of[index] {
            // Goals popped once the first is found all lie at its distance.
            best = Some(cost[index]);
            reached.push((k, node));
            continue;
        }
        let g = cost[index] + 1;
        let mut relax = |next: Node, frontier: &mut BinaryHeap<Key>| {
            let next_index = grid.index(next);
            if g < cost[next_index] {
                cost[next_index] = g;
                parent[next_index] = Some(index);
                frontier.push(key(next, g));
            }
        };
        for (dc, dt) in [(-1, 0), (1, 0), (0, -1), (0, 1)] {
            let next = Node::new(layer, col + dc, track + dt);
            if grid.contains(next) && grid.usable_by(next, net) {
                relax(next, &mut frontier);
            }
        }
        if via_allowed(grid, net, node) {
            relax(Node::new(layer.other(), col, track), &mut frontier);
        }
    }

    let &(terminal, end) = reached.iter().min()?;
    let mut path = vec![end];
    let mut index = grid.index(end);
    while let Some(previous) = parent[index] {
        path.push(grid.node_at(previous));
        index = previous;
    }
    path.reverse();
    Some((terminal, path))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn li(col: i32, track: i32) -> Node {
        Node::new(Layer::Li1, col, track)
    }

    fn m1(col: i32, track: i32) -> Node {
        Node::new(Layer::Met1, col, track)
    }

    fn net(name: &str, terminals: Vec<Vec<Node>>) -> NetRequest {
        NetRequest { name: name.to_string(), terminals }
    }

    fn lengths(net: &RoutedNet) -> Vec<u32> {
        net.connections.iter().map(|c| c.length).collect()
    }

    #[test]
    fn shortest_length_on_an_open_grid() {
        let mut grid = Grid::new(5, 4, &[]).unwrap();
        let nets = [net("A", vec![vec![li(0, 0)], vec![li(4, 3)]])];
        let routed = route(&mut grid, "t", &nets).unwrap();
        assert_eq!(lengths(&routed[0]), vec![7]);
        assert_eq!(routed[0].connections[0].path.len(), 8);
        assert!(routed[0].vias.is_empty());

        let mut grid = Grid::new(5, 4, &[]).unwrap();
        let nets = [net("A", vec![vec![li(0, 0)], vec![m1(4, 3)]])];
        let routed = route(&mut grid, "t", &nets).unwrap();
        assert_eq!(lengths(&routed[0]), vec![8]);
        assert_eq!(routed[0].vias.len(), 1);
    }

    #[test]
    fn a_wall_on_li1_is_crossed_on_met1() {
        let mut grid = Grid::new(5, 3, &[]).unwrap();
        for track in 0..3 {
            grid.block(li(2, track));
        }
        let nets = [net("A", vec![vec![li(0, 1)], vec![li(4, 1)]])];
        let routed = route(&mut grid, "t", &nets).unwrap();
        assert_eq!(lengths(&routed[0]), vec![6]);
        assert_eq!(routed[0].vias.len(), 2);
    }

    /// A's via at (1, 2) keeps B's vias off (1, 1) and (1, 3), not further.
    #[test]
    fn via_keepout_bars_the_tracks_above_and_below_only() {
        let a = net("A", vec![vec![li(1, 2)], vec![m1(1, 2)]]);
        let mut grid = Grid::new(3, 5, &[]).unwrap();
        let routed = route(&mut grid, "t", std::slice::from_ref(&a)).unwrap();
        assert_eq!(routed[0].vias, vec![(1, 2)]);
        for (col, track, free) in [(1, 1, false), (1, 3, false), (1, 0, true), (1, 4, true), (0, 2, true), (2, 2, true)] {
            assert_eq!(grid.via_site_free(col, track), free, "site ({col}, {track})");
        }
        // B climbs where it stands if it may, else it steps aside first.
        for (track, length) in [(0, 1), (1, 3), (3, 3), (4, 1)] {
            let b = net("B", vec![vec![li(1, track)], vec![m1(1, track)]]);
            let routed = route(&mut Grid::new(3, 5, &[]).unwrap(), "t", &[a.clone(), b]).unwrap();
            assert_eq!(lengths(&routed[1]), vec![length], "B on track {track}");
            assert!(!routed[1].vias.contains(&(1, 1)) && !routed[1].vias.contains(&(1, 3)));
        }
    }

    /// Terminal 2 is as near to li1 (1, 3) by a via as to met1 (1, 2) by a
    /// step; the tie-break would take the via, but the net's own via at
    /// (1, 2) keeps it off (1, 3).
    #[test]
    fn a_net_keeps_its_own_vias_apart() {
        let a = net("A", vec![vec![li(1, 2), li(1, 3)], vec![m1(1, 2)], vec![m1(1, 3)]]);
        let routed = route(&mut Grid::new(3, 6, &[]).unwrap(), "t", &[a]).unwrap();
        assert_eq!(lengths(&routed[0]), vec![1, 1]);
        assert_eq!(routed[0].vias, vec![(1, 2)]);
        assert_eq!(routed[0].connections[1].path, vec![m1(1, 2), m1(1, 3)]);
    }

    #[test]
    fn ties_break_the_same_way_every_time() {
        let request = [net("A", vec![vec![li(0, 0)], vec![li(3, 3)]])];
        let first = route(&mut Grid::new(4, 4, &[]).unwrap(), "t", &request).unwrap();
        for _ in 0..5 {
            let again = route(&mut Grid::new(4, 4, &[]).unwrap(), "t", &request).unwrap();
            assert_eq!(again, first);
        }
        // Terminals at equal distance: the lower numbered is connected
        // first, though the search meets terminal 2 first.
        let request = [net("A", vec![vec![li(2, 2)], vec![li(4, 2)], vec![li(0, 2)]])];
        let routed = route(&mut Grid::new(5, 4, &[]).unwrap(), "t", &request).unwrap();
        let order: Vec<usize> = routed[0].connections.iter().map(|c| c.terminal).collect();
        assert_eq!(order, vec![1, 2]);
    }

    #[test]
    fn nearest_terminal_goes_first_and_touching_costs_nothing() {
        let request = [net("A", vec![vec![li(0, 0), li(0, 1)], vec![li(5, 0)], vec![li(2, 1)], vec![li(0, 1), li(0, 2)]])];
        let routed = route(&mut Grid::new(6, 3, &[]).unwrap(), "t", &request).unwrap();
        let order: Vec<(usize, u32)> = routed[0].connections.iter().map(|c| (c.terminal, c.length)).collect();
        assert_eq!(order, vec![(3, 0), (2, 2), (1, 4)]);
        assert_eq!(routed[0].connections[0].path, vec![li(0, 1)]);
    }

    #[test]
    fn an_unreachable_terminal_names_cell_and_net() {
        let mut grid = Grid::new(5, 5, &[]).unwrap();
        for node in [li(1, 2), li(3, 2), li(2, 1), li(2, 3), m1(2, 2)] {
            grid.block(node);
        }
        let nets = [net("A", vec![vec![li(0, 0)], vec![li(4, 0)]]), net("Y", vec![vec![li(0, 4)], vec![li(2, 2)]])];
        let error = route(&mut grid, "ox_inv_4", &nets).unwrap_err();
        assert_eq!(error.cell, "ox_inv_4");
        assert_eq!(error.net, "Y");
        assert_eq!(error.to_string(), "cell ox_inv_4: net Y cannot be routed: terminal 2 of 2 unreachable");
        // The failed call left the grid as it was, A's route included.
        assert!(grid.usable(li(1, 0), "Z"));

        let nets = [net("A", vec![vec![li(0, 0)], vec![li(4, 0)]]), net("Y", vec![vec![li(2, 0)], vec![li(4, 4)]])];
        let error = route(&mut grid, "ox_inv_4", &nets).unwrap_err();
        assert_eq!(error.net, "Y");
        assert!(error.message.contains("is taken by net A"), "{error}");
    }

    #[test]
    fn an_off_grid_terminal_is_an_error_not_a_panic() {
        let mut grid = Grid::new(4, 4, &[]).unwrap();
        let nets = [net("B", vec![vec![li(0, 0)], vec![li(2, 1), li(4, 1)]])];
        let error = route(&mut grid, "cell_x", &nets).unwrap_err();
        let text = error.to_string();
        assert!(text.starts_with("cell cell_x: net B "), "{text}");
        assert!(text.contains("terminal 2 node li1 col 4 track 1 is off the 4 x 4 grid"), "{text}");

        let nets = [net("B", vec![vec![li(0, -1)], vec![li(2, 1)]])];
        assert!(route(&mut grid, "cell_x", &nets).is_err());
        let nets = [net("B", vec![vec![m1(0, 0)], vec![li(2, 1)]])];
        let mut grid = Grid::new(4, 4, &[0]).unwrap();
        let error = route(&mut grid, "cell_x", &nets).unwrap_err();
        assert!(error.message.contains("met1 does not have"), "{error}");
    }

    /// A's nearer candidates are blocked or another net's, so each terminal
    /// is reached at the one left, and terminal 0 seeds from its free node.
    #[test]
    fn a_candidate_out_of_reach_is_passed_over() {
        let mut grid = Grid::new(6, 4, &[]).unwrap();
        grid.block(li(0, 1));
        grid.own(li(2, 0), "C");
        let a = net("A", vec![vec![li(0, 1), li(0, 0)], vec![li(2, 0), li(5, 0)], vec![li(3, 3), li(0, 3)]]);
        let b = net("B", vec![vec![li(1, 3)], vec![li(3, 3)]]);
        let routed = route(&mut grid, "t", &[b, a]).unwrap();
        let a = &routed[1];
        assert_eq!(a.connections[0].path[0], li(0, 0));
        let ends: Vec<(usize, Node, u32)> = a.connections.iter().map(|c| (c.terminal, *c.path.last().unwrap(), c.length)).collect();
        assert_eq!(ends, vec![(2, li(0, 3), 5), (1, li(5, 0), 5)]);
        assert!(!a.nodes.contains(&li(0, 1)));
        assert!(!a.nodes.contains(&li(2, 0)));
    }

    #[test]
    fn a_terminal_with_no_candidate_left_names_each() {
        let mut grid = Grid::new(5, 5, &[]).unwrap();
        grid.block(li(3, 2));
        grid.own(li(3, 3), "B");
        let a = net("A", vec![vec![li(0, 2)], vec![li(3, 2), li(3, 3)]]);
        let error = route(&mut grid, "t", &[a]).unwrap_err();
        assert_eq!(
            error.to_string(),
            "cell t: net A cannot be routed: terminal 2 has no node the net may use: \
             li1 col 3 track 2 is blocked, li1 col 3 track 3 is taken by net B"
        );

        let strip: Vec<Node> = (0..5).map(|track| li(4, track)).collect();
        for &node in &strip {
            grid.block(node);
        }
        let a = net("A", vec![vec![li(0, 2)], strip]);
        let error = route(&mut grid, "t", &[a]).unwrap_err();
        assert!(error.message.ends_with("li1 col 4 track 3 is blocked and 1 more"), "{error}");

        // An off-grid candidate is a mistake in the request, even beside a
        // free one.
        let a = net("A", vec![vec![li(0, 2)], vec![li(1, 2), li(5, 2)]]);
        let error = route(&mut Grid::new(5, 5, &[]).unwrap(), "t", &[a]).unwrap_err();
        assert!(error.message.contains("is off the 5 x 5 grid"), "{error}");
    }

    #[test]
    fn bounds_are_manhattan_distance_plus_a_via() {
        let grid = Grid::new(7, 5, &[]).unwrap();
        let targets = [li(1, 1), m1(5, 3), li(6, 0)];
        let bound = bounds(&grid, &targets);
        for index in 0..grid.node_count() {
            let node = grid.node_at(index);
            let want = targets
                .iter()
                .map(|target| {
                    (node.col - target.col).unsigned_abs()
                        + (node.track - target.track).unsigned_abs()
                        + u32::from(node.layer != target.layer)
                })
                .min()
                .unwrap();
            assert_eq!(bound[index], want, "{node}");
        }
    }

    /// A runs along track 1, B down column 2; they cross at li1 (2, 1).
    #[test]
    fn the_later_net_detours() {
        let a = net("A", vec![vec![li(0, 1)], vec![li(4, 1)]]);
        let b = net("B", vec![vec![li(2, 0)], vec![li(2, 2)]]);

        let routed = route(&mut Grid::new(5, 3, &[]).unwrap(), "t", &[a.clone(), b.clone()]).unwrap();
        assert_eq!(lengths(&routed[0]), vec![4]);
        assert_eq!(lengths(&routed[1]), vec![4]);
        assert!(routed[0].vias.is_empty());
        assert_eq!(routed[1].vias, vec![(2, 0), (2, 2)]);

        let routed = route(&mut Grid::new(5, 3, &[]).unwrap(), "t", &[b, a]).unwrap();
        assert_eq!(routed[0].name, "B");
        assert_eq!(lengths(&routed[0]), vec![2]);
        assert_eq!(lengths(&routed[1]), vec![6]);
        assert!(routed[0].vias.is_empty());
        assert_eq!(routed[1].vias.len(), 2);
    }

    #[test]
    fn an_absent_met1_track_is_not_used() {
        let build = |off: &[i32]| {
            let mut grid = Grid::new(5, 3, off).unwrap();
            grid.block(li(2, 0));
            grid.block(li(2, 1));
            grid
        };
        let nets = [net("A", vec![vec![li(0, 0)], vec![li(4, 0)]])];
        let routed = route(&mut build(&[]), "t", &nets).unwrap();
        assert_eq!(lengths(&routed[0]), vec![6]);
        let routed = route(&mut build(&[0]), "t", &nets).unwrap();
        assert_eq!(lengths(&routed[0]), vec![8]);
        assert!(routed[0].nodes.iter().all(|n| n.layer == Layer::Li1 || n.track != 0));
    }

    /// Plain breadth-first search over the same rules, for comparison.
    fn breadth_first(blocked: &[Node], off: &[i32], columns: i32, tracks: i32, from: Node, to: Node) -> Option<u32> {
        let free = |n: Node| {
            (0..columns).contains(&n.col)
                && (0..tracks).contains(&n.track)
                && !blocked.contains(&n)
                && !(n.layer == Layer::Met1 && off.contains(&n.track))
        };
        let mut seen = BTreeSet::from([from]);
        let mut wave = vec![from];
        let mut steps = 0;
        while !wave.is_empty() {
            if wave.contains(&to) {
                return Some(steps);
            }
            let mut next = Vec::new();
            for n in wave {
                let around = [
                    Node::new(n.layer, n.col - 1, n.track),
                    Node::new(n.layer, n.col + 1, n.track),
                    Node::new(n.layer, n.col, n.track - 1),
                    Node::new(n.layer, n.col, n.track + 1),
                    Node::new(n.layer.other(), n.col, n.track),
                ];
                for m in around {
                    if free(m) && seen.insert(m) {
                        next.push(m);
                    }
                }
            }
            wave = next;
            steps += 1;
        }
        None
    }

    #[test]
    fn lengths_match_breadth_first_search_on_scattered_obstacles() {
        let mut state: u64 = 0x5eed;
        let mut draw = |below: u64| {
            state = state.wrapping_mul(6364136223846793005).wrapping_add(1442695040888963407);
            ((state >> 33) % below) as i32
        };
        let (columns, tracks) = (6, 5);
        let mut routed_count = 0;
        for _ in 0..300 {
            let off: Vec<i32> = (0..tracks).filter(|_| draw(4) == 0).collect();
            let mut blocked = Vec::new();
            for layer in [Layer::Li1, Layer::Met1] {
                for col in 0..columns {
                    for track in 0..tracks {
                        if draw(10) < 3 {
                            blocked.push(Node::new(layer, col, track));
                        }
                    }
                }
            }
            let from = li(draw(columns as u64), draw(tracks as u64));
            let to = li(draw(columns as u64), draw(tracks as u64));
            blocked.retain(|&n| n != from && n != to);
            let mut grid = Grid::new(columns, tracks, &off).unwrap();
            for &n in &blocked {
                grid.block(n);
            }
            let nets = [net("A", vec![vec![from], vec![to]])];
            let want = breadth_first(&blocked, &off, columns, tracks, from, to);
            match route(&mut grid, "t", &nets) {
                Ok(routed) => {
                    assert_eq!(Some(routed[0].connections[0].length), want, "{from} to {to}");
                    routed_count += 1;
                }
                Err(error) => assert_eq!(want, None, "{error}"),
            }
        }
        assert!(routed_count > 100, "only {routed_count} of 300 routed");
    }

    /// As above, with a second terminal of three candidates that may be
    /// blocked: the length is the shortest to any candidate left.
    #[test]
    fn lengths_match_breadth_first_search_with_blocked_candidates() {
        let mut state: u64 = 0xca4d;
        let mut draw = |below: u64| {
            state = state.wrapping_mul(6364136223846793005).wrapping_add(1442695040888963407);
            ((state >> 33) % below) as i32
        };
        let (columns, tracks) = (6, 5);
        let (mut routed_count, mut passed_over) = (0, 0);
        for _ in 0..300 {
            let mut blocked = Vec::new();
            for layer in [Layer::Li1, Layer::Met1] {
                for col in 0..columns {
                    for track in 0..tracks {
                        if draw(10) < 3 {
                            blocked.push(Node::new(layer, col, track));
                        }
                    }
                }
            }
            let from = li(draw(columns as u64), draw(tracks as u64));
            blocked.retain(|&n| n != from);
            let candidates: Vec<Node> = (0..3).map(|_| li(draw(columns as u64), draw(tracks as u64))).collect();
            let mut grid = Grid::new(columns, tracks, &[]).unwrap();
            for &n in &blocked {
                grid.block(n);
            }
            let nets = [net("A", vec![vec![from], candidates.clone()])];
            let want = candidates
                .iter()
                .filter(|to| !blocked.contains(to))
                .filter_map(|&to| breadth_first(&blocked, &[], columns, tracks, from, to))
                .min();
            match route(&mut grid, "t", &nets) {
                Ok(routed) => {
                    assert_eq!(Some(routed[0].connections[0].length), want, "{from}");
                    routed_count += 1;
                    if candidates.iter().any(|to| blocked.contains(to)) {
                        passed_over += 1;
                    }
                }
                Err(error) => assert_eq!(want, None, "{error}"),
            }
        }
        assert!(routed_count > 100, "only {routed_count} of 300 routed");
        assert!(passed_over > 20, "only {passed_over} routed past a blocked candidate");
    }

    #[test]
    fn a_net_listed_twice_is_an_error() {
        let a = net("A", vec![vec![li(0, 0)], vec![li(1, 0)]]);
        let error = route(&mut Grid::new(3, 3, &[]).unwrap(), "t", &[a.clone(), a]).unwrap_err();
        assert!(error.message.contains("twice"), "{error}");
    }
}
