# Configuration of the crossing report tests that sets a key twice
[[corner]]
name = "tt"
name = "ss"
