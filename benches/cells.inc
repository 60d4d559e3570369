* every leaf cell, for the configurations that supply only their own block; the
* drawn blocks come in extracted (make extract), because their schematics carry no
* wiring
.include ../cells/lenmux.spice
.include ../cells/lenmux_bias.spice
.include ../cells/lenmux_core_bias.spice
.include ../cells/lenmux_idac.spice
* the clock amplifier as in the macro's configuration, which does not take it
* extracted yet (its followers peak under supply excitation, see signoff/pending)
.include ../cells/lenmux_clkamp.spice
.include ../build/extracted/lenmux_core.spice
.include ../build/extracted/lenmux_inbuf.spice
.include ../build/extracted/lenmux_outdrv.spice
