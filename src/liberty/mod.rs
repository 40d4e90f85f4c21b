//! Liberty reader and writer

mod check;
mod diff;
mod edit;
mod merge;
mod own;
mod parse;
mod path;
pub mod roundtrip;
pub mod sta;
mod subset;
mod table;
mod tree;
mod write;

pub use check::{check, expression_names, write_checked, Problem};
pub use diff::{first_difference, Difference};
pub use edit::{Edit, EditError};
pub use merge::{merge, MergeError};
pub use own::{check_numbers, read_own, write_own, NumberError};
pub use parse::{
    parse_file, parse_file_with, parse_statement, parse_str, parse_str_with, Mode, ParseError,
    Parsed,
};
pub use path::{group_at, group_step, item_at, Location, Path, PathError};
pub use subset::{header_after_cells, split, subset, Keep};
pub use table::{Table, TableError};
pub use tree::{parse_number, quote, unquote, Attr, Complex, Group, Item, ValueError};
pub use write::{format_number, write, write_file, write_files, write_to};
