tian probe check on a known loop, made into loop_ngspice.txt by the tests
Ro o 0 100k
Co o 0 2p
G1 o 0 c 0 1m
Vt x o dc 0 ac 1
It 0 x dc 0 ac 0
Rx x 0 1Meg
Cx x 0 0.5p
Rf x c 10Meg
Cf x c 1p
Rc c 0 10Meg
Cc c 0 3p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 10 100 10G
alter vt acmag=0
alter it acmag=1
ac dec 10 100 10G
let vx1 = ac1.v(x)
let vo1 = ac1.v(o)
let it1 = ac1.i(vt)
let vx2 = ac2.v(x)
let vo2 = ac2.v(o)
let it2 = ac2.i(vt)
wrdata loop_ngspice.txt vx1 vo1 it1 vx2 vo2 it2
.endc
.end
