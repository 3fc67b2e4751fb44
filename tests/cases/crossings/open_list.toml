# Configuration of the crossing report tests with a list that is never closed
[[spec]]
name = "cutoff"
out_of_reach = [
    "doc/attempts/first.md",
min = 900
