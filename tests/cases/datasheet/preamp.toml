include = "signoff/preamp.limits.toml"

[library]
cells = ["fg_core", "fg_inswitch", "fg_outmux", "fg_servo"]
schematic = "build/netlist/{cell}.spice"
reason = "analog blocks with no logic"

[[cell]]
name = "fg_core"
layout = "build/layout/fg_core.gds"
schematic = "build/netlist/lvs/fg_core.spice"

[[cell]]
name = "fg_inswitch"
layout = "build/layout/fg_inswitch.gds"
schematic = "build/netlist/lvs/fg_inswitch.spice"

[[cell]]
name = "fg_outmux"
layout = "build/layout/fg_outmux.gds"
schematic = "build/netlist/lvs/fg_outmux.spice"

[[cell]]
name = "fg_servo"
layout = "build/layout/fg_servo.gds"
schematic = "build/netlist/lvs/fg_servo.spice"
