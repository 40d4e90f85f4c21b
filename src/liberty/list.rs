//! Library contents

use std::collections::BTreeMap;
use std::fmt::Write as _;

use super::tree::{unquote, Group, Item};

/// Groups below a cell that hold a register or latch
const STATE_GROUPS: [&str; 5] = ["ff", "latch", "ff_bank", "latch_bank", "statetable"];

/// Attributes of a register or latch group that are listed
const STATE_ATTRS: [&str; 6] = ["clocked_on", "next_state", "enable", "data_in", "clear", "preset"];

/// Count of what a listing holds
#[derive(Debug, Clone, Copy, Default, PartialEq)]
pub struct Counts {
    pub cells: usize,
    pub pins: usize,
    pub timing: usize,
    pub tables: usize,
}

/// One line for each cell, and with `arcs` every pin, timing group and table below it
pub fn list(library: &Group, arcs: bool) -> (String, Counts) {
    let templates: BTreeMap<&str, &Group> = library
        .items
        .iter()
        .filter_map(|item| match item {
            Item::Group(group) if group.kind.ends_with("_template") => Some((group.name()?, group)),
            _ => None,
        })
        .collect();
    let cells: Vec<&Group> = library.groups("cell").collect();
    let width = cells.iter().map(|cell| cell.name().unwrap_or("").len()).max().unwrap_or(0);
    let mut lister = Lister { templates, arcs, text: String::new(), counts: Counts::default() };

    for cell in cells {
        lister.counts.cells += 1;
        lister.cell_line(cell, width);
        lister.cell_body(cell);
    }
    (lister.text, lister.counts)
}

struct Lister<'a> {
    templates: BTreeMap<&'a str, &'a Group>,
    /// Print what lies below the cell lines, which are counted either way
    arcs: bool,
    text: String,
    counts: Counts,
}

impl Lister<'_> {
    /// Name, area and the pins by direction
    fn cell_line(&mut self, cell: &Group, width: usize) {
        let mut line = format!("{:width$}", cell.name().unwrap_or(""));
        if let Some(area) = cell.attr("area") {
            let _ = write!(line, "  area {}", unquote(area));
        }
        let mut directions: Vec<(String, Vec<String>)> = Vec::new();
        for pin in pins(cell) {
            let direction = pin.attr_str("direction").unwrap_or_else(|| "no direction".to_string());
            let name = pin.name().unwrap_or("").to_string();
            match directions.iter_mut().find(|(known, _)| *known == direction) {
                Some((_, names)) => names.push(name),
                None => directions.push((direction, vec![name])),
            }
        }
        for (direction, names) in directions {
            let _ = write!(line, "  {} {}", direction, names.join(" "));
        }
        self.text.push_str(line.trim_end());
        self.text.push('\n');
    }

    /// Power pins, registers, pins and their timing groups in file order
    fn cell_body(&mut self, cell: &Group) {
        for item in &cell.items {
            let Item::Group(group) = item else {
                continue;
            };
            match group.kind.as_str() {
                "pg_pin" => {
                    let kind = group.attr_str("pg_type").unwrap_or_else(|| "no pg_type".to_string());
                    self.line(1, &format!("pg_pin {}  {}", group.name().unwrap_or(""), kind));
                }
                "pin" => self.pin(group, 1),
                "bus" | "bundle" => {
                    self.pin(group, 1);
                    for pin in group.groups("pin") {
                        self.pin(pin, 2);
                    }
                }
                kind if STATE_GROUPS.contains(&kind) => {
                    let mut line = format!("{} ({})", kind, group.args.iter().map(|arg| unquote(arg)).collect::<Vec<_>>().join(", "));
                    for name in STATE_ATTRS {
                        if let Some(value) = group.attr(name) {
                            let _ = write!(line, "  {} {}", name, unquote(value));
                        }
                    }
                    self.line(1, &line);
                }
                _ => {}
            }
        }
    }

    fn pin(&mut self, pin: &Group, level: usize) {
        if pin.kind == "pin" {
            self.counts.pins += 1;
        }
        let mut line = format!("{} {}", pin.kind, pin.name().unwrap_or(""));
        if let Some(direction) = pin.attr_str("direction") {
            let _ = write!(line, "  {}", direction);
        }
        for name in ["capacitance", "function", "three_state"] {
            if let Some(value) = pin.attr_str(name) {
                let _ = write!(line, "  {} {}", name, value);
            }
        }
        self.line(level, &line);
        for timing in pin.groups("timing") {
            self.timing(timing, pin.name().unwrap_or(""), level + 1);
        }
    }

    /// Related pin, type, sense and the shape of each table
    fn timing(&mut self, timing: &Group, pin: &str, level: usize) {
        self.counts.timing += 1;
        let related = timing.attr_str("related_pin").unwrap_or_else(|| "(no related_pin)".to_string());
        let mut line = format!("timing {} -> {}", related, pin);
        let kind = timing.attr_str("timing_type").unwrap_or_else(|| "combinational".to_string());
        let _ = write!(line, "  {}", kind);
        let sense = timing.attr_str("timing_sense").unwrap_or_else(|| "no timing_sense".to_string());
        let _ = write!(line, "  {}", sense);
        if let Some(when) = timing.attr_str("when") {
            let _ = write!(line, "  when {}", when);
        }
        self.line(level, &line);

        for table in timing.items.iter().filter_map(|item| match item {
            Item::Group(group) => Some(group),
            _ => None,
        }) {
            let line = self.table(table);
            self.line(level + 1, &line);
        }
    }

    /// Shape from the table's own index, or from its template's where it has none
    fn table(&mut self, table: &Group) -> String {
        let template_name = table.name().unwrap_or("");
        let template = self.templates.get(template_name).copied();
        let vectors = table.groups("vector").count();
        if table.complex("values").is_none() && vectors > 0 {
            return format!("{}  {} vectors  template {}", table.kind, vectors, template_name);
        }
        self.counts.tables += 1;

        let own = index_counts(table);
        let counts = if own.is_empty() { template.map(index_counts).unwrap_or_default() } else { own };
        let mut line = format!("{}  {}", table.kind, shape(&counts));
        if let Some(values) = table.complex("values") {
            let rows: Vec<usize> = values.args.iter().map(|arg| entries(arg)).collect();
            let fits = match counts.as_slice() {
                [single] => rows.iter().sum::<usize>() == *single,
                [first, second] => rows.len() == *first && rows.iter().all(|row| row == second),
                _ => true,
            };
            if !fits {
                let written = if rows.iter().all(|row| *row == rows[0]) {
                    format!("{}x{}", rows.len(), rows[0])
                } else {
                    format!("{} rows of {}", rows.len(), rows.iter().map(usize::to_string).collect::<Vec<_>>().join(", "))
                };
                let _ = write!(line, " (values {})", written);
            }
        }
        match (template_name, template) {
            ("scalar", _) => line.push_str("  template scalar"),
            (_, Some(template)) => {
                let _ = write!(line, "  template {} {}", template_name, shape(&index_counts(template)));
            }
            ("", None) => line.push_str("  no template"),
            (_, None) => {
                let _ = write!(line, "  template {} (not in the library)", template_name);
            }
        }
        line
    }

    fn line(&mut self, level: usize, text: &str) {
        if !self.arcs {
            return;
        }
        for _ in 0..level {
            self.text.push_str("  ");
        }
        self.text.push_str(text);
        self.text.push('\n');
    }
}

/// Pins of a cell, with the pins of its buses and bundles
fn pins(cell: &Group) -> Vec<&Group> {
    let mut found = Vec::new();
    for item in &cell.items {
        if let Item::Group(group) = item {
            match group.kind.as_str() {
                "pin" => found.push(group),
                "bus" | "bundle" => found.extend(group.groups("pin")),
                _ => {}
            }
        }
    }
    found
}

/// Points of index_1, index_2 and index_3, as far as the group gives them
fn index_counts(group: &Group) -> Vec<usize> {
    let mut counts = Vec::new();
    for name in ["index_1", "index_2", "index_3"] {
        match group.complex(name) {
            Some(index) => counts.push(index.args.iter().map(|arg| entries(arg)).sum()),
            None => break,
        }
    }
    counts
}

/// Entries of one quoted list
fn entries(arg: &str) -> usize {
    let text = unquote(arg);
    if text.trim().is_empty() {
        0
    } else {
        text.split(',').count()
    }
}

fn shape(counts: &[usize]) -> String {
    if counts.is_empty() {
        "scalar".to_string()
    } else {
        counts.iter().map(usize::to_string).collect::<Vec<_>>().join("x")
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::parse_str;

    const LIBRARY: &str = "library (x) {
  lu_table_template (t3x2) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance; index_1 (\"1, 2, 3\"); index_2 (\"1, 2\"); }
  lu_table_template (t2x2) { index_1 (\"1, 2\"); index_2 (\"1, 2\"); }
  cell (inv) {
    area : 3.75;
    pg_pin (VGND) { pg_type : primary_ground; }
    pin (A) { direction : input; capacitance : 0.0023; }
    pin (Y) {
      direction : output;
      function : \"(!A)\";
      timing () {
        related_pin : \"A\";
        timing_sense : negative_unate;
        cell_rise (t3x2) { values (\"1, 2\", \"3, 4\", \"5, 6\"); }
        cell_fall (t2x2) { index_1 (\"1, 2, 3\"); index_2 (\"1, 2, 3, 4\"); values (\"1, 2, 3, 4\", \"1, 2, 3, 4\", \"1, 2, 3, 4\"); }
        rise_transition (t2x2) { index_1 (\"1, 2\"); index_2 (\"1, 2\"); values (\"1, 2\", \"3, 4\", \"5, 6\"); }
        fall_transition (gone) { index_1 (\"1, 2\"); values (\"1, 2\"); }
      }
    }
  }
}
";

    #[test]
    fn shapes_come_from_the_table_or_its_template() {
        eprintln!("check every table's shape, its template and a values mismatch");
        let library = parse_str(LIBRARY, "case.lib").unwrap();
        let (text, counts) = list(&library, true);
        eprint!("{}", text);
        let expected = "\
inv  area 3.75  input A  output Y
  pg_pin VGND  primary_ground
  pin A  input  capacitance 0.0023
  pin Y  output  function (!A)
    timing A -> Y  combinational  negative_unate
      cell_rise  3x2  template t3x2 3x2
      cell_fall  3x4  template t2x2 2x2
      rise_transition  2x2 (values 3x2)  template t2x2 2x2
      fall_transition  2  template gone (not in the library)
";
        assert_eq!(text, expected);
        assert_eq!(counts, Counts { cells: 1, pins: 2, timing: 1, tables: 4 });

        eprintln!("check the cell lines alone, with the same counts");
        let (text, alone) = list(&library, false);
        assert_eq!(text, "inv  area 3.75  input A  output Y\n");
        assert_eq!(alone, counts);
    }
}
