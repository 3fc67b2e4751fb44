# Configuration of the crossing report tests that includes a missing file
include = "tests/cases/crossings/absent.toml"
