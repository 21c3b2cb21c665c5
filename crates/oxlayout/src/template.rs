use oxrules::{Rules, RulesError};

/// A kit rule that the template's fixed geometry breaks under the rule file's values.
#[derive(Clone, Debug, PartialEq)]
pub struct TemplateError {
    pub rule: String,
    pub message: String,
}

impl std::fmt::Display for TemplateError {
    fn fmt(&self, f: &mut std::fmt::Formatter) -> std::fmt::Result {
        write!(f, "the template breaks {}: {}", self.rule, self.message)
    }
}

fn at_least(rule: &str, found: i64, needed: i64, what: &str) -> Result<(), TemplateError> {
    if found < needed {
        return Err(TemplateError { rule: rule.to_string(), message: format!("{what} is {found} nm, the rule needs {needed} nm") });
    }
    Ok(())
}

fn value(rules: &Rules, name: &str) -> Result<i64, TemplateError> {
    rules.rule(name).map_err(|e: RulesError| TemplateError { rule: name.to_string(), message: e.to_string() })
}

/// Checks the spacings that the generator takes for granted: contacts on every track, wires on
/// neighbouring columns and tracks, via landings, and the smallest pieces of li1 and met1.
pub fn check(rules: &Rules) -> Result<(), TemplateError> {
    let template = &rules.template;
    let get = |name: &str| value(rules, name);
    let cut = get("licon.1")?;
    let mcon = get("ct.1")?;
    let li_width = get("li.1")?;
    let m1_width = get("m1.1")?;
    let landing_x = mcon + 2 * get("m1.5")?;
    let landing_y = mcon + 2 * get("m1.4")?;
    let pitch = template.column_pitch;
    let track = template.track_pitch;

    at_least("poly.1a", rules.devices.length, get("poly.1a")?, "the gate length")?;
    at_least(
        "poly.7",
        pitch / 2 - rules.devices.length / 2 + cut / 2 + get("licon.5a")?,
        get("poly.7")?,
        "the diffusion beyond the outer gate",
    )?;
    at_least("licon.2", track - cut, get("licon.2")?, "the gap between contacts on neighbouring tracks")?;
    at_least("ct.2", pitch - mcon, get("ct.2")?, "the gap between vias on neighbouring columns")?;
    at_least("li.3", track - li_width, get("li.3")?, "the gap between li1 wires on neighbouring tracks")?;
    at_least("m1.2", track - m1_width, get("m1.2")?, "the gap between met1 wires on neighbouring tracks")?;
    at_least("m1.2", track - landing_y / 2 - m1_width / 2, get("m1.2")?, "the gap from a via landing to a met1 wire on the next track")?;
    at_least("m1.2", pitch - landing_x, get("m1.2")?, "the gap between via landings on neighbouring columns")?;

    // the smallest met1 piece is two landings one track apart
    at_least("m1.6", landing_x * (track + landing_y), get("m1.6")?, "the area, in nm^2, of the smallest met1 piece")?;
    // and the smallest li1 piece is the pad over a poly contact
    at_least("li.6", (cut + 2 * get("li.5")?) * li_width, get("li.6")?, "the area, in nm^2, of a poly contact's li1 pad")?;

    let rail_half = template.rail_width / 2;
    let first_met1 = (0..template.tracks).find(|t| !template.met1_off_tracks.contains(t));
    if let Some(first) = first_met1 {
        at_least(
            "m1.2",
            template.track_y(first) - landing_y / 2 - rail_half,
            get("m1.2")?,
            "the gap from the rail to a landing on the lowest met1 track",
        )?;
    }
    at_least("nwell.1", template.height - template.well_edge, get("nwell.1")?, "the n-well height")?;
    at_least("lvtn.2", template.site_width, get("lvtn.2")?, "the gap across a tap between threshold implants")?;
    at_least("difftap.1", cut, get("difftap.1")?, "the tap width")?;

    // Where two taps meet at a corner across a rail, the bands of the two rows are all the
    // implant there is, and they also set the gap between the taps' own implants.
    let strip = 2 * template.implant_band;
    at_least("nsd.1", strip, get("nsd.1")?, "the nsdm strip of two ground bands")?;
    at_least("psd.1", strip, get("psd.1")?, "the psdm strip of two power bands")?;
    at_least("lvtn.1a", strip, get("lvtn.1a")?, "the lvtn strip of two ground bands")?;
    at_least("npc.1", cut + 2 * get("licon.15")?, get("npc.1")?, "the npc width")?;
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::Path;

    fn rules_with(replace: &str, with: &str) -> Rules {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../rules/sky130_ox16.toml");
        let text = std::fs::read_to_string(path).unwrap();
        assert!(text.contains(replace), "{replace}");
        let folder = std::env::temp_dir().join(format!("oxlayout-template-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        // one file per edit, because the tests run in parallel and share the folder
        let name: String =
            format!("{replace}-{with}").chars().map(|c| if c.is_ascii_alphanumeric() || c == '.' || c == '-' { c } else { '_' }).collect();
        let file = folder.join(format!("{name}.toml"));
        std::fs::write(&file, text.replace(replace, with)).unwrap();
        Rules::load(&file).unwrap()
    }

    #[test]
    fn the_template_holds() {
        check(&rules_with("kit", "kit")).unwrap();
    }

    #[test]
    fn one_step_past_each_limit_fails() {
        for (line, past) in [
            ("\"licon.2\" = 0.17", "\"licon.2\" = 0.175"),
            ("\"poly.7\" = 0.25", "\"poly.7\" = 0.285"),
            ("\"ct.2\" = 0.19", "\"ct.2\" = 0.295"),
            ("\"li.3\" = 0.17", "\"li.3\" = 0.175"),
            ("\"m1.6\" = 0.083", "\"m1.6\" = 0.166"),
            ("\"nwell.1\" = 0.84", "\"nwell.1\" = 2.725"),
            ("\"npc.1\" = 0.27", "\"npc.1\" = 0.375"),
            ("\"li.6\" = 0.0561", "\"li.6\" = 0.0562"),
            ("\"nsd.1\" = 0.38", "\"nsd.1\" = 0.385"),
            ("\"psd.1\" = 0.38", "\"psd.1\" = 0.385"),
            ("\"lvtn.1a\" = 0.38", "\"lvtn.1a\" = 0.385"),
        ] {
            let error = check(&rules_with(line, past)).unwrap_err();
            let rule = line.split('"').nth(1).unwrap();
            assert_eq!(error.rule, rule, "{past}");
        }
    }

    #[test]
    fn exactly_at_each_limit_holds() {
        for (line, at) in [
            ("\"poly.7\" = 0.25", "\"poly.7\" = 0.28"),
            ("\"ct.2\" = 0.19", "\"ct.2\" = 0.29"),
            ("\"nwell.1\" = 0.84", "\"nwell.1\" = 2.72"),
            ("\"npc.1\" = 0.27", "\"npc.1\" = 0.37"),
        ] {
            check(&rules_with(line, at)).unwrap();
        }
    }

    #[test]
    fn implant_band_limits() {
        let error = check(&rules_with("implant_band = 0.19", "implant_band = 0.185")).unwrap_err();
        assert_eq!(error.rule, "nsd.1");
        check(&rules_with("implant_band = 0.19", "implant_band = 0.25")).unwrap();

        // the rule file's own band is exactly at the implant and lvtn widths
        let rules = rules_with("implant_band = 0.19", "implant_band = 0.19");
        for rule in ["nsd.1", "psd.1", "lvtn.1a"] {
            assert_eq!(2 * rules.template.implant_band, rules.rule(rule).unwrap(), "{rule}");
        }
        check(&rules).unwrap();
    }
}
