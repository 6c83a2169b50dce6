pub mod header;
pub mod parse;
pub mod read;
pub mod shipped;
pub mod write;

pub use header::{capacitance_scale, unit_scale, LibertyHeader, UNIT_ATTRIBUTES};
pub use read::{read, ReadCell, ReadGroup, ReadLeakage, ReadLibrary};
pub use shipped::{read_shipped, ShippedLibrary, ShippedState};
pub use write::{write, CellModel, LibraryModel};
