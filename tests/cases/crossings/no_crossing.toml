# Crossing configuration of the crossing report tests that adds no corner
include = "tests/cases/crossings/block.toml"
name = "block_crossings"
