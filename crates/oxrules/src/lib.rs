//! The template and kit rule values of one rule file, in nanometres.

use std::collections::BTreeMap;
use std::fmt;
use std::path::{Path, PathBuf};

use toml::Value;

/// Kits the rule file may name. Everything else is refused by name.
pub const KNOWN_KITS: &[&str] = &["sky130"];

/// The longest length a rule file may give, in um, so that products of lengths stay far
/// inside i64 in nm.
pub const LENGTH_LIMIT_UM: f64 = 1000.0;

/// The most tracks a template may have.
pub const TRACK_LIMIT: i64 = 64;

#[derive(Debug, Clone, PartialEq)]
pub struct RulesError {
    pub file: PathBuf,
    pub key: String,
    pub message: String,
}

impl fmt::Display for RulesError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{}: {}: {}", self.file.display(), self.key, self.message)
    }
}

impl std::error::Error for RulesError {}

#[derive(Debug, Clone, PartialEq)]
pub struct Template {
    pub height: i64,
    pub tracks: i64,
    pub track_pitch: i64,
    pub first_track: i64,
    pub site: String,
    pub site_width: i64,
    pub column_pitch: i64,
    pub first_column: i64,
    pub rail_width: i64,
    pub well_edge: i64,
    pub nwell_overhang: i64,
    pub implant_band: i64,
    pub li1_rail_tracks: Vec<i64>,
    pub met1_off_tracks: Vec<i64>,
    pub poly_track: i64,
    pub power: String,
    pub ground: String,
    pub nwell_pin: String,
    pub substrate_pin: String,
}

impl Template {
    pub fn track_y(&self, track: i64) -> i64 {
        self.first_track + self.track_pitch * track
    }

    pub fn column_x(&self, column: i64) -> i64 {
        self.first_column + self.column_pitch * column
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Devices {
    pub nmos: String,
    pub pmos: String,
    pub length: i64,
    pub min_width: i64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Rules {
    pub file: PathBuf,
    pub kit: String,
    pub name: String,
    pub template: Template,
    /// the load on every output for each unit of a cell's drive at the stated point, in F
    pub load_per_drive: f64,
    /// the most time between the two pins of a dual-rail pair crossing VDD/2 for which the views hold, in s
    pub pair_skew: f64,
    pub devices: Devices,
    layers: BTreeMap<String, (i16, i16)>,
    magic: BTreeMap<String, String>,
    values: BTreeMap<String, i64>,
}

/// Lengths are held in nm. The kit's grid is 5 nm, so a value off that grid is refused.
pub fn to_nm(um: f64) -> Option<i64> {
    let nm = (um * 1000.0).round();
    if !um.is_finite() || (um * 1000.0 - nm).abs() > 1e-6 || nm as i64 % 5 != 0 {
        return None;
    }
    Some(nm as i64)
}

/// A length in nm written in um, as the rule file gives it.
fn um(nm: i64) -> f64 {
    nm as f64 / 1000.0
}

struct Reader<'a> {
    file: &'a Path,
    root: &'a Value,
}

impl<'a> Reader<'a> {
    fn error(&self, key: &str, message: impl Into<String>) -> RulesError {
        RulesError { file: self.file.to_path_buf(), key: key.to_string(), message: message.into() }
    }

    fn get(&self, key: &str) -> Result<&'a Value, RulesError> {
        let mut node = self.root;
        for part in key.split('.') {
            node = node.get(part).ok_or_else(|| self.error(key, "missing"))?;
        }
        Ok(node)
    }

    fn string(&self, key: &str) -> Result<String, RulesError> {
        self.get(key)?.as_str().map(str::to_string).ok_or_else(|| self.error(key, "must be a string"))
    }

    fn number(&self, key: &str, value: &Value) -> Result<f64, RulesError> {
        match value {
            Value::Float(x) => Ok(*x),
            Value::Integer(x) => Ok(*x as f64),
            _ => Err(self.error(key, "must be a number")),
        }
    }

    /// A number of the stated point, above 0 and at most `most` in its unit, scaled to SI units.
    fn stated(&self, key: &str, unit: &str, scale: f64, most: f64) -> Result<f64, RulesError> {
        match self.number(key, self.get(key)?)? {
            value if value > 0.0 && value <= most => Ok(value * scale),
            value => Err(self.error(key, format!("must be more than 0 and at most {most} {unit}, found {value}"))),
        }
    }

    fn length(&self, key: &str) -> Result<i64, RulesError> {
        let value = self.number(key, self.get(key)?)?;
        self.checked_length(key, value)
    }

    fn checked_length(&self, key: &str, value: f64) -> Result<i64, RulesError> {
        if value <= 0.0 {
            return Err(self.error(key, format!("must be positive, found {value}")));
        }
        if value > LENGTH_LIMIT_UM {
            return Err(
                self.error(key, format!("{value} um is more than the {LENGTH_LIMIT_UM} um that any rule or template length may be"))
            );
        }
        to_nm(value).ok_or_else(|| self.error(key, format!("{value} um is off the 5 nm grid")))
    }

    fn count(&self, key: &str) -> Result<i64, RulesError> {
        match self.get(key)? {
            Value::Integer(x) if *x >= 0 => Ok(*x),
            _ => Err(self.error(key, "must be a whole number of zero or more")),
        }
    }

    fn counts(&self, key: &str) -> Result<Vec<i64>, RulesError> {
        let list = self.get(key)?.as_array().ok_or_else(|| self.error(key, "must be a list"))?;
        list.iter()
            .map(|item| match item {
                Value::Integer(x) if *x >= 0 => Ok(*x),
                _ => Err(self.error(key, "must hold whole numbers")),
            })
            .collect()
    }

    fn table(&self, key: &str) -> Result<&'a toml::map::Map<String, Value>, RulesError> {
        self.get(key)?.as_table().ok_or_else(|| self.error(key, "must be a table"))
    }
}

impl Rules {
    pub fn load(path: &Path) -> Result<Rules, RulesError> {
        let fail = |message: String| RulesError { file: path.to_path_buf(), key: "(file)".into(), message };
        let text = std::fs::read_to_string(path).map_err(|e| fail(format!("cannot read: {e}")))?;
        let root: Value = text.parse().map_err(|e| fail(format!("not valid TOML: {e}")))?;
        Rules::from_value(path, &root)
    }

    fn from_value(path: &Path, root: &Value) -> Result<Rules, RulesError> {
        let reader = Reader { file: path, root };

        let kit = reader.string("kit")?;
        if !KNOWN_KITS.contains(&kit.as_str()) {
            return Err(reader.error("kit", format!("unknown kit '{kit}', this generator draws for sky130 only")));
        }

        let template = Template {
            height: reader.length("template.height")?,
            tracks: reader.count("template.tracks")?,
            track_pitch: reader.length("template.track_pitch")?,
            first_track: reader.length("template.first_track")?,
            site: reader.string("template.site")?,
            site_width: reader.length("template.site_width")?,
            column_pitch: reader.length("template.column_pitch")?,
            first_column: reader.length("template.first_column")?,
            rail_width: reader.length("template.rail_width")?,
            well_edge: reader.length("template.well_edge")?,
            nwell_overhang: reader.length("template.nwell_overhang")?,
            implant_band: reader.length("template.implant_band")?,
            li1_rail_tracks: reader.counts("template.li1_rail_tracks")?,
            met1_off_tracks: reader.counts("template.met1_off_tracks")?,
            poly_track: reader.count("template.poly_track")?,
            power: reader.string("template.power")?,
            ground: reader.string("template.ground")?,
            nwell_pin: reader.string("template.nwell_pin")?,
            substrate_pin: reader.string("template.substrate_pin")?,
        };
        if template.tracks > TRACK_LIMIT {
            return Err(
                reader.error("template.tracks", format!("{} is more than the {TRACK_LIMIT} tracks a template may have", template.tracks))
            );
        }
        let last = template.first_track + template.track_pitch * (template.tracks - 1);
        if template.tracks < 2 || last >= template.height {
            return Err(reader.error("template.tracks", "the tracks do not fit in the cell height"));
        }

        // The tracks fill the height at one pitch each, starting half a pitch up, so the first
        // and last lie half a pitch inside the rails, where the well pins' labels are put.
        let span = template.tracks * template.track_pitch;
        if template.height != span {
            return Err(reader.error(
                "template.height",
                format!(
                    "{} um is not template.tracks times template.track_pitch, {} x {} um = {} um",
                    um(template.height),
                    template.tracks,
                    um(template.track_pitch),
                    um(span)
                ),
            ));
        }
        if 2 * template.first_track != template.track_pitch {
            return Err(reader.error(
                "template.first_track",
                format!("{} um is not half of template.track_pitch, {} um", um(template.first_track), um(template.track_pitch)),
            ));
        }
        for (key, list) in
            [("template.li1_rail_tracks", &template.li1_rail_tracks), ("template.met1_off_tracks", &template.met1_off_tracks)]
        {
            if list.iter().any(|track| *track >= template.tracks) {
                return Err(reader.error(key, "names a track past the last one"));
            }
        }
        if template.poly_track >= template.tracks {
            return Err(reader.error("template.poly_track", "past the last track"));
        }

        let load_per_drive = reader.stated("stated.load_per_drive_ff", "fF", 1e-15, 1000.0)?;
        let pair_skew = reader.stated("stated.pair_skew_ps", "ps", 1e-12, 500.0)?;

        let devices = Devices {
            nmos: reader.string("devices.nmos")?,
            pmos: reader.string("devices.pmos")?,
            length: reader.length("devices.length")?,
            min_width: reader.length("devices.min_width")?,
        };

        let mut layers = BTreeMap::new();
        for (name, value) in reader.table("layers")? {
            let key = format!("layers.{name}");
            let pair = value.as_array().filter(|pair| pair.len() == 2);
            let numbers: Option<Vec<i16>> =
                pair.map(|pair| pair.iter().filter_map(|x| x.as_integer()).filter_map(|x| i16::try_from(x).ok()).collect());
            match numbers {
                Some(numbers) if numbers.len() == 2 => {
                    layers.insert(name.clone(), (numbers[0], numbers[1]));
                }
                _ => return Err(reader.error(&key, "must be [layer, datatype]")),
            }
        }

        let mut magic = BTreeMap::new();
        for (name, value) in reader.table("magic")? {
            let text = value.as_str().ok_or_else(|| reader.error(&format!("magic.{name}"), "must be a string"))?;
            magic.insert(name.clone(), text.to_string());
        }

        let mut values = BTreeMap::new();
        for (name, value) in reader.table("rules")? {
            let key = format!("rules.{name}");
            let number = reader.number(&key, value)?;
            values.insert(name.clone(), reader.checked_length(&key, number)?);
        }
        for (name, value) in reader.table("areas")? {
            let key = format!("areas.{name}");
            let number = reader.number(&key, value)?;
            if number <= 0.0 || !number.is_finite() {
                return Err(reader.error(&key, "must be a positive area in um^2"));
            }
            if values.insert(name.clone(), (number * 1e6).round() as i64).is_some() {
                return Err(reader.error(&key, "is given as a length too"));
            }
        }

        Ok(Rules {
            file: path.to_path_buf(),
            kit,
            name: reader.string("name")?,
            template,
            load_per_drive,
            pair_skew,
            devices,
            layers,
            magic,
            values,
        })
    }

    fn missing(&self, key: String) -> RulesError {
        RulesError { file: self.file.clone(), key, message: "missing, and the generator needs it".into() }
    }

    /// A kit rule value in nm, or in nm^2 for the rules under [areas].
    pub fn rule(&self, name: &str) -> Result<i64, RulesError> {
        self.values.get(name).copied().ok_or_else(|| self.missing(format!("rules.{name}")))
    }

    pub fn layer(&self, name: &str) -> Result<(i16, i16), RulesError> {
        self.layers.get(name).copied().ok_or_else(|| self.missing(format!("layers.{name}")))
    }

    pub fn magic(&self, name: &str) -> Result<&str, RulesError> {
        self.magic.get(name).map(String::as_str).ok_or_else(|| self.missing(format!("magic.{name}")))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn sample() -> String {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../rules/sky130_ox16.toml");
        std::fs::read_to_string(path).unwrap()
    }

    fn parse(text: &str) -> Result<Rules, RulesError> {
        let root: Value = text.parse().unwrap();
        Rules::from_value(Path::new("case.toml"), &root)
    }

    #[test]
    fn loads_the_template() {
        let rules = parse(&sample()).unwrap();
        assert_eq!(rules.template.height, 5440);
        assert_eq!(rules.template.track_y(15), 5270);
        assert_eq!(rules.template.column_x(2), 1150);
        assert_eq!(rules.template.implant_band, 190);
        assert_eq!(rules.rule("li.3").unwrap(), 170);
        assert_eq!(rules.rule("m1.6").unwrap(), 83000);
        assert_eq!(rules.layer("met1").unwrap(), (68, 20));
        assert_eq!(rules.magic("ngate").unwrap(), "nfetlvt");
    }

    #[test]
    fn refuses_another_kit() {
        let text = sample().replace("kit = \"sky130\"", "kit = \"nokit\"");
        let error = parse(&text).unwrap_err();
        assert_eq!(error.key, "kit");
        assert!(error.message.contains("nokit"));
    }

    #[test]
    fn names_a_missing_key() {
        let text = sample().replace("rail_width = 0.96\n", "");
        assert_eq!(parse(&text).unwrap_err().key, "template.rail_width");
        let text = sample().replace("implant_band = 0.19\n", "");
        assert_eq!(parse(&text).unwrap_err().key, "template.implant_band");
        let rules = parse(&sample()).unwrap();
        assert_eq!(rules.rule("m9.9").unwrap_err().key, "rules.m9.9");
    }

    #[test]
    fn names_a_garbled_key() {
        let text = sample().replace("\"li.1\" = 0.17", "\"li.1\" = \"wide\"");
        assert_eq!(parse(&text).unwrap_err().key, "rules.li.1");
        let text = sample().replace("\"m1.6\" = 0.083", "\"m1.6\" = -0.083");
        assert_eq!(parse(&text).unwrap_err().key, "areas.m1.6");
        let text = sample().replace("[areas]", "[areas]\n\"li.1\" = 0.1");
        assert_eq!(parse(&text).unwrap_err().key, "areas.li.1");
        let text = sample().replace("met1 = [68, 20]", "met1 = [68]");
        assert_eq!(parse(&text).unwrap_err().key, "layers.met1");
        let text = sample().replace("height = 5.44", "height = 5.443");
        assert_eq!(parse(&text).unwrap_err().key, "template.height");
        for garbled in ["\"0.19\"", "-0.19", "0.192", "0"] {
            let text = sample().replace("implant_band = 0.19", &format!("implant_band = {garbled}"));
            assert_eq!(parse(&text).unwrap_err().key, "template.implant_band", "{garbled}");
        }
        let text = sample().replace("poly_track = 7", "poly_track = 16");
        assert_eq!(parse(&text).unwrap_err().key, "template.poly_track");
    }

    #[test]
    fn sizes_past_their_bounds_name_the_key() {
        let text = sample().replace("tracks = 16", "tracks = 54252965492654396");
        let error = parse(&text).unwrap_err();
        assert_eq!(error.key, "template.tracks");
        assert!(error.message.contains("64 tracks"), "{}", error.message);
        let text = sample().replace("tracks = 16", "tracks = 65");
        assert_eq!(parse(&text).unwrap_err().key, "template.tracks");
        let text = sample().replace("\"poly.2\" = 0.21", "\"poly.2\" = 1e15");
        let error = parse(&text).unwrap_err();
        assert_eq!(error.key, "rules.poly.2");
        assert!(error.message.contains("1000 um"), "{}", error.message);
        let text = sample().replace("\"poly.2\" = 0.21", "\"poly.2\" = 1000.005");
        assert_eq!(parse(&text).unwrap_err().key, "rules.poly.2");
        let text = sample().replace("\"poly.2\" = 0.21", "\"poly.2\" = 1000");
        assert_eq!(parse(&text).unwrap().rule("poly.2").unwrap(), 1_000_000);
    }

    #[test]
    fn the_height_is_the_tracks_times_their_pitch() {
        let rules = parse(&sample()).unwrap();
        assert_eq!(rules.template.height, rules.template.tracks * rules.template.track_pitch);

        // one grid step either way, and the 24-track height of the 16 tracks
        for height in ["5.435", "5.445", "8.16"] {
            let text = sample().replace("height = 5.44", &format!("height = {height}"));
            let error = parse(&text).unwrap_err();
            assert_eq!(error.key, "template.height", "{height}");
            assert!(error.message.contains("16 x 0.34 um = 5.44 um"), "{}", error.message);
        }

        // a track less than the height holds, and one more, whose top track is past the height
        let text = sample().replace("tracks = 16", "tracks = 15");
        assert_eq!(parse(&text).unwrap_err().key, "template.height");
        let text = sample().replace("tracks = 16", "tracks = 17");
        assert_eq!(parse(&text).unwrap_err().key, "template.tracks");
        let text = sample().replace("tracks = 16", "tracks = 17").replace("height = 5.44", "height = 5.78");
        assert_eq!(parse(&text).unwrap().template.track_y(16), 5610);

        // a narrower pitch over the same tracks
        let text = sample().replace("track_pitch = 0.34", "track_pitch = 0.32");
        assert_eq!(parse(&text).unwrap_err().key, "template.height");
        let text = text.replace("height = 5.44", "height = 5.12");
        assert_eq!(parse(&text).unwrap_err().key, "template.first_track");
        let text = text.replace("first_track = 0.17", "first_track = 0.16");
        assert_eq!(parse(&text).unwrap().template.track_y(15), 4960);
    }

    #[test]
    fn the_first_track_is_half_a_pitch_up() {
        for first in ["0.165", "0.175", "0.005"] {
            let text = sample().replace("first_track = 0.17", &format!("first_track = {first}"));
            let error = parse(&text).unwrap_err();
            assert_eq!(error.key, "template.first_track", "{first}");
            assert!(error.message.contains("half of template.track_pitch, 0.34 um"), "{}", error.message);
        }
    }

    #[test]
    fn grid_limits() {
        assert_eq!(to_nm(0.17), Some(170));
        assert_eq!(to_nm(0.175), Some(175));
        assert_eq!(to_nm(0.172), None);
    }

    #[test]
    fn unreadable_file() {
        let error = Rules::load(Path::new("no/such/rules.toml")).unwrap_err();
        assert!(error.message.contains("cannot read"));
    }

    #[test]
    fn the_stated_numbers_are_read_in_si_units_and_bounded() {
        let rules = parse(&sample()).unwrap();
        for (line, key, value, most, field) in [
            ("load_per_drive_ff = 5", "stated.load_per_drive_ff", 5e-15, "1000", 1e-12),
            ("pair_skew_ps = 50", "stated.pair_skew_ps", 50e-12, "500", 500e-12),
        ] {
            let read = |rules: &Rules| if key.ends_with("_ff") { rules.load_per_drive } else { rules.pair_skew };
            assert!((read(&rules) - value).abs() < value * 1e-9, "{key}");
            let name = line.split(" = ").next().unwrap();
            let set = |value: &str| sample().replace(&format!("{line}\n"), &format!("{name} = {value}\n"));
            assert!((read(&parse(&set(most)).unwrap()) - field).abs() < field * 1e-9, "{key}");
            for garbled in ["0", "-5", &format!("{most}.5"), "\"5\"", "nan"] {
                assert_eq!(parse(&set(garbled)).unwrap_err().key, key, "{garbled}");
            }
            let missing = sample().replace(&format!("{line}\n"), "");
            assert_eq!(parse(&missing).unwrap_err().key, key);
        }
    }
}
