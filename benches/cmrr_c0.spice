laggyrofront common-mode charge rejection with 1.00 and 1.05 pF electrodes
.include benches/rejection.spice

.param c0n=1.05p

.control
let cmrr_c0_db = ac2.rejection_db
print cmrr_c0_db
.endc
.end
