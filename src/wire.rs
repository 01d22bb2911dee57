use std::fs;
use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};

/// Routing metals by their LEF names, with the type and plane names of the Magic extraction
/// rules.
pub const LAYERS: &[(&str, &str, &str)] = &[
    ("Metal1", "allm1", "metal1"),
    ("Metal2", "allm2", "metal2"),
    ("Metal3", "allm3", "metal3"),
    ("Metal4", "allm4", "metal4"),
    ("Metal5", "allm5", "metal5"),
    ("TopMetal1", "allm6", "metal6"),
    ("TopMetal2", "allm7", "metal7"),
];

/// One metal layer: capacitance to substrate per area (F/um^2) and per edge length (F/um),
/// sheet resistance (ohm per square) where given, and the least drawn width (um).
#[derive(Debug, Clone, PartialEq)]
pub struct Layer {
    pub name: String,
    pub area: f64,
    pub fringe: f64,
    pub sheet: Option<f64>,
    pub min_width: f64,
}

/// A wire segment's plate and fringe capacitance (F) and its resistance (ohm) where known.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Segment {
    pub plate: f64,
    pub fringe: f64,
    pub resistance: Option<f64>,
}

impl Segment {
    pub fn capacitance(&self) -> f64 {
        self.plate + self.fringe
    }
}

/// Plate capacitance over the drawn area and fringe along both long edges. The ends add two
/// widths of fringe, under 0.05 percent of a segment a hundred widths long, and are left out as
/// the wire notes leave them out. A size that is not a finite positive number, and a segment
/// whose capacitance, resistance or count of squares overflows, are refused.
pub fn segment(area: f64, fringe: f64, sheet: Option<f64>, width: f64, length: f64) -> Result<Segment> {
    let size = format!("{} um by {} um", echo(width), echo(length));
    if !(width.is_finite() && length.is_finite()) {
        bail!("a segment needs a finite width and length, not {size}");
    }
    if !(width > 0.0 && length > 0.0) {
        bail!("a segment needs a positive width and length, not {size}");
    }
    let segment = Segment { plate: width * length * area, fringe: 2.0 * length * fringe, resistance: sheet.map(|sheet| sheet * length / width) };

    let mut values = vec![segment.plate, segment.fringe, segment.capacitance()];
    if let Some(resistance) = segment.resistance {
        values.extend([resistance, length / width]);
    }
    if values.iter().any(|value| !value.is_finite()) {
        bail!("the capacitance or resistance of a segment of {size} overflows or is not a number");
    }
    Ok(segment)
}

impl Layer {
    pub fn segment(&self, width: f64, length: f64) -> Result<Segment> {
        if width < self.min_width {
            bail!("{} is at least {} um wide, not {} um", self.name, self.min_width, echo(width));
        }
        segment(self.area, self.fringe, self.sheet, width, length)
    }
}

fn fixed(magnitude: f64) -> bool {
    magnitude == 0.0 || (1e-3..1e6).contains(&magnitude)
}

/// Fixed notation with `decimals` places for zero and for magnitudes from 1e-3 up to 1e6, and
/// otherwise a mantissa with three decimals and an exponent that is a multiple of three
/// (3.636e9, 1.000e300, 2.500e-6). A value that rounds up to 1e6 in fixed notation is written
/// as 1.000e6. Infinities and NaN are written as Rust writes them (inf, -inf, NaN).
pub fn engineering(value: f64, decimals: usize) -> String {
    if !value.is_finite() {
        return value.to_string();
    }
    if fixed(value.abs()) {
        let text = format!("{value:.decimals$}");
        if text.parse::<f64>().is_ok_and(|rounded| rounded.abs() < 1e6) {
            return text;
        }
    }

    let sign = if value < 0.0 { "-" } else { "" };
    let split = |text: &str| -> (String, i32) {
        let (digits, exponent) = text.split_once('e').expect("Rust writes an exponent");
        (digits.replace('.', ""), exponent.parse().expect("Rust writes a whole exponent"))
    };
    let (_, exponent) = split(&format!("{:e}", value.abs()));
    let group = exponent.div_euclid(3) * 3;
    let whole = (exponent - group) as usize + 1;
    let (digits, rounded) = split(&format!("{:.*e}", whole + 2, value.abs()));

    // rounding can carry into the next power of ten (999.9996e3 becomes 1.000e6)
    if rounded > exponent {
        let group = rounded.div_euclid(3) * 3;
        return format!("{sign}1{}.000e{group}", "0".repeat((rounded - group) as usize));
    }
    format!("{sign}{}.{}e{group}", &digits[..whole], &digits[whole..])
}

/// Widths, lengths and sheet resistances as Rust writes them, in engineering notation outside
/// the fixed range.
fn echo(value: f64) -> String {
    if value.is_finite() && fixed(value.abs()) {
        value.to_string()
    } else {
        engineering(value, 3)
    }
}

/// The text of `pincap wire`, with capacitance in fF and resistance in ohm.
pub fn report(layer: &Layer, width: f64, length: f64) -> Result<String> {
    let segment = layer.segment(width, length)?;
    let name = &layer.name;
    let mut text = format!("{name}, {} um by {} um\n", echo(width), echo(length));
    text += &format!("plate  {} fF ({} aF/um^2)\n", engineering(segment.plate * 1e15, 4), engineering(layer.area * 1e18, 3));
    text += &format!("fringe {} fF (2 edges, {} aF/um)\n", engineering(segment.fringe * 1e15, 4), engineering(layer.fringe * 1e18, 3));
    text += &format!("total  {} fF\n", engineering(segment.capacitance() * 1e15, 4));
    match (segment.resistance, layer.sheet) {
        (Some(resistance), Some(sheet)) => {
            text += &format!("resistance {} ohm ({} squares at {} ohm)\n", engineering(resistance, 2), engineering(length / width, 0), echo(sheet));
        }
        _ => text += &format!("resistance: the extraction rules give no sheet resistance for {name}\n"),
    }
    Ok(text)
}

/// Reads every routing metal from the kit's Magic extraction rules and the least widths from
/// its technology LEF.
pub fn read_layers(extract: &Path, lef: &Path) -> Result<Vec<Layer>> {
    let rules = fs::read_to_string(extract).with_context(|| format!("cannot read the extraction rules {}", extract.display()))?;
    let lef_text = fs::read_to_string(lef).with_context(|| format!("cannot read the technology LEF {}", lef.display()))?;
    let values = nominal_values(&rules).with_context(|| extract.display().to_string())?;
    LAYERS
        .iter()
        .map(|(name, kind, plane)| {
            let find = |keyword: &str, key: &str| -> Result<f64> {
                values
                    .iter()
                    .find(|(word, found, _, _)| word == keyword && found == key)
                    .map(|(_, _, value, _)| *value)
                    .ok_or_else(|| anyhow!("{}: no nominal {keyword} for {name} ({kind} {plane})", extract.display()))
            };
            let type_plane = format!("{kind} {plane}");
            Ok(Layer {
                name: name.to_string(),
                area: find("defaultareacap", &type_plane)? * 1e-18,
                fringe: find("defaultperimeter", &type_plane)? * 1e-18,
                // divide, because 18 * 1e-3 is 0.018000000000000002 and the wire report echoes the sheet
                sheet: find("resist", &format!("({kind})/{plane}")).ok().map(|milliohms| milliohms / 1000.0),
                min_width: lef_width(&lef_text, name).with_context(|| lef.display().to_string())?,
            })
        })
        .collect()
}

pub fn layer<'a>(layers: &'a [Layer], name: &str) -> Result<&'a Layer> {
    layers.iter().find(|layer| layer.name == name).ok_or_else(|| {
        let known: Vec<&str> = layers.iter().map(|layer| layer.name.as_str()).collect();
        anyhow!("layer {name} is not a routing metal of the kit ({})", known.join(", "))
    })
}

/// The `defaultareacap`, `defaultperimeter` and `resist` lines of the nominal variant of the
/// extract section, as keyword, layer key, value and line number. Magic writes a high and a
/// low block about 9 percent apart beside the nominal one, under other `variants` lines.
pub fn nominal_values(rules: &str) -> Result<Vec<(String, String, f64, usize)>> {
    let mut inside = false;
    let mut nominal = false;
    let mut values = Vec::new();
    for (index, raw) in rules.lines().enumerate() {
        let number = index + 1;
        let line = raw.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        if !inside {
            inside = line == "extract";
            continue;
        }
        if line == "end" {
            break;
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        match words[0] {
            "variants" => {
                let list = words[1..].join("");
                nominal = list == "*" || list.split(',').any(|variant| variant == "()");
            }
            "defaultareacap" | "defaultperimeter" if nominal => {
                let [keyword, kind, plane, value] = words[..] else {
                    bail!("line {number}: {line:?} is not KEYWORD TYPES PLANE VALUE");
                };
                let value: f64 = value.parse().map_err(|_| anyhow!("line {number}: {value:?} is not a number"))?;
                values.push((keyword.to_string(), format!("{kind} {plane}"), value, number));
            }
            "resist" if nominal && words.len() >= 3 && words[1].starts_with('(') => {
                let value: f64 = words[2].parse().map_err(|_| anyhow!("line {number}: {:?} is not a number", words[2]))?;
                values.push(("resist".to_string(), words[1].to_string(), value, number));
            }
            _ => {}
        }
    }
    if !inside {
        bail!("no extract section");
    }
    if values.is_empty() {
        bail!("the extract section has no nominal capacitance");
    }
    Ok(values)
}

/// The WIDTH of a routing layer in a technology LEF.
pub fn lef_width(lef: &str, layer: &str) -> Result<f64> {
    let mut inside = false;
    for (index, raw) in lef.lines().enumerate() {
        let words: Vec<&str> = raw.split_whitespace().collect();
        match words.as_slice() {
            ["LAYER", name, ..] => inside = *name == layer,
            ["END", name, ..] if *name == layer => inside = false,
            ["WIDTH", value, ..] if inside => {
                return value.parse().map_err(|_| anyhow!("line {}: WIDTH {value:?} of {layer} is not a number", index + 1));
            }
            _ => {}
        }
    }
    bail!("no WIDTH for layer {layer}")
}

#[cfg(test)]
mod tests {
    use super::*;

    const RULES: &str = "tech\nend\nextract\n style ngspice variants (),(hrhc)\nvariants (),(lvs)\n resist (allm2)/metal2 88\n\
        variants (hrhc)\n resist (allm2)/metal2 103\nvariants ()\n defaultareacap allm2 metal2 18.180\n defaultperimeter allm2 metal2 34.798\n\
        variants (hrhc)\n defaultareacap allm2 metal2 19.561\n defaultperimeter allm2 metal2 38.041\nend\n";

    #[test]
    fn the_nominal_block_is_read_and_the_others_left_out() {
        let values = nominal_values(RULES).unwrap();
        let get = |keyword: &str| values.iter().find(|(word, _, _, _)| word == keyword).map(|(_, _, value, _)| *value);
        assert_eq!(get("defaultareacap"), Some(18.180));
        assert_eq!(get("defaultperimeter"), Some(34.798));
        assert_eq!(get("resist"), Some(88.0));
        assert_eq!(values.len(), 3);
    }

    #[test]
    fn garbled_or_missing_rules_fail_with_the_line() {
        let garbled = RULES.replace("18.180", "18,180");
        let error = nominal_values(&garbled).unwrap_err().to_string();
        assert!(error.contains("line 10"), "{error}");
        assert!(nominal_values("tech\nend\n").is_err());
        assert!(lef_width("LAYER Metal2\n  WIDTH x ;\nEND Metal2\n", "Metal2").is_err());
        assert!(lef_width("LAYER Metal1\n  WIDTH 0.16 ;\nEND Metal1\n", "Metal2").is_err());
        assert_eq!(lef_width("LAYER Metal1\n  WIDTH 0.16 ;\nEND Metal1\nLAYER Metal2\n  WIDTH 0.20 ;\nEND Metal2\n", "Metal2").unwrap(), 0.20);
    }

    #[test]
    fn segments_refuse_narrow_or_empty_wires() {
        let layer = Layer { name: "Metal2".to_string(), area: 18.180e-18, fringe: 34.798e-18, sheet: Some(0.088), min_width: 0.2 };
        assert!(layer.segment(0.19, 10.0).is_err());
        assert!(layer.segment(0.2, 0.0).is_err());
        assert!(layer.segment(0.2, 10.0).is_ok());
    }

    #[test]
    fn segments_refuse_sizes_and_values_that_are_not_finite() {
        let metal2 = |width: f64, length: f64| segment(18.180e-18, 34.798e-18, Some(0.088), width, length);
        for (width, length, named) in [(0.2, f64::INFINITY, "inf"), (0.2, f64::NEG_INFINITY, "-inf"), (f64::NAN, 10.0, "NaN")] {
            let error = metal2(width, length).unwrap_err().to_string();
            assert!(error.contains("finite") && error.contains(named), "{error}");
        }

        // the count of squares alone overflows past a length of 1.8e298 um at 1e-10 um wide
        let error = metal2(1e-10, 1e299).unwrap_err().to_string();
        assert!(error.contains("overflows") && error.contains("100.000e297 um"), "{error}");
        assert!(metal2(1e-10, 1e298).is_ok());
        assert!(segment(18.180e-18, 34.798e-18, None, 1e-10, 1e299).is_ok());
    }

    #[test]
    fn reports_without_a_sheet_or_with_a_garbled_layer() {
        let layer = Layer { name: "Metal2".to_string(), area: 18.180e-18, fringe: 34.798e-18, sheet: None, min_width: 0.2 };
        let text = report(&layer, 0.2, 50.0).unwrap();
        assert!(text.ends_with("total  3.6616 fF\nresistance: the extraction rules give no sheet resistance for Metal2\n"), "{text}");

        let garbled = Layer { area: f64::NAN, ..layer };
        let error = report(&garbled, 0.2, 50.0).unwrap_err().to_string();
        assert!(error.contains("not a number"), "{error}");
    }

    #[test]
    fn engineering_notation_outside_the_fixed_range() {
        let cases = [
            (999999.9, 4, "999999.9000"),
            (999999.4, 0, "999999"),
            (999999.5, 0, "1.000e6"),
            (1e6, 4, "1.000e6"),
            (1e6, 0, "1.000e6"),
            (12345678.0, 4, "12.346e6"),
            (3.636e9, 4, "3.636e9"),
            (1e300, 3, "1.000e300"),
            (f64::MAX, 4, "179.769e306"),
            (1e-3, 4, "0.0010"),
            (1e-3, 3, "0.001"),
            (0.000999, 4, "999.000e-6"),
            (0.0009999996, 4, "1.000e-3"),
            (0.0005, 4, "500.000e-6"),
            (2.5e-6, 2, "2.500e-6"),
            (99.99996e6, 4, "100.000e6"),
            (5e-324, 4, "4.941e-324"),
            (-2.5e-6, 4, "-2.500e-6"),
            (-42.0, 4, "-42.0000"),
            (-1e300, 4, "-1.000e300"),
            (0.0, 4, "0.0000"),
            (0.0, 0, "0"),
            (f64::INFINITY, 4, "inf"),
            (f64::NEG_INFINITY, 4, "-inf"),
            (f64::NAN, 4, "NaN"),
        ];
        for (value, decimals, expected) in cases {
            assert_eq!(engineering(value, decimals), expected, "{value:e} to {decimals} decimals");
        }
    }
}
