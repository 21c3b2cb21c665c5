use std::path::{Path, PathBuf};
use std::process::ExitCode;

use oxchar::provenance::models;
use oxchar::sim::{self, Corner};
use oxlayout::{cdl, cell, gds, lef, mag, source};
use oxrules::Rules;

const USAGE: &str = "usage:
  oxcade gen CELL...                write build/gds, build/mag and build/lef views of each cell, and the site LEF
  oxcade char CELL... --corner C    characterise each cell's extracted netlist at corner tt or ss into
                                    build/char/C/CELL, and at tt write its Verilog model to build/verilog
  oxcade lib CELL... --corner C     gather the characterised cells into build/lib/oxcade__C_*.lib
  oxcade size CELL [--write]        size the cell's device groups on its schematic at tt until its worst arc
                                    meets the target in its generator source; --write puts the widths in its CDL
  oxcade size CELL --schematic F    write the sizing netlist at the CDL's widths to F, as subcircuit CELL_schematic
  oxcade sheet CELL...              write each cell's datasheet to build/sheet/CELL.rst from the Liberty of
                                    both corners, its generator source and LEF, and the tap's rail figures
  oxcade route CASE                 route a symbolic case file and print the routes as JSON
  oxcade map JSON --top MODULE [--decoder] -o NETLIST
                                    map a Yosys JSON gate netlist onto the dual-rail cells as structural Verilog;
                                    --decoder adds the clocked 3-to-8 decoder (CLK, A[2:0], WL[7:0])
options:
  --root DIR             project folder (default: the current one)
  --rules FILE           rule file (default: rules/sky130_ox16.toml under the root)
  --out DIR              where the views go (default: build under the root)
  --extracted DIR        extracted netlists for char (default: build/extracted under the root)
  --ngspice PROGRAM      ngspice for char (default: ngspice)";

struct Views {
    gds: gds21::GdsLibrary,
    mag: String,
    lef: String,
}

/// A cell name becomes file names and a LEF macro, so it is a plain identifier.
fn check_name(name: &str) -> Result<(), String> {
    let mut characters = name.chars();
    let plain =
        characters.next().map(|c| c.is_ascii_alphabetic()).unwrap_or(false) && characters.all(|c| c.is_ascii_alphanumeric() || c == '_');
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

/// The library's corners, from the locked limits file under the root.
fn corners(root: &Path) -> Result<Vec<Corner>, String> {
    sim::corners(&root.join(sim::LIMITS))
}

fn characterise(
    root: &Path,
    build_dir: &Path,
    extracted: &Path,
    rules: &Rules,
    cells: &[String],
    corner: &str,
    ngspice: &str,
) -> Result<(), String> {
    let corner = sim::corner(&corners(root)?, corner)?;
    let models = models()?;
    for name in cells {
        check_name(name)?;
        let source = root.join("cells").join(name).join(format!("{name}.toml"));
        let lef = build_dir.join("lef").join(format!("{name}.lef"));
        let netlist = extracted.join(format!("{name}.spice"));
        let spec = oxchar::spec::extracted(name, &source, &lef, &netlist, rules)?;
        let folder = build_dir.join("char").join(&corner.name).join(name);
        let netlist = std::fs::canonicalize(&netlist).unwrap_or(netlist);
        let result = oxchar::characterise(&spec, corner.clone(), &netlist, &models, &folder, ngspice)?;
        let command = format!("oxcade char {name} --corner {}", corner.name);
        put_text(&folder.join(format!("{name}.lib")), &oxchar::liberty::write::cell(&result)?)?;
        if corner.name == "tt" {
            put_text(&build_dir.join("verilog").join(format!("{name}.v")), &oxchar::verilog::model(&result, &command)?)?;
        }
        eprintln!("oxcade char: {name} at {} written", corner.name);
    }
    Ok(())
}

/// Gathers the characterised cells into the corner's library. Every per-cell file is read and
/// checked first, and the library is left as it was when any fails.
fn gather(root: &Path, build_dir: &Path, cells: &[String], corner: &str) -> Result<(), String> {
    let corner = sim::corner(&corners(root)?, corner)?;
    let mut files = Vec::new();
    for name in cells {
        check_name(name)?;
        files.push((name.clone(), build_dir.join("char").join(&corner.name).join(name).join(format!("{name}.lib"))));
    }
    let command = format!("oxcade lib {} --corner {}", cells.join(" "), corner.name);
    let text = oxchar::liberty::gather(&corner, &command, &files)?;
    put_text(&build_dir.join("lib").join(format!("{}.lib", corner.library)), &text)
}

fn size(root: &Path, build_dir: &Path, rules: &Rules, name: &str, write: bool, ngspice: &str) -> Result<(), String> {
    check_name(name)?;
    let corner = sim::corner(&corners(root)?, "tt")?;
    let models = models()?;
    let folder = root.join("cells").join(name);
    let outcome = oxchar::size::run(&folder, rules, name, &corner, &models, &build_dir.join("size").join(name), ngspice)?;
    print!("{}", outcome.report);
    outcome.check(name)?;
    if write {
        put_text(&outcome.cdl_path, &outcome.cdl)?;
        eprintln!("oxcade size: {} written", outcome.cdl_path.display());
    }
    Ok(())
}

fn write_schematic(root: &Path, rules: &Rules, name: &str, path: &Path) -> Result<(), String> {
    check_name(name)?;
    put_text(path, &oxchar::size::at_cdl_widths(&root.join("cells").join(name), rules, name)?)
}

fn sheets(root: &Path, build_dir: &Path, rules: &Rules, cells: &[String]) -> Result<(), String> {
    for name in cells {
        check_name(name)?;
    }
    let commit = oxchar::provenance::commit(root)?;
    let context = oxchar::sheet::Context::load(&build_dir.join("lib"), &corners(root)?, rules.load_per_drive, rules.pair_skew, &commit)?;
    for name in cells {
        let files = oxchar::sheet::CellFiles {
            source: root.join("cells").join(name).join(format!("{name}.toml")),
            lef: build_dir.join("lef").join(format!("{name}.lef")),
            tap_rails: build_dir.join("sheet").join("tap_rails.csv"),
        };
        let text = oxchar::sheet::sheet(name, &files, &context)?;
        put_text(&build_dir.join("sheet").join(format!("{name}.rst")), &text)?;
        eprintln!("oxcade sheet: {name} written");
    }
    Ok(())
}

fn run(args: &[String]) -> Result<(), String> {
    // map takes its own options, which the loop below would refuse
    if let Some((command, rest)) = args.split_first().filter(|(command, _)| *command == "map") {
        return oxmap::command(rest).map_err(|error| format!("{command}: {error}"));
    }
    let mut root = PathBuf::from(".");
    let mut rules_file: Option<PathBuf> = None;
    let mut out: Option<PathBuf> = None;
    let mut extracted: Option<PathBuf> = None;
    let mut corner: Option<String> = None;
    let mut ngspice = "ngspice".to_string();
    let mut write = false;
    let mut schematic: Option<PathBuf> = None;
    let mut words = Vec::new();
    let mut iter = args.iter();
    while let Some(arg) = iter.next() {
        match arg.as_str() {
            "--root" => root = PathBuf::from(iter.next().ok_or("--root needs a folder")?),
            "--rules" => rules_file = Some(PathBuf::from(iter.next().ok_or("--rules needs a file")?)),
            "--out" => out = Some(PathBuf::from(iter.next().ok_or("--out needs a folder")?)),
            "--extracted" => extracted = Some(PathBuf::from(iter.next().ok_or("--extracted needs a folder")?)),
            "--corner" => corner = Some(iter.next().ok_or("--corner needs tt or ss")?.clone()),
            "--ngspice" => ngspice = iter.next().ok_or("--ngspice needs a program")?.clone(),
            "--write" => write = true,
            "--schematic" => schematic = Some(PathBuf::from(iter.next().ok_or("--schematic needs a file")?)),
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
        Some((command, rest)) if command == "char" || command == "lib" => {
            if rest.is_empty() {
                return Err(format!("{command} needs at least one cell\n{USAGE}"));
            }
            let corner = corner.ok_or_else(|| format!("{command} needs --corner tt or --corner ss"))?;
            let build_dir = out.unwrap_or_else(|| root.join("build"));
            if command == "lib" {
                return gather(&root, &build_dir, rest, &corner);
            }
            let rules_path = rules_file.unwrap_or_else(|| root.join("rules").join("sky130_ox16.toml"));
            let rules = Rules::load(&rules_path).map_err(|e| e.to_string())?;
            let extracted = extracted.unwrap_or_else(|| build_dir.join("extracted"));
            characterise(&root, &build_dir, &extracted, &rules, rest, &corner, &ngspice)
        }
        Some((command, rest)) if command == "size" => {
            let [cell] = rest else { return Err(format!("size needs one cell\n{USAGE}")) };
            let rules_path = rules_file.unwrap_or_else(|| root.join("rules").join("sky130_ox16.toml"));
            let rules = Rules::load(&rules_path).map_err(|e| e.to_string())?;
            let build_dir = out.unwrap_or_else(|| root.join("build"));
            match &schematic {
                Some(_) if write => Err("size takes --write or --schematic, not both".into()),
                Some(path) => write_schematic(&root, &rules, cell, path),
                None => size(&root, &build_dir, &rules, cell, write, &ngspice),
            }
        }
        Some((command, rest)) if command == "sheet" => {
            if rest.is_empty() {
                return Err(format!("sheet needs at least one cell\n{USAGE}"));
            }
            let rules_path = rules_file.unwrap_or_else(|| root.join("rules").join("sky130_ox16.toml"));
            let rules = Rules::load(&rules_path).map_err(|e| e.to_string())?;
            let build_dir = out.unwrap_or_else(|| root.join("build"));
            sheets(&root, &build_dir, &rules, rest)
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
