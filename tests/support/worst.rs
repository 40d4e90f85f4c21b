// Committed inputs of the worst-corner finder, and direct runs of one entry

use std::path::{Path, PathBuf};

use lastcorner::characterize::bench::Bench;
use lastcorner::characterize::cell::{ArcRun, CellView, TABLES};
use lastcorner::characterize::header::{Corner, KitHeader};
use lastcorner::characterize::netlist::Subckt;
use lastcorner::corner::worst::{self, Grid, ModelRange};

pub const LIMITS_FILE: &str = LIMITS;
use lastcorner::liberty;
use lastcorner::spice::Cache;

const ROOT: &str = env!("CARGO_MANIFEST_DIR");
const CASES: &str = "tests/cases/worst";
const LIMITS: &str = "signoff/lastcorner.limits.toml";
const PREFIX: &str = "sky130_fd_sc_hd__";

pub fn root() -> &'static Path {
    Path::new(ROOT)
}

pub fn case(name: &str) -> PathBuf {
    root().join(CASES).join(name)
}

pub fn kit_lib() -> PathBuf {
    let kit = std::env::var("PDK_ROOT").expect("PDK_ROOT must point at the process kits");
    PathBuf::from(kit).join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
}

pub fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("lastcorner-worst-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// The committed inputs of one cell, with its residual fitted on its committed fit runs as
/// make residuals does
pub struct Inputs {
    pub stages: PathBuf,
    pub lib: PathBuf,
    pub thresholds: PathBuf,
    pub residual: PathBuf,
}

pub fn inputs(cell: &str, folder: &Path) -> Inputs {
    let name = format!("{PREFIX}{cell}");
    let stages = case(&format!("{name}.stages.toml"));
    let lib = case(&format!("{name}.lib"));
    let thresholds = case(&format!("{name}.A.toml"));
    let residual = folder.join(format!("{name}.residual.toml"));
    eprintln!("fit the residual of {cell} on its committed fit runs");
    let fit = lastcorner::scale::calibrate::Job {
        stages: stages.clone(),
        lib: lib.clone(),
        models: case("models"),
        limits: root().join(LIMITS),
        thresholds: vec![thresholds.clone()],
        runs: vec![case(&format!("{name}.A.fitruns.toml"))],
        out: residual.clone(),
        cubic: true,
        keep_misses: true,
    };
    lastcorner::scale::calibrate::run(&fit).unwrap();
    Inputs { stages, lib, thresholds, residual }
}

pub fn job(inputs: &Inputs, folder: &Path, supplies: &[f64], temperatures: &[f64]) -> worst::Job {
    worst::Job {
        stages: inputs.stages.clone(),
        lib: inputs.lib.clone(),
        models: case("models"),
        limits: root().join(LIMITS),
        thresholds: vec![inputs.thresholds.clone()],
        residual: Some(inputs.residual.clone()),
        pending: case("pending_none"),
        grid: Grid::new(supplies.to_vec(), temperatures.to_vec()).unwrap(),
        range: "test".to_string(),
        out: folder.join("worst.txt"),
        toml: folder.join("worst.toml"),
        summary: folder.join("worst.summary.md"),
    }
}

/// Index of a table among an edge's two tables of the finder, from its name
pub fn table_of(found: &worst::CellWorst, table: &str) -> usize {
    found.arc[0].table.iter().position(|t| t.table == table).unwrap_or_else(|| panic!("no {table}"))
}

/// Delay of one table at one entry from a bench moved to each corner, in the order given (ns)
pub fn simulated(cell: &str, table: &str, slew: f64, load: f64, corners: &[Corner], cache: &Path) -> Vec<f64> {
    let name = format!("{PREFIX}{cell}");
    let netlist = root().join(format!("tests/fixtures/stages/{name}.spice"));
    let kit_path = kit_lib();
    let kit_file = kit_path.display().to_string();
    let kit = liberty::parse_file(&kit_path).unwrap_or_else(|e| panic!("{e}"));
    let thresholds = KitHeader::read(&kit, &kit_file).unwrap().thresholds;
    let view = CellView::read(&kit, &name, &kit_file).unwrap();
    let arcs = view.arcs().unwrap();
    let arc = arcs.iter().find(|a| a.related_pin == "A").expect("an arc from A");
    let outputs: Vec<String> = view.outputs.iter().map(|(o, _)| o.clone()).collect();
    let calibration = Corner::from_limits(&root().join(LIMITS), "tt_025C_1v80").unwrap();
    let subckt = Subckt::read(&netlist, &name).unwrap();
    let mut bench = Bench::new(&name, &netlist, &subckt.ports, &view.inputs, &outputs, &calibration, &thresholds, Cache::open(cache).unwrap())
        .unwrap();
    let index = TABLES.iter().position(|t| *t == table).unwrap();
    corners
        .iter()
        .map(|corner| {
            bench.set_corner(corner).unwrap();
            ArcRun::new(&mut bench, arc, &subckt, &outputs).unwrap().values(slew, load).unwrap()[index]
        })
        .collect()
}


/// The finder's worst temperature at 1.60 V against direct runs of the extracted netlist at
/// -40, 25 and 125 C, at index point (i, j) of each table
pub fn check_at_1v60(cell: &str, tables: &[&str], i: usize, j: usize) {
    let folder = scratch(&format!("ngspice-{cell}"));
    let model = ModelRange::read(&root().join(LIMITS)).unwrap();
    let temperatures = [-40.0, 25.0, 125.0];
    let corners: Vec<Corner> = ["tt_n40C_1v60", "tt_025C_1v60", "tt_125C_1v60"]
        .iter()
        .map(|name| Corner::from_limits(&root().join(LIMITS), name).unwrap())
        .collect();
    let inputs = inputs(cell, &folder);
    let job = job(&inputs, &folder, &[1.60], &temperatures);
    let evaluated = worst::evaluate(&job).unwrap();
    let none = vec![Vec::new(); evaluated.stages.arc.len()];
    let found = worst::judge(&evaluated, &job.grid, &none, model, "test").unwrap();
    let arc = &evaluated.stages.arc[0];
    let (slew, load) = (arc.index_1[i], arc.index_2[j]);
    let mut misses = Vec::new();
    for table in tables {
        let point = &found.arc[0].table[table_of(&found, table)].point[i * arc.index_2.len() + j];
        assert_eq!((point.slew_ns, point.load_pf), (slew, load));
        let finder = &point.supply[0];
        let scaled: Vec<f64> = (0..3)
            .map(|t| {
                let edge = evaluated.points[0][t][0].edges.iter().find(|e| (e.output == "rise") == table.ends_with("rise")).unwrap();
                edge.delay[i][j]
            })
            .collect();
        eprintln!("simulate {cell} {table} at {slew} ns and {:.2} fF at -40, 25 and 125 C, 1.60 V", load * 1e3);
        let direct = simulated(cell, table, slew, load, &corners, &folder.join("cache"));
        let pairs: Vec<(f64, f64)> = temperatures.iter().copied().zip(direct.iter().copied()).collect();
        let from_ngspice = worst::worst_temperatures(&pairs).unwrap();
        eprintln!(
            "  finder {:?} ({:.2}, {:.2}, {:.2} ps), ngspice {:?} ({:.2}, {:.2}, {:.2} ps)",
            finder.worst_temp_c,
            scaled[0] * 1e3,
            scaled[1] * 1e3,
            scaled[2] * 1e3,
            from_ngspice,
            direct[0] * 1e3,
            direct[1] * 1e3,
            direct[2] * 1e3
        );
        if finder.worst_temp_c != from_ngspice {
            misses.push(format!("{cell} {table}: finder {:?}, ngspice {from_ngspice:?}", finder.worst_temp_c));
        }
    }
    let _ = std::fs::remove_dir_all(&folder);
    assert!(misses.is_empty(), "worst temperatures differ: {misses:?}");
}
