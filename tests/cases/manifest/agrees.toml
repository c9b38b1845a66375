include = "signoff/rocsyn.limits.toml"

[vars]
build = "build"    # cells = ["not", "these"]

# CELLS OF THE CASE
[library]
layout = "$build/gds/{cell}.gds"
cells = [
    "tap",      # the tap first, unlike the manifest
    "inv_a",
    "dff_a",
]
tap = "tap"

[[cell]]
name = "tap"
