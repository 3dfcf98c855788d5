// =============================================================================
// bench_scripts.rs    unit tests of the benches' Python drivers
// =============================================================================

mod common;

use std::process::Command;

use common::root;

#[test]
fn python_driver_tests_pass() {
    let result = Command::new("python3")
        .args(["-m", "unittest", "discover", "-s", "tests/python", "-v"])
        .current_dir(root())
        .output()
        .expect("python3 runs");
    let report = String::from_utf8_lossy(&result.stderr);
    println!("{report}");
    assert!(result.status.success(), "{report}");
    assert!(report.contains("Ran ") && !report.contains("Ran 0 tests"), "no driver test ran: {report}");
}
