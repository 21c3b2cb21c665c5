use std::collections::BTreeMap;
use std::fmt;
use std::path::{Path, PathBuf};

#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub name: String,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub body: String,
    pub model: String,
    pub params: BTreeMap<String, f64>,
    pub line: usize,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct CdlError {
    pub file: PathBuf,
    pub line: usize,
    pub message: String,
}

impl fmt::Display for CdlError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        if self.line == 0 {
            write!(f, "{}: {}", self.file.display(), self.message)
        } else {
            write!(f, "{}:{}: {}", self.file.display(), self.line, self.message)
        }
    }
}

impl std::error::Error for CdlError {}

/// SPICE numbers with the usual scale suffixes (1u, 0.15, 2.5e-7, 3meg).
pub fn parse_number(text: &str) -> Option<f64> {
    let lower = text.to_ascii_lowercase();
    let split = lower.char_indices().find(|(_, c)| c.is_ascii_alphabetic() && *c != 'e').map(|(i, _)| i).unwrap_or(lower.len());
    let (number, suffix) = lower.split_at(split);
    let value: f64 = number.parse().ok()?;
    let scale = match suffix {
        "" => 1.0,
        s if s.starts_with("meg") => 1e6,
        s if s.starts_with('t') => 1e12,
        s if s.starts_with('g') => 1e9,
        s if s.starts_with('k') => 1e3,
        s if s.starts_with("mil") => 25.4e-6,
        s if s.starts_with('m') => 1e-3,
        s if s.starts_with('u') => 1e-6,
        s if s.starts_with('n') => 1e-9,
        s if s.starts_with('p') => 1e-12,
        s if s.starts_with('f') => 1e-15,
        _ => return None,
    };
    Some(value * scale)
}

/// Reads one subcircuit from a CDL or SPICE file. Devices are M or X lines with four
/// terminals (d g s b), a model name and key=value parameters.
pub fn read(path: &Path, cell: &str) -> Result<Subckt, CdlError> {
    let text =
        std::fs::read_to_string(path).map_err(|e| CdlError { file: path.to_path_buf(), line: 0, message: format!("cannot read: {e}") })?;
    parse(path, &text, cell)
}

pub fn parse(path: &Path, text: &str, cell: &str) -> Result<Subckt, CdlError> {
    let error = |line: usize, message: String| CdlError { file: path.to_path_buf(), line, message };

    // join continuation lines
    let mut lines: Vec<(usize, String)> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let trimmed = raw.trim();
        if trimmed.is_empty() || trimmed.starts_with('*') {
            continue;
        }
        let trimmed = trimmed.split(" $").next().unwrap_or(trimmed).trim();
        if let Some(rest) = trimmed.strip_prefix('+') {
            match lines.last_mut() {
                Some(last) => {
                    last.1.push(' ');
                    last.1.push_str(rest.trim());
                }
                None => return Err(error(index + 1, "continuation line with nothing before it".into())),
            }
        } else {
            lines.push((index + 1, trimmed.to_string()));
        }
    }

    let mut found: Option<Subckt> = None;
    let mut inside = false;
    let mut ours = false;
    for (number, line) in &lines {
        let words: Vec<&str> = line.split_whitespace().collect();
        let head = words[0].to_ascii_lowercase();
        if head == ".subckt" {
            if inside {
                return Err(error(*number, "nested .SUBCKT".into()));
            }
            let name = words.get(1).ok_or_else(|| error(*number, ".SUBCKT without a name".into()))?;
            inside = true;
            ours = *name == cell;
            if ours {
                if found.is_some() {
                    return Err(error(*number, format!("subcircuit {cell} is defined twice")));
                }
                let ports: Vec<String> = words[2..].iter().filter(|w| !w.contains('=')).map(|w| w.to_string()).collect();
                for (index, port) in ports.iter().enumerate() {
                    if ports[..index].contains(port) {
                        return Err(error(*number, format!("port {port} is listed twice")));
                    }
                }
                found = Some(Subckt { name: cell.to_string(), ports, devices: Vec::new() });
            }
            continue;
        }
        if head == ".ends" {
            if !inside {
                return Err(error(*number, ".ENDS without .SUBCKT".into()));
            }
            inside = false;
            continue;
        }
        if head.starts_with('.') {
            continue;
        }
        if !inside {
            return Err(error(*number, format!("device line outside a subcircuit: {line}")));
        }
        if !ours {
            continue;
        }
        let current = found.as_mut().expect("our subcircuit is open");
        if !(head.starts_with('m') || head.starts_with('x')) {
            return Err(error(*number, format!("unsupported element {}, only M and X devices are read", words[0])));
        }
        let positional: Vec<&str> = words[1..].iter().copied().filter(|w| !w.contains('=')).collect();
        if positional.len() != 5 {
            return Err(error(
                *number,
                format!("{} needs drain, gate, source, body and model, found {} fields", words[0], positional.len()),
            ));
        }
        let mut params = BTreeMap::new();
        for word in words[1..].iter().filter(|w| w.contains('=')) {
            let (key, value) = word.split_once('=').unwrap();
            let parsed = parse_number(value).ok_or_else(|| error(*number, format!("{} has a garbled value {key}={value}", words[0])))?;
            params.insert(key.to_ascii_lowercase(), parsed);
        }
        if let Some(earlier) = current.devices.iter().find(|d| d.name.eq_ignore_ascii_case(words[0])) {
            return Err(error(*number, format!("device {} is defined twice, first on line {}", words[0], earlier.line)));
        }
        current.devices.push(Device {
            name: words[0].to_string(),
            drain: positional[0].to_string(),
            gate: positional[1].to_string(),
            source: positional[2].to_string(),
            body: positional[3].to_string(),
            model: positional[4].to_string(),
            params,
            line: *number,
        });
    }
    if inside {
        return Err(error(0, "a .SUBCKT has no .ENDS".into()));
    }
    found.ok_or_else(|| error(0, format!("no subcircuit named {cell}")))
}

#[cfg(test)]
mod tests {
    use super::*;

    const INVERTER: &str = "* inverter\n.SUBCKT inv A VGND VNB VPB VPWR Y\nMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15\n+ nf=2\nXP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=3u l=150n nf=2\n.ENDS\n";

    #[test]
    fn reads_devices() {
        let subckt = parse(Path::new("inv.cdl"), INVERTER, "inv").unwrap();
        assert_eq!(subckt.ports, ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]);
        assert_eq!(subckt.devices.len(), 2);
        assert_eq!(subckt.devices[0].params["nf"], 2.0);
        assert!((subckt.devices[1].params["w"] - 3e-6).abs() < 1e-12);
        assert!((subckt.devices[1].params["l"] - 150e-9).abs() < 1e-15);
        assert_eq!(subckt.devices[1].source, "VPWR");
    }

    #[test]
    fn numbers() {
        assert_eq!(parse_number("0.15"), Some(0.15));
        assert_eq!(parse_number("2e-1"), Some(0.2));
        assert!((parse_number("3meg").unwrap() - 3e6).abs() < 1e-6);
        assert_eq!(parse_number("wide"), None);
    }

    #[test]
    fn garbled_inputs_fail() {
        let path = Path::new("bad.cdl");
        assert!(parse(path, INVERTER, "other").unwrap_err().message.contains("no subcircuit"));
        let missing = INVERTER.replace(" VNB sky130", " sky130");
        assert!(parse(path, &missing, "inv").unwrap_err().message.contains("found 4 fields"));
        let garbled = INVERTER.replace("w=2.0", "w=two");
        assert_eq!(parse(path, &garbled, "inv").unwrap_err().line, 3);
        let open = INVERTER.replace(".ENDS\n", "");
        assert!(parse(path, &open, "inv").unwrap_err().message.contains("no .ENDS"));
        let resistor = INVERTER.replace("MN Y", "RN Y");
        assert!(parse(path, &resistor, "inv").unwrap_err().message.contains("unsupported"));
    }

    #[test]
    fn names_given_twice_fail() {
        let path = Path::new("bad.cdl");
        let twice = INVERTER.replace("XP Y", "MN Y");
        let error = parse(path, &twice, "inv").unwrap_err();
        assert_eq!(error.line, 5);
        assert!(error.message.contains("device MN is defined twice, first on line 3"), "{}", error.message);
        let port = INVERTER.replace("inv A VGND", "inv A A VGND");
        assert!(parse(path, &port, "inv").unwrap_err().message.contains("port A is listed twice"));
    }
}
