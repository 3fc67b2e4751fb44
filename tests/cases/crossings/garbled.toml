# Garbled configuration of the crossing report tests
include = "tests/cases/crossings/block.toml"

[[corner]]
name = "fs_cold_low"
process fs
