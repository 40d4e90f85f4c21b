// Index points added by the audit

use std::path::Path;

use serde::{Deserialize, Serialize};

/// Two points closer than this share of their size are one point
const SAME_POINT: f64 = 1e-6;

/// Points added to the index of one arc
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq, Default)]
#[serde(deny_unknown_fields)]
pub struct ArcPoints {
    /// As A1 -> X (positive_unate)
    pub arc: String,
    /// Input slews (ns)
    #[serde(default)]
    pub index_1: Vec<f64>,
    /// Loads (pF)
    #[serde(default)]
    pub index_2: Vec<f64>,
}

/// Index points of one cell, added where a written table missed between its index points at a target corner
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct PointsFile {
    pub cell: String,
    #[serde(default)]
    pub arc: Vec<ArcPoints>,
}

impl PointsFile {
    pub fn read(path: &Path) -> Result<PointsFile, String> {
        let file = path.display().to_string();
        let text = std::fs::read_to_string(path).map_err(|e| format!("{file}: {e}"))?;
        let points: PointsFile = toml::from_str(&text).map_err(|e| crate::scale::audit::report::toml_error(&file, &text, &e))?;
        // the line of the entry's name, counting the entries of that name before it
        let line_of = |arc: &str, before: usize| {
            let quoted = format!("\"{arc}\"");
            text.lines().enumerate().filter(|(_, line)| line.contains(&quoted)).nth(before).map_or(0, |(k, _)| k + 1)
        };
        for (k, arc) in points.arc.iter().enumerate() {
            let before = points.arc[..k].iter().filter(|other| other.arc == arc.arc).count();
            if before > 0 {
                return Err(format!("{file}:{}: a second entry of {}", line_of(&arc.arc, before), arc.arc));
            }
            for (axis, values) in [("index_1", &arc.index_1), ("index_2", &arc.index_2)] {
                if let Some(bad) = values.iter().find(|v| !(v.is_finite() && **v > 0.0)) {
                    return Err(format!("{file}:{}: {} {axis} holds {bad}, and an index point is positive", line_of(&arc.arc, 0), arc.arc));
                }
            }
        }
        Ok(points)
    }

    pub fn for_arc(&self, label: &str) -> Option<&ArcPoints> {
        self.arc.iter().find(|a| a.arc == label)
    }

    /// The file's text, arcs and points in order
    pub fn to_text(&self, first_line: &str) -> Result<String, String> {
        let mut sorted = self.clone();
        sorted.arc.sort_by(|a, b| a.arc.cmp(&b.arc));
        for arc in &mut sorted.arc {
            arc.index_1 = join_axis(&[], &arc.index_1);
            arc.index_2 = join_axis(&[], &arc.index_2);
        }
        let text = toml::to_string(&sorted).map_err(|e| format!("index points of {}: {e}", self.cell))?;
        Ok(format!("{first_line}\n{text}"))
    }
}

fn same(a: f64, b: f64) -> bool {
    (a - b).abs() <= SAME_POINT * a.abs().max(b.abs())
}

/// An axis with points added, in order, each point once; a point of the axis wins over an added one
pub fn join_axis(axis: &[f64], added: &[f64]) -> Vec<f64> {
    let mut joined: Vec<f64> = axis.to_vec();
    for &point in added {
        if !joined.iter().any(|&p| same(p, point)) {
            joined.push(point);
        }
    }
    joined.sort_by(f64::total_cmp);
    joined
}

/// Check that every added point lies inside the axis
pub fn check_inside(axis: &[f64], added: &[f64], what: &str) -> Result<(), String> {
    let (first, last) = (axis[0], axis[axis.len() - 1]);
    match added.iter().find(|&&p| !(p > first && p < last)) {
        Some(outside) => Err(format!("{what}: the added point {outside} lies outside the index from {first} to {last}")),
        None => Ok(()),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn axes_join_in_order_once() {
        eprintln!("added points go in order, and a point within a millionth of another is dropped");
        let axis = [0.01, 0.2, 0.75, 1.5];
        let joined = join_axis(&axis, &[0.6135, 0.2000001, 0.105, 0.6135]);
        assert_eq!(joined, vec![0.01, 0.105, 0.2, 0.6135, 0.75, 1.5]);
        // a point just past the millionth is kept
        assert_eq!(join_axis(&axis, &[0.2000003]).len(), 5);
    }

    #[test]
    fn points_outside_the_axis_fail() {
        eprintln!("an added point on or past either end fails, one just inside holds");
        let axis = [0.01, 0.2, 1.5];
        assert!(check_inside(&axis, &[0.0100001, 1.4999], "A -> Y").is_ok());
        for outside in [0.01, 1.5, 0.009, 1.6] {
            let error = check_inside(&axis, &[outside], "A -> Y").unwrap_err();
            assert!(error.contains("outside the index"), "{error}");
        }
    }

    #[test]
    fn files_read_and_refuse() {
        eprintln!("a points file reads, and a repeated arc, a bad point or a garbled line fails with its line");
        let dir = std::env::temp_dir().join(format!("lastcorner-index-points-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let good = "cell = \"sky130_fd_sc_hd__mux2_1\"\n\n[[arc]]\narc = \"A1 -> X (positive_unate)\"\nindex_1 = [0.6135]\n";
        let path = dir.join("good.toml");
        std::fs::write(&path, good).unwrap();
        let read = PointsFile::read(&path).unwrap();
        assert_eq!(read.for_arc("A1 -> X (positive_unate)").unwrap().index_1, vec![0.6135]);
        assert!(read.for_arc("A0 -> X (positive_unate)").is_none());

        let cases = [
            ("repeated", format!("{good}\n[[arc]]\narc = \"A1 -> X (positive_unate)\"\nindex_2 = [0.002]\n"), "8: a second entry"),
            ("negative", good.replace("0.6135", "-0.6135"), "4: A1 -> X (positive_unate) index_1 holds -0.6135"),
            ("garbled", good.replace("index_1 = [0.6135]", "index_1 = [0.6x35]"), "good.toml:5"),
            ("unknown key", good.replace("index_1", "index_3"), "unknown field"),
        ];
        for (what, text, expected) in cases {
            std::fs::write(&path, &text).unwrap();
            let error = PointsFile::read(&path).unwrap_err();
            eprintln!("  {what}: {error}");
            assert!(error.contains(expected) && error.contains("good.toml"), "{what}: {error}");
        }
        std::fs::remove_file(&path).unwrap();
        assert!(PointsFile::read(&path).unwrap_err().contains("good.toml"));
        std::fs::remove_dir_all(&dir).unwrap();
    }
}
