use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn case_dir() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/router")
}

fn route(case: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_oxcade")).arg("route").arg(case).output().unwrap()
}

#[test]
fn a_grid_past_the_bound_exits_with_an_error_naming_case_and_bound() {
    let outcome = route(&case_dir().join("case_huge.toml"));
    let stderr = String::from_utf8_lossy(&outcome.stderr);
    assert_eq!(outcome.status.code(), Some(1), "{stderr}");
    assert!(outcome.stdout.is_empty());
    assert!(stderr.contains("case_huge.toml: cell case_huge: key `columns` = 65536 is over the bound of 1024"), "{stderr}");
}

// A panic exits with 101 and an abort with a signal, so every case must end with 0 or 1.
#[test]
fn no_case_panics_or_aborts() {
    let mut cases: Vec<PathBuf> = std::fs::read_dir(case_dir())
        .unwrap()
        .map(|entry| entry.unwrap().path())
        .filter(|path| path.extension().is_some_and(|ext| ext == "toml"))
        .collect();
    cases.sort();
    assert!(cases.len() >= 15, "found only {} cases", cases.len());
    let mut misses = Vec::new();
    for case in &cases {
        let outcome = route(case);
        let stderr = String::from_utf8_lossy(&outcome.stderr);
        if !matches!(outcome.status.code(), Some(0 | 1)) || stderr.contains("panicked") {
            misses.push(format!("{}: {:?} {stderr}", case.display(), outcome.status));
        }
    }
    assert!(misses.is_empty(), "{misses:#?}");
}
