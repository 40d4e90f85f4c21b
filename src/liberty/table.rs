//! Liberty lookup tables

use std::fmt;

use super::tree::{parse_number, quote, unquote, Complex, Group, Item};
use super::write::format_number;
use super::ParseError;

/// A one- or two-dimensional lookup table.
///
/// `values[i][j]` belongs to `index_1[i]` and `index_2[j]`. A one-dimensional table keeps
/// `index_2` empty and one value per row, so `values[i][0]` belongs to `index_1[i]`.
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct TableError {
    pub message: String,
}

impl fmt::Display for TableError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(&self.message)
    }
}

impl std::error::Error for TableError {}

impl Table {
    pub fn new(
        index_1: Vec<f64>,
        index_2: Vec<f64>,
        values: Vec<Vec<f64>>,
    ) -> Result<Table, TableError> {
        let table = Table {
            index_1,
            index_2,
            values,
        };
        table.check()?;
        Ok(table)
    }

    /// Check order, shape and finiteness
    pub fn check(&self) -> Result<(), TableError> {
        check_index("index_1", &self.index_1).map_err(|message| TableError { message })?;
        if !self.index_2.is_empty() {
            check_index("index_2", &self.index_2).map_err(|message| TableError { message })?;
        }
        self.check_values()
            .map_err(|message| TableError { message })
    }

    pub fn is_1d(&self) -> bool {
        self.index_2.is_empty()
    }

    /// Read a table group
    pub fn from_group(group: &Group, file: &str) -> Result<Table, ParseError> {
        let at = |line: usize, message: String| ParseError {
            file: file.to_string(),
            line,
            column: 1,
            message,
        };
        let title = format!("table {} ({})", group.kind, group.args.join(", "));
        if let Some(index_3) = group.complex("index_3") {
            return Err(at(
                index_3.line,
                format!(
                    "{} has index_3, and only 1-D and 2-D tables are read",
                    title
                ),
            ));
        }

        // Read the indices
        let Some(index_1) = group.complex("index_1") else {
            return Err(at(group.line, format!("{} has no index_1", title)));
        };
        let index_1_numbers = flat_numbers(index_1).map_err(|message| at(index_1.line, message))?;
        check_index("index_1", &index_1_numbers)
            .map_err(|message| at(index_1.line, format!("{}: {}", title, message)))?;
        let index_2_numbers = match group.complex("index_2") {
            Some(index_2) => {
                let numbers = flat_numbers(index_2).map_err(|message| at(index_2.line, message))?;
                check_index("index_2", &numbers)
                    .map_err(|message| at(index_2.line, format!("{}: {}", title, message)))?;
                numbers
            }
            None => Vec::new(),
        };

        // Read the values
        let Some(values) = group.complex("values") else {
            return Err(at(group.line, format!("{} has no values", title)));
        };
        let rows = numbers(values).map_err(|message| at(values.line, message))?;
        let rows = if index_2_numbers.is_empty() {
            rows.into_iter()
                .flatten()
                .map(|value| vec![value])
                .collect()
        } else {
            rows
        };
        let table = Table {
            index_1: index_1_numbers,
            index_2: index_2_numbers,
            values: rows,
        };
        table
            .check_values()
            .map_err(|message| at(values.line, format!("{}: {}", title, message)))?;
        Ok(table)
    }

    /// Build a table group with numbers of 10 significant digits. The values are written as
    /// they are, so call `check` first on a table that was not read from a file.
    pub fn to_group(&self, kind: &str, template: &str) -> Group {
        let list = |numbers: &mut dyn Iterator<Item = &f64>| {
            quote(
                &numbers
                    .map(|value| format_number(*value))
                    .collect::<Vec<_>>()
                    .join(", "),
            )
        };
        let complex = |name: &str, args: Vec<String>| {
            Item::Complex(Complex {
                name: name.to_string(),
                args,
                line: 0,
            })
        };

        let mut group = Group::new(kind, &[&quote(template)]);
        group
            .items
            .push(complex("index_1", vec![list(&mut self.index_1.iter())]));
        let rows = if self.is_1d() {
            vec![list(&mut self.values.iter().flatten())]
        } else {
            group
                .items
                .push(complex("index_2", vec![list(&mut self.index_2.iter())]));
            self.values
                .iter()
                .map(|row| list(&mut row.iter()))
                .collect()
        };
        group.items.push(complex("values", rows));
        group
    }

    /// Bilinear interpolation inside the grid and linear extrapolation from the edge
    /// interval outside it, as OpenSTA does. A 1-D table ignores `x2`.
    pub fn lookup(&self, x1: f64, x2: f64) -> f64 {
        let (i, t1) = locate(&self.index_1, x1);
        let i_next = (i + 1).min(self.index_1.len() - 1);
        if self.is_1d() {
            return (1.0 - t1) * self.values[i][0] + t1 * self.values[i_next][0];
        }
        let (j, t2) = locate(&self.index_2, x2);
        let j_next = (j + 1).min(self.index_2.len() - 1);
        (1.0 - t1) * (1.0 - t2) * self.values[i][j]
            + t1 * (1.0 - t2) * self.values[i_next][j]
            + (1.0 - t1) * t2 * self.values[i][j_next]
            + t1 * t2 * self.values[i_next][j_next]
    }

    fn check_values(&self) -> Result<(), String> {
        let columns = self.index_2.len().max(1);
        if self.values.len() != self.index_1.len() {
            return Err(format!(
                "values hold {} rows against {} points of index_1",
                self.values.len(),
                self.index_1.len()
            ));
        }
        for (row, values) in self.values.iter().enumerate() {
            if values.len() != columns {
                return Err(format!(
                    "values row {} holds {} entries against {}",
                    row + 1,
                    values.len(),
                    columns
                ));
            }
            if let Some(column) = values.iter().position(|value| !value.is_finite()) {
                return Err(format!(
                    "values row {} entry {} is not finite",
                    row + 1,
                    column + 1
                ));
            }
        }
        Ok(())
    }
}

/// Interval and fraction for x
fn locate(index: &[f64], x: f64) -> (usize, f64) {
    if index.len() == 1 {
        return (0, 0.0);
    }
    let upper = index
        .partition_point(|point| *point <= x)
        .clamp(1, index.len() - 1);
    let lower = upper - 1;
    (lower, (x - index[lower]) / (index[upper] - index[lower]))
}

fn check_index(name: &str, index: &[f64]) -> Result<(), String> {
    if index.is_empty() {
        return Err(format!("{} is empty", name));
    }
    if let Some(position) = index.iter().position(|point| !point.is_finite()) {
        return Err(format!("{} entry {} is not finite", name, position + 1));
    }
    if let Some(position) = index.windows(2).position(|pair| pair[1] <= pair[0]) {
        return Err(format!("{} does not rise at entry {}", name, position + 2));
    }
    Ok(())
}

/// Rows of comma-separated numbers
pub(super) fn numbers(complex: &Complex) -> Result<Vec<Vec<f64>>, String> {
    let mut rows = Vec::with_capacity(complex.args.len());
    for (row, arg) in complex.args.iter().enumerate() {
        let text = unquote(arg).replace("\\\r\n", " ").replace("\\\n", " ");
        let mut numbers = Vec::new();
        for (entry, word) in text.split(',').enumerate() {
            match parse_number(word) {
                Some(number) => numbers.push(number),
                None => {
                    return Err(format!(
                        "{} row {} entry {} is not a number: '{}'",
                        complex.name,
                        row + 1,
                        entry + 1,
                        word.trim()
                    ))
                }
            }
        }
        rows.push(numbers);
    }
    Ok(rows)
}

fn flat_numbers(complex: &Complex) -> Result<Vec<f64>, String> {
    Ok(numbers(complex)?.into_iter().flatten().collect())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::{parse_str, write};

    const EXACT: f64 = 1e-12;

    /// Every corner of every cell differs, so a wrong corner shows in the result.
    fn grid() -> Table {
        Table::new(
            vec![1.0, 2.0, 4.0],
            vec![10.0, 20.0, 40.0],
            vec![
                vec![1.0, 3.0, 8.0],
                vec![2.0, 7.0, 11.0],
                vec![4.0, 9.0, 20.0],
            ],
        )
        .unwrap()
    }

    fn close(found: f64, expected: f64, what: &str) {
        eprintln!("  {}: {} against {}", what, found, expected);
        assert!(
            (found - expected).abs() <= EXACT,
            "{}: {} against {}",
            what,
            found,
            expected
        );
    }

    #[test]
    fn interpolates_off_grid() {
        eprintln!("check bilinear lookup against values worked by hand");
        let table = grid();
        close(
            table.lookup(1.25, 12.5),
            1.9375,
            "first interval, both axes off grid",
        );
        close(table.lookup(3.0, 30.0), 11.75, "last interval of both axes");
        close(
            table.lookup(1.5, 30.0),
            7.25,
            "first interval of index_1, last of index_2",
        );
        close(
            table.lookup(3.0, 15.0),
            5.5,
            "last interval of index_1, first of index_2",
        );
        close(table.lookup(2.0, 20.0), 7.0, "grid point");
        close(table.lookup(4.0, 40.0), 20.0, "last grid point");
        close(table.lookup(1.0, 10.0), 1.0, "first grid point");
    }

    #[test]
    fn interpolates_off_centre_in_last_interval() {
        eprintln!("check lookup off the cell centre, with unequal fractions on the two axes");
        let table = grid();
        close(
            table.lookup(3.5, 25.0),
            10.8125,
            "last intervals, 3/4 along index_1 and 1/4 along index_2",
        );
        close(
            table.lookup(2.5, 35.0),
            11.8125,
            "last intervals, 1/4 along index_1 and 3/4 along index_2",
        );
        close(
            table.lookup(1.25, 17.5),
            3.3125,
            "first intervals, 1/4 along index_1 and 3/4 along index_2",
        );
    }

    #[test]
    fn extrapolates_both_ways() {
        eprintln!("check linear extrapolation outside the grid");
        let table = grid();
        close(table.lookup(0.0, 5.0), 0.5, "below both axes");
        close(table.lookup(6.0, 60.0), 47.0, "above both axes");
        close(
            table.lookup(0.0, 60.0),
            11.0,
            "below index_1, above index_2",
        );
        close(table.lookup(6.0, 5.0), 3.5, "above index_1, below index_2");
    }

    #[test]
    fn one_dimensional() {
        eprintln!("check 1-D lookup");
        let table = Table::new(
            vec![1.0, 2.0, 4.0],
            vec![],
            vec![vec![1.0], vec![3.0], vec![8.0]],
        )
        .unwrap();
        close(table.lookup(1.5, 99.0), 2.0, "first interval");
        close(table.lookup(3.0, 0.0), 5.5, "last interval");
        close(table.lookup(0.0, 0.0), -1.0, "below");
        close(table.lookup(5.0, 0.0), 10.5, "above");

        eprintln!("check an axis of one point");
        let table = Table::new(vec![1.0], vec![10.0, 20.0], vec![vec![2.0, 6.0]]).unwrap();
        close(table.lookup(7.0, 12.5), 3.0, "single index_1 point");
        let table = Table::new(vec![5.0], vec![], vec![vec![2.5]]).unwrap();
        close(table.lookup(7.0, 0.0), 2.5, "single point");
    }

    #[test]
    fn refuses_bad_shapes() {
        eprintln!("check Table::new refuses bad shapes");
        let cases = [
            (vec![], vec![], vec![], "index_1 is empty"),
            (
                vec![1.0, 1.0],
                vec![],
                vec![vec![1.0], vec![2.0]],
                "index_1 does not rise at entry 2",
            ),
            (
                vec![2.0, 1.0],
                vec![],
                vec![vec![1.0], vec![2.0]],
                "index_1 does not rise at entry 2",
            ),
            (
                vec![1.0, 2.0],
                vec![3.0, 2.0],
                vec![vec![1.0; 2]; 2],
                "index_2 does not rise",
            ),
            (
                vec![1.0, 2.0],
                vec![],
                vec![vec![1.0]],
                "values hold 1 rows",
            ),
            (
                vec![1.0, 2.0],
                vec![1.0, 2.0],
                vec![vec![1.0; 2], vec![1.0]],
                "values row 2 holds 1",
            ),
            (
                vec![1.0],
                vec![],
                vec![vec![f64::NAN]],
                "values row 1 entry 1 is not finite",
            ),
            (
                vec![f64::INFINITY],
                vec![],
                vec![vec![1.0]],
                "index_1 entry 1 is not finite",
            ),
        ];
        for (index_1, index_2, values, message) in cases {
            let error = Table::new(index_1, index_2, values).unwrap_err();
            eprintln!("  {}", error);
            assert!(error.message.starts_with(message), "{}", error);
        }
    }

    #[test]
    fn group_round_trip() {
        eprintln!("check to_group, write, parse and from_group");
        for table in [
            grid(),
            Table::new(
                vec![0.01, 0.5],
                vec![],
                vec![vec![-0.0020153], vec![0.0143656]],
            )
            .unwrap(),
        ] {
            let mut library = Group::new("library", &["x"]);
            library
                .items
                .push(Item::Group(table.to_group("cell_rise", "del_1_7_7")));
            let text = write(&library);
            let read = parse_str(&text, "table.lib").unwrap();
            let group = read.groups("cell_rise").next().unwrap();
            assert_eq!(group.args, vec!["\"del_1_7_7\""]);
            assert_eq!(Table::from_group(group, "table.lib").unwrap(), table);
        }
    }

    #[test]
    fn reads_kit_spelling() {
        eprintln!("check a table written the kit's way");
        let text = "library (x) {\n cell_fall (\"t\") {\n  index_1(\"0.01, 0.1\");\n  index_2(\"0.0005, 0.0013\");\n  values(\"0.0143656000, 0.0174314000\", \\\n   \"0.0188850000, 0.0219910000\");\n }\n}\n";
        let library = parse_str(text, "kit.lib").unwrap();
        let table =
            Table::from_group(library.groups("cell_fall").next().unwrap(), "kit.lib").unwrap();
        assert_eq!(table.index_2, vec![0.0005, 0.0013]);
        assert_eq!(
            table.values,
            vec![vec![0.0143656, 0.0174314], vec![0.018885, 0.021991]]
        );
    }

    #[test]
    fn table_errors_name_line() {
        eprintln!("check table errors name the line");
        let cases = [
            ("t () {\n  index_2(\"1, 2\");\n  values(\"1, 2\");\n}", 2, "table t () has no index_1"),
            ("t () {\n  index_1(\"1, 2\");\n}", 2, "table t () has no values"),
            ("t () {\n  index_1(\"1, 2\");\n  values(\"0.1, 0.x2\");\n}", 4, "values row 1 entry 2 is not a number: '0.x2'"),
            ("t () {\n  index_1(\"1, x\");\n  values(\"1, 2\");\n}", 3, "index_1 row 1 entry 2 is not a number"),
            ("t () {\n  index_1(\"1, 2,\");\n  values(\"1, 2\");\n}", 3, "index_1 row 1 entry 3 is not a number: ''"),
            ("t () {\n  index_1(\"2, 1\");\n  values(\"1, 2\");\n}", 3, "table t (): index_1 does not rise"),
            ("t () {\n  index_1(\"1, 2\");\n  values(\"1, 2, 3\");\n}", 4, "table t (): values hold 3 rows"),
            (
                "t () {\n  index_1(\"1, 2\");\n  index_2(\"1, 2\");\n  values(\"1, 2\", \\\n \"3\");\n}",
                5,
                "table t (): values row 2 holds 1 entries",
            ),
            ("t () {\n  index_1(\"1\");\n  index_2(\"1\");\n  index_3(\"1\");\n  values(\"1\");\n}", 5, "table t () has index_3"),
        ];
        for (body, line, message) in cases {
            let text = format!("library (x) {{\n{}\n}}\n", body);
            let library = parse_str(&text, "bad.lib").unwrap();
            let error =
                Table::from_group(library.groups("t").next().unwrap(), "bad.lib").unwrap_err();
            eprintln!("  {}", error);
            assert_eq!(
                (error.file.as_str(), error.line),
                ("bad.lib", line),
                "{}",
                error
            );
            assert!(error.message.starts_with(message), "{}", error);
        }
    }
}
