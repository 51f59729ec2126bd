* power-up, then the settle state just before the release as the next operating point's seed, with
* flat at 0; drift runs these steps once at each of its temperatures, and since the closing reset
* re-reads the deck, it sets the temperature again after them
* reltol 1e-5: at 1e-4 ngspice gave up on some power-ups with "timestep too small" at the reference
* (see the design failures page); the measured effect on the sign-off figures is given there
option method=gear reltol=1e-5
tran 1u 3m 0 1u uic
* seedplot names the power-up run, which the startup bench reads
set seedplot = $curplot
* a bench may list release in may_fail: with no release in the run, the seed comes from its end
let release = 3m
meas tran release when v(xdut.xamp.settle)=1 fall=1
let last = mean(time lt (release-20u))*length(time)-1
let index = 0
foreach node $seednodes
  let value = v($node)[last]
  alterparam seed$&index = $&value
  let index = index + 1
end

* gates one replica shift below their terminals, followers one diode drop above the gates
let shift = v(xdut.xamp.xprb.sr)[last]-v(xdut.xamp.xprb.gref)[last]
let diode = v(xdut.xamp.xprb.fr)[last]-v(xdut.xamp.xprb.gs)[last]
let index = 0
foreach terminal outp sp outn sn xdut.inj xdut.xamp.xicm.g xdut.xamp.vcn xdut.xamp.xicm.ref
  let value = v($terminal)[last]-shift
  alterparam gate$&index = $&value
  let value = value+diode
  let index = index + 1
  alterparam gate$&index = $&value
  let index = index + 1
end
alterparam flat = 1
reset
