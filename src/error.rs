// ============================================================================
// error.rs               Errors of generators and writers
// ============================================================================

use std::fmt;

#[derive(Debug, Clone, PartialEq)]
pub enum Error {
    /// A parameter outside what the primitive accepts
    Parameter { name: String, reason: String },
    /// A value that breaks a named design rule of the kit
    Rule { rule: &'static str, reason: String },
    /// A coordinate or size off the manufacturing grid
    OffGrid { what: String, value_nm: i64 },
    /// A device name that the kit does not have
    UnknownDevice(String),
    /// A failure while writing or reading a view
    Io(String),
    /// A simulation that failed or printed what could not be read
    Simulation(String),
}

pub type Result<T> = std::result::Result<T, Error>;

impl Error {
    pub fn parameter(name: &str, reason: impl Into<String>) -> Self {
        Error::Parameter {
            name: name.to_string(),
            reason: reason.into(),
        }
    }

    /// The same error, naming the part of a primitive that it concerns
    pub fn with_prefix(self, part: &str) -> Self {
        match self {
            Error::Parameter { name, reason } => Error::Parameter {
                name: format!("{part} {name}"),
                reason,
            },
            Error::OffGrid { what, value_nm } => Error::OffGrid {
                what: format!("{part} {what}"),
                value_nm,
            },
            other => other,
        }
    }

    pub fn rule(rule: &'static str, reason: impl Into<String>) -> Self {
        Error::Rule {
            rule,
            reason: reason.into(),
        }
    }
}

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            Error::Parameter { name, reason } => write!(f, "parameter {name}: {reason}"),
            Error::Rule { rule, reason } => write!(f, "rule {rule}: {reason}"),
            Error::OffGrid { what, value_nm } => {
                write!(
                    f,
                    "grid: {what} of {value_nm} nm is off the 5 nm manufacturing grid"
                )
            }
            Error::UnknownDevice(name) => write!(f, "device: the kit has no device named {name}"),
            Error::Io(message) => write!(f, "io: {message}"),
            Error::Simulation(message) => write!(f, "simulation: {message}"),
        }
    }
}

impl std::error::Error for Error {}

impl From<std::io::Error> for Error {
    fn from(error: std::io::Error) -> Self {
        Error::Io(error.to_string())
    }
}
