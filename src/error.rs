// =============================================================================
// error.rs    errors that name the file, key and reason
// =============================================================================

use std::fmt;
use std::path::{Path, PathBuf};

#[derive(Debug)]
pub struct Error {
    pub file: Option<PathBuf>,
    pub key: Option<String>,
    pub reason: String,
}

pub type Result<T> = std::result::Result<T, Error>;

impl Error {
    pub fn new(reason: impl Into<String>) -> Self {
        Error { file: None, key: None, reason: reason.into() }
    }

    pub fn in_file(file: &Path, reason: impl Into<String>) -> Self {
        Error { file: Some(file.to_path_buf()), key: None, reason: reason.into() }
    }

    pub fn at_key(file: &Path, key: impl Into<String>, reason: impl Into<String>) -> Self {
        Error { file: Some(file.to_path_buf()), key: Some(key.into()), reason: reason.into() }
    }
}

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        if let Some(file) = &self.file {
            write!(f, "{}: ", file.display())?;
        }
        if let Some(key) = &self.key {
            write!(f, "{key}: ")?;
        }
        write!(f, "{}", self.reason)
    }
}

impl std::error::Error for Error {}
