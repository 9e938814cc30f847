* leaf netlists
* signoff drops the copies of the cells that a configuration lists and supplies its own (extracted where drawn)
.include $ROOT/build/netlist/r2r_ladder.spice
.include $ROOT/build/netlist/fb_network.spice
.include $ROOT/build/netlist/ota_main.spice
.include $ROOT/build/netlist/booster_p.spice
.include $ROOT/build/netlist/booster_n.spice
.include $ROOT/build/netlist/cmfb_main.spice
.include $ROOT/build/netlist/bias_casc.spice
