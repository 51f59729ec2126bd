laggyrofront recovery from an antiphase burst
.param burst_sign=-1
.include benches/burst.spice
.end
