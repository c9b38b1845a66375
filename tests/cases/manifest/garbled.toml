[library]
cells = ["inv_a", dff_a, "tap"]
