// Whole level-2 output of a corner for the timed path

use crate::liberty::{self, quote};
use crate::scale::audit::written::{assemble_job, Job, Keep};

/// Name of the timed-path library of a corner
pub fn library_name(corner: &str) -> String {
    format!("lastcorner_path__{corner}")
}

/// Merge every arc of the corner's level-2 fragments, each checked against its verdict's hash
pub fn run(job: &Job) -> Result<String, String> {
    let (corner, mut written) = assemble_job(job, Keep::Every)?;
    written.library.args = vec![quote(&library_name(&corner.name))];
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
                crate::scale::audit::slew_text(left.slew),
                left.load * 1e3,
                left.times_bound
            )
        })
        .collect();
    lines.push(format!("{}: {} of {} arcs, every arc of the level-2 output", job.out.display(), written.kept, written.arcs));
    Ok(lines.join("\n"))
}
