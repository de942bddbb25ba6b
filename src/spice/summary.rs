//! Statistics of figures over the runs of a study. Each run is a folder whose `figures.txt` holds
//! what the measurements printed for it, as `name = value` lines.

use std::path::{Path, PathBuf};

use super::figures::Figures;

/// A figure to summarise and the limit it is held to.
#[derive(Clone, Debug, PartialEq)]
pub enum Bound {
    Max(f64),
    Min(f64),
}

#[derive(Clone, Debug, PartialEq)]
pub struct Limit {
    pub name: String,
    pub bound: Bound,
}

impl Limit {
    /// Reads `NAME=LIMIT`.
    pub fn parse(text: &str, bound: fn(f64) -> Bound) -> Result<Limit, String> {
        let (name, value) = text.split_once('=').ok_or("expected NAME=LIMIT")?;
        let value: f64 = value.trim().parse().map_err(|_| format!("'{value}' is not a number"))?;
        if name.trim().is_empty() || !value.is_finite() {
            return Err(format!("'{text}' is not NAME=LIMIT"));
        }
        Ok(Limit { name: name.trim().to_string(), bound: bound(value) })
    }

    fn past(&self, value: f64) -> bool {
        match self.bound {
            Bound::Max(limit) => value > limit,
            Bound::Min(limit) => value < limit,
        }
    }

    /// True when `a` is worse than `b`.
    fn worse(&self, a: f64, b: f64) -> bool {
        match self.bound {
            Bound::Max(_) => a > b,
            Bound::Min(_) => a < b,
        }
    }
}

/// One figure over every run.
#[derive(Clone, Debug, PartialEq)]
pub struct Summary {
    pub limit: Limit,
    pub runs: usize,
    pub mean: f64,
    /// Sample standard deviation.
    pub sigma: f64,
    pub worst: f64,
    pub worst_run: PathBuf,
    pub past: usize,
}

fn load(run: &Path) -> Result<Figures, String> {
    let path = run.join("figures.txt");
    let text = std::fs::read_to_string(&path).map_err(|e| format!("cannot read {}: {e}", path.display()))?;
    Figures::parse(&text).map_err(|e| format!("{}: {e}", path.display()))
}

/// Every limit's figure over `runs`. Each run must print each figure exactly once, and there must
/// be at least two runs. The first of equally bad runs is named as the worst.
pub fn summarize(runs: &[PathBuf], limits: &[Limit]) -> Result<Vec<Summary>, String> {
    if runs.len() < 2 {
        return Err(format!("{} run(s); a summary needs at least two", runs.len()));
    }
    if limits.is_empty() {
        return Err("no figure to summarise".into());
    }
    let figures: Vec<Figures> = runs.iter().map(|r| load(r)).collect::<Result<_, _>>()?;
    let mut summaries = Vec::new();
    for limit in limits {
        let values: Vec<f64> = runs
            .iter()
            .zip(&figures)
            .map(|(run, f)| f.get(&limit.name).map_err(|e| format!("{}: {e}", run.display())))
            .collect::<Result<_, _>>()?;
        let count = values.len() as f64;
        let mean = values.iter().sum::<f64>() / count;
        let sigma = (values.iter().map(|v| (v - mean).powi(2)).sum::<f64>() / (count - 1.0)).sqrt();
        let mut worst = 0;
        for k in 1..values.len() {
            if limit.worse(values[k], values[worst]) {
                worst = k;
            }
        }
        summaries.push(Summary {
            limit: limit.clone(),
            runs: values.len(),
            mean,
            sigma,
            worst: values[worst],
            worst_run: runs[worst].clone(),
            past: values.iter().filter(|&&v| limit.past(v)).count(),
        });
    }
    Ok(summaries)
}
