kind = "models"

[library]
cells = ["rhiba_amp", "rhiba_bias"]
schematic = "spice/{cell}.spice"

[[cell]]
name = "rhiba_amp"
layout = "build/gds/rhiba_amp.gds"
parasitics = "c"

[[cell]]
name = "rhiba_bias"
schematic = "spice/rhiba_bias.spice"

[spice]
options = "reltol=1e-4"

[[bench]]
name = "loop"
deck = "benches/loop.sp"

[[bench]]
# the model's own bench
name = "model"
command = "tclsh benches/model.tcl"
