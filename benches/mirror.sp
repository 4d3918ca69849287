* yelmon input mirror: ratio over the output range, and the input pin voltage

.include benches/common/mirror.inc

.end
