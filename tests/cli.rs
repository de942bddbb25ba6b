//! Errors of `thera build` that a user meets first.

use std::process::Command;

fn thera() -> Command {
    Command::new(env!("CARGO_BIN_EXE_thera"))
}

fn scratch(name: &str) -> std::path::PathBuf {
    let dir = std::env::temp_dir().join(format!("thera-cli-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

fn fails_with(command: &mut Command, words: &str) {
    let output = command.output().unwrap();
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "expected a failure, got: {stderr}");
    assert!(stderr.contains(words), "expected '{words}' in: {stderr}");
}

#[test]
fn builds_the_switch() {
    let out = scratch("good");
    let status = thera().args(["build", "current_switch_feedback", "--out"]).arg(&out).status().unwrap();
    assert!(status.success());
    let netlist = std::fs::read_to_string(out.join("spice/current_switch_feedback.spice")).unwrap();
    assert!(netlist.contains(".subckt current_switch_feedback VDD VSS X OUTP OUTN VS"));
    let gds = std::fs::metadata(out.join("gds/current_switch_feedback.gds")).unwrap();
    assert!(gds.len() > 1000);
}

#[test]
fn unknown_cell_fails() {
    let out = scratch("unknown");
    fails_with(thera().args(["build", "nosuchcell", "--out"]).arg(&out), "unknown cell 'nosuchcell'");
}

#[test]
fn unwritable_build_folder_fails() {
    let out = scratch("unwritable");
    let blocker = out.join("build");
    std::fs::write(&blocker, "a file where the folder should be").unwrap();
    fails_with(thera().args(["build", "--out"]).arg(&blocker), "cannot create");
}

#[test]
fn missing_pdk_root_fails() {
    let out = scratch("nopdk");
    fails_with(thera().env_remove("PDK_ROOT").args(["build", "--out"]).arg(&out), "PDK_ROOT");
    fails_with(thera().env("PDK_ROOT", "").args(["build", "--out"]).arg(&out), "PDK_ROOT");
}

#[test]
fn unknown_kit_fails() {
    let out = scratch("nokit");
    fails_with(thera().args(["build", "--kit", "nokit", "--out"]).arg(&out), "kit 'nokit'");
}

#[test]
fn kit_without_models_fails() {
    let out = scratch("empty-root");
    let root = scratch("empty-pdk-root");
    fails_with(thera().env("PDK_ROOT", &root).args(["build", "--out"]).arg(&out), "no model library");
}
