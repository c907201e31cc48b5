include = "signoff/preamp.limits.toml"

[library]
cells = ["fg_core", "fg_inswitch", "fg_outmux"]
schematic = "build/netlist/{cell}.spice"
reason = "analog blocks with no logic"

[[cell]]
name = "fg_core"
layout = "build/layout/fg_core.gds"
schematic = "build/netlist/lvs/fg_core.spice"
