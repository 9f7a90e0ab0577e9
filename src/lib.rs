pub mod check;
pub mod circuit;
pub mod gmid;
pub mod layout;
pub mod pdk;
pub mod sizing;
pub mod spec;
