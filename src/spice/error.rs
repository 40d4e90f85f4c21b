//! Engine and measurement errors

use std::fmt;
use std::io;
use std::path::PathBuf;

use super::measure::Edge;

#[derive(Debug)]
pub enum SpiceError {
    Engine(String),
    Input {
        source: String,
        line: usize,
        message: String,
    },
    Io {
        path: PathBuf,
        error: io::Error,
    },
    /// A cache entry that is unreadable, garbled or fails its checksum; line 0 is the whole file
    CacheEntry {
        path: PathBuf,
        line: usize,
        message: String,
    },
    Load {
        deck: String,
        message: String,
    },
    Command {
        deck: String,
        command: String,
        message: String,
    },
    Run {
        deck: String,
        message: String,
    },
    PointLimit {
        deck: String,
        limit: usize,
        progress: String,
    },
    Exited {
        deck: String,
        status: i32,
    },
    Vector {
        deck: String,
        vector: String,
        message: String,
    },
    Measure {
        deck: String,
        measurement: String,
        reason: MeasureError,
    },
}

impl fmt::Display for SpiceError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            SpiceError::Engine(message) => write!(f, "ngspice: {message}"),
            SpiceError::Input {
                source,
                line,
                message,
            } => {
                write!(f, "{source}:{line}: {message}")
            }
            SpiceError::Io { path, error } => write!(f, "{}: {error}", path.display()),
            SpiceError::CacheEntry { path, line: 0, message } => {
                write!(f, "cache entry {}: {message}; remove it to simulate the point again", path.display())
            }
            SpiceError::CacheEntry { path, line, message } => {
                write!(f, "cache entry {}:{line}: {message}; remove it to simulate the point again", path.display())
            }
            SpiceError::Load { deck, message } => {
                write!(f, "deck {deck}: ngspice could not load it: {message}")
            }
            SpiceError::Command {
                deck,
                command,
                message,
            } => {
                write!(f, "deck {deck}: `{command}` failed: {message}")
            }
            SpiceError::Run { deck, message } => write!(f, "deck {deck}: run failed: {message}"),
            SpiceError::PointLimit {
                deck,
                limit,
                progress,
            } => {
                write!(
                    f,
                    "deck {deck}: run halted after passing {limit} time points"
                )?;
                if !progress.is_empty() {
                    write!(f, " at {progress}")?;
                }
                Ok(())
            }
            SpiceError::Exited { deck, status } => write!(
                f,
                "deck {deck}: ngspice exited (status {status}) and cannot run again in this process"
            ),
            SpiceError::Vector {
                deck,
                vector,
                message,
            } => {
                write!(f, "deck {deck}: vector {vector}: {message}")
            }
            SpiceError::Measure {
                deck,
                measurement,
                reason,
            } => {
                write!(f, "deck {deck}: measurement {measurement}: {reason}")
            }
        }
    }
}

impl std::error::Error for SpiceError {
    fn source(&self) -> Option<&(dyn std::error::Error + 'static)> {
        match self {
            SpiceError::Io { error, .. } => Some(error),
            _ => None,
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub enum MeasureError {
    Length {
        time: usize,
        values: usize,
    },
    TooShort(usize),
    NotFinite {
        index: usize,
    },
    TimeOrder {
        index: usize,
    },
    Argument(String),
    NoCrossing {
        level: f64,
        edge: Edge,
        after: f64,
    },
    Window {
        from: f64,
        to: f64,
        start: f64,
        end: f64,
    },
}

impl MeasureError {
    /// Attach the deck and measurement names.
    pub fn at(self, deck: &str, measurement: &str) -> SpiceError {
        SpiceError::Measure {
            deck: deck.to_string(),
            measurement: measurement.to_string(),
            reason: self,
        }
    }
}

impl fmt::Display for MeasureError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            MeasureError::Length { time, values } => write!(
                f,
                "time has {time} points but the waveform has {values}"
            ),
            MeasureError::TooShort(points) => {
                write!(f, "waveform has {points} points, at least 2 are needed")
            }
            MeasureError::NotFinite { index } => write!(f, "value at point {index} is not finite"),
            MeasureError::TimeOrder { index } => {
                write!(f, "time goes backwards at point {index}")
            }
            MeasureError::Argument(message) => write!(f, "{message}"),
            MeasureError::NoCrossing { level, edge, after } => write!(
                f,
                "no {edge} crossing of {level:e} after {after:e} s"
            ),
            MeasureError::Window { from, to, start, end } => write!(
                f,
                "window {from:e} s to {to:e} s is not inside the waveform's {start:e} s to {end:e} s"
            ),
        }
    }
}

impl std::error::Error for MeasureError {}
