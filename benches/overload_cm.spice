laggyrofront recovery from a common-mode burst
.param burst_sign=1
.include benches/burst.spice
.end
