use std::path::{Path, PathBuf};

pub fn fixtures() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/fixtures/signoff")
}

pub fn cases() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/report")
}

pub fn own_liberty() -> PathBuf {
    cases().join("sard_tt_025C_1v80.lib")
}

pub fn fixture_json() -> String {
    std::fs::read_to_string(fixtures().join("report.json")).unwrap()
}

pub fn fixture_csv() -> String {
    std::fs::read_to_string(fixtures().join("models/reference.tt_025C_1v80.csv")).unwrap()
}

pub fn edited_json(edit: impl FnOnce(&mut serde_json::Value)) -> String {
    let mut value: serde_json::Value = serde_json::from_str(&fixture_json()).unwrap();
    edit(&mut value);
    serde_json::to_string_pretty(&value).unwrap()
}

pub fn three_state() -> PathBuf {
    cases().join("three_state")
}

pub fn flip_flop() -> PathBuf {
    cases().join("flip_flop")
}

/// A fresh folder under the system's temporary folder, unique to this test process.
pub fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("sard-report-{name}-{}", std::process::id()));
    if folder.exists() {
        std::fs::remove_dir_all(&folder).unwrap();
    }
    std::fs::create_dir_all(folder.join("models")).unwrap();
    folder
}
