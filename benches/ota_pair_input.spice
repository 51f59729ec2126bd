ota_pair input capacitance of each side
* the pair at 100 uA a side, inputs at the common mode, drains held near the folding nodes' level
* one instance has VIP driven, the other VIN

vdd vdd 0 {vdd}
vcm cm 0 {0.45*vdd}
vfold fold 0 0.5

itail_p vdd tail_p 200u
vip_p vip_p cm dc 0 ac 1
vin_p vin_p cm dc 0
vdp_p dp_p fold dc 0
vdn_p dn_p fold dc 0
xdrive_p vip_p vin_p dp_p dn_p tail_p ota_pair

itail_n vdd tail_n 200u
vip_n vip_n cm dc 0
vin_n vin_n cm dc 0 ac 1
vdp_n dp_n fold dc 0
vdn_n dn_n fold dc 0
xdrive_n vip_n vin_n dp_n dn_n tail_n ota_pair

.control
ac lin 1 31830.99 31830.99
let omega = 2*pi*real(frequency)
let cin_vip_ff = -imag(i(vip_p))/omega*1e15
let cin_vin_ff = -imag(i(vin_n))/omega*1e15
let cin_asymmetry_ff = abs(cin_vip_ff - cin_vin_ff)
print cin_vip_ff cin_vin_ff
print cin_asymmetry_ff
.endc
.end
