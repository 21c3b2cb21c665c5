use std::collections::BTreeMap;

use crate::logic::Expr;

/// Inputs that switch together: a pin with its complement (dual rail), or a pin alone.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Group {
    pub pin: String,
    pub complement: Option<String>,
}

impl Group {
    /// Each pin of the group with its level when the group is at `value`.
    pub fn levels(&self, value: bool) -> Vec<(String, bool)> {
        let mut out = vec![(self.pin.clone(), value)];
        if let Some(complement) = &self.complement {
            out.push((complement.clone(), !value));
        }
        out
    }
}

/// The other groups' values while one group switches, by each group's first pin.
pub type State = BTreeMap<String, bool>;

/// One timing arc: the pin it is related to, the output, its sense and the side states in
/// which the related pin moves the output.
#[derive(Clone, Debug, PartialEq)]
pub struct Arc {
    pub related: String,
    pub output: String,
    pub positive: bool,
    pub group: usize,
    pub states: Vec<State>,
    /// Liberty's `when`, for a dual-rail pin, whose arcs are told apart by the other pairs
    pub when: Option<String>,
    /// the other pin of a dual-rail pair, timed with the same tables and the opposite sense
    pub partner: Option<String>,
}

impl Arc {
    /// The pins that time the arc, each with its sense: the related pin, then the dual-rail
    /// partner with the opposite sense.
    pub fn timed_from(&self) -> Vec<(&str, bool)> {
        let mut out = vec![(self.related.as_str(), self.positive)];
        if let Some(partner) = &self.partner {
            out.push((partner.as_str(), !self.positive));
        }
        out
    }
}

/// Every legal input vector, as values of the groups in order.
pub fn vectors(groups: &[Group]) -> Vec<Vec<bool>> {
    (0..1usize << groups.len()).map(|bits| (0..groups.len()).map(|g| bits >> (groups.len() - 1 - g) & 1 == 1).collect()).collect()
}

/// The pins' levels for group values.
pub fn pin_levels(groups: &[Group], values: &[bool]) -> BTreeMap<String, bool> {
    groups.iter().zip(values).flat_map(|(group, value)| group.levels(*value)).collect()
}

fn literal(group: &Group, value: bool) -> String {
    match (&group.complement, value) {
        (_, true) => group.pin.clone(),
        (Some(complement), false) => complement.clone(),
        (None, false) => format!("!{}", group.pin),
    }
}

/// A condition over the side groups, as Liberty writes it.
pub fn condition(groups: &[Group], state: &State) -> String {
    groups.iter().filter_map(|group| state.get(&group.pin).map(|value| literal(group, *value))).collect::<Vec<_>>().join(" & ")
}

/// Every arc of a cell. An output that follows a group's first pin is positive in that pin;
/// one that opposes it is positive in the complement where there is one, else negative in
/// the pin. A dual-rail output waits for both pins of the pair, so the arc names the other pin
/// as its partner.
pub fn arcs(groups: &[Group], outputs: &[(String, Expr)]) -> Result<Vec<Arc>, String> {
    let mut out: Vec<Arc> = Vec::new();
    for (index, group) in groups.iter().enumerate() {
        let others: Vec<&Group> = groups.iter().enumerate().filter(|(i, _)| *i != index).map(|(_, g)| g).collect();
        for bits in 0..1usize << others.len() {
            let state: State = others.iter().enumerate().map(|(i, g)| (g.pin.clone(), bits >> (others.len() - 1 - i) & 1 == 1)).collect();
            for (output, function) in outputs {
                let level = |value: bool| -> Result<bool, String> {
                    let mut pins: BTreeMap<String, bool> = BTreeMap::new();
                    for other in &others {
                        pins.extend(other.levels(state[&other.pin]));
                    }
                    pins.extend(group.levels(value));
                    function.eval(&pins).map_err(|e| format!("output {output}: {e}"))
                };
                let (low, high) = (level(false)?, level(true)?);
                if low == high {
                    continue;
                }
                let follows = high;
                let (related, positive) = match (&group.complement, follows) {
                    (_, true) => (group.pin.clone(), true),
                    (Some(complement), false) => (complement.clone(), true),
                    (None, false) => (group.pin.clone(), false),
                };
                match out.iter_mut().find(|a| a.related == related && a.output == *output && a.positive == positive) {
                    Some(arc) => arc.states.push(state.clone()),
                    None => {
                        let partner = group.complement.as_ref().map(|c| if related == group.pin { c.clone() } else { group.pin.clone() });
                        out.push(Arc {
                            related,
                            output: output.clone(),
                            positive,
                            group: index,
                            states: vec![state.clone()],
                            when: None,
                            partner,
                        })
                    }
                }
            }
        }
    }
    for arc in &mut out {
        if groups[arc.group].complement.is_some() && !arc.states.is_empty() && !arc.states[0].is_empty() {
            let terms: Vec<String> = arc.states.iter().map(|state| condition(groups, state)).collect();
            arc.when = Some(if terms.len() == 1 {
                terms[0].clone()
            } else {
                terms.iter().map(|t| format!("({t})")).collect::<Vec<_>>().join(" | ")
            });
        }
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::logic::functions;

    fn single(pin: &str) -> Group {
        Group { pin: pin.into(), complement: None }
    }

    fn pair(pin: &str, complement: &str) -> Group {
        Group { pin: pin.into(), complement: Some(complement.into()) }
    }

    #[test]
    fn an_inverter_has_one_negative_arc() {
        let arcs = arcs(&[single("A")], &functions("Y = !A").unwrap()).unwrap();
        assert_eq!(arcs.len(), 1);
        assert_eq!((arcs[0].related.as_str(), arcs[0].positive, arcs[0].when.clone()), ("A", false, None));
        assert_eq!(arcs[0].partner, None);
        assert_eq!(arcs[0].timed_from(), [("A", false)]);
    }

    #[test]
    fn a_nand_sees_each_input_when_the_other_is_high() {
        let arcs = arcs(&[single("A"), single("B")], &functions("Y = !(A & B)").unwrap()).unwrap();
        assert_eq!(arcs.len(), 2);
        assert_eq!(arcs[0].states, vec![State::from([("B".to_string(), true)])]);
    }

    #[test]
    fn the_xor_is_positive_in_every_pin_with_a_when() {
        let groups = [pair("A", "AN"), pair("B", "BN")];
        let arcs = arcs(&groups, &functions("Q = (A & BN) | (AN & B), QN = (A & B) | (AN & BN)").unwrap()).unwrap();
        assert_eq!(arcs.len(), 8);
        assert!(arcs.iter().all(|a| a.positive && a.states.len() == 1));
        let find = |related: &str, output: &str| arcs.iter().find(|a| a.related == related && a.output == output).unwrap().when.clone();
        assert_eq!(find("A", "Q"), Some("BN".into()));
        assert_eq!(find("AN", "Q"), Some("B".into()));
        assert_eq!(find("B", "Q"), Some("AN".into()));
        assert_eq!(find("BN", "QN"), Some("AN".into()));
        let partner =
            |related: &str, output: &str| arcs.iter().find(|a| a.related == related && a.output == output).unwrap().partner.clone();
        assert_eq!(partner("A", "Q"), Some("AN".into()));
        assert_eq!(partner("AN", "Q"), Some("A".into()));
        assert_eq!(partner("BN", "QN"), Some("B".into()));
        let a_to_q = arcs.iter().find(|a| a.related == "A" && a.output == "Q").unwrap();
        assert_eq!(a_to_q.timed_from(), [("A", true), ("AN", false)]);
    }

    #[test]
    fn legal_vectors_hold_complements() {
        let groups = [pair("A", "AN"), single("S")];
        let all = vectors(&groups);
        assert_eq!(all.len(), 4);
        let levels = pin_levels(&groups, &all[2]);
        assert_eq!(levels["A"], true);
        assert_eq!(levels["AN"], false);
        assert_eq!(levels["S"], false);
    }
}
