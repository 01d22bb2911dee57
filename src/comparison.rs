use anyhow::{anyhow, bail, Result};

use crate::bounds::CAPACITANCE;

/// One comparison of a model figure with its direct run.
#[derive(Debug, Clone, PartialEq)]
pub struct Comparison {
    pub quantity: String,
    pub item: String,
    pub model: f64,
    pub direct: f64,
}

impl Comparison {
    pub fn ratio(&self) -> f64 {
        CAPACITANCE.ratio(self.model, self.direct)
    }

    pub fn error_percent(&self) -> f64 {
        100.0 * (self.model - self.direct) / self.direct
    }
}

const COMPARISONS_HEADER: &str = "quantity,model_ff,direct_ff,item";

/// The last line of the verify file, which gives its row count so that a file cut short is
/// refused.
const COUNT_PREFIX: &str = "# rows ";

/// Every comparison of a verify run, one a line, the item last because it may hold commas, and
/// a closing line with the row count.
pub fn comparisons_csv(comparisons: &[Comparison]) -> String {
    let mut out = format!("{COMPARISONS_HEADER}\n");
    for comparison in comparisons {
        out.push_str(&format!("{},{:e},{:e},{}\n", comparison.quantity, comparison.model * 1e15, comparison.direct * 1e15, comparison.item));
    }
    out.push_str(&format!("{COUNT_PREFIX}{}\n", comparisons.len()));
    out
}

pub fn comparisons_from_csv(text: &str) -> Result<Vec<Comparison>> {
    let mut lines = text.lines();
    if lines.next() != Some(COMPARISONS_HEADER) {
        bail!("the verify comparisons have no header line");
    }
    let Some(rows) = text.strip_suffix('\n').and_then(|body| body.lines().last()).and_then(|last| last.strip_prefix(COUNT_PREFIX)) else {
        bail!("the verify comparisons end without their row count line ({COUNT_PREFIX}N), so the file was cut short: run pincap verify again");
    };
    let count: usize = rows.parse().map_err(|_| anyhow!("the verify comparisons' count line {:?} holds no count", format!("{COUNT_PREFIX}{rows}")))?;
    let lines: Vec<&str> = lines.collect();
    let lines = &lines[..lines.len() - 1];
    if lines.len() != count {
        bail!("the verify comparisons hold {} rows, but their count line says {count}: run pincap verify again", lines.len());
    }
    let mut comparisons = Vec::new();
    for (index, line) in lines.iter().enumerate() {
        let fields: Vec<&str> = line.splitn(4, ',').collect();
        let number = |text: &str| -> Result<f64> {
            text.parse::<f64>().ok().filter(|value| value.is_finite()).ok_or_else(|| anyhow!("verify comparisons line {}: {text:?} is not a number", index + 2))
        };
        let [quantity, model, direct, item] = fields.as_slice() else {
            bail!("verify comparisons line {}: {} fields", index + 2, fields.len());
        };
        if quantity.is_empty() || item.is_empty() {
            bail!("verify comparisons line {}: an empty field", index + 2);
        }
        comparisons.push(Comparison { quantity: quantity.to_string(), item: item.to_string(), model: number(model)? * 1e-15, direct: number(direct)? * 1e-15 });
    }
    if comparisons.is_empty() {
        bail!("the verify comparisons hold no line");
    }
    Ok(comparisons)
}

/// The comparison with the greatest miss; the first of equal ones.
pub fn worst(comparisons: &[Comparison]) -> Option<&Comparison> {
    let mut worst: Option<&Comparison> = None;
    for comparison in comparisons {
        if worst.is_none_or(|best| comparison.ratio() > best.ratio()) {
            worst = Some(comparison);
        }
    }
    worst
}

pub fn median(values: &[f64]) -> Option<f64> {
    if values.is_empty() || values.iter().any(|value| !value.is_finite()) {
        return None;
    }
    let mut sorted = values.to_vec();
    sorted.sort_by(f64::total_cmp);
    let middle = sorted.len() / 2;
    Some(if sorted.len() % 2 == 1 { sorted[middle] } else { 0.5 * (sorted[middle - 1] + sorted[middle]) })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn comparison(item: &str, model: f64, direct: f64) -> Comparison {
        Comparison { quantity: "c_ramp".to_string(), item: item.to_string(), model, direct }
    }

    #[test]
    fn comparisons_read_back_and_garbled_lines_fail() {
        let comparisons = vec![comparison("sg13g2_nor3_2/C/rise/A=0 B=0 at 0.15 ns, 0.015 pF", 6.5441e-15, 6.6006e-15), comparison("sg13g2_inv_1/A", 3.1e-15, 3.2e-15)];
        let text = comparisons_csv(&comparisons);
        let back = comparisons_from_csv(&text).unwrap();
        assert_eq!(back.len(), 2);
        assert_eq!(back[0].item, comparisons[0].item);
        assert!((back[0].model - 6.5441e-15).abs() < 1e-24 && (back[1].direct - 3.2e-15).abs() < 1e-24);
        assert!(comparisons_from_csv(&text.replacen("quantity", "kind", 1)).is_err());
        assert!(comparisons_from_csv(&text.replacen("6.5441e0", "x", 1)).is_err());
        assert!(comparisons_from_csv(&text.replacen("sg13g2_inv_1/A\n", "sg13g2_inv_1/A\nbad\n", 1)).is_err());
        assert!(comparisons_from_csv("quantity,model_ff,direct_ff,item\n# rows 0\n").is_err());
    }

    #[test]
    fn a_file_cut_short_or_with_another_count_is_refused_and_a_whole_one_read() {
        let comparisons = vec![comparison("sg13g2_nor3_2/C", 6.5e-15, 6.6e-15), comparison("sg13g2_inv_1/A", 3.1e-15, 3.2e-15)];
        let text = comparisons_csv(&comparisons);
        assert!(text.ends_with("\n# rows 2\n"), "{text}");
        assert_eq!(comparisons_from_csv(&text).unwrap().len(), 2);

        // cut in the middle of the second row, and after it
        let cut = &text[..text.find("sg13g2_inv_1").unwrap() - 10];
        let message = comparisons_from_csv(cut).unwrap_err().to_string();
        assert!(message.contains("without their row count line"), "{message}");
        let cut = &text[..text.find("# rows").unwrap()];
        assert!(comparisons_from_csv(cut).unwrap_err().to_string().contains("without their row count line"));
        // the count line cut, or one row fewer than it says
        assert!(comparisons_from_csv(&text[..text.len() - 1]).is_err());
        let short = text.replacen(&text.lines().nth(1).unwrap().to_string(), "", 1).replacen("\n\n", "\n", 1);
        let message = comparisons_from_csv(&short).unwrap_err().to_string();
        assert!(message.contains("hold 1 rows, but their count line says 2"), "{message}");
        let message = comparisons_from_csv(&text.replace("# rows 2", "# rows 3")).unwrap_err().to_string();
        assert!(message.contains("says 3"), "{message}");
        assert!(comparisons_from_csv(&text.replace("# rows 2", "# rows two")).is_err());
    }

    #[test]
    fn worst_is_found_in_either_order() {
        let small = comparison("small", 4.1e-15, 4.0e-15);
        let large = comparison("large", 4.5e-15, 4.0e-15);
        assert_eq!(worst(&[small.clone(), large.clone()]).unwrap().item, "large");
        assert_eq!(worst(&[large, small]).unwrap().item, "large");
        assert!(worst(&[]).is_none());
    }

    #[test]
    fn median_of_odd_and_even_counts() {
        assert_eq!(median(&[0.3, 0.1, 0.2]), Some(0.2));
        assert_eq!(median(&[0.4, 0.1, 0.2, 0.3]), Some(0.25));
        assert_eq!(median(&[]), None);
        assert_eq!(median(&[f64::NAN]), None);
    }
}
