* levels above the leaf cells, read as they stand
.include cells/acardet.spice
.include cells/amp.spice

* leaf cells and their parts, which sign-off replaces with its own netlists
.include cells/opamp.spice
.include cells/amp_net.spice
.include cells/chopper.spice
.include cells/core.spice
.include cells/tap.spice
.include cells/detector.spice
.include cells/mirror.spice
