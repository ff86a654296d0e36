kind = "models"

[library]
cells = ["rhiba", "rhiba_trim"]
layout = "build/gds/{cell}.gds"
schematic = "spice/{cell}.spice"
parasitics = "c"

[[cell]]
name = "rhiba_trim"
parasitics = ""
