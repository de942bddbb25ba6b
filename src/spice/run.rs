//! Runs ngspice in batch mode, one deck and one thread per run folder.

use std::path::{Path, PathBuf};
use std::process::Command;

use super::figures::Figures;

#[derive(Debug)]
pub struct RunError {
    pub deck: PathBuf,
    pub message: String,
}

impl std::fmt::Display for RunError {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        write!(
            f,
            "{} (deck {}, run folder {})",
            self.message,
            self.deck.display(),
            self.deck.parent().unwrap_or(Path::new(".")).display()
        )
    }
}

impl std::error::Error for RunError {}

/// Lines of ngspice's output that void a run.
const FAILURES: &[&str] = &[
    "error",
    "could not find",
    "timestep too small",
    "simulation(s) aborted",
    "no such vector",
    "unknown subckt",
    "singular matrix",
    "gmin stepping failed",
    "source stepping failed",
];

/// An ngspice run in a folder of its own.
pub struct Ngspice {
    pub folder: PathBuf,
}

/// What a finished run printed.
pub struct Output {
    pub text: String,
    pub figures: Figures,
}

impl Ngspice {
    pub fn new(folder: impl Into<PathBuf>) -> Result<Ngspice, String> {
        let folder = folder.into();
        std::fs::create_dir_all(&folder).map_err(|e| format!("cannot create {}: {e}", folder.display()))?;
        Ok(Ngspice { folder })
    }

    /// Writes the deck and runs it. The run fails on a non-zero exit, on any line that ngspice
    /// reports as an error, and on a printed figure that cannot be read.
    pub fn run(&self, name: &str, deck: &str) -> Result<Output, RunError> {
        let path = self.folder.join(format!("{name}.sp"));
        let fail = |message: String| RunError {
            deck: path.clone(),
            message,
        };
        std::fs::write(&path, deck).map_err(|e| fail(format!("cannot write the deck: {e}")))?;
        std::fs::write(self.folder.join(".spiceinit"), "set num_threads=1\n")
            .map_err(|e| fail(format!("cannot write .spiceinit: {e}")))?;
        let output = Command::new("ngspice")
            .arg("-b")
            .arg(format!("{name}.sp"))
            .current_dir(&self.folder)
            .env("OMP_NUM_THREADS", "1")
            .output()
            .map_err(|e| fail(format!("cannot start ngspice: {e}")))?;
        let text = format!(
            "{}{}",
            String::from_utf8_lossy(&output.stdout),
            String::from_utf8_lossy(&output.stderr)
        );
        std::fs::write(self.folder.join(format!("{name}.out")), &text)
            .map_err(|e| fail(format!("cannot write the log: {e}")))?;
        if !output.status.success() {
            return Err(fail(format!("ngspice exited with {}", output.status)));
        }
        if let Some(line) = text.lines().find(|line| {
            let lower = line.to_ascii_lowercase();
            FAILURES.iter().any(|f| lower.contains(f))
        }) {
            return Err(fail(format!("ngspice reported: {}", line.trim())));
        }
        let figures = Figures::parse(&text).map_err(fail)?;
        Ok(Output { text, figures })
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn folder(name: &str) -> PathBuf {
        std::env::temp_dir().join(format!("thera-run-{name}-{}", std::process::id()))
    }

    #[test]
    fn failing_deck_names_its_folder() {
        let run = Ngspice::new(folder("bad")).unwrap();
        let deck = "* bad deck\nr1 a 0 1k\nxbad a nosuchcell\n.control\nop\nquit\n.endc\n.end\n";
        let error = run.run("bad", deck).err().expect("a broken deck must fail");
        let text = error.to_string();
        assert!(text.contains("bad.sp") && text.contains("thera-run-bad"), "{text}");
    }

    #[test]
    fn divider_prints_its_figure() {
        let run = Ngspice::new(folder("divider")).unwrap();
        let deck = "* divider\nv1 a 0 1.8\nr1 a b 1k\nr2 b 0 2k\n.control\nop\nlet vb = v(b)\nprint vb\nquit\n.endc\n.end\n";
        let output = run.run("divider", deck).unwrap();
        let vb = output.figures.get("vb").unwrap();
        assert!((vb - 1.2).abs() < 1e-9, "{vb}");
    }
}
