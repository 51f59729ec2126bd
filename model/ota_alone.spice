.include spice/ota.spice
.include spice/chargeamp.spice
.include benches/sensor.spice

* the ota's inputs off the electrodes
.subckt opened VDD VSS SP SN OUTP OUTN VIN VIP
XAMP VDD VSS SP SN OUTP OUTN VIN VIP OUTP OUTN IREF IREF INJ INJ VSS chargeamp
.ends opened

vdd vdd 0 dc {vdd}
vdrive drive 0 dc 0
xdut vdd 0 sp sn outp outn vin vip opened
xsensor sp sn drive sensor qcor=0 qquad=0

* The block's figures are defined with its ports at ac ground: inputs and outputs are held at the
* amplifier's own dc by sources, and two current-sensing pairs give the differential currents.
* Held outputs keep the open loop's output swing out of the input's miller capacitance.
vinn driven 0 dc @VSP@ ac 0
vsensen driven vin dc 0
vinp drivep 0 dc @VSN@ ac 0
vsensep drivep vip dc 0
vholdp outp 0 dc @VOUTP@
vholdn outn 0 dc @VOUTN@

hinp iin inmid vsensep 1
hinn inmid 0 vsensen -1
houtp iout outmid vholdp 1
houtn outmid 0 vholdn -1

@NODESETS@

.control
set wr_singlescale
set wr_vecnames
op
let iout = i(vholdp)-i(vholdn)
print iout > state_ota.txt

* voltage noise: the output current's, referred to vip alone, which is the differential input
noise v(iout) vinp @SWEEP@
setplot noise1
let en = inoise_spectrum

* current noise: the difference of the two inputs' short-circuit currents
noise v(iin) vinp @SWEEP@
setplot noise3
let in = onoise_spectrum
let en = noise1.en
wrdata ota_noise.txt en in

* input capacitance a side, driven in antiphase
alter @vinp[acmag] = 0.5
alter @vinn[acmag] = -0.5
ac @SWEEP@
let yin_sn = -i(vinp)/0.5
let yin_sp = i(vinn)/0.5
let gm = -(i(vholdp)-i(vholdn))
wrdata ota_input.txt yin_sp yin_sn gm
op
let iout = i(vholdp)-i(vholdn)
print iout > state_ota_ac.txt
.endc
.end
