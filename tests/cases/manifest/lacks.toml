[library]
cells = ["inv_a", "tap"]
tap = "tap"
