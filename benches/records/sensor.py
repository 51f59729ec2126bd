"""Types out benches/records/sensor.spice, whose 60 step sources a side follow one pattern.

Usage: python3 benches/records/sensor.py > benches/records/sensor.spice
"""

STEPS = 60

HEAD = """\
* typed out by benches/records/sensor.py; edit that script, not this file
.subckt sensor_records SP SN DRIVE qcor=20f qquad=100f qjump=0 qstep=0 first=1 dwell=1 qburst=0
+ burst_start=1 burst_periods=1 freq=31.830989k

* The bench sensor of benches/sensor.spice with two stimuli added, both antiphase and in phase with the
* Coriolis charge. A staircase raises the Coriolis charge by qjump after first periods and by qstep
* after each further dwell periods, up to {steps} steps. Each step is a sine of its own in the motional
* branch that starts at a zero crossing, so the stair needs no modulated source. A burst of qburst
* drives the far plate of C0 for burst_periods from burst_start (both in periods). Its charge is
* C0*V at once, because a burst through the motional branch (Q of 3.3) would ring for 300 us and
* the recovery would then be the sensor's.

.param rmotion=1.5meg
.param vcor={{qcor*2e5*rmotion}}
.param vquad={{qquad*2e5*rmotion}}
.param vjump={{qjump*2e5*rmotion}}
.param vstep={{qstep*2e5*rmotion}}
.param vburst={{qburst/1p}}
.param period={{1/freq}}

* a sine from td onwards is cos(w*t) when td is three quarters of a period past a whole one
.param lead=0.75
"""

SIDE = """
* {title}
C0{s} S{s} B1{s} 1p
VBURST{s} B1{s} B2{s} dc 0 sin(0 {{{sign}vburst}} {{freq}} {{burst_start*period}} 0 0)
VBURSTEND{s} B2{s} 0 dc 0 sin(0 {{{other}vburst}} {{freq}} {{(burst_start+burst_periods)*period}} 0 0)
CFT{s} S{s} DRIVE 100f
R0{s} S{s} {node}1 {{rmotion}}
LM{s} {node}1 {node}2 25
CM{s} {node}2 {node}3 1p
VCOR{s} {node}3 {node}4 dc 0 sin(0 {{{sign}vcor}} {{freq}} 0 0 90)
VQUAD{s} {node}4 S0{s} dc 0 sin(0 {{{sign}vquad}} {{freq}} 0 0 0)
VJUMP{s} S0{s} S1{s} dc 0 sin(0 {{{sign}vjump}} {{freq}} {{(first+lead)*period}} 0 0)
"""

STEP = "VSTEP{s}{k} S{k}{s} {next} dc 0 sin(0 {{{sign}vstep}} {{freq}} {{(first+{k}*dwell+lead)*period}} 0 0)"


def side(s, node, title, sign, other):
    lines = [SIDE.format(s=s, node=node, title=title, sign=sign, other=other).rstrip("\n")]
    for k in range(1, STEPS + 1):
        after = f"S{k + 1}{s}" if k < STEPS else "0"
        lines.append(STEP.format(s=s, k=k, next=after, sign=sign))
    return "\n".join(lines)


def main():
    print(HEAD.format(steps=STEPS), end="")
    print(side("P", "P", "SP electrode", "", "-"))
    print(side("N", "N", "SN electrode, every charge but the feedthrough with the opposite sign", "-", ""))
    print("\n.ends sensor_records")


if __name__ == "__main__":
    main()
