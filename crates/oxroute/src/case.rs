//! Symbolic router cases: a TOML file describing a grid and nets, routed and
//! returned as JSON. The format is described at the top of
//! `tests/cases/router/case_plain.toml`.

use std::path::Path;

use serde::Serialize;
use toml::{Table, Value};

use crate::{route, Grid, Layer, NetRequest, Node, RoutedNet};

const TOP_KEYS: &[&str] = &[
    "cell",
    "columns",
    "tracks",
    "met1_off_tracks",
    "blocked",
    "owned",
    "net",
    "expect_error",
    "expect_error_net",
];

/// Reads the case at `path`, routes it and returns the result as JSON. A
/// file that cannot be read or a missing or malformed key is an error naming
/// the file and the key; a routing failure is the router's own message.
pub fn run_case(path: &Path) -> Result<String, String> {
    let file = path.display().to_string();
    let text = std::fs::read_to_string(path).map_err(|error| format!("{file}: {error}"))?;
    let case = parse(&text).map_err(|error| format!("{file}: {error}"))?;
    let mut grid = Grid::new(case.columns, case.tracks, &case.met1_off_tracks);
    for node in &case.blocked {
        grid.block(*node);
    }
    for (net, node) in &case.owned {
        grid.own(*node, net);
    }
    let routed = route(&mut grid, &case.cell, &case.nets).map_err(|error| error.to_string())?;
    let output = CaseOutput {
        cell: &case.cell,
        nets: routed.iter().map(NetOutput::from).collect(),
    };
    serde_json::to_string(&output).map_err(|error| format!("{file}: {error}"))
}

struct Case {
    cell: String,
    columns: i32,
    tracks: i32,
    met1_off_tracks: Vec<i32>,
    blocked: Vec<Node>,
    owned: Vec<(String, Node)>,
    nets: Vec<NetRequest>,
}

#[derive(Serialize)]
struct CaseOutput<'a> {
    cell: &'a str,
    nets: Vec<NetOutput>,
}

#[derive(Serialize)]
struct NetOutput {
    name: String,
    connections: Vec<ConnectionOutput>,
    nodes: Vec<[i32; 3]>,
    vias: Vec<[i32; 2]>,
}

#[derive(Serialize)]
struct ConnectionOutput {
    terminal: usize,
    length: u32,
    path: Vec<[i32; 3]>,
}

fn triple(node: &Node) -> [i32; 3] {
    [node.layer.number(), node.col, node.track]
}

impl From<&RoutedNet> for NetOutput {
    fn from(net: &RoutedNet) -> NetOutput {
        NetOutput {
            name: net.name.clone(),
            connections: net
                .connections
                .iter()
                .map(|connection| ConnectionOutput {
                    terminal: connection.terminal,
                    length: connection.length,
                    path: connection.path.iter().map(triple).collect(),
                })
                .collect(),
            nodes: net.nodes.iter().map(triple).collect(),
            vias: net.vias.iter().map(|&(col, track)| [col, track]).collect(),
        }
    }
}

fn parse(text: &str) -> Result<Case, String> {
    let table: Table = text.parse().map_err(|error: toml::de::Error| {
        let line = error
            .span()
            .map(|span| text[..span.start].lines().count().max(1))
            .unwrap_or(1);
        format!(
            "not valid TOML at line {line}: {}",
            error.message().trim_end()
        )
    })?;
    check_keys(&table, TOP_KEYS, "")?;
    for key in ["expect_error", "expect_error_net"] {
        if let Some(value) = table.get(key) {
            string(value, key)?;
        }
    }
    let cell = string(required(&table, "cell", "")?, "cell")?;
    let columns = positive(required(&table, "columns", "")?, "columns")?;
    let tracks = positive(required(&table, "tracks", "")?, "tracks")?;

    let mut met1_off_tracks = Vec::new();
    for (i, value) in optional_array(&table, "met1_off_tracks")?
        .iter()
        .enumerate()
    {
        let key = format!("met1_off_tracks[{i}]");
        let track = integer(value, &key)?;
        if !(0..tracks).contains(&track) {
            return Err(format!("key `{key}` = {track} is outside 0..{tracks}"));
        }
        met1_off_tracks.push(track);
    }

    let on_grid = |node: Node, key: &str| -> Result<Node, String> {
        if (0..columns).contains(&node.col) && (0..tracks).contains(&node.track) {
            Ok(node)
        } else {
            Err(format!("key `{key}` is off the {columns} x {tracks} grid"))
        }
    };
    let mut blocked = Vec::new();
    for (i, value) in optional_array(&table, "blocked")?.iter().enumerate() {
        let key = format!("blocked[{i}]");
        blocked.push(on_grid(node(value, &key)?, &key)?);
    }

    let mut owned = Vec::new();
    for (i, value) in optional_array(&table, "owned")?.iter().enumerate() {
        let prefix = format!("owned[{i}]");
        let entry = sub_table(value, &prefix)?;
        check_keys(entry, &["net", "nodes"], &prefix)?;
        let net_key = format!("{prefix}.net");
        let net = string(required(entry, "net", &prefix)?, &net_key)?;
        let nodes_key = format!("{prefix}.nodes");
        for (j, value) in array(required(entry, "nodes", &prefix)?, &nodes_key)?
            .iter()
            .enumerate()
        {
            let key = format!("{nodes_key}[{j}]");
            owned.push((net.clone(), on_grid(node(value, &key)?, &key)?));
        }
    }

    let mut nets = Vec::new();
    let net_array = array(required(&table, "net", "")?, "net")?;
    for (i, value) in net_array.iter().enumerate() {
        let prefix = format!("net[{i}]");
        let entry = sub_table(value, &prefix)?;
        check_keys(entry, &["name", "terminals"], &prefix)?;
        let name = string(required(entry, "name", &prefix)?, &format!("{prefix}.name"))?;
        let terminals_key = format!("{prefix}.terminals");
        let mut terminals = Vec::new();
        for (j, value) in array(required(entry, "terminals", &prefix)?, &terminals_key)?
            .iter()
            .enumerate()
        {
            let terminal_key = format!("{terminals_key}[{j}]");
            let mut nodes = Vec::new();
            for (k, value) in array(value, &terminal_key)?.iter().enumerate() {
                // Terminal nodes are left to the router, which reports an
                // off-grid one as a routing error of the net.
                nodes.push(node(value, &format!("{terminal_key}[{k}]"))?);
            }
            terminals.push(nodes);
        }
        nets.push(NetRequest { name, terminals });
    }

    Ok(Case {
        cell,
        columns,
        tracks,
        met1_off_tracks,
        blocked,
        owned,
        nets,
    })
}

fn check_keys(table: &Table, allowed: &[&str], prefix: &str) -> Result<(), String> {
    match table.keys().find(|key| !allowed.contains(&key.as_str())) {
        Some(key) => Err(format!("unknown key `{}`", dotted(prefix, key))),
        None => Ok(()),
    }
}

fn dotted(prefix: &str, key: &str) -> String {
    if prefix.is_empty() {
        key.to_string()
    } else {
        format!("{prefix}.{key}")
    }
}

fn required<'a>(table: &'a Table, key: &str, prefix: &str) -> Result<&'a Value, String> {
    table
        .get(key)
        .ok_or_else(|| format!("missing key `{}`", dotted(prefix, key)))
}

fn optional_array<'a>(table: &'a Table, key: &str) -> Result<&'a [Value], String> {
    match table.get(key) {
        Some(value) => array(value, key),
        None => Ok(&[]),
    }
}

fn wrong(key: &str, wanted: &str, value: &Value) -> String {
    format!("key `{key}` must be {wanted}, found {}", value.type_str())
}

fn string(value: &Value, key: &str) -> Result<String, String> {
    value
        .as_str()
        .map(str::to_string)
        .ok_or_else(|| wrong(key, "a string", value))
}

fn array<'a>(value: &'a Value, key: &str) -> Result<&'a [Value], String> {
    value
        .as_array()
        .map(Vec::as_slice)
        .ok_or_else(|| wrong(key, "an array", value))
}

fn sub_table<'a>(value: &'a Value, key: &str) -> Result<&'a Table, String> {
    value.as_table().ok_or_else(|| wrong(key, "a table", value))
}

fn integer(value: &Value, key: &str) -> Result<i32, String> {
    let number = value
        .as_integer()
        .ok_or_else(|| wrong(key, "an integer", value))?;
    i32::try_from(number).map_err(|_| format!("key `{key}` = {number} is out of range"))
}

fn positive(value: &Value, key: &str) -> Result<i32, String> {
    let number = integer(value, key)?;
    if number < 1 {
        return Err(format!("key `{key}` must be at least 1, found {number}"));
    }
    Ok(number)
}

/// A node written as [layer, col, track], layer 0 for li1 and 1 for met1.
fn node(value: &Value, key: &str) -> Result<Node, String> {
    let wanted = "[layer, col, track]";
    let items = value
        .as_array()
        .filter(|items| items.len() == 3)
        .ok_or_else(|| format!("key `{key}` must be {wanted}"))?;
    let layer_number = items[0]
        .as_integer()
        .ok_or_else(|| format!("key `{key}` must be {wanted} of integers"))?;
    let layer = Layer::from_number(layer_number)
        .ok_or_else(|| format!("key `{key}` has layer {layer_number}, not 0 (li1) or 1 (met1)"))?;
    let col = integer(&items[1], key)?;
    let track = integer(&items[2], key)?;
    Ok(Node::new(layer, col, track))
}

#[cfg(test)]
mod tests {
    use super::*;

    const PLAIN: &str = r#"
cell = "c"
columns = 4
tracks = 3
[[net]]
name = "A"
terminals = [[[0, 0, 0]], [[0, 3, 2]]]
"#;

    #[test]
    fn a_small_case_parses() {
        let case = parse(PLAIN).unwrap();
        assert_eq!(case.columns, 4);
        assert_eq!(case.nets[0].terminals[1], vec![Node::new(Layer::Li1, 3, 2)]);
    }

    #[test]
    fn errors_name_the_key() {
        let missing = PLAIN.replace("tracks = 3\n", "");
        assert_eq!(parse(&missing).err().unwrap(), "missing key `tracks`");
        let garbled = PLAIN.replace("columns = 4", "columns = \"four\"");
        assert!(parse(&garbled).err().unwrap().contains("`columns`"));
        let bad_layer = PLAIN.replace("[[0, 3, 2]]", "[[2, 3, 2]]");
        assert!(parse(&bad_layer)
            .err()
            .unwrap()
            .contains("`net[0].terminals[1][0]`"));
        let unknown = format!("colums = 4\n{PLAIN}");
        assert!(parse(&unknown).err().unwrap().contains("`colums`"));
        let off_grid = format!("blocked = [[0, 4, 0]]\n{PLAIN}");
        assert!(parse(&off_grid).err().unwrap().contains("`blocked[0]`"));
    }

    #[test]
    fn a_missing_file_is_named() {
        let error = run_case(Path::new("no_such_case.toml")).unwrap_err();
        assert!(error.starts_with("no_such_case.toml: "), "{error}");
    }
}
