use std::path::{Path, PathBuf};

use anyhow::{bail, Result};

/// The lock file that keeps a second run off a build folder.
pub const LOCK_FILE: &str = "pincap.lock";

/// Worker folders, one per worker, where each deck is written and run.
pub fn runs(build: &Path) -> PathBuf {
    build.join("runs")
}

pub fn worker(build: &Path, index: usize) -> PathBuf {
    runs(build).join(format!("w{index}"))
}

/// Where `pincap edge` runs the reference chain and keeps its waveform.
pub fn edge(build: &Path) -> PathBuf {
    build.join("edge")
}

/// Where `pincap ring` builds and runs each ring, a folder a ring.
pub fn rings(build: &Path) -> PathBuf {
    build.join("rings")
}

/// Decks and logs of failed jobs.
pub fn failed(build: &Path) -> PathBuf {
    build.join("failed")
}

pub fn cache(build: &Path) -> PathBuf {
    build.join("cache")
}

pub fn lock(build: &Path) -> PathBuf {
    build.join(LOCK_FILE)
}

/// The build folder that holds a run's outputs: BUILD for BUILD/cells/NAMES, else the folder
/// itself. Its lock, cache and worker folders serve every chosen-cell run under it.
pub fn root(folder: &Path) -> PathBuf {
    match (folder.parent(), folder.file_name()) {
        (Some(parent), Some(_)) if parent.file_name().is_some_and(|name| name == "cells") => match parent.parent() {
            Some(build) if !build.as_os_str().is_empty() => build.to_path_buf(),
            _ => PathBuf::from("."),
        },
        _ => folder.to_path_buf(),
    }
}

/// Folder of the outputs of a run: the build folder itself for the whole library and the CI
/// sample, whose library the sign-off reads, and a folder of its own under cells/ for a run of
/// chosen cells, so that it never replaces the whole library.
pub fn output_folder(build: &Path, cells: Option<&[String]>) -> PathBuf {
    match cells {
        None => build.to_path_buf(),
        Some(names) => build.join("cells").join(names.join("+")),
    }
}

/// The names of `--cells`, trimmed, each given once and none empty.
pub fn chosen_cells(cells: &[String]) -> Result<Vec<String>> {
    let mut chosen: Vec<String> = Vec::new();
    for name in cells.iter().map(|name| name.trim()) {
        if name.is_empty() {
            bail!("--cells {:?} holds an empty entry", cells.join(","));
        }
        if chosen.iter().any(|known| known == name) {
            bail!("--cells names {name:?} twice");
        }
        chosen.push(name.to_string());
    }
    Ok(chosen)
}

pub fn library_name(corner: &str) -> String {
    format!("zante_pincap_{corner}")
}

/// The files of one corner under the output folder of a run.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Outputs {
    folder: PathBuf,
    corner: String,
}

impl Outputs {
    pub fn new(folder: &Path, corner: &str) -> Outputs {
        Outputs { folder: folder.to_path_buf(), corner: corner.to_string() }
    }

    pub fn corner(&self) -> &str {
        &self.corner
    }

    pub fn library(&self) -> PathBuf {
        self.folder.join("lib").join(&self.corner).join(format!("{}.lib", library_name(&self.corner)))
    }

    /// Tables left out of the library and curves that still miss.
    pub fn misses(&self) -> PathBuf {
        self.folder.join("lib").join(&self.corner).join("misses.txt")
    }

    pub fn models(&self) -> PathBuf {
        self.folder.join("models").join(&self.corner)
    }

    pub fn reference_csv(&self) -> PathBuf {
        self.models().join("reference.csv")
    }

    pub fn states_csv(&self) -> PathBuf {
        self.models().join("states.csv")
    }

    pub fn capacitance_csv(&self) -> PathBuf {
        self.models().join("capacitance.csv")
    }

    pub fn three_state_csv(&self) -> PathBuf {
        self.models().join("three_state.csv")
    }

    pub fn held_csv(&self) -> PathBuf {
        self.models().join("held.csv")
    }

    pub fn cv_csv(&self) -> PathBuf {
        self.models().join("cv.csv")
    }

    /// C-V plots, one per pin and table state.
    pub fn cv_plots(&self) -> PathBuf {
        self.models().join("cv")
    }

    pub fn reports(&self) -> PathBuf {
        self.folder.join("reports")
    }

    pub fn characterise_report(&self) -> PathBuf {
        self.reports().join(format!("characterise_{}.txt", self.corner))
    }

    pub fn verify_report(&self) -> PathBuf {
        self.reports().join(format!("verify_{}.txt", self.corner))
    }

    /// Every comparison of the last verify run, which findings reads.
    pub fn verify_comparisons(&self) -> PathBuf {
        self.reports().join(format!("verify_{}.csv", self.corner))
    }

    pub fn findings_report(&self) -> PathBuf {
        self.reports().join(format!("findings_{}.txt", self.corner))
    }

    /// Pins left out of the findings because their own model missed a direct run.
    pub fn findings_left_out(&self) -> PathBuf {
        self.reports().join("findings_left_out.txt")
    }

    pub fn folder(&self) -> &Path {
        &self.folder
    }

    pub fn ring_study_report(&self) -> PathBuf {
        self.reports().join(format!("ring_study_{}.txt", self.corner))
    }

    pub fn ring_report(&self) -> PathBuf {
        self.reports().join(format!("ring_{}.txt", self.corner))
    }

    pub fn shipped_histogram(&self) -> PathBuf {
        self.reports().join(format!("shipped_error_{}.svg", self.corner))
    }

    pub fn model_histogram(&self) -> PathBuf {
        self.reports().join(format!("model_error_{}.svg", self.corner))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn chosen_cells_get_a_folder_of_their_own() {
        let build = Path::new("build");
        assert_eq!(output_folder(build, None), PathBuf::from("build"));
        let names = vec!["sg13g2_inv_1".to_string(), "sg13g2_nand2_1".to_string()];
        assert_eq!(output_folder(build, Some(&names)), PathBuf::from("build/cells/sg13g2_inv_1+sg13g2_nand2_1"));
    }

    #[test]
    fn a_chosen_cell_folder_belongs_to_its_build_folder() {
        let names = vec!["sg13g2_inv_1".to_string(), "sg13g2_nand2_1".to_string()];
        assert_eq!(root(&output_folder(Path::new("build"), Some(&names))), PathBuf::from("build"));
        assert_eq!(root(Path::new("/tmp/b/cells/sg13g2_inv_1")), PathBuf::from("/tmp/b"));
        assert_eq!(root(Path::new("cells/sg13g2_inv_1")), PathBuf::from("."));
        assert_eq!(root(Path::new("build")), PathBuf::from("build"));
        assert_eq!(root(Path::new("build/cells")), PathBuf::from("build/cells"));
        assert_eq!(root(Path::new("build/other/sg13g2_inv_1")), PathBuf::from("build/other/sg13g2_inv_1"));
    }

    #[test]
    fn the_library_and_the_sign_off_paths_agree() {
        // signoff/pincap.toml and .ci/run name these paths
        let outputs = Outputs::new(Path::new("build"), "typ_1p20V_25C");
        assert_eq!(outputs.library(), PathBuf::from("build/lib/typ_1p20V_25C/zante_pincap_typ_1p20V_25C.lib"));
        assert_eq!(outputs.misses(), PathBuf::from("build/lib/typ_1p20V_25C/misses.txt"));
        assert_eq!(outputs.findings_left_out(), PathBuf::from("build/reports/findings_left_out.txt"));
        assert_eq!(outputs.capacitance_csv(), PathBuf::from("build/models/typ_1p20V_25C/capacitance.csv"));
        assert_eq!(worker(Path::new("build"), 1), PathBuf::from("build/runs/w1"));
    }
}
