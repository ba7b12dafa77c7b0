pub mod groups;
pub mod lvf;
pub mod read;
mod syntax;
pub mod table;
pub mod waveform;
pub mod write;
