* yelmon input mirror on the drawn core: ratio over the output range

* support, test source and bias from their schematics
.include $ROOT/spice/yelmon_support.spice
.include $ROOT/spice/yelmon_testsrc.spice
.include $ROOT/spice/yelmon_bias.spice

.include benches/common/mirror.inc

.end
