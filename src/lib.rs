//! lastcorner
pub mod characterize;
pub mod corner;
pub mod files;
pub mod liberty;
pub mod model;
pub mod path;
pub mod scale;
pub mod spice;
