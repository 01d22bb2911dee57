use std::collections::BTreeMap;

use anyhow::{bail, Result};

pub type Vars = BTreeMap<String, String>;

pub const NLDM: Template = Template { name: "nldm.sp", text: include_str!("../decks/nldm.sp") };
pub const C_RAMP: Template = Template { name: "c_ramp.sp", text: include_str!("../decks/c_ramp.sp") };
pub const C_AFTER: Template = Template { name: "c_after.sp", text: include_str!("../decks/c_after.sp") };
pub const REFERENCE: Template = Template { name: "reference.sp", text: include_str!("../decks/reference.sp") };
pub const REFERENCE_LIGHT: Template = Template { name: "reference_light.sp", text: include_str!("../decks/reference_light.sp") };
pub const DIRECT_CAP: Template = Template { name: "direct_cap.sp", text: include_str!("../decks/direct_cap.sp") };
pub const C_HELD: Template = Template { name: "c_held.sp", text: include_str!("../decks/c_held.sp") };
pub const CV: Template = Template { name: "cv.sp", text: include_str!("../decks/cv.sp") };
pub const DIRECT_CV: Template = Template { name: "direct_cv.sp", text: include_str!("../decks/direct_cv.sp") };
pub const DIRECT_STATES: Template = Template { name: "direct_states.sp", text: include_str!("../decks/direct_states.sp") };
pub const RING: Template = Template { name: "ring.sp", text: include_str!("../decks/ring.sp") };
pub const THREE_STATE_DISABLE: Template = Template { name: "three_state_disable.sp", text: include_str!("../decks/three_state_disable.sp") };
pub const DIRECT_THREE_STATE: Template = Template { name: "direct_three_state.sp", text: include_str!("../decks/direct_three_state.sp") };
pub const DIRECT_THREE_STATE_ARC: Template = Template { name: "direct_three_state_arc.sp", text: include_str!("../decks/direct_three_state_arc.sp") };
pub const C_THREE_STATE: Template = Template { name: "c_three_state.sp", text: include_str!("../decks/c_three_state.sp") };

const POINT_BEGIN: &str = "*@point";
const POINT_END: &str = "*@end";

/// A deck template from decks/: `{{name}}` fields, and an optional block between
/// `*@point` and `*@end` lines that is written once for each point.
#[derive(Debug, Clone, Copy)]
pub struct Template {
    pub name: &'static str,
    pub text: &'static str,
}

impl Template {
    pub fn render(&self, globals: &Vars, points: &[Vars]) -> Result<String> {
        let lines: Vec<&str> = self.text.lines().collect();
        let begin = lines.iter().position(|line| line.trim() == POINT_BEGIN);
        let end = lines.iter().position(|line| line.trim() == POINT_END);

        let mut out = String::new();
        match (begin, end) {
            (None, None) => {
                if !points.is_empty() {
                    bail!("deck {} has no point block", self.name);
                }
                out.push_str(&fill(self.name, self.text, globals, None)?);
            }
            (Some(begin), Some(end)) if begin < end => {
                if points.is_empty() {
                    bail!("deck {} needs at least one point", self.name);
                }
                let head = lines[..begin].join("\n") + "\n";
                let block = lines[begin + 1..end].join("\n") + "\n";
                let tail = lines[end + 1..].join("\n") + "\n";
                out.push_str(&fill(self.name, &head, globals, None)?);
                for point in points {
                    out.push_str(&fill(self.name, &block, globals, Some(point))?);
                }
                out.push_str(&fill(self.name, &tail, globals, None)?);
            }
            _ => bail!("deck {} has an unmatched point block", self.name),
        }
        Ok(out)
    }
}

fn fill(deck: &str, text: &str, globals: &Vars, point: Option<&Vars>) -> Result<String> {
    let mut out = String::with_capacity(text.len());
    let mut rest = text;
    while let Some(start) = rest.find("{{") {
        out.push_str(&rest[..start]);
        let Some(length) = rest[start + 2..].find("}}") else {
            bail!("deck {deck}: unclosed field after {:?}", &rest[start..rest.len().min(start + 20)]);
        };
        let key = rest[start + 2..start + 2 + length].trim();
        let value = point.and_then(|vars| vars.get(key)).or_else(|| globals.get(key));
        match value {
            Some(value) => out.push_str(value),
            None => bail!("deck {deck}: no value for field {{{{{key}}}}}"),
        }
        rest = &rest[start + 2 + length + 2..];
    }
    out.push_str(rest);
    Ok(out)
}

/// Deck fields from name and value pairs.
pub fn vars<const N: usize>(pairs: [(&str, String); N]) -> Vars {
    pairs.into_iter().map(|(key, value)| (key.to_string(), value)).collect()
}

/// A time or capacitance in SPICE form with an exponent, exact enough for a cache key.
pub fn spice(value: f64) -> String {
    format!("{value:.6e}")
}

#[cfg(test)]
mod tests {
    use super::*;

    const SMALL: Template = Template {
        name: "small.sp",
        text: "title {{cell}}\n.control\n*@point\nmeas x_{{index}} at={{time}}\n*@end\n.endc\n",
    };

    fn vars(pairs: &[(&str, &str)]) -> Vars {
        pairs.iter().map(|(key, value)| (key.to_string(), value.to_string())).collect()
    }

    #[test]
    fn points_repeat_in_order() {
        let deck = SMALL
            .render(&vars(&[("cell", "inv")]), &[vars(&[("index", "0"), ("time", "1n")]), vars(&[("index", "1"), ("time", "2n")])])
            .unwrap();
        assert_eq!(deck, "title inv\n.control\nmeas x_0 at=1n\nmeas x_1 at=2n\n.endc\n");
    }

    #[test]
    fn missing_field_fails() {
        let error = SMALL.render(&vars(&[("cell", "inv")]), &[vars(&[("index", "0")])]).unwrap_err();
        assert!(error.to_string().contains("time"), "{error}");
        assert!(SMALL.render(&vars(&[("cell", "inv")]), &[]).is_err());
    }

    #[test]
    fn shipped_templates_have_title_lines() {
        for template in [NLDM, C_RAMP, C_AFTER, REFERENCE, REFERENCE_LIGHT, DIRECT_CAP, C_HELD, CV, DIRECT_CV, DIRECT_STATES, C_THREE_STATE, THREE_STATE_DISABLE, DIRECT_THREE_STATE, DIRECT_THREE_STATE_ARC] {
            let first = template.text.lines().next().unwrap_or("");
            assert!(!first.trim().is_empty() && !first.starts_with('.'), "{} has no title line", template.name);
            // ngspice starts two model threads unless told otherwise
            assert!(template.text.contains("num_threads=1"), "{} does not hold ngspice to one thread", template.name);
        }
    }
}
