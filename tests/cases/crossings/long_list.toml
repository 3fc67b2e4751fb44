# Configuration of the crossing report tests with a list over several lines
[[spec]]
name = "cutoff"
out_of_reach = [
    "doc/attempts/first.md",    # the tool's sizing
    "doc/attempts/second.md",

    "doc/attempts/third.md",
]
min = 900
