* levels above the leaf cells, read as they stand
.include cells/quad.spice
.include cells/amp.spice

* leaf cells and their parts, which sign-off replaces with its own netlists
.include cells/opamp.spice
.include cells/amp_net.spice
.include cells/selector.spice
.include cells/quad_core.spice
.include cells/quad_mirror.spice
.include cells/tap.spice
.include cells/detector.spice
