* cells as netlisted from the schematics (make netlist); ldo_core holds the amplifier, driver, pass and limiter
.include build/netlist/ldo_bias.spice
.include build/netlist/ldo_core.spice
.include build/netlist/ldo_discharge.spice
.include build/netlist/ldo_divider.spice
.include build/netlist/ldo_dvdd_detect.spice
.include build/netlist/ldo_levelshift.spice
.include build/netlist/ldo_testmux.spice
