//! Liberty reader and writer

mod check;
mod diff;
mod edit;
mod list;
mod merge;
mod own;
mod parse;
mod path;
pub mod roundtrip;
pub mod sta;
mod subset;
mod table;
mod templates;
mod tree;
mod write;

pub use check::{check, expression_names, write_checked, Problem};
pub use diff::{differences, first_difference, Difference, Tolerance};
pub use edit::{Edit, EditError};
pub use list::{list, Counts};
pub use merge::{merge, MergeError};
pub use own::{check_numbers, read_own, write_own, write_part, NumberError};
pub use parse::{
    parse_file, parse_file_with, parse_statement, parse_str, parse_str_with, Mode, ParseError,
    Parsed,
};
pub use path::{group_at, group_step, item_at, Location, Path, PathError};
pub use subset::{header_after_cells, split, subset, Keep};
pub use table::{Table, TableError};
pub use templates::{add_templates, assign_templates, is_template, shape_mismatches, FAMILIES as TEMPLATE_FAMILIES};
pub use tree::{parse_number, quote, unquote, Attr, Complex, Group, Item, ValueError};
pub use write::{format_number, write, write_file, write_files, write_to};
