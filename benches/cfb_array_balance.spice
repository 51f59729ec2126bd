cfb_array balance of its two sides
* every plate held at the output common mode and VSS at ground, one side's electrode driven in each instance

vcm cm 0 {0.45*vdd}

vsp_p sp_p cm dc 0 ac 1
voutp_p outp_p cm dc 0
vsn_p sn_p cm dc 0
voutn_p outn_p cm dc 0
vvss_p vss_p 0 dc 0
xdrive_p sp_p outp_p sn_p outn_p vss_p cfb_array

vsp_n sp_n cm dc 0
voutp_n outp_n cm dc 0
vsn_n sn_n cm dc 0 ac 1
voutn_n outn_n cm dc 0
vvss_n vss_n 0 dc 0
xdrive_n sp_n outp_n sn_n outn_n vss_n cfb_array

.control
ac lin 1 31830.99 31830.99
let omega = 2*pi*real(frequency)

* feedback capacitance and everything else each electrode sees
let cfb_p_ff = imag(i(voutp_p))/omega*1e15
let cfb_n_ff = imag(i(voutn_n))/omega*1e15
let others_p_ff = -imag(i(vsp_p))/omega*1e15 - cfb_p_ff
let others_n_ff = -imag(i(vsn_n))/omega*1e15 - cfb_n_ff
print cfb_p_ff cfb_n_ff others_p_ff others_n_ff

let feedback_ff = abs(cfb_p_ff - cfb_n_ff)
let input_ff = abs(others_p_ff - others_n_ff)
let asymmetry_ff = (feedback_ff + input_ff + abs(feedback_ff - input_ff))/2
print asymmetry_ff
.endc
.end
