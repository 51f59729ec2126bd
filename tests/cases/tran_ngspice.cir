fourier check with a gain of 1.03 and a 10 Gohm element carrying an extra 0.3 pA, made into tran_ngspice.txt by the tests
Vq q 0 dc 0 sin(0 0.1 31830.98862)
Cq q 0 1p
Ed d 0 q 0 -1.03
Vs s 0 dc 1.65 sin(1.65 0.2 31830.98862)
Cs s 0 1p
Vdd vdd 0 dc 3.3
Rdd vdd 0 8.25k
Vab ab 0 dc 0 sin(0 0.05 31830.98862)
Rab ab 0 10g
Van an 0 dc 0 sin(0 0.03 31830.98862 0 0 90)
Ran an 0 10g
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1u 200u 0 0.5u
let vd = v(d)
let idm = -i(vq)
let vcfb = v(s)
let icfb = -i(vs)
let idd = -i(vdd)
let ifbp = -i(vab)+0.3p
let ifbn = -i(van)-0.1p
let vabp = v(ab)
let vabn = v(an)
wrdata tran_ngspice.txt vd idm vcfb icfb vdd idd ifbp ifbn vabp vabn
.endc
.end
