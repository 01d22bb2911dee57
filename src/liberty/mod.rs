pub mod ast;
pub mod parser;
pub mod writer;

pub use ast::*;
pub use parser::{parse_liberty, ParseError};
