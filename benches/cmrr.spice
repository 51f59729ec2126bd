laggyrofront common-mode charge rejection
.include benches/rejection.spice

.param c0n=1p

.control
let cmrr_db = ac2.rejection_db
print cmrr_db
.endc
.end
