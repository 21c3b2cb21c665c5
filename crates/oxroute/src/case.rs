use std::path::Path;

pub fn run_case(path: &Path) -> Result<String, String> {
    Err(format!("{}: router not built yet", path.display()))
}
