//! Symbolic router cases: a TOML file describing a grid and nets, routed and
//! returned as JSON. The format is described at the top of
//! `tests/cases/router/case_plain.toml`.

use std::path::Path;

use serde::Serialize;
use toml::{Table, Value};

use crate::{route, Grid, Layer, NetRequest, Node, RoutedNet, MAX_COLUMNS, MAX_TRACKS};

const TOP_KEYS: &[&str] = &["cell", "columns", "tracks", "met1_off_tracks", "blocked", "owned", "net", "expect_error", "expect_error_net"];

/// Reads the case at `path`, routes it and returns the result as JSON. Every
/// error begins with the file. A file that cannot be read or is not TOML is
/// named by the file alone; a missing, malformed or out-of-bound key also
/// names the case's cell and the key, and a routing failure is the router's
/// own message, which names the cell and the net.
pub fn run_case(path: &Path) -> Result<String, String> {
    let file = path.display().to_string();
    let text = std::fs::read_to_string(path).map_err(|error| format!("{file}: {error}"))?;
    let table = parse_toml(&text).map_err(|error| format!("{file}: {error}"))?;
    let named = match table.get("cell").and_then(Value::as_str) {
        Some(cell) => format!("{file}: cell {cell}"),
        None => file.clone(),
    };
    let case = read_case(&table).map_err(|error| format!("{named}: {error}"))?;
    let mut grid = Grid::new(case.columns, case.tracks, &case.met1_off_tracks).map_err(|error| format!("{named}: {error}"))?;
    for node in &case.blocked {
        grid.block(*node);
    }
    for (net, node) in &case.owned {
        grid.own(*node, net);
    }
    let routed = route(&mut grid, &case.cell, &case.nets).map_err(|error| format!("{file}: {error}"))?;
    let output = CaseOutput { cell: &case.cell, nets: routed.iter().map(NetOutput::from).collect() };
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

#[cfg(test)]
fn parse(text: &str) -> Result<Case, String> {
    read_case(&parse_toml(text)?)
}

fn parse_toml(text: &str) -> Result<Table, String> {
    text.parse().map_err(|error: toml::de::Error| {
        // The span may begin a line, so count the newlines before it rather
        // than the lines, which would give the line above.
        let line = error
            .span()
            .map(|span| {
                let before = &text.as_bytes()[..span.start.min(text.len())];
                before.iter().filter(|&&byte| byte == b'\n').count() + 1
            })
            .unwrap_or(1);
        format!("not valid TOML at line {line}: {}", error.message().trim_end())
    })
}

fn read_case(table: &Table) -> Result<Case, String> {
    check_keys(table, TOP_KEYS, "")?;
    for key in ["expect_error", "expect_error_net"] {
        if let Some(value) = table.get(key) {
            string(value, key)?;
        }
    }
    let cell = string(required(table, "cell", "")?, "cell")?;
    let columns = size(required(table, "columns", "")?, "columns", MAX_COLUMNS)?;
    let tracks = size(required(table, "tracks", "")?, "tracks", MAX_TRACKS)?;

    let mut met1_off_tracks = Vec::new();
    for (i, value) in optional_array(table, "met1_off_tracks")?.iter().enumerate() {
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
    for (i, value) in optional_array(table, "blocked")?.iter().enumerate() {
        let key = format!("blocked[{i}]");
        blocked.push(on_grid(node(value, &key)?, &key)?);
    }

    let mut owned = Vec::new();
    for (i, value) in optional_array(table, "owned")?.iter().enumerate() {
        let prefix = format!("owned[{i}]");
        let entry = sub_table(value, &prefix)?;
        check_keys(entry, &["net", "nodes"], &prefix)?;
        let net_key = format!("{prefix}.net");
        let net = string(required(entry, "net", &prefix)?, &net_key)?;
        let nodes_key = format!("{prefix}.nodes");
        for (j, value) in array(required(entry, "nodes", &prefix)?, &nodes_key)?.iter().enumerate() {
            let key = format!("{nodes_key}[{j}]");
            owned.push((net.clone(), on_grid(node(value, &key)?, &key)?));
        }
    }

    let mut nets = Vec::new();
    let net_array = array(required(table, "net", "")?, "net")?;
    for (i, value) in net_array.iter().enumerate() {
        let prefix = format!("net[{i}]");
        let entry = sub_table(value, &prefix)?;
        check_keys(entry, &["name", "terminals"], &prefix)?;
        let name = string(required(entry, "name", &prefix)?, &format!("{prefix}.name"))?;
        let terminals_key = format!("{prefix}.terminals");
        let mut terminals = Vec::new();
        for (j, value) in array(required(entry, "terminals", &prefix)?, &terminals_key)?.iter().enumerate() {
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

    Ok(Case { cell, columns, tracks, met1_off_tracks, blocked, owned, nets })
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
    table.get(key).ok_or_else(|| format!("missing key `{}`", dotted(prefix, key)))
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
    value.as_str().map(str::to_string).ok_or_else(|| wrong(key, "a string", value))
}

fn array<'a>(value: &'a Value, key: &str) -> Result<&'a [Value], String> {
    value.as_array().map(Vec::as_slice).ok_or_else(|| wrong(key, "an array", value))
}

fn sub_table<'a>(value: &'a Value, key: &str) -> Result<&'a Table, String> {
    value.as_table().ok_or_else(|| wrong(key, "a table", value))
}

fn integer(value: &Value, key: &str) -> Result<i32, String> {
    let number = value.as_integer().ok_or_else(|| wrong(key, "an integer", value))?;
    i32::try_from(number).map_err(|_| format!("key `{key}` = {number} is out of range"))
}

/// A grid size from 1 up to `bound`.
fn size(value: &Value, key: &str, bound: i32) -> Result<i32, String> {
    let number = value.as_integer().ok_or_else(|| wrong(key, "an integer", value))?;
    if number < 1 {
        return Err(format!("key `{key}` must be at least 1, found {number}"));
    }
    if number > i64::from(bound) {
        return Err(format!("key `{key}` = {number} is over the bound of {bound}"));
    }
    Ok(number as i32)
}

/// A node written as [layer, col, track], layer 0 for li1 and 1 for met1.
fn node(value: &Value, key: &str) -> Result<Node, String> {
    let wanted = "[layer, col, track]";
    let items = value.as_array().filter(|items| items.len() == 3).ok_or_else(|| format!("key `{key}` must be {wanted}"))?;
    let layer_number = items[0].as_integer().ok_or_else(|| format!("key `{key}` must be {wanted} of integers"))?;
    let layer = Layer::from_number(layer_number).ok_or_else(|| format!("key `{key}` has layer {layer_number}, not 0 (li1) or 1 (met1)"))?;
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
        assert!(parse(&bad_layer).err().unwrap().contains("`net[0].terminals[1][0]`"));
        let unknown = format!("colums = 4\n{PLAIN}");
        assert!(parse(&unknown).err().unwrap().contains("`colums`"));
        let off_grid = format!("blocked = [[0, 4, 0]]\n{PLAIN}");
        assert!(parse(&off_grid).err().unwrap().contains("`blocked[0]`"));
    }

    #[test]
    fn a_toml_error_names_its_own_line() {
        // The duplicate key begins line 5, and so does the error's span.
        let twice = PLAIN.replace("tracks = 3\n", "tracks = 3\ncolumns = 5\n");
        let error = parse(&twice).err().unwrap();
        assert!(error.starts_with("not valid TOML at line 5: "), "{error}");
        let first = "columns = 4\n@ = 1\n";
        let error = parse(first).err().unwrap();
        assert!(error.starts_with("not valid TOML at line 2: "), "{error}");
        let last = "columns = 4\ntracks =";
        let error = parse(last).err().unwrap();
        assert!(error.starts_with("not valid TOML at line 2: "), "{error}");
    }

    #[test]
    fn sizes_past_the_bound_name_the_key_and_the_bound() {
        let wide = PLAIN.replace("columns = 4", "columns = 65536");
        assert_eq!(parse(&wide).err().unwrap(), "key `columns` = 65536 is over the bound of 1024");
        let tall = PLAIN.replace("tracks = 3", "tracks = 65");
        assert_eq!(parse(&tall).err().unwrap(), "key `tracks` = 65 is over the bound of 64");
        let huge = PLAIN.replace("tracks = 3", "tracks = 9999999999");
        assert!(parse(&huge).err().unwrap().contains("over the bound of 64"));
        let at_bound = PLAIN.replace("columns = 4", "columns = 1024").replace("tracks = 3", "tracks = 64");
        assert!(parse(&at_bound).is_ok());
    }

    #[test]
    fn a_missing_file_is_named() {
        let error = run_case(Path::new("no_such_case.toml")).unwrap_err();
        assert!(error.starts_with("no_such_case.toml: "), "{error}");
    }
}
