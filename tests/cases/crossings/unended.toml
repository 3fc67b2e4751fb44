# Configuration of the crossing report tests whose string never ends
[[corner]]
name = "tt
