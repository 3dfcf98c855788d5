// =============================================================================
// output.rs    all-or-nothing writing of generated files
// =============================================================================

use std::path::PathBuf;

use crate::error::{Error, Result};

pub struct Output {
    pub path: PathBuf,
    pub bytes: Vec<u8>,
}

/// Writes every file under a temporary name, then renames them all. A failure
/// removes what was written, so a failing command leaves nothing behind.
pub fn write_all(outputs: &[Output]) -> Result<()> {
    let mut written: Vec<PathBuf> = Vec::new();
    let cleanup = |written: &[PathBuf]| {
        for path in written {
            let _ = std::fs::remove_file(path);
        }
    };

    for output in outputs {
        let temporary = temporary_name(&output.path);
        let result = output
            .path
            .parent()
            .map_or(Ok(()), std::fs::create_dir_all)
            .and_then(|_| std::fs::write(&temporary, &output.bytes));
        if let Err(error) = result {
            cleanup(&written);
            return Err(Error::in_file(&output.path, format!("cannot write: {error}")));
        }
        written.push(temporary);
    }

    for (output, temporary) in outputs.iter().zip(&written) {
        if let Err(error) = std::fs::rename(temporary, &output.path) {
            cleanup(&written);
            return Err(Error::in_file(&output.path, format!("cannot rename into place: {error}")));
        }
    }
    Ok(())
}

fn temporary_name(path: &std::path::Path) -> PathBuf {
    let mut name = path.file_name().unwrap_or_default().to_os_string();
    name.push(format!(".tmp{}", std::process::id()));
    path.with_file_name(name)
}
