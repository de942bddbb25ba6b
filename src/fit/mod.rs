//! Knots and weights of a sum of LBFs for a target, by multi-molecule simulated annealing and
//! steepest descent as in "An SA-Based Nonlinear Function Synthesizer for Linear Analog
//! Integrated Circuits" (section 2.2). The weights of every candidate come from the minimax
//! program, so the annealing moves only the interior knots.

pub mod expression;
pub mod minimax;
pub mod target;

use crate::pwl::LbfSum;

pub use minimax::Limits;
pub use target::Target;

#[derive(Clone, Debug, PartialEq)]
pub struct Options {
    pub segments: usize,
    pub limits: Limits,
    pub seed: u64,
    pub molecules: usize,
    /// Temperature steps of the annealing, each cooling by `cooling`.
    pub stages: usize,
    /// Moves of every molecule at each temperature.
    pub moves: usize,
    pub cooling: f64,
    /// Evaluations allowed to each of the three steepest descents.
    pub descent: usize,
}

impl Options {
    pub fn new(segments: usize) -> Options {
        Options {
            segments,
            limits: Limits::default(),
            seed: 1,
            molecules: 8,
            stages: 40,
            moves: 25,
            cooling: 0.8,
            descent: 2500,
        }
    }

    /// Evaluations of the whole fit, the length of its progress bar.
    pub fn evaluations(&self) -> usize {
        self.molecules * (1 + self.stages * self.moves) + 1 + 3 * self.descent
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Fit {
    /// Every knot, the target's ends included, and its weight; a dropped LBF weighs exactly 0.
    pub sum: LbfSum,
    /// Largest error over the target's points and the knots, uA.
    pub error: f64,
    /// The same in % of the target's peak.
    pub error_pct: f64,
    pub evaluations: usize,
    pub programs: usize,
}

impl Fit {
    pub fn dropped(&self) -> Vec<usize> {
        (0..self.sum.weights.len()).filter(|&i| self.sum.weights[i] == 0.0).collect()
    }
}

/// One cell's settings: IKNOT and IPEAK in uA, the gains AL and AR, and WSIGN (true for a
/// positive weight, which the cell sinks from IOUTP).
#[derive(Clone, Debug, PartialEq)]
pub struct Cell {
    pub iknot: f64,
    pub ipeak: f64,
    pub al: f64,
    pub ar: f64,
    pub wsign: bool,
}

/// Slopes are compared with the gain range to this relative margin, the round-off of the
/// program's bounds.
const ROUND_OFF: f64 = 1e-9;

/// A cell for every LBF that is not dropped. An LBF outside the input range, the height limit
/// or the gain range is refused.
pub fn cells(sum: &LbfSum, limits: &Limits) -> Result<Vec<Cell>, String> {
    let mut list = Vec::new();
    for (i, (&d, &c)) in sum.knots.iter().zip(&sum.weights).enumerate() {
        if c == 0.0 {
            continue;
        }
        if d < target::INPUT_RANGE.0 || d > target::INPUT_RANGE.1 {
            return Err(format!("knot {i} at {d} uA is outside the input range"));
        }
        if c.abs() > limits.height * (1.0 + ROUND_OFF) {
            return Err(format!("LBF {i} at {d} uA has a height of {} uA, over {} uA", c.abs(), limits.height));
        }
        let (left, right) = sum.spacings(i);
        let (al, ar) = (c.abs() / left, c.abs() / right);
        for (side, gain) in [("left", al), ("right", ar)] {
            if gain < limits.gain.0 * (1.0 - ROUND_OFF) || gain > limits.gain.1 * (1.0 + ROUND_OFF) {
                return Err(format!(
                    "LBF {i} at {d} uA needs a {side} gain of {gain:.4}, outside {} to {}",
                    limits.gain.0, limits.gain.1
                ));
            }
        }
        list.push(Cell { iknot: d, ipeak: c.abs(), al, ar, wsign: c > 0.0 });
    }
    Ok(list)
}

/// SplitMix64, so that a seed gives the same fit on every machine.
struct Random(u64);

impl Random {
    fn next(&mut self) -> u64 {
        self.0 = self.0.wrapping_add(0x9e37_79b9_7f4a_7c15);
        let mut z = self.0;
        z = (z ^ (z >> 30)).wrapping_mul(0xbf58_476d_1ce4_e5b9);
        z = (z ^ (z >> 27)).wrapping_mul(0x94d0_49bb_1331_11eb);
        z ^ (z >> 31)
    }

    /// Uniform in [0, 1).
    fn uniform(&mut self) -> f64 {
        (self.next() >> 11) as f64 / (1u64 << 53) as f64
    }

    fn normal(&mut self) -> f64 {
        let u = 1.0 - self.uniform();
        let v = self.uniform();
        (-2.0 * u.ln()).sqrt() * (2.0 * std::f64::consts::PI * v).cos()
    }

    fn below(&mut self, count: usize) -> usize {
        (self.uniform() * count as f64) as usize % count
    }
}

/// Interior knots and the energy they give.
#[derive(Clone, Debug)]
struct Molecule {
    inner: Vec<f64>,
    energy: f64,
}

struct Search<'a> {
    target: &'a Target,
    limits: Limits,
    /// Least distance between knots, uA.
    gap: f64,
    evaluations: usize,
    programs: usize,
    best: Option<(Vec<f64>, minimax::Solved)>,
    progress: &'a mut dyn FnMut(usize),
}

impl Search<'_> {
    fn knots(&self, inner: &[f64]) -> Vec<f64> {
        let mut knots = vec![self.target.start()];
        knots.extend(inner);
        knots.push(self.target.stop());
        knots
    }

    /// A candidate is legal when its interior knots rise by at least the gap from end to end.
    fn legal(&self, inner: &[f64]) -> bool {
        self.knots(inner).windows(2).all(|w| w[1] - w[0] >= self.gap)
    }

    fn energy(&mut self, inner: &[f64]) -> Result<f64, String> {
        self.evaluations += 1;
        (self.progress)(self.evaluations);
        if !self.legal(inner) {
            return Ok(f64::INFINITY);
        }
        let solved = minimax::solve(self.target, &self.knots(inner), &self.limits)?;
        self.programs += solved.programs;
        let energy = solved.error;
        if self.best.as_ref().is_none_or(|(_, b)| energy < b.error) {
            self.best = Some((inner.to_vec(), solved));
        }
        Ok(energy)
    }
}

/// Fits the target with `options.segments` segments. `progress` hears the count of evaluations
/// done, out of `options.evaluations()`.
pub fn fit(target: &Target, options: &Options, progress: &mut dyn FnMut(usize)) -> Result<Fit, String> {
    options.limits.check()?;
    if options.segments == 0 {
        return Err("a fit needs one segment at least".into());
    }
    if options.molecules == 0 || options.stages == 0 || options.moves == 0 {
        return Err("the annealing needs one molecule, stage and move at least".into());
    }
    if !(options.cooling > 0.0 && options.cooling < 1.0) {
        return Err(format!("cooling factor {} is not between 0 and 1", options.cooling));
    }
    let span = target.stop() - target.start();
    let inner_count = options.segments - 1;
    let mut search = Search { target, limits: options.limits, gap: span * 1e-6, evaluations: 0, programs: 0, best: None, progress };
    let mut random = Random(options.seed);

    if inner_count > 0 {
        anneal_and_descend(&mut search, &mut random, options, inner_count)?;
    } else {
        search.energy(&[])?;
    }

    let (_, solved) = search.best.take().ok_or("the search evaluated no candidate")?;
    cells(&solved.sum, &options.limits)?;
    Ok(Fit {
        error_pct: 100.0 * solved.error / target.peak(),
        error: solved.error,
        sum: solved.sum,
        evaluations: search.evaluations,
        programs: search.programs,
    })
}

fn anneal_and_descend(search: &mut Search, random: &mut Random, options: &Options, inner_count: usize) -> Result<(), String> {
    let (start, stop) = (search.target.start(), search.target.stop());
    let span = stop - start;

    // molecules from uniform knots
    let mut molecules = Vec::new();
    for _ in 0..options.molecules {
        let mut inner: Vec<f64> = (0..inner_count).map(|_| start + span * random.uniform()).collect();
        inner.sort_by(f64::total_cmp);
        let energy = search.energy(&inner)?;
        molecules.push(Molecule { inner, energy });
    }

    // annealing down to the critical temperature
    let finite: Vec<f64> = molecules.iter().map(|m| m.energy).filter(|e| e.is_finite()).collect();
    let first = if finite.is_empty() { search.target.peak() } else { finite.iter().sum::<f64>() / finite.len() as f64 };
    let mut temperature = first.max(1e-12);
    let hot = temperature;
    for _ in 0..options.stages {
        let step = span / options.segments as f64 * (temperature / hot).sqrt();
        for molecule in molecules.iter_mut() {
            for _ in 0..options.moves {
                let mut inner = molecule.inner.clone();
                let k = random.below(inner_count);
                // one move in five puts a knot anywhere, so that a knot can leave a cluster
                inner[k] = if random.uniform() < 0.2 {
                    start + span * random.uniform()
                } else {
                    reflect(inner[k] + step * random.normal(), start, stop)
                };
                inner.sort_by(f64::total_cmp);
                let energy = search.energy(&inner)?;
                let rise = energy - molecule.energy;
                let stuck = !molecule.energy.is_finite();
                if rise <= 0.0 || stuck || (energy.is_finite() && random.uniform() < (-rise / temperature).exp()) {
                    *molecule = Molecule { inner, energy };
                }
            }
        }
        temperature *= options.cooling;
    }

    // The descent starts from the centre of the better half (equation (5)). Because the error
    // has many shallow valleys, it also starts from the best molecule and the best point visited.
    molecules.sort_by(|a, b| a.energy.total_cmp(&b.energy));
    let valley = &molecules[..molecules.len().div_ceil(2)];
    let centre: Vec<f64> =
        (0..inner_count).map(|k| valley.iter().map(|m| m.inner[k]).sum::<f64>() / valley.len() as f64).collect();
    let centre_energy = search.energy(&centre)?;
    let (visited, visited_energy) = search.best.as_ref().map(|(i, s)| (i.clone(), s.error)).unwrap();
    let mut starts = vec![(centre, centre_energy), (molecules[0].inner.clone(), molecules[0].energy)];
    if !starts.iter().any(|(point, _)| *point == visited) {
        starts.push((visited, visited_energy));
    }
    for (point, energy) in starts {
        descend(search, point, energy, options.descent, span / (4.0 * options.segments as f64))?;
    }
    Ok(())
}

fn reflect(value: f64, start: f64, stop: f64) -> f64 {
    let span = stop - start;
    let mut v = (value - start).rem_euclid(2.0 * span);
    if v > span {
        v = 2.0 * span - v;
    }
    start + v
}

/// Steepest descent on the minimax error by central differences of step `h`, halving the step
/// when the line search finds nothing lower. The error has corners wherever two extremes of the
/// residual swap, where the gradient leads nowhere, so a compass search with a step of its own
/// for every knot finishes the descent.
fn descend(search: &mut Search, mut point: Vec<f64>, mut energy: f64, limit: usize, mut h: f64) -> Result<(), String> {
    let budget = search.evaluations + limit;
    let span = search.target.stop() - search.target.start();
    let count = point.len();

    // steepest descent
    while h > span * 1e-4 && search.evaluations + 2 * count + 4 <= budget {
        let mut gradient = vec![0.0; count];
        for k in 0..count {
            let mut up = point.clone();
            up[k] += h;
            let mut down = point.clone();
            down[k] -= h;
            gradient[k] = (search.energy(&up)? - search.energy(&down)?) / (2.0 * h);
        }
        let norm = gradient.iter().map(|g| g * g).sum::<f64>().sqrt();
        let mut moved = false;
        if norm.is_finite() && norm > 0.0 {
            for scale in [4.0, 2.0, 1.0, 0.5] {
                let trial: Vec<f64> = point.iter().zip(&gradient).map(|(p, g)| p - scale * h * g / norm).collect();
                let e = search.energy(&trial)?;
                if e < energy {
                    (point, energy, moved) = (trial, e, true);
                    break;
                }
            }
        }
        if !moved {
            h /= 2.0;
        }
    }

    // compass search
    let mut steps = vec![h; count];
    let smallest = span * 1e-13;
    while steps.iter().any(|&s| s > smallest) && search.evaluations + 2 <= budget {
        for k in 0..count {
            if steps[k] <= smallest {
                continue;
            }
            let mut moved = false;
            for sign in [1.0, -1.0] {
                if moved || search.evaluations >= budget {
                    continue;
                }
                let mut trial = point.clone();
                trial[k] += sign * steps[k];
                let e = search.energy(&trial)?;
                if e < energy {
                    (point, energy, moved) = (trial, e, true);
                }
            }
            steps[k] = if moved { (2.0 * steps[k]).min(span / 4.0) } else { steps[k] / 2.0 };
        }
    }

    // A compass search can stop a hair from a corner of the target, where only moving two knots
    // at once lowers the error. So every knot is also tried on the target's nearest point, all
    // at once, and then each on the points beside it.
    let nearest = |v: f64| {
        let x = &search.target.x;
        let j = x.partition_point(|&p| p < v).min(x.len() - 1);
        if j > 0 && v - x[j - 1] < x[j] - v { x[j - 1] } else { x[j] }
    };
    let snapped: Vec<f64> = point.iter().map(|&v| nearest(v)).collect();
    if snapped != point && search.evaluations < budget {
        let e = search.energy(&snapped)?;
        if e < energy {
            (point, energy) = (snapped, e);
        }
    }
    for k in 0..count {
        let next = search.target.x.partition_point(|&x| x < point[k]);
        for j in [next.saturating_sub(1), next.min(search.target.x.len() - 1)] {
            let mut trial = point.clone();
            trial[k] = search.target.x[j];
            if trial[k] != point[k] && search.evaluations < budget {
                let e = search.energy(&trial)?;
                if e < energy {
                    (point, energy) = (trial, e);
                }
            }
        }
    }
    Ok(())
}

/// Knots, weights and cells as TOML for the calibration.
pub fn to_toml(target_path: &str, target: &Target, fit: &Fit, limits: &Limits) -> Result<String, String> {
    let list = |values: &[f64]| values.iter().map(|v| format!("{v:.12}")).collect::<Vec<_>>().join(", ");
    let mut text = format!(
        "# thera fit of {target_path}: {} segments, error {:.4} % of the {:.4} uA peak\n",
        fit.sum.knots.len() - 1,
        fit.error_pct,
        target.peak()
    );
    text += &format!("target = {:?}\n", target.name);
    text += &format!("error_ua = {:.6e}\nerror_pct = {:.6e}\n", fit.error, fit.error_pct);
    text += &format!("gain_range = [{}, {}]\n", limits.gain.0, limits.gain.1);
    text += &format!("knots_ua = [{}]\n", list(&fit.sum.knots));
    text += &format!("weights_ua = [{}]\n", list(&fit.sum.weights));
    for cell in cells(&fit.sum, limits)? {
        text += &format!(
            "\n[[lbf]]\niknot_ua = {:.12}\nipeak_ua = {:.12}\nal = {:.12}\nar = {:.12}\nwsign = {}\n",
            cell.iknot,
            cell.ipeak,
            cell.al,
            cell.ar,
            u8::from(cell.wsign)
        );
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reflection_stays_inside() {
        assert_eq!(reflect(1.25, -1.0, 1.0), 0.75);
        assert_eq!(reflect(-1.5, -1.0, 1.0), -0.5);
        assert!((reflect(3.5, -1.0, 1.0) - -0.5).abs() < 1e-12);
    }

    #[test]
    fn the_same_seed_gives_the_same_numbers() {
        let (mut a, mut b, mut c) = (Random(7), Random(7), Random(8));
        let first: Vec<u64> = (0..4).map(|_| a.next()).collect();
        assert_eq!(first, (0..4).map(|_| b.next()).collect::<Vec<_>>());
        assert_ne!(first, (0..4).map(|_| c.next()).collect::<Vec<_>>());
        assert!((0..1000).map(|_| a.uniform()).all(|u| (0.0..1.0).contains(&u)));
    }
}
