//! Liberty library check

use std::collections::{HashMap, HashSet};
use std::fmt;
use std::path::Path;

use super::path::{group_step, path_arg};
use super::tree::{parse_number, unquote, Complex, Group, Item};
use super::write_file;

/// Simple attributes that hold one number, with the group they must sit in where the name
/// means something else elsewhere
const FLOATS: &[(&str, Option<&str>)] = &[
    ("area", None),
    ("capacitance", None),
    ("cell_leakage_power", None),
    ("default_cell_leakage_power", None),
    ("default_fanout_load", None),
    ("default_inout_pin_cap", None),
    ("default_input_pin_cap", None),
    ("default_leakage_power_density", None),
    ("default_max_capacitance", None),
    ("default_max_fanout", None),
    ("default_max_transition", None),
    ("default_output_pin_cap", None),
    ("fall_capacitance", None),
    ("fanout_load", None),
    ("input_threshold_pct_fall", None),
    ("input_threshold_pct_rise", None),
    ("max_capacitance", None),
    ("max_fanout", None),
    ("max_transition", None),
    ("min_capacitance", None),
    ("min_fanout", None),
    ("min_period", None),
    ("min_pulse_width_high", None),
    ("min_pulse_width_low", None),
    ("min_transition", None),
    ("nom_process", None),
    ("nom_temperature", None),
    ("nom_voltage", None),
    ("output_threshold_pct_fall", None),
    ("output_threshold_pct_rise", None),
    ("rise_capacitance", None),
    ("slew_derate_from_library", None),
    ("slew_lower_threshold_pct_fall", None),
    ("slew_lower_threshold_pct_rise", None),
    ("slew_upper_threshold_pct_fall", None),
    ("slew_upper_threshold_pct_rise", None),
    ("process", Some("operating_conditions")),
    ("temperature", Some("operating_conditions")),
    ("voltage", Some("operating_conditions")),
    ("resistance", Some("wire_load")),
    ("slope", Some("wire_load")),
    ("value", Some("leakage_power")),
    ("leakage_power_density", None),
];

/// Complex attributes with a number at one argument (counted from 0)
const FLOAT_ARGUMENTS: [(&str, usize); 2] = [("capacitive_load_unit", 0), ("voltage_map", 1)];

/// Table attributes whose every entry must be a number
const NUMERIC: [&str; 5] = ["index_1", "index_2", "index_3", "index_4", "values"];

/// Most variables of a table, as in the vectors of CCS noise
const MOST_AXES: usize = 4;

/// Attributes of a cell that name its pins
const PIN_NAMES: [&str; 4] = ["related_pin", "function", "when", "three_state"];

/// One thing wrong with a library
#[derive(Debug, Clone, PartialEq)]
pub struct Problem {
    /// Line in the file the tree was read from, or 0 for an item made in memory
    pub line: usize,
    /// Cell that holds the problem, if any
    pub cell: Option<String>,
    /// Path to the group, in the form that `lib edit` takes
    pub place: String,
    pub message: String,
}

impl Problem {
    /// The problem as FILE:LINE: message, or FILE: message without a line
    pub fn in_file(&self, file: &str) -> String {
        match self.line {
            0 => format!("{file}: {self}"),
            line => format!("{file}:{line}: {self}"),
        }
    }
}

impl fmt::Display for Problem {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        if self.place.is_empty() {
            f.write_str(&self.message)
        } else {
            write!(f, "{} in {}", self.message, self.place)
        }
    }
}

/// Every problem of a library, in file order: table entries and float attributes that are
/// not numbers, tables whose shape differs from their index or template, templates that are
/// not defined, and pin names that the cell does not have
pub fn check(library: &Group) -> Vec<Problem> {
    let mut checker = Checker {
        templates: HashMap::new(),
        problems: Vec::new(),
    };
    for item in &library.items {
        if let Item::Group(group) = item {
            if group.kind.ends_with("_template") {
                if let Some(name) = group.name() {
                    checker.templates.entry(name.to_string()).or_default().push(group);
                }
            }
        }
    }
    checker.group(library, "", None);

    // Put the problems of a table in line order with those of its attributes
    checker.problems.sort_by_key(|problem| problem.line);
    checker.problems
}

/// Write a library only when the check finds nothing. `file_of` names the file whose lines
/// a problem's line counts in, or gives None where the tree mixes the lines of several files
/// and only the place is shown.
pub fn write_checked(
    path: &Path,
    library: &Group,
    file_of: &dyn Fn(&Problem) -> Option<String>,
) -> Result<(), String> {
    let problems = check(library);
    if !problems.is_empty() {
        let lines: Vec<String> = problems
            .iter()
            .map(|problem| match file_of(problem) {
                Some(file) => format!("  {}", problem.in_file(&file)),
                None => format!("  {problem}"),
            })
            .collect();
        return Err(format!(
            "{} is not written, because the library would have {}:\n{}",
            path.display(),
            count(problems.len(), "problem", "problems"),
            lines.join("\n")
        ));
    }
    write_file(path, library).map_err(|error| error.to_string())
}

fn count(number: usize, one: &str, many: &str) -> String {
    if number == 1 {
        format!("1 {one}")
    } else {
        format!("{number} {many}")
    }
}

/// Names a cell's expressions may use
struct CellNames {
    name: String,
    pins: HashSet<String>,
    buses: HashSet<String>,
}

impl CellNames {
    fn of(cell: &Group) -> CellNames {
        let mut names = CellNames {
            name: cell.name().unwrap_or("").to_string(),
            pins: HashSet::new(),
            buses: HashSet::new(),
        };
        names.gather(cell);
        names
    }

    fn gather(&mut self, group: &Group) {
        for item in &group.items {
            let Item::Group(child) = item else { continue };
            let args = child.args.iter().map(|arg| unquote(arg).to_string());
            match child.kind.as_str() {
                "pin" => self.pins.extend(args),
                "bus" | "bundle" => self.buses.extend(args),
                "ff" | "latch" | "ff_bank" | "latch_bank" => self.pins.extend(args.take(2)),
                _ => {}
            }
            self.gather(child);
        }
    }

    /// Whether a name is a pin, a variable of a register or a bit of a bus
    fn knows(&self, name: &str) -> bool {
        match name.split_once('[') {
            Some((base, _)) => self.buses.contains(base),
            None => self.pins.contains(name),
        }
    }
}

struct Checker<'a> {
    templates: HashMap<String, Vec<&'a Group>>,
    problems: Vec<Problem>,
}

impl<'a> Checker<'a> {
    fn report(&mut self, line: usize, cell: Option<&CellNames>, place: &str, message: String) {
        self.problems.push(Problem {
            line,
            cell: cell.map(|names| names.name.clone()),
            place: place.to_string(),
            message,
        });
    }

    fn group(&mut self, group: &'a Group, place: &str, cell: Option<&CellNames>) {
        for item in &group.items {
            match item {
                Item::Attr(attr) => {
                    let float = FLOATS.iter().any(|(name, within)| {
                        *name == attr.name && within.is_none_or(|kind| kind == group.kind)
                    });
                    if float && parse_number(unquote(&attr.value)).is_none() {
                        let message = format!("{} is not a number: {}", attr.name, attr.value);
                        self.report(attr.line, cell, place, message);
                    }
                    if let Some(names) = cell.filter(|_| PIN_NAMES.contains(&attr.name.as_str())) {
                        self.pin_names(&attr.name, &attr.value, attr.line, names, place);
                    }
                }
                Item::Complex(complex) => self.complex(complex, cell, place),
                Item::Group(child) => {
                    let step = step(child);
                    let inner = if place.is_empty() { step } else { format!("{place}/{step}") };
                    if child.kind == "cell" && cell.is_none() {
                        let names = CellNames::of(child);
                        self.group(child, &inner, Some(&names));
                    } else {
                        if !child.kind.ends_with("_template") && child.complex("values").is_some() {
                            self.table(child, cell, &inner);
                        }
                        self.group(child, &inner, cell);
                    }
                }
            }
        }
    }

    /// Table entries and number arguments
    fn complex(&mut self, complex: &Complex, cell: Option<&CellNames>, place: &str) {
        if NUMERIC.contains(&complex.name.as_str()) {
            for (row, arg) in complex.args.iter().enumerate() {
                for (entry, word) in words(arg).iter().enumerate() {
                    if parse_number(word).is_none() {
                        let message = format!(
                            "{} row {} entry {} is not a number: '{}'",
                            complex.name,
                            row + 1,
                            entry + 1,
                            word
                        );
                        self.report(complex.line, cell, place, message);
                    }
                }
            }
        }
        for (name, position) in FLOAT_ARGUMENTS {
            if complex.name != name {
                continue;
            }
            let value = complex.args.get(position).map(|arg| unquote(arg));
            if value.and_then(parse_number).is_none() {
                let message = format!(
                    "{} argument {} is not a number: {}",
                    name,
                    position + 1,
                    value.unwrap_or("(missing)")
                );
                self.report(complex.line, cell, place, message);
            }
        }
    }

    /// Pin names in related_pin and in the Boolean expressions of function, when and three_state
    fn pin_names(&mut self, attribute: &str, raw: &str, line: usize, cell: &CellNames, place: &str) {
        let text = unquote(raw);
        let names = if attribute == "related_pin" {
            Ok(text.split_whitespace().map(str::to_string).collect())
        } else {
            expression_names(text)
        };
        match names {
            Err(error) => {
                let message = format!("{attribute} is not a Boolean expression: {error}: {raw}");
                self.report(line, Some(cell), place, message);
            }
            Ok(names) => {
                let mut unknown: Vec<String> = Vec::new();
                for name in names {
                    if !cell.knows(&name) && !unknown.contains(&name) {
                        unknown.push(name);
                    }
                }
                for name in unknown {
                    let message = format!("{attribute} names {name}, which is not a pin of the cell: {raw}");
                    self.report(line, Some(cell), place, message);
                }
            }
        }
    }

    /// Shape of a table against its own index and its template's
    fn table(&mut self, table: &Group, cell: Option<&CellNames>, place: &str) {
        let Some(values) = table.complex("values") else { return };
        let own: Vec<Option<&Complex>> = (1..=MOST_AXES)
            .map(|axis| table.complex(&format!("index_{axis}")))
            .collect();
        let template_name = table.name().unwrap_or("");

        // Find the template
        let template = if table.args.is_empty() {
            None
        } else {
            match self.template(template_name, &table.kind) {
                Some(template) => Some(template),
                None if template_name == "scalar" => {
                    if let Some(index) = own.iter().flatten().next() {
                        let message = format!("a table of the scalar template has its own {}", index.name);
                        self.report(index.line, cell, place, message);
                        return;
                    }
                    let rows: Vec<usize> = values.args.iter().map(|arg| entries(arg)).collect();
                    if rows != [1] {
                        let message = format!(
                            "values hold {} in {}, where a table of the scalar template holds one",
                            count(rows.iter().sum(), "entry", "entries"),
                            count(rows.len(), "row", "rows")
                        );
                        self.report(values.line, cell, place, message);
                    }
                    return;
                }
                None => {
                    let message = format!("template {template_name} is not defined");
                    self.report(table.line, cell, place, message);
                    return;
                }
            }
        };

        // Take each axis from the table, or from the template where the table has none.
        // A driver waveform may hold other point counts than its template, because ABC does
        // not stop on it and the kit's sky130_fd_sc_hd libraries write theirs so.
        let axes_of = |group: &Group| {
            (1..=MOST_AXES)
                .filter(|axis| {
                    group.attr(&format!("variable_{axis}")).is_some()
                        || group.complex(&format!("index_{axis}")).is_some()
                })
                .max()
                .unwrap_or(0)
        };
        let own_axes = (1..=MOST_AXES).filter(|axis| own[axis - 1].is_some()).max().unwrap_or(0);
        let axes = own_axes.max(template.map_or(0, axes_of));
        let mut points = Vec::new();
        for axis in 1..=axes {
            let name = format!("index_{axis}");
            let from_template = template.and_then(|template| template.complex(&name));
            match (own[axis - 1], from_template) {
                (Some(index), Some(shared)) => {
                    let (have, want) = (points_of(index), points_of(shared));
                    if have != want && table.kind != "normalized_driver_waveform" {
                        let message = format!(
                            "{name} holds {}, where its template {template_name} holds {want}",
                            count(have, "point", "points")
                        );
                        self.report(index.line, cell, place, message);
                    }
                    points.push((have, String::new()));
                }
                (Some(index), None) => points.push((points_of(index), String::new())),
                (None, Some(shared)) => {
                    points.push((points_of(shared), format!(" of template {template_name}")))
                }
                (None, None) => {
                    let message = format!("{name} is given neither by the table nor by its template {template_name}");
                    self.report(table.line, cell, place, message);
                    return;
                }
            }
        }

        // Compare the values with the points, one row for each point of all axes but the last
        let rows: Vec<usize> = values.args.iter().map(|arg| entries(arg)).collect();
        let Some(((columns, columns_from), leading)) = points.split_last() else { return };
        let want_rows: usize = leading.iter().map(|(count, _)| count).product();
        if rows.len() != want_rows {
            let against: Vec<String> = leading
                .iter()
                .enumerate()
                .map(|(axis, (count, from))| format!("{count} of index_{}{from}", axis + 1))
                .collect();
            let message = match leading.len() {
                0 => format!(
                    "values hold {}, where a table of one variable holds one row",
                    count(rows.len(), "row", "rows")
                ),
                1 => format!(
                    "values hold {} against {} of index_1{}",
                    count(rows.len(), "row", "rows"),
                    count(want_rows, "point", "points"),
                    leading[0].1
                ),
                _ => format!(
                    "values hold {} against {} points ({})",
                    count(rows.len(), "row", "rows"),
                    want_rows,
                    against.join(" by ")
                ),
            };
            self.report(values.line, cell, place, message);
        }
        for (row, have) in rows.iter().enumerate() {
            if have != columns {
                let message = format!(
                    "values row {} holds {} against {} of index_{}{columns_from}",
                    row + 1,
                    count(*have, "entry", "entries"),
                    count(*columns, "point", "points"),
                    points.len()
                );
                self.report(values.line, cell, place, message);
            }
        }
    }

    /// Template by name. Delay and power templates may share a name, so a power table
    /// looks for a power template first.
    fn template(&self, name: &str, table_kind: &str) -> Option<&'a Group> {
        let found = self.templates.get(name)?;
        let power = matches!(table_kind, "rise_power" | "fall_power" | "power");
        let wanted = if power { "power_lut_template" } else { "lu_table_template" };
        found
            .iter()
            .find(|template| template.kind == wanted)
            .or_else(|| found.first())
            .copied()
    }
}

/// Step of a place, naming a timing or power group by its related pin
pub(super) fn step(group: &Group) -> String {
    match group.attr("related_pin") {
        Some(pin) if group.args.is_empty() => {
            format!("{}[related_pin={}]", group.kind, path_arg(unquote(pin)))
        }
        _ if group.args.is_empty() => group.kind.clone(),
        _ => group_step(group),
    }
}

/// Words of one quoted row between its commas
fn words(arg: &str) -> Vec<String> {
    let text = unquote(arg).replace("\\\r\n", " ").replace("\\\n", " ");
    text.split(',').map(|word| word.trim().to_string()).collect()
}

/// Entries of one quoted row for its shape. OpenSTA takes no entry after a last comma, so
/// neither does the shape, though the empty word is refused as a number.
fn entries(arg: &str) -> usize {
    let words = words(arg);
    words.len() - usize::from(words.last().is_some_and(String::is_empty))
}

fn points_of(index: &Complex) -> usize {
    index.args.iter().map(|arg| entries(arg)).sum()
}

/// Names in a Boolean expression of Liberty: names, !, ', &, *, |, +, ^, parentheses, 0
/// and 1, with a blank between two operands meaning and
pub fn expression_names(text: &str) -> Result<Vec<String>, String> {
    let tokens = tokens(text)?;
    if tokens.is_empty() {
        return Ok(Vec::new());
    }
    let mut parser = Parser {
        tokens: &tokens,
        position: 0,
        names: Vec::new(),
    };
    parser.or()?;
    if let Some((token, at)) = tokens.get(parser.position) {
        return Err(format!("unexpected {} at character {at}", token.shown()));
    }
    Ok(parser.names)
}

#[derive(Debug, Clone, PartialEq)]
enum Token {
    Name(String),
    Constant,
    Not,
    Prime,
    And,
    Or,
    Xor,
    Open,
    Close,
}

impl Token {
    fn shown(&self) -> String {
        match self {
            Token::Name(name) => name.clone(),
            Token::Constant => "constant".to_string(),
            Token::Not => "'!'".to_string(),
            Token::Prime => "'''".to_string(),
            Token::And => "and".to_string(),
            Token::Or => "or".to_string(),
            Token::Xor => "'^'".to_string(),
            Token::Open => "'('".to_string(),
            Token::Close => "')'".to_string(),
        }
    }

    fn starts_operand(&self) -> bool {
        matches!(self, Token::Name(_) | Token::Constant | Token::Not | Token::Open)
    }
}

/// Tokens with their 1-based character positions
fn tokens(text: &str) -> Result<Vec<(Token, usize)>, String> {
    let characters: Vec<char> = text.chars().collect();
    let mut tokens = Vec::new();
    let mut position = 0;
    while position < characters.len() {
        let character = characters[position];
        let at = position + 1;
        let single = match character {
            '!' => Some(Token::Not),
            '\'' => Some(Token::Prime),
            '&' | '*' => Some(Token::And),
            '|' | '+' => Some(Token::Or),
            '^' => Some(Token::Xor),
            '(' => Some(Token::Open),
            ')' => Some(Token::Close),
            _ => None,
        };
        if let Some(token) = single {
            tokens.push((token, at));
            position += 1;
            continue;
        }
        if character.is_whitespace() {
            position += 1;
            continue;
        }

        // Read a name, with a bus bit or range in brackets, or a constant
        let start = position;
        while position < characters.len()
            && (characters[position].is_ascii_alphanumeric() || characters[position] == '_')
        {
            position += 1;
        }
        if position == start {
            return Err(format!("unexpected '{character}' at character {at}"));
        }
        if position < characters.len() && characters[position] == '[' {
            let close = characters[position..]
                .iter()
                .position(|&character| character == ']')
                .ok_or_else(|| format!("bracket at character {} is not closed", position + 1))?;
            position += close + 1;
        }
        let word: String = characters[start..position].iter().collect();
        if word == "0" || word == "1" {
            tokens.push((Token::Constant, at));
        } else if word.starts_with(|first: char| first.is_ascii_digit()) {
            return Err(format!("{word} at character {at} is neither a name nor 0 or 1"));
        } else {
            tokens.push((Token::Name(word), at));
        }
    }
    Ok(tokens)
}

struct Parser<'t> {
    tokens: &'t [(Token, usize)],
    position: usize,
    names: Vec<String>,
}

impl Parser<'_> {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.position).map(|(token, _)| token)
    }

    fn or(&mut self) -> Result<(), String> {
        self.xor()?;
        while self.peek() == Some(&Token::Or) {
            self.position += 1;
            self.xor()?;
        }
        Ok(())
    }

    fn xor(&mut self) -> Result<(), String> {
        self.and()?;
        while self.peek() == Some(&Token::Xor) {
            self.position += 1;
            self.and()?;
        }
        Ok(())
    }

    fn and(&mut self) -> Result<(), String> {
        self.unary()?;
        loop {
            match self.peek() {
                Some(Token::And) => self.position += 1,
                Some(token) if token.starts_operand() => {}
                _ => return Ok(()),
            }
            self.unary()?;
        }
    }

    fn unary(&mut self) -> Result<(), String> {
        if self.peek() == Some(&Token::Not) {
            self.position += 1;
            return self.unary();
        }
        self.operand()?;
        while self.peek() == Some(&Token::Prime) {
            self.position += 1;
        }
        Ok(())
    }

    fn operand(&mut self) -> Result<(), String> {
        let Some((token, at)) = self.tokens.get(self.position) else {
            return Err("it ends where an operand is needed".to_string());
        };
        self.position += 1;
        match token {
            Token::Name(name) => {
                self.names.push(name.clone());
                Ok(())
            }
            Token::Constant => Ok(()),
            Token::Open => {
                self.or()?;
                match self.tokens.get(self.position) {
                    Some((Token::Close, _)) => {
                        self.position += 1;
                        Ok(())
                    }
                    Some((other, at)) => Err(format!("expected ')' at character {at}, found {}", other.shown())),
                    None => Err(format!("the '(' at character {at} is not closed")),
                }
            }
            other => Err(format!("unexpected {} at character {at}", other.shown())),
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::parse_str;

    const TEXT: &str = r#"library (x) {
  nom_voltage : 1.8;
  capacitive_load_unit (1, "pf");
  operating_conditions (tt) { process : 1; temperature : 25; voltage : 1.8; }
  lu_table_template (t2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 1.5");
    index_2 ("0.0005, 0.01, 0.07");
  }
  lu_table_template (l3) {
    variable_1 : total_output_net_capacitance;
    index_1 ("0.0005, 0.01, 0.07");
  }
  cell (c) {
    area : 3.75;
    leakage_power () { when : "!A&!B"; value : 0.01; }
    pin (A) { direction : input; capacitance : 0.002; }
    pin (B) { direction : input; capacitance : 0.002; }
    pin (Y) {
      direction : output;
      function : "(!A) | (!B)";
      timing () {
        related_pin : "A";
        cell_rise (t2x3) {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.01, 0.07");
          values ("0.1, 0.2, 0.3", "0.4, 0.5, 0.6");
        }
        cell_fall (l3) { values ("0.1, 0.2, 0.3"); }
      }
      timing () {
        related_pin : "B";
        cell_rise (t2x3) { values ("0.1, 0.2, 0.3", "0.4, 0.5, 0.6"); }
      }
    }
  }
}
"#;

    fn problems(text: &str) -> Vec<String> {
        let library = parse_str(text, "case.lib").unwrap_or_else(|error| panic!("{error}"));
        let found: Vec<String> = check(&library).iter().map(|problem| problem.in_file("case.lib")).collect();
        for problem in &found {
            eprintln!("  {problem}");
        }
        found
    }

    /// Problems after one replacement, which must change the text
    fn after(from: &str, to: &str) -> Vec<String> {
        let text = TEXT.replacen(from, to, 1);
        assert_ne!(text, TEXT, "{from} is not in the case");
        problems(&text)
    }

    fn one(from: &str, to: &str, expected: &str) {
        assert_eq!(after(from, to), vec![expected.to_string()], "{from} -> {to}");
    }

    const RISE_A: &str = "in cell(c)/pin(Y)/timing[related_pin=A]/cell_rise(t2x3)";

    #[test]
    fn clean_library_passes() {
        eprintln!("check the case library passes");
        assert!(problems(TEXT).is_empty());
    }

    #[test]
    fn tables_one_past_their_index() {
        eprintln!("check a table with one row too many and one too few");
        one("\"0.4, 0.5, 0.6\");\n        }", "\"0.4, 0.5, 0.6\", \"0.7, 0.8, 0.9\");\n        }", &format!("case.lib:28: values hold 3 rows against 2 points of index_1 {RISE_A}"));
        one("\"0.1, 0.2, 0.3\", \"0.4, 0.5, 0.6\");\n        }", "\"0.1, 0.2, 0.3\");\n        }", &format!("case.lib:28: values hold 1 row against 2 points of index_1 {RISE_A}"));

        eprintln!("check a row with one entry too many and one too few");
        one("\"0.4, 0.5, 0.6\");\n        }", "\"0.4, 0.5, 0.6, 0.7\");\n        }", &format!("case.lib:28: values row 2 holds 4 entries against 3 points of index_2 {RISE_A}"));
        one("values (\"0.1, 0.2, 0.3\", \"0.4", "values (\"0.1, 0.2\", \"0.4", &format!("case.lib:28: values row 1 holds 2 entries against 3 points of index_2 {RISE_A}"));

        eprintln!("check a table against the index of its template");
        let rise_b = "in cell(c)/pin(Y)/timing[related_pin=B]/cell_rise(t2x3)";
        one("{ values (\"0.1, 0.2, 0.3\", \"0.4, 0.5, 0.6\"); }", "{ values (\"0.1, 0.2, 0.3\", \"0.4, 0.5, 0.6\", \"0.7, 0.8, 0.9\"); }", &format!("case.lib:34: values hold 3 rows against 2 points of index_1 of template t2x3 {rise_b}"));
        one("{ values (\"0.1, 0.2, 0.3\", \"0.4, 0.5, 0.6\"); }", "{ values (\"0.1, 0.2, 0.3\", \"0.4, 0.5\"); }", &format!("case.lib:34: values row 2 holds 2 entries against 3 points of index_2 of template t2x3 {rise_b}"));

        eprintln!("check a table of one variable, one entry past its index both ways and in two rows");
        let fall = "in cell(c)/pin(Y)/timing[related_pin=A]/cell_fall(l3)";
        one("values (\"0.1, 0.2, 0.3\"); }", "values (\"0.1, 0.2, 0.3, 0.4\"); }", &format!("case.lib:30: values row 1 holds 4 entries against 3 points of index_1 of template l3 {fall}"));
        one("values (\"0.1, 0.2, 0.3\"); }", "values (\"0.1, 0.2\"); }", &format!("case.lib:30: values row 1 holds 2 entries against 3 points of index_1 of template l3 {fall}"));
        assert_eq!(
            after("values (\"0.1, 0.2, 0.3\"); }", "values (\"0.1\", \"0.2\", \"0.3\"); }"),
            vec![
                format!("case.lib:30: values hold 3 rows, where a table of one variable holds one row {fall}"),
                format!("case.lib:30: values row 1 holds 1 entry against 3 points of index_1 of template l3 {fall}"),
                format!("case.lib:30: values row 2 holds 1 entry against 3 points of index_1 of template l3 {fall}"),
                format!("case.lib:30: values row 3 holds 1 entry against 3 points of index_1 of template l3 {fall}"),
            ]
        );

        eprintln!("check a last comma adds no entry to the shape, though it is refused as a number");
        one("\"0.4, 0.5, 0.6\");\n        }", "\"0.4, 0.5, 0.6,\");\n        }", &format!("case.lib:28: values row 2 entry 4 is not a number: '' {RISE_A}"));

        eprintln!("check a table of three and of four variables, one row past both ways");
        let vector = |rows: usize, axes: usize| {
            let indices: String = (1..axes).map(|axis| format!("index_{axis} (\"1, 2\"); ")).collect();
            let row = "\"1, 2, 3\"";
            format!("library (x) {{ lu_table_template (v) {{ {}variable_{axes} : time; }}\n vector (v) {{ {indices}index_{axes} (\"1, 2, 3\");\n values ({}); }} }}\n",
                (1..axes).map(|axis| format!("variable_{axis} : input_net_transition; ")).collect::<String>(),
                vec![row; rows].join(", "))
        };
        assert!(problems(&vector(4, 3)).is_empty());
        assert!(problems(&vector(8, 4)).is_empty());
        assert_eq!(problems(&vector(5, 3)), vec!["case.lib:3: values hold 5 rows against 4 points (2 of index_1 by 2 of index_2) in vector(v)"]);
        assert_eq!(problems(&vector(7, 4)), vec!["case.lib:3: values hold 7 rows against 8 points (2 of index_1 by 2 of index_2 by 2 of index_3) in vector(v)"]);
    }

    #[test]
    fn entries_that_are_not_numbers() {
        eprintln!("check every bad entry of a table and of a template is listed");
        assert_eq!(
            after("values (\"0.1, 0.2, 0.3\", \"0.4, 0.5, 0.6\");\n        }", "values (\"0.1, 0.2x, 0.3\", \"0.4, NaN, inf\");\n        }"),
            vec![
                format!("case.lib:28: values row 1 entry 2 is not a number: '0.2x' {RISE_A}"),
                format!("case.lib:28: values row 2 entry 2 is not a number: 'NaN' {RISE_A}"),
                format!("case.lib:28: values row 2 entry 3 is not a number: 'inf' {RISE_A}"),
            ]
        );
        one("index_2 (\"0.0005, 0.01, 0.07\");\n  }", "index_2 (\"0.0005, 0.01, 0.07x\");\n  }", "case.lib:9: index_2 row 1 entry 3 is not a number: '0.07x' in lu_table_template(t2x3)");

        eprintln!("check a number just past the range of a double and spellings at its edge");
        one("\"0.4, 0.5, 0.6\");\n        }", "\"0.4, 0.5, 1e309\");\n        }", &format!("case.lib:28: values row 2 entry 3 is not a number: '1e309' {RISE_A}"));
        for good in ["1e308", "-0", "+.5", "1.", "1E+2", "4.9e-324"] {
            assert!(after("\"0.4, 0.5, 0.6\");\n        }", &format!("\"0.4, 0.5, {good}\");\n        }}")).is_empty(), "{good}");
        }
    }

    #[test]
    fn float_attributes() {
        eprintln!("check float attributes one character past a number");
        one("area : 3.75;", "area : four;", "case.lib:16: area is not a number: four in cell(c)");
        one("area : 3.75;", "area : 3.75x;", "case.lib:16: area is not a number: 3.75x in cell(c)");
        one("nom_voltage : 1.8;", "nom_voltage : 1.8V;", "case.lib:2: nom_voltage is not a number: 1.8V");
        one("capacitance : 0.002; }\n    pin (B)", "capacitance : 0.0x02; }\n    pin (B)", "case.lib:18: capacitance is not a number: 0.0x02 in cell(c)/pin(A)");
        one("value : 0.01;", "value : 0.0.1;", "case.lib:17: value is not a number: 0.0.1 in cell(c)/leakage_power");
        one("25; voltage : 1.8;", "25; voltage : high;", "case.lib:4: voltage is not a number: high in operating_conditions(tt)");
        one("(1, \"pf\")", "(one, \"pf\")", "case.lib:3: capacitive_load_unit argument 1 is not a number: one");

        eprintln!("check spellings of a number, quoted ones and names of other meaning pass");
        for (from, to) in [
            ("area : 3.75;", "area : 3.75e0;"),
            ("area : 3.75;", "area : \"3.75\";"),
            ("area : 3.75;", "area : 3.75; value : x; voltage : x; note : \"x\";"),
        ] {
            assert!(after(from, to).is_empty(), "{to}");
        }
    }

    #[test]
    fn pin_names() {
        eprintln!("check names the cell does not have in each attribute");
        let timing_a = "in cell(c)/pin(Y)/timing[related_pin=A]";
        one("function : \"(!A) | (!B)\";", "function : \"(!A) | (!C)\";", "case.lib:22: function names C, which is not a pin of the cell: \"(!A) | (!C)\" in cell(c)/pin(Y)");
        one("when : \"!A&!B\";", "when : \"!A&!Bx\";", "case.lib:17: when names Bx, which is not a pin of the cell: \"!A&!Bx\" in cell(c)/leakage_power");
        one("related_pin : \"A\";", "related_pin : \"A\"; three_state : \"TE\";", &format!("case.lib:24: three_state names TE, which is not a pin of the cell: \"TE\" {timing_a}"));
        one("related_pin : \"B\";", "related_pin : \"B C\";", "case.lib:33: related_pin names C, which is not a pin of the cell: \"B C\" in cell(c)/pin(Y)/timing[related_pin=\"B C\"]");
        one("related_pin : \"B\";", "related_pin : \"b\";", "case.lib:33: related_pin names b, which is not a pin of the cell: \"b\" in cell(c)/pin(Y)/timing[related_pin=b]");

        eprintln!("check a name named twice is listed once, and two names are listed in order");
        assert_eq!(
            after("function : \"(!A) | (!B)\";", "function : \"(!D) | (!C) | D\";"),
            vec![
                "case.lib:22: function names D, which is not a pin of the cell: \"(!D) | (!C) | D\" in cell(c)/pin(Y)".to_string(),
                "case.lib:22: function names C, which is not a pin of the cell: \"(!D) | (!C) | D\" in cell(c)/pin(Y)".to_string(),
            ]
        );

        eprintln!("check registers, buses and lists of related pins");
        assert!(after("area : 3.75;", "area : 3.75; ff (IQ, IQ_N) { next_state : \"A\"; clocked_on : \"B\"; }")
            .is_empty());
        assert!(after("function : \"(!A) | (!B)\";", "function : \"IQ\";").len() == 1);
        assert!(after("function : \"(!A) | (!B)\";", "function : \"IQ_N\"; } ff (IQ, IQ_N) { next_state : \"A\";").is_empty());
        assert!(after("related_pin : \"B\";", "related_pin : \"A B\";").is_empty());
        one("function : \"(!A) | (!B)\";", "function : \"A[0]\";", "case.lib:22: function names A[0], which is not a pin of the cell: \"A[0]\" in cell(c)/pin(Y)");
        assert!(after("pin (A) {", "bus (D) { } pin (A) {").is_empty());
        assert!(after("function : \"(!A) | (!B)\";", "function : \"D[0] & D[1:2]\"; } bus (D) {").is_empty());

        eprintln!("check an expression that does not parse");
        one("when : \"!A&!B\";", "when : \"!A&\";", "case.lib:17: when is not a Boolean expression: it ends where an operand is needed: \"!A&\" in cell(c)/leakage_power");
        one("function : \"(!A) | (!B)\";", "function : \"(!A) | (!B\";", "case.lib:22: function is not a Boolean expression: the '(' at character 8 is not closed: \"(!A) | (!B\" in cell(c)/pin(Y)");
    }

    #[test]
    fn templates() {
        eprintln!("check an index one point past its template's, both ways on both axes");
        let own = |index_1: &str, index_2: &str, values: &str| {
            after(
                "index_1 (\"0.01, 1.5\");\n          index_2 (\"0.0005, 0.01, 0.07\");\n          values (\"0.1, 0.2, 0.3\", \"0.4, 0.5, 0.6\");",
                &format!("index_1 (\"{index_1}\");\n          index_2 (\"{index_2}\");\n          values ({values});"),
            )
        };
        let three = "0.0005, 0.01, 0.07";
        assert_eq!(
            own("0.01, 0.1, 1.5", three, "\"1, 2, 3\", \"4, 5, 6\", \"7, 8, 9\""),
            vec![format!("case.lib:26: index_1 holds 3 points, where its template t2x3 holds 2 {RISE_A}")]
        );
        assert_eq!(
            own("1.5", three, "\"1, 2, 3\""),
            vec![format!("case.lib:26: index_1 holds 1 point, where its template t2x3 holds 2 {RISE_A}")]
        );
        assert_eq!(
            own("0.01, 1.5", "0.0005, 0.01, 0.07, 0.1", "\"1, 2, 3, 4\", \"5, 6, 7, 8\""),
            vec![format!("case.lib:27: index_2 holds 4 points, where its template t2x3 holds 3 {RISE_A}")]
        );
        assert_eq!(
            own("0.01, 1.5", "0.0005, 0.07", "\"1, 2\", \"3, 4\""),
            vec![format!("case.lib:27: index_2 holds 2 points, where its template t2x3 holds 3 {RISE_A}")]
        );

        eprintln!("check the shape follows the table's own index where it differs from the template");
        assert_eq!(
            own("0.01, 1.5", "0.0005, 0.07", "\"1, 2, 3\", \"4, 5, 6\""),
            vec![
                format!("case.lib:27: index_2 holds 2 points, where its template t2x3 holds 3 {RISE_A}"),
                format!("case.lib:28: values row 1 holds 3 entries against 2 points of index_2 {RISE_A}"),
                format!("case.lib:28: values row 2 holds 3 entries against 2 points of index_2 {RISE_A}"),
            ]
        );

        eprintln!("check a driver waveform may hold other point counts than its template, but not other rows");
        let waveform = "  normalized_driver_waveform (t2x3) { index_1 (\"0.01, 0.1, 1.5\"); index_2 (\"0, 1\"); values (\"0, 1\", \"0, 2\", \"0, 3\"); }\n  cell (c) {";
        assert!(after("  cell (c) {", waveform).is_empty());
        assert_eq!(
            after("  cell (c) {", &waveform.replace(", \"0, 3\"", "")),
            vec!["case.lib:15: values hold 2 rows against 3 points of index_1 in normalized_driver_waveform(t2x3)"]
        );

        eprintln!("check a template that is not defined and the scalar template");
        one("cell_fall (l3)", "cell_fall (l4)", "case.lib:30: template l4 is not defined in cell(c)/pin(Y)/timing[related_pin=A]/cell_fall(l4)");
        assert!(after("cell_fall (l3) { values (\"0.1, 0.2, 0.3\"); }", "cell_fall (scalar) { values (\"0.1\"); }").is_empty());
        one("cell_fall (l3) { values (\"0.1, 0.2, 0.3\"); }", "cell_fall (scalar) { index_1 (\"1, 2\"); values (\"0.1, 0.2\"); }", "case.lib:30: a table of the scalar template has its own index_1 in cell(c)/pin(Y)/timing[related_pin=A]/cell_fall(scalar)");
        one("cell_fall (l3) { values (\"0.1, 0.2, 0.3\"); }", "cell_fall (scalar) { values (\"0.1, 0.2\"); }", "case.lib:30: values hold 2 entries in 1 row, where a table of the scalar template holds one in cell(c)/pin(Y)/timing[related_pin=A]/cell_fall(scalar)");

        eprintln!("check a power table takes the power template of a shared name, and a delay table the other");
        let shared = "power_lut_template (l3) { variable_1 : total_output_net_capacitance; index_1 (\"1, 2\"); }\n  cell (c) {";
        assert!(after("  cell (c) {", shared).is_empty());
        let text = TEXT.replacen("  cell (c) {", shared, 1).replacen(
            "cell_fall (l3) { values (\"0.1, 0.2, 0.3\"); }",
            "cell_fall (l3) { values (\"0.1, 0.2, 0.3\"); } } internal_power () { related_pin : \"A\"; rise_power (l3) { values (\"0.1, 0.2\"); }",
            1,
        );
        assert!(problems(&text).is_empty());
        let text = text.replacen("rise_power (l3) { values (\"0.1, 0.2\"); }", "rise_power (l3) { values (\"0.1, 0.2, 0.3\"); }", 1);
        assert_eq!(problems(&text).len(), 1);
    }

    #[test]
    fn lists_every_problem_in_line_order() {
        eprintln!("check problems of several kinds are all listed, by line");
        let text = TEXT
            .replacen("area : 3.75;", "area : four;", 1)
            .replacen("index_2 (\"0.0005, 0.01, 0.07\");\n          values", "index_2 (\"0.0005, 0.07\");\n          values", 1)
            .replacen("related_pin : \"B\";", "related_pin : \"C\";", 1)
            .replacen("nom_voltage : 1.8;", "nom_voltage : x;", 1);
        let found = problems(&text);
        let lines: Vec<&str> = found.iter().map(|problem| problem.split(':').nth(1).unwrap()).collect();
        assert_eq!(lines, ["2", "16", "27", "28", "28", "33"]);
    }

    #[test]
    fn expressions() {
        eprintln!("check names in each operator of the syntax");
        for (text, names) in [
            ("A", vec!["A"]),
            ("!A", vec!["A"]),
            ("A'", vec!["A"]),
            ("(A&B) | (C*D) + E ^ F", vec!["A", "B", "C", "D", "E", "F"]),
            ("A B", vec!["A", "B"]),
            ("!(A1 & !A2)' | 0 | 1", vec!["A1", "A2"]),
            ("RESET_B IQ", vec!["RESET_B", "IQ"]),
            ("D[0] + D[1:3]", vec!["D[0]", "D[1:3]"]),
            ("", vec![]),
            ("  ", vec![]),
        ] {
            assert_eq!(expression_names(text).unwrap(), names, "{text}");
        }

        eprintln!("check expressions that do not parse");
        for (text, message) in [
            ("A &", "it ends where an operand is needed"),
            ("(A", "the '(' at character 1 is not closed"),
            ("A)", "unexpected ')' at character 2"),
            ("A $ B", "unexpected '$' at character 3"),
            ("2", "2 at character 1 is neither a name nor 0 or 1"),
            ("D[0", "bracket at character 2 is not closed"),
            ("| A", "unexpected or at character 1"),
            ("(A B C", "the '(' at character 1 is not closed"),
            ("(A ^)", "unexpected ')' at character 5"),
        ] {
            assert_eq!(expression_names(text).unwrap_err(), message, "{text}");
        }
    }

    #[test]
    fn write_checked_refuses_and_keeps_the_old_output() {
        let folder = std::env::temp_dir().join(format!("lastcorner-check-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        let out = folder.join("out.lib");
        std::fs::write(&out, "old text\n").unwrap();

        eprintln!("check a broken library is refused with every problem, and nothing is written");
        let broken = parse_str(&TEXT.replacen("area : 3.75;", "area : four;", 1).replacen("\"B\";", "\"C\";", 1), "case.lib").unwrap();
        let error = write_checked(&out, &broken, &|_| Some("case.lib".to_string())).unwrap_err();
        eprintln!("  {error}");
        assert_eq!(
            error,
            format!(
                "{} is not written, because the library would have 2 problems:\n  case.lib:16: area is not a number: four in cell(c)\n  case.lib:33: related_pin names C, which is not a pin of the cell: \"C\" in cell(c)/pin(Y)/timing[related_pin=C]",
                out.display()
            )
        );
        assert_eq!(std::fs::read_to_string(&out).unwrap(), "old text\n");
        assert_eq!(std::fs::read_dir(&folder).unwrap().count(), 1);

        eprintln!("check a problem without a file shows its place alone, and one made in memory its file alone");
        let error = write_checked(&out, &broken, &|_| None).unwrap_err();
        assert!(error.contains("\n  area is not a number: four in cell(c)\n"), "{error}");
        let mut made = parse_str(TEXT, "case.lib").unwrap();
        made.set_attr("nom_voltage", "x");
        let error = write_checked(&out, &made, &|_| Some("case.lib".to_string())).unwrap_err();
        assert!(error.ends_with("\n  case.lib:2: nom_voltage is not a number: x"), "{error}");
        made.remove("nom_voltage");
        made.set_attr("nom_temperature", "y");
        let error = write_checked(&out, &made, &|_| Some("case.lib".to_string())).unwrap_err();
        assert!(error.ends_with("\n  case.lib: nom_temperature is not a number: y"), "{error}");

        eprintln!("check a clean library is written");
        let clean = parse_str(TEXT, "case.lib").unwrap();
        write_checked(&out, &clean, &|_| None).unwrap();
        assert_eq!(parse_str(&std::fs::read_to_string(&out).unwrap(), "out.lib").unwrap(), clean);
        assert_eq!(std::fs::read_dir(&folder).unwrap().count(), 1);
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
