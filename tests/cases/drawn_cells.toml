include = "signoff/lenmux.limits.toml"

[library]
cells = ["lenmux_bias", "lenmux_core", "lenmux_outdrv", "lenmux_clkamp"]
schematic = "cells/{cell}.spice"

[[cell]]
name = "lenmux_core"
layout = "build/layout/lenmux_core.gds"

[[cell]]
name = "lenmux_clkamp"
schematic = "cells/lenmux_clkamp.spice"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[cell]]
name = "lenmux_outdrv"
layout = "build/layout/lenmux_outdrv.gds"
