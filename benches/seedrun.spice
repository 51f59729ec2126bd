.control
.include benches/seedsteps.spice
.endc
