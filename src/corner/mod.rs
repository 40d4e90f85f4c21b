//! Corners of the model, and the worst-corner finder
pub mod worst;
