// Whole level-2 output of a corner for the timed path

use std::path::PathBuf;

use crate::characterize::header::Corner;
use crate::liberty::{self, quote};
use crate::scale::audit::written::{assemble, Keep, Verdicts};

/// Name of the timed-path library of a corner
pub fn library_name(corner: &str) -> String {
    format!("lastcorner_path__{corner}")
}

pub struct Job {
    pub corner: String,
    pub limits: PathBuf,
    pub verdicts: PathBuf,
    pub fragments: Vec<PathBuf>,
    pub out: PathBuf,
}

/// Merge every arc of the corner's level-2 fragments, each checked against its verdict's hash
pub fn run(job: &Job) -> Result<String, String> {
    let corner = Corner::from_limits(&job.limits, &job.corner)?;
    let verdicts = Verdicts::read(&job.verdicts)?;
    let mut fragments = Vec::new();
    for path in &job.fragments {
        fragments.push((path.display().to_string(), liberty::read_own(path)?));
    }
    let mut written = assemble(fragments, &verdicts, &corner, Keep::Every)?;
    written.library.args = vec![quote(&library_name(&corner.name))];
    if let Some(folder) = job.out.parent().filter(|p| !p.as_os_str().is_empty()) {
        std::fs::create_dir_all(folder).map_err(|e| format!("{}: {e}", folder.display()))?;
    }
    liberty::write_own(&job.out, &written.library)?;

    // name what the written library leaves out
    let mut lines: Vec<String> = written
        .left_out
        .iter()
        .map(|left| {
            format!(
                "{}: kept {} {}, which the written library leaves out (worst {} at {} ns and {:.2} fF, {:.2} times the bound)",
                corner.name,
                left.cell,
                left.arc,
                left.table,
                left.slew,
                left.load * 1e3,
                left.times_bound
            )
        })
        .collect();
    lines.push(format!("{}: {} of {} arcs, every arc of the level-2 output", job.out.display(), written.kept, written.arcs));
    Ok(lines.join("\n"))
}
