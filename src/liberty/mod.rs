pub mod groups;
pub mod read;
mod syntax;
pub mod write;
