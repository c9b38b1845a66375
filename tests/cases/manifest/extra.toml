[library]
cells = ["inv_a", "dff_a", "tap", "nand_a"]
tap = "tap"
