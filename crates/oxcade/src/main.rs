use std::path::{Path, PathBuf};
use std::process::ExitCode;

use oxlayout::{cdl, cell, gds, lef, mag, source};
use oxrules::Rules;

const USAGE: &str = "usage:
  oxcade gen CELL...     write build/gds, build/mag and build/lef views of each cell, and the site LEF
  oxcade route CASE      route a symbolic case file and print the routes as JSON
options:
  --root DIR             project folder (default: the current one)
  --rules FILE           rule file (default: rules/sky130_ox16.toml under the root)
  --out DIR              where the views go (default: build under the root)";

struct Views {
    gds: gds21::GdsLibrary,
    mag: String,
    lef: String,
}

/// A cell name becomes file names and a LEF macro, so it is a plain identifier.
fn check_name(name: &str) -> Result<(), String> {
    let mut characters = name.chars();
    let plain = characters.next().map(|c| c.is_ascii_alphabetic()).unwrap_or(false)
        && characters.all(|c| c.is_ascii_alphanumeric() || c == '_');
    if !plain {
        return Err(format!("cell {name}: a cell name is letters, digits and underscores, starting with a letter"));
    }
    Ok(())
}

fn build(root: &Path, rules: &Rules, name: &str) -> Result<Views, String> {
    check_name(name)?;
    let folder = root.join("cells").join(name);
    let command = format!("oxcade gen {name}");
    let source = source::read(&folder.join(format!("{name}.toml"))).map_err(|e| format!("cell {name}: {e}"))?;
    if source.cell != name {
        return Err(format!("cell {name}: the generator source is for {}", source.cell));
    }
    let subckt = cdl::read(&folder.join(format!("{name}.cdl")), name).map_err(|e| format!("cell {name}: {e}"))?;
    let (layout, _) = cell::generate(rules, &source, &subckt, &command).map_err(|e| e.to_string())?;
    let gds = gds::library(rules, &layout).map_err(|e| format!("cell {name}: {e}"))?;
    let mag = mag::write(rules, &layout).map_err(|e| format!("cell {name}: {e}"))?;
    let lef = lef::cell(&layout).map_err(|e| format!("cell {name}: {e}"))?;
    Ok(Views { gds, mag, lef })
}

/// Writes beside the target and renames, so a failed write leaves the old file whole.
fn put(path: &Path, write: impl FnOnce(&Path) -> Result<(), String>) -> Result<(), String> {
    let folder = path.parent().unwrap();
    std::fs::create_dir_all(folder).map_err(|e| format!("{}: {e}", folder.display()))?;
    let temporary = path.with_extension("partial");
    write(&temporary)?;
    std::fs::rename(&temporary, path).map_err(|e| format!("{}: {e}", path.display()))
}

fn put_text(path: &Path, text: &str) -> Result<(), String> {
    put(path, |temporary| std::fs::write(temporary, text).map_err(|e| format!("{}: {e}", temporary.display())))
}

fn gen(root: &Path, build_dir: &Path, rules: &Rules, cells: &[String]) -> Result<(), String> {
    let site = lef::site(&rules.template.site, rules.template.site_width, rules.template.height, "oxcade gen")?;
    let mut failures = Vec::new();
    for name in cells {
        match build(root, rules, name) {
            Ok(views) => {
                put(&build_dir.join("gds").join(format!("{name}.gds")), |temporary| {
                    views.gds.save(temporary).map_err(|e| format!("{}: {e:?}", temporary.display()))
                })?;
                put_text(&build_dir.join("mag").join(format!("{name}.mag")), &views.mag)?;
                put_text(&build_dir.join("lef").join(format!("{name}.lef")), &views.lef)?;
                eprintln!("oxcade gen: {name} written");
            }
            Err(message) => {
                // a failed cell keeps no views from an earlier run, so sign-off cannot judge them
                if check_name(name).is_ok() {
                    for (folder, extension) in [("gds", "gds"), ("mag", "mag"), ("lef", "lef")] {
                        let path = build_dir.join(folder).join(format!("{name}.{extension}"));
                        match std::fs::remove_file(&path) {
                            Ok(()) => eprintln!("oxcade gen: {name}: removed the earlier {}", path.display()),
                            Err(error) if error.kind() == std::io::ErrorKind::NotFound => {}
                            Err(error) => failures.push(format!("cell {name}: cannot remove {}: {error}", path.display())),
                        }
                    }
                }
                failures.push(message);
            }
        }
    }
    put_text(&build_dir.join("lef").join(format!("{}.lef", rules.template.site)), &site)?;
    if failures.is_empty() {
        Ok(())
    } else {
        Err(failures.join("\n"))
    }
}

fn run(args: &[String]) -> Result<(), String> {
    let mut root = PathBuf::from(".");
    let mut rules_file: Option<PathBuf> = None;
    let mut out: Option<PathBuf> = None;
    let mut words = Vec::new();
    let mut iter = args.iter();
    while let Some(arg) = iter.next() {
        match arg.as_str() {
            "--root" => root = PathBuf::from(iter.next().ok_or("--root needs a folder")?),
            "--rules" => rules_file = Some(PathBuf::from(iter.next().ok_or("--rules needs a file")?)),
            "--out" => out = Some(PathBuf::from(iter.next().ok_or("--out needs a folder")?)),
            "-h" | "--help" | "help" => {
                println!("{USAGE}");
                return Ok(());
            }
            other if other.starts_with('-') => return Err(format!("unknown option {other}\n{USAGE}")),
            other => words.push(other.to_string()),
        }
    }
    match words.split_first() {
        Some((command, rest)) if command == "gen" => {
            if rest.is_empty() {
                return Err(format!("gen needs at least one cell\n{USAGE}"));
            }
            let rules_path = rules_file.unwrap_or_else(|| root.join("rules").join("sky130_ox16.toml"));
            let rules = Rules::load(&rules_path).map_err(|e| e.to_string())?;
            let build_dir = out.unwrap_or_else(|| root.join("build"));
            gen(&root, &build_dir, &rules, rest)
        }
        Some((command, rest)) if command == "route" => {
            let [case] = rest else { return Err(format!("route needs one case file\n{USAGE}")) };
            let json = oxroute::case::run_case(Path::new(case))?;
            println!("{json}");
            Ok(())
        }
        _ => Err(USAGE.to_string()),
    }
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match run(&args) {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("oxcade: {message}");
            ExitCode::FAILURE
        }
    }
}
