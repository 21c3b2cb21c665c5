//! Runs every symbolic case in tests/cases/router through `run_case`: cases
//! with `expect_error` must fail with it, the others must route to the
//! lengths recorded here. tests/python/test_router.py checks the same
//! results against an independent breadth-first search.

use std::panic::catch_unwind;
use std::path::{Path, PathBuf};

use oxroute::case::run_case;
use oxroute::{MAX_COLUMNS, MAX_TRACKS};
use serde_json::Value;

/// Cases that are not valid TOML, with the error each must give. Their
/// expectation cannot be read from the file, so it is kept here.
const NOT_TOML: &[(&str, &str)] = &[("case_toml_line", "not valid TOML at line 7: duplicate key `columns`")];

/// (terminal, length) of each connection of one net, in the order made.
type NetLengths = (&'static str, &'static [(u64, u64)]);

/// Per case, its nets in routing order.
const LENGTHS: &[(&str, &[NetLengths])] = &[
    ("case_plain", &[("A", &[(1, 10)])]),
    ("case_detour", &[("A", &[(1, 15)])]),
    ("case_order", &[("A", &[(1, 4)]), ("B", &[(1, 6)]), ("C", &[(1, 10)])]),
    ("case_multi", &[("Y", &[(4, 0), (3, 4), (2, 2), (1, 6)])]),
    ("case_rails", &[("VGND", &[(1, 3)]), ("VPWR", &[(1, 3)]), ("B", &[(1, 9)]), ("Y", &[(1, 6)]), ("A", &[(1, 7)])]),
    ("case_gap_open", &[("A", &[(1, 14)])]),
    ("case_candidates", &[("B", &[(1, 5)]), ("A", &[(2, 4), (1, 7)])]),
    ("case_at_bound", &[("A", &[(1, 1087)])]),
];

fn case_dir() -> PathBuf {
    let crate_dir = std::fs::canonicalize(env!("CARGO_MANIFEST_DIR")).unwrap();
    crate_dir.join("../../tests/cases/router")
}

fn case_files() -> Vec<PathBuf> {
    let mut files: Vec<PathBuf> = std::fs::read_dir(case_dir())
        .unwrap()
        .map(|entry| entry.unwrap().path())
        .filter(|path| path.extension().is_some_and(|ext| ext == "toml"))
        .collect();
    files.sort();
    files
}

fn stem(path: &Path) -> String {
    path.file_stem().unwrap().to_string_lossy().into_owned()
}

#[test]
fn every_case_routes_as_recorded_or_fails_as_expected() {
    let files = case_files();
    assert!(files.len() >= 15, "found only {} cases", files.len());
    let mut misses = Vec::new();
    for path in &files {
        let name = stem(path);
        let Ok(outcome) = catch_unwind(|| run_case(path)) else {
            misses.push(format!("{name}: panicked"));
            continue;
        };
        if let Some((_, expected)) = NOT_TOML.iter().find(|(case_name, _)| *case_name == name) {
            match outcome {
                Ok(_) => misses.push(format!("{name}: routed, but should fail")),
                Err(message) => {
                    let file = format!("{name}.toml: ");
                    if !message.contains(&file) || !message.contains(expected) {
                        misses.push(format!("{name}: error {message:?}"));
                    }
                }
            }
            continue;
        }
        let case: toml::Table = std::fs::read_to_string(path).unwrap().parse().unwrap();
        let cell = case["cell"].as_str().unwrap();
        if let Some(expected) = case.get("expect_error") {
            let mut wanted = vec![format!("{name}.toml: "), format!("cell {cell}"), expected.as_str().unwrap().to_string()];
            if let Some(net) = case.get("expect_error_net") {
                wanted.push(format!("net {}", net.as_str().unwrap()));
            }
            match outcome {
                Ok(_) => misses.push(format!("{name}: routed, but should fail")),
                Err(message) => {
                    if !wanted.iter().all(|part| message.contains(part.as_str())) {
                        misses.push(format!("{name}: error {message:?}"));
                    }
                }
            }
            continue;
        }
        let columns = case["columns"].as_integer().unwrap();
        let tracks = case["tracks"].as_integer().unwrap();
        if columns > i64::from(MAX_COLUMNS) || tracks > i64::from(MAX_TRACKS) {
            misses.push(format!("{name}: {columns} x {tracks} is past the bound but not expected to fail"));
            continue;
        }
        let Some((_, nets)) = LENGTHS.iter().find(|(case_name, _)| *case_name == name) else {
            misses.push(format!("{name}: no lengths recorded"));
            continue;
        };
        let json: Value = match outcome {
            Ok(text) => serde_json::from_str(&text).unwrap(),
            Err(message) => {
                misses.push(format!("{name}: {message}"));
                continue;
            }
        };
        assert_eq!(json["cell"], cell);
        let got: Vec<(String, Vec<(u64, u64)>)> = json["nets"]
            .as_array()
            .unwrap()
            .iter()
            .map(|net| {
                let connections = net["connections"]
                    .as_array()
                    .unwrap()
                    .iter()
                    .map(|c| (c["terminal"].as_u64().unwrap(), c["length"].as_u64().unwrap()))
                    .collect();
                (net["name"].as_str().unwrap().to_string(), connections)
            })
            .collect();
        let want: Vec<(String, Vec<(u64, u64)>)> = nets.iter().map(|(net, connections)| (net.to_string(), connections.to_vec())).collect();
        if got != want {
            misses.push(format!("{name}: got {got:?}"));
        }
    }
    assert!(misses.is_empty(), "{misses:#?}");
}

#[test]
fn the_same_case_gives_the_same_json_every_time() {
    let path = case_dir().join("case_rails.toml");
    let first = run_case(&path).unwrap();
    for _ in 0..3 {
        assert_eq!(run_case(&path).unwrap(), first);
    }
}
