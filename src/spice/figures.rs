//! Figures that a deck prints as `name = number`.

use std::collections::BTreeMap;

/// Every figure of a run, in the order printed. A name printed twice keeps every value.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Figures {
    values: BTreeMap<String, Vec<f64>>,
}

fn is_name(text: &str) -> bool {
    let mut chars = text.chars();
    matches!(chars.next(), Some(c) if c.is_ascii_alphabetic() || c == '_')
        && chars.all(|c| c.is_ascii_alphanumeric() || c == '_' || c == '.')
}

impl Figures {
    /// Reads every `name = value` line of ngspice's output. A line of that shape whose value is
    /// not a finite number is an error, so a failed measurement never reads as a figure.
    pub fn parse(output: &str) -> Result<Figures, String> {
        let mut figures = Figures::default();
        for (number, line) in output.lines().enumerate() {
            let Some((name, value)) = line.split_once('=') else {
                continue;
            };
            let name = name.trim();
            let value = value.trim();
            if !is_name(name) || value.is_empty() || value.contains(char::is_whitespace) {
                continue;
            }
            let parsed: f64 = value
                .parse()
                .map_err(|_| format!("line {}: '{}' is not a number for {name}", number + 1, value))?;
            if !parsed.is_finite() {
                return Err(format!("line {}: {name} = {value} is not finite", number + 1));
            }
            figures.values.entry(name.to_string()).or_default().push(parsed);
        }
        Ok(figures)
    }

    /// The single value printed under a name.
    pub fn get(&self, name: &str) -> Result<f64, String> {
        match self.values.get(name).map(|v| v.as_slice()) {
            None | Some([]) => Err(format!("no figure '{name}' was printed")),
            Some([value]) => Ok(*value),
            Some(values) => Err(format!("'{name}' was printed {} times", values.len())),
        }
    }

    /// Every value printed under a name.
    pub fn all(&self, name: &str) -> &[f64] {
        self.values.get(name).map(|v| v.as_slice()).unwrap_or(&[])
    }

    pub fn names(&self) -> impl Iterator<Item = &String> {
        self.values.keys()
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const OUTPUT: &str = "\
Circuit: * switch supply
doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 401
idd_ua = 9.876500e-01
vs_end              =  1.799993e+00
Note: a line = with spaces is not a figure
";

    #[test]
    fn reads_printed_figures() {
        let figures = Figures::parse(OUTPUT).unwrap();
        assert_eq!(figures.get("idd_ua").unwrap(), 0.98765);
        assert_eq!(figures.get("vs_end").unwrap(), 1.799993);
        assert!(figures.get("TEMP").is_err());
    }

    #[test]
    fn missing_figure_fails() {
        let figures = Figures::parse(OUTPUT).unwrap();
        let error = figures.get("resolution_na").unwrap_err();
        assert!(error.contains("resolution_na"), "{error}");
    }

    #[test]
    fn garbled_value_fails() {
        assert!(Figures::parse("idd_ua = 1.2.3e-6\n").is_err());
        assert!(Figures::parse("idd_ua = nan\n").is_err());
        assert!(Figures::parse("idd_ua = inf\n").is_err());
        assert!(Figures::parse("idd_ua = failed\n").is_err());
    }

    #[test]
    fn repeated_name_is_not_a_single_figure() {
        let figures = Figures::parse("gain = 8.1\ngain = 7.9\n").unwrap();
        assert!(figures.get("gain").is_err());
        assert_eq!(figures.all("gain"), &[8.1, 7.9]);
    }
}
