//! Liberty tree difference

use std::fmt;

use super::path::{group_step, path_arg};
use super::tree::{parse_number, unquote, Group, Item};

/// Longest item text a difference quotes
const SHOWN: usize = 160;

/// Largest table of the sibling alignment; longer runs of unlike siblings are paired in order
const ALIGNED: usize = 4_000_000;

/// One place where two trees differ, as a path and both sides with their lines
#[derive(Debug, Clone, PartialEq)]
pub struct Difference {
    pub path: String,
    pub first: Option<String>,
    pub second: Option<String>,
    pub first_line: usize,
    pub second_line: usize,
    /// First entry outside the tolerance, where numbers were compared
    pub entry: Option<String>,
}

impl fmt::Display for Difference {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        let side = |text: &Option<String>, line: usize| match text {
            Some(text) => format!("{} (line {})", text, line),
            None => "nothing".to_string(),
        };
        write!(
            f,
            "{}: {} against {}",
            self.path,
            side(&self.first, self.first_line),
            side(&self.second, self.second_line)
        )?;
        if let Some(entry) = &self.entry {
            write!(f, ", {}", entry)?;
        }
        Ok(())
    }
}

/// Numeric tolerance of a comparison. Two numbers are equal when they lie within either bound.
#[derive(Debug, Clone, Copy, PartialEq, Default)]
pub struct Tolerance {
    /// Share of the larger magnitude of the two, 0.01 for 1 %
    pub relative: f64,
    /// In the library's own units, as written
    pub absolute: f64,
}

impl Tolerance {
    /// Read `0.5%` as a relative tolerance and a bare number as an absolute one, each at most
    /// once. No word gives None, which compares the text as written.
    pub fn parse(words: &[String]) -> Result<Option<Tolerance>, String> {
        if words.is_empty() {
            return Ok(None);
        }
        let mut relative = None;
        let mut absolute = None;
        for word in words {
            let (text, percent) = match word.trim().strip_suffix('%') {
                Some(text) => (text, true),
                None => (word.trim(), false),
            };
            let value = parse_number(text).filter(|value| *value >= 0.0).ok_or_else(|| {
                format!("tolerance '{}' is not a number of 0 or more, such as 1e-4 or 0.5%", word)
            })?;
            let (slot, value, kind) = if percent {
                (&mut relative, value / 100.0, "relative")
            } else {
                (&mut absolute, value, "absolute")
            };
            if slot.replace(value).is_some() {
                return Err(format!("tolerance '{}': the {} tolerance is given twice", word, kind));
            }
        }
        Ok(Some(Tolerance {
            relative: relative.unwrap_or(0.0),
            absolute: absolute.unwrap_or(0.0),
        }))
    }

    pub fn holds(&self, first: f64, second: f64) -> bool {
        let gap = (first - second).abs();
        gap <= self.absolute || gap <= self.relative * first.abs().max(second.abs())
    }
}

/// First difference in file order, or None for equal trees. Line numbers are not compared.
pub fn first_difference(first: &Group, second: &Group) -> Option<Difference> {
    differences(first, second, None, Some(1)).into_iter().next()
}

/// Differences in file order, at most `limit` of them. Siblings are paired by kind, name and
/// arguments, so an item only in one tree is one difference and the items after it still pair.
/// Without a tolerance every item is compared as written. With one, the numbers of a simple
/// attribute's value and of each quoted list of a complex attribute (values, index_1) are
/// compared number by number.
pub fn differences(
    first: &Group,
    second: &Group,
    tolerance: Option<Tolerance>,
    limit: Option<usize>,
) -> Vec<Difference> {
    let mut walk = Walk {
        tolerance,
        limit: limit.unwrap_or(usize::MAX),
        found: Vec::new(),
    };
    if first.kind != second.kind || first.args != second.args {
        walk.found.push(Difference {
            path: "library".to_string(),
            first: Some(describe_group(first)),
            second: Some(describe_group(second)),
            first_line: first.line,
            second_line: second.line,
            entry: None,
        });
    }
    walk.group(first, second, "");
    walk.found
}

struct Walk {
    tolerance: Option<Tolerance>,
    limit: usize,
    found: Vec<Difference>,
}

impl Walk {
    fn group(&mut self, first: &Group, second: &Group, path: &str) {
        let place = |step: String| {
            if path.is_empty() {
                step
            } else {
                format!("{}/{}", path, step)
            }
        };
        for step in align(&first.items, &second.items) {
            if self.found.len() >= self.limit {
                return;
            }
            match step {
                Step::Both(i, j) => {
                    let (left, right) = (&first.items[i], &second.items[j]);
                    if left == right {
                        continue;
                    }
                    if let (Item::Group(left_group), Item::Group(right_group)) = (left, right) {
                        self.group(left_group, right_group, &place(item_step(first, i)));
                        continue;
                    }
                    let Some(entry) = self.unequal(left, right) else {
                        continue;
                    };
                    self.found.push(Difference {
                        path: place(item_step(first, i)),
                        first: Some(describe(left)),
                        second: Some(describe(right)),
                        first_line: left.line(),
                        second_line: right.line(),
                        entry,
                    });
                }
                Step::First(i) => self.found.push(Difference {
                    path: place(item_step(first, i)),
                    first: Some(describe(&first.items[i])),
                    second: None,
                    first_line: first.items[i].line(),
                    second_line: second.line,
                    entry: None,
                }),
                Step::Second(j) => self.found.push(Difference {
                    path: place(item_step(second, j)),
                    first: None,
                    second: Some(describe(&second.items[j])),
                    first_line: first.line,
                    second_line: second.items[j].line(),
                    entry: None,
                }),
            }
        }
    }

    /// None for equal attributes, or the first entry outside the tolerance where one is known
    fn unequal(&self, left: &Item, right: &Item) -> Option<Option<String>> {
        let Some(tolerance) = self.tolerance else {
            return Some(None);
        };
        match (left, right) {
            (Item::Attr(left), Item::Attr(right)) => {
                match compare_list(&left.value, &right.value, &tolerance) {
                    Compared::Equal => None,
                    _ => Some(None),
                }
            }
            (Item::Complex(left), Item::Complex(right)) if left.args.len() == right.args.len() => {
                let rows = left.args.len() > 1;
                for (row, (left_arg, right_arg)) in left.args.iter().zip(&right.args).enumerate() {
                    match compare_list(left_arg, right_arg, &tolerance) {
                        Compared::Equal => {}
                        Compared::Text => return Some(None),
                        Compared::Entry(entry, left_word, right_word) => {
                            let row = if rows { format!("row {}, ", row + 1) } else { String::new() };
                            return Some(Some(format!(
                                "{}entry {}: {} against {}",
                                row,
                                entry + 1,
                                left_word,
                                right_word
                            )));
                        }
                    }
                }
                None
            }
            _ => Some(None),
        }
    }
}

enum Compared {
    Equal,
    /// Text that is not a list of numbers differs
    Text,
    /// Numbers differ at this entry, with both words
    Entry(usize, String, String),
}

/// Compare two values or arguments, number by number where both are comma lists of numbers
fn compare_list(left: &str, right: &str, tolerance: &Tolerance) -> Compared {
    if left == right {
        return Compared::Equal;
    }
    let (Some(left_words), Some(right_words)) = (number_words(left), number_words(right)) else {
        return Compared::Text;
    };
    if left_words.len() != right_words.len() {
        return Compared::Text;
    }
    for (entry, ((left_word, left_number), (right_word, right_number))) in
        left_words.iter().zip(&right_words).enumerate()
    {
        if !tolerance.holds(*left_number, *right_number) {
            return Compared::Entry(entry, left_word.clone(), right_word.clone());
        }
    }
    Compared::Equal
}

/// Words of a quoted or bare comma list with their numbers, or None where one is no number
fn number_words(text: &str) -> Option<Vec<(String, f64)>> {
    let text = unquote(text).replace("\\\r\n", " ").replace("\\\n", " ");
    text.split(',')
        .map(|word| parse_number(word).map(|number| (word.trim().to_string(), number)))
        .collect()
}

/// Pairing of two sibling lists in file order
enum Step {
    Both(usize, usize),
    First(usize),
    Second(usize),
}

/// Items that a difference compares with each other rather than listing both
fn counterparts(left: &Item, right: &Item) -> bool {
    match (left, right) {
        (Item::Group(left), Item::Group(right)) => left.kind == right.kind && left.args == right.args,
        (Item::Attr(left), Item::Attr(right)) => left.name == right.name,
        (Item::Complex(left), Item::Complex(right)) => left.name == right.name,
        _ => false,
    }
}

/// Pair siblings by the longest common run of counterparts, in file order
fn align(first: &[Item], second: &[Item]) -> Vec<Step> {
    let same = |i: usize, j: usize| counterparts(&first[i], &second[j]);

    // Pair the common head and tail
    let mut head = 0;
    while head < first.len() && head < second.len() && same(head, head) {
        head += 1;
    }
    let mut tail = 0;
    while tail < first.len() - head
        && tail < second.len() - head
        && same(first.len() - 1 - tail, second.len() - 1 - tail)
    {
        tail += 1;
    }
    let rows = first.len() - head - tail;
    let columns = second.len() - head - tail;
    let mut steps: Vec<Step> = (0..head).map(|k| Step::Both(k, k)).collect();

    // Longest common subsequence of the middle, or pairs in order where it would be too large
    if rows.saturating_mul(columns) > ALIGNED {
        for k in 0..rows.max(columns) {
            steps.push(match (k < rows, k < columns) {
                (true, true) => Step::Both(head + k, head + k),
                (true, false) => Step::First(head + k),
                _ => Step::Second(head + k),
            });
        }
    } else {
        let width = columns + 1;
        let mut length = vec![0u32; (rows + 1) * width];
        for i in (0..rows).rev() {
            for j in (0..columns).rev() {
                length[i * width + j] = if same(head + i, head + j) {
                    length[(i + 1) * width + j + 1] + 1
                } else {
                    length[(i + 1) * width + j].max(length[i * width + j + 1])
                };
            }
        }
        let (mut i, mut j) = (0, 0);
        while i < rows && j < columns {
            if same(head + i, head + j) {
                steps.push(Step::Both(head + i, head + j));
                i += 1;
                j += 1;
            } else if length[(i + 1) * width + j] >= length[i * width + j + 1] {
                steps.push(Step::First(head + i));
                i += 1;
            } else {
                steps.push(Step::Second(head + j));
                j += 1;
            }
        }
        steps.extend((i..rows).map(|i| Step::First(head + i)));
        steps.extend((j..columns).map(|j| Step::Second(head + j)));
    }
    steps.extend((0..tail).map(|k| Step::Both(first.len() - tail + k, second.len() - tail + k)));
    steps
}

/// Step that names one item, indexed where several siblings share it
fn item_step(parent: &Group, position: usize) -> String {
    let item = &parent.items[position];
    let same = |other: &Item| match (item, other) {
        (Item::Group(group), Item::Group(sibling)) => {
            group.kind == sibling.kind && group.args == sibling.args
        }
        (Item::Group(_), _) => false,
        (_, other) => other.name() == item.name(),
    };
    let before = parent.items[..position]
        .iter()
        .filter(|other| same(other))
        .count();
    let total = before
        + parent.items[position..]
            .iter()
            .filter(|other| same(other))
            .count();
    let step = match item {
        Item::Group(group) => group_step(group),
        _ => path_arg(item.name()),
    };
    if total > 1 {
        format!("{}[{}]", step, before + 1)
    } else {
        step
    }
}

fn describe_group(group: &Group) -> String {
    format!("{} ({}) {{...}}", group.kind, group.args.join(", "))
}

fn describe(item: &Item) -> String {
    let text = match item {
        Item::Attr(attr) => format!("{} : {};", attr.name, attr.value),
        Item::Complex(complex) => format!("{}({});", complex.name, complex.args.join(", ")),
        Item::Group(group) => describe_group(group),
    };
    shorten(&text)
}

fn shorten(text: &str) -> String {
    let text = text.replace(['\n', '\r'], " ");
    if text.chars().count() <= SHOWN {
        return text;
    }
    let kept: String = text.chars().take(SHOWN).collect();
    format!("{}...", kept)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::parse_str;

    fn read(text: &str) -> Group {
        parse_str(text, "case.lib").unwrap()
    }

    const BASE: &str = "library (x) {\n  a : 1;\n  cell (c) {\n    pin (Y) {\n      timing () { related_pin : A; }\n      timing () { related_pin : B; }\n    }\n  }\n}\n";

    #[test]
    fn equal_trees() {
        eprintln!("check equal trees give no difference, whatever their layout");
        let first = read(BASE);
        let second = read(&BASE.replace('\n', " "));
        assert_eq!(first_difference(&first, &second), None);
    }

    #[test]
    fn names_first_difference() {
        eprintln!("check the first difference names its path and both sides");
        let first = read(BASE);
        let cases = [
            (BASE.replace("related_pin : B", "related_pin : C"), "cell(c)/pin(Y)/timing()[2]/related_pin: related_pin : B; (line 6) against related_pin : C; (line 6)"),
            (BASE.replace("  a : 1;\n", ""), "a: a : 1; (line 2) against nothing"),
            (BASE.replace("timing () { related_pin : B; }", ""), "cell(c)/pin(Y)/timing()[2]: timing () {...} (line 6) against nothing"),
            (BASE.replace("library (x)", "library (z)"), "library: library (x) {...} (line 1) against library (z) {...} (line 1)"),
        ];
        for (text, shown) in cases {
            let found = first_difference(&first, &read(&text)).expect("a difference");
            eprintln!("  {}", found);
            assert_eq!(found.to_string(), shown);
        }

        eprintln!("check an item only in the second tree");
        let found =
            first_difference(&read("library (x) { }"), &read("library (x) { b : 2; }")).unwrap();
        assert_eq!(found.to_string(), "b: nothing against b : 2; (line 1)");
    }

    #[test]
    fn shortens_long_items() {
        eprintln!("check a long value is cut in the message");
        let long = format!("library (x) {{ v (\"{}\"); }}", "1, ".repeat(100));
        let found = first_difference(&read(&long), &read("library (x) { }")).unwrap();
        assert!(found.first.as_ref().unwrap().ends_with("..."));
        assert!(found.first.as_ref().unwrap().chars().count() <= SHOWN + 3);
    }

    const TABLE: &str = "library (x) {\n  cell (c) {\n    area : 1.0;\n    pin (Y) {\n      timing () {\n        cell_rise (t) {\n          index_1 (\"0.01, 0.1\");\n          values (\"1.0, 2.0\", \\\n            \"3.0, 4.0\");\n        }\n      }\n    }\n  }\n}\n";

    fn tolerance(words: &[&str]) -> Option<Tolerance> {
        Tolerance::parse(&words.iter().map(|word| word.to_string()).collect::<Vec<_>>()).unwrap()
    }

    /// Differences of TABLE against a copy with the entry 2.0 replaced
    fn against(value: &str, tolerance: Option<Tolerance>) -> Vec<Difference> {
        let changed = TABLE.replace("\"1.0, 2.0\"", &format!("\"1.0, {}\"", value));
        differences(&read(TABLE), &read(&changed), tolerance, None)
    }

    #[test]
    fn numbers_within_the_tolerance_are_equal() {
        eprintln!("check a relative tolerance just inside and just past, on a bigger and a smaller value");
        // 1 % of the larger number: 2.0202 and 1.98 lie on the bounds
        let relative = tolerance(&["1%"]);
        for (value, equal) in [("2.0201", true), ("2.0203", false), ("1.9801", true), ("1.9799", false)] {
            let found = against(value, relative);
            eprintln!("  2.0 against {value}: {:?}", found.first().map(|d| d.to_string()));
            assert_eq!(found.is_empty(), equal, "2.0 against {value}");
            // the same pair in the other order
            let changed = TABLE.replace("\"1.0, 2.0\"", &format!("\"1.0, {}\"", value));
            assert_eq!(differences(&read(&changed), &read(TABLE), relative, None).is_empty(), equal, "{value} against 2.0");
        }

        eprintln!("check an absolute tolerance just inside and just past on both sides");
        let absolute = tolerance(&["0.001"]);
        for (value, equal) in [("2.0009", true), ("2.0011", false), ("1.9991", true), ("1.9989", false)] {
            assert_eq!(against(value, absolute).is_empty(), equal, "2.0 against {value}");
        }

        eprintln!("check a number within either of two tolerances is equal");
        let both = tolerance(&["0.001", "1%"]);
        assert!(against("2.0199", both).is_empty());
        assert!(against("2.0009", both).is_empty());
        assert!(!against("2.03", both).is_empty());

        eprintln!("check the entry outside the tolerance is named with its row");
        let found = against("2.0203", relative);
        assert_eq!(found.len(), 1);
        assert_eq!(found[0].path, "cell(c)/pin(Y)/timing()/cell_rise(t)/values");
        assert_eq!(found[0].entry.as_deref(), Some("row 1, entry 2: 2.0 against 2.0203"));

        eprintln!("check without a tolerance the text is compared, so 2.00 differs from 2.0");
        assert_eq!(against("2.00", None).len(), 1);
        assert!(against("2.00", tolerance(&["0"])).is_empty());

        eprintln!("check text, a count of entries and a number against text differ at any tolerance");
        let loose = tolerance(&["50%"]);
        assert_eq!(against("2.0, 5.0", loose).len(), 1);
        assert_eq!(against("two", loose).len(), 1);
        let renamed = TABLE.replace("cell (c)", "cell (d)");
        assert_eq!(differences(&read(TABLE), &read(&renamed), loose, None).len(), 2);
    }

    #[test]
    fn reads_tolerances() {
        eprintln!("check relative and absolute tolerances and refusals");
        assert_eq!(tolerance(&[]), None);
        assert_eq!(tolerance(&["0.5%"]), Some(Tolerance { relative: 0.005, absolute: 0.0 }));
        assert_eq!(tolerance(&["1e-4", "2%"]), Some(Tolerance { relative: 0.02, absolute: 1e-4 }));
        for words in [&["-1"][..], &["x"], &["%"], &["1%", "2%"], &["1e-3", "1e-4"], &["nan"]] {
            let words: Vec<String> = words.iter().map(|word| word.to_string()).collect();
            let error = Tolerance::parse(&words).unwrap_err();
            eprintln!("  {error}");
            assert!(error.starts_with("tolerance '"), "{error}");
        }
    }

    #[test]
    fn lists_every_difference_in_order() {
        eprintln!("check several differences come in file order and a missing item does not shift the rest");
        let second = TABLE
            .replace("area : 1.0;", "area : 2.0;\n    note : \"added\";")
            .replace("\"0.01, 0.1\"", "\"0.01, 0.2\"")
            .replace("\"3.0, 4.0\"", "\"3.0, 4.5\"");
        let found = differences(&read(TABLE), &read(&second), None, None);
        let shown: Vec<String> = found.iter().map(|d| d.to_string()).collect();
        for line in &shown {
            eprintln!("  {line}");
        }
        assert_eq!(
            shown,
            [
                "cell(c)/area: area : 1.0; (line 3) against area : 2.0; (line 3)",
                "cell(c)/note: nothing against note : \"added\"; (line 4)",
                "cell(c)/pin(Y)/timing()/cell_rise(t)/index_1: index_1(\"0.01, 0.1\"); (line 7) against index_1(\"0.01, 0.2\"); (line 8)",
                "cell(c)/pin(Y)/timing()/cell_rise(t)/values: values(\"1.0, 2.0\", \"3.0, 4.0\"); (line 8) against values(\"1.0, 2.0\", \"3.0, 4.5\"); (line 9)",
            ]
        );

        eprintln!("check the limit keeps the first differences and first_difference the first");
        assert_eq!(differences(&read(TABLE), &read(&second), None, Some(2)), found[..2]);
        assert_eq!(first_difference(&read(TABLE), &read(&second)).as_ref(), found.first());

        eprintln!("check a tolerance names the entry of each list");
        let found = differences(&read(TABLE), &read(&second), tolerance(&["1%"]), None);
        let entries: Vec<Option<&str>> = found.iter().map(|d| d.entry.as_deref()).collect();
        assert_eq!(entries, [None, None, Some("entry 2: 0.1 against 0.2"), Some("row 2, entry 2: 4.0 against 4.5")]);
    }
}
