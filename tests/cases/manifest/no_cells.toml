[library]
tap = "tap"

[[cell]]
cells = ["inv_a", "dff_a", "tap"]
