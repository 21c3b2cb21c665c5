//! Routes one case file and prints the result as JSON on stdout, or the
//! error on stderr with exit status 1.
//!
//! Usage: route_case CASE.toml

use std::path::Path;
use std::process::ExitCode;

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let [case] = args.as_slice() else {
        eprintln!("usage: route_case CASE.toml");
        return ExitCode::from(2);
    };
    match oxroute::case::run_case(Path::new(case)) {
        Ok(json) => {
            println!("{json}");
            ExitCode::SUCCESS
        }
        Err(message) => {
            eprintln!("{message}");
            ExitCode::FAILURE
        }
    }
}
