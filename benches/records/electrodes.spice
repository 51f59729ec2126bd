laggyrofront common-mode charge rejection against the electrodes' mismatch
.include benches/rejection.spice

* sn's static capacitance, mismatch percent above sp's 1 pF
.param mismatch=0
.param c0n={1p*(1+mismatch/100)}

.control
let cmrr_c0_db = ac2.rejection_db
print cmrr_c0_db

* c_icm(1+t_icm): the feedthrough's charge on each electrode over the input common mode that it leaves
let qcm = @c.xsensor.cftp[capacitance]*ac2.drive
let vicm = (ac2.sp+ac2.sn-ac1.sp-ac1.sn)/2
let cicm_eff_pf = 1e12*mag(qcm/vicm)
print cicm_eff_pf

* the prediction cicm_eff/dc0 is infinite with equal electrodes, so none is printed there
let dc0 = @c.xsensor.c0n[capacitance]-@c.xsensor.c0p[capacitance]
let dc0_pct = 100*dc0/@c.xsensor.c0p[capacitance]
print dc0_pct
if dc0 > 0
  let prediction_db = 20*log10(cicm_eff_pf*1e-12/dc0)
  print prediction_db
end
.endc
.end
