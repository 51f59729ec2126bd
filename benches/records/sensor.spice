* typed out by benches/records/sensor.py; edit that script, not this file
.subckt sensor_records SP SN DRIVE qcor=20f qquad=100f qjump=0 qstep=0 first=1 dwell=1 qburst=0
+ burst_start=1 burst_periods=1 freq=31.830989k

* The bench sensor of benches/sensor.spice with two stimuli added, both antiphase and in phase with the
* Coriolis charge. A staircase raises the Coriolis charge by qjump after first periods and by qstep
* after each further dwell periods, up to 60 steps. Each step is a sine of its own in the motional
* branch that starts at a zero crossing, so the stair needs no modulated source. A burst of qburst
* drives the far plate of C0 for burst_periods from burst_start (both in periods). Its charge is
* C0*V at once, because a burst through the motional branch (Q of 3.3) would ring for 300 us and
* the recovery would then be the sensor's.

.param rmotion=1.5meg
.param vcor={qcor*2e5*rmotion}
.param vquad={qquad*2e5*rmotion}
.param vjump={qjump*2e5*rmotion}
.param vstep={qstep*2e5*rmotion}
.param vburst={qburst/1p}
.param period={1/freq}

* a sine from td onwards is cos(w*t) when td is three quarters of a period past a whole one
.param lead=0.75

* SP electrode
C0P SP B1P 1p
VBURSTP B1P B2P dc 0 sin(0 {vburst} {freq} {burst_start*period} 0 0)
VBURSTENDP B2P 0 dc 0 sin(0 {-vburst} {freq} {(burst_start+burst_periods)*period} 0 0)
CFTP SP DRIVE 100f
R0P SP P1 {rmotion}
LMP P1 P2 25
CMP P2 P3 1p
VCORP P3 P4 dc 0 sin(0 {vcor} {freq} 0 0 90)
VQUADP P4 S0P dc 0 sin(0 {vquad} {freq} 0 0 0)
VJUMPP S0P S1P dc 0 sin(0 {vjump} {freq} {(first+lead)*period} 0 0)
VSTEPP1 S1P S2P dc 0 sin(0 {vstep} {freq} {(first+1*dwell+lead)*period} 0 0)
VSTEPP2 S2P S3P dc 0 sin(0 {vstep} {freq} {(first+2*dwell+lead)*period} 0 0)
VSTEPP3 S3P S4P dc 0 sin(0 {vstep} {freq} {(first+3*dwell+lead)*period} 0 0)
VSTEPP4 S4P S5P dc 0 sin(0 {vstep} {freq} {(first+4*dwell+lead)*period} 0 0)
VSTEPP5 S5P S6P dc 0 sin(0 {vstep} {freq} {(first+5*dwell+lead)*period} 0 0)
VSTEPP6 S6P S7P dc 0 sin(0 {vstep} {freq} {(first+6*dwell+lead)*period} 0 0)
VSTEPP7 S7P S8P dc 0 sin(0 {vstep} {freq} {(first+7*dwell+lead)*period} 0 0)
VSTEPP8 S8P S9P dc 0 sin(0 {vstep} {freq} {(first+8*dwell+lead)*period} 0 0)
VSTEPP9 S9P S10P dc 0 sin(0 {vstep} {freq} {(first+9*dwell+lead)*period} 0 0)
VSTEPP10 S10P S11P dc 0 sin(0 {vstep} {freq} {(first+10*dwell+lead)*period} 0 0)
VSTEPP11 S11P S12P dc 0 sin(0 {vstep} {freq} {(first+11*dwell+lead)*period} 0 0)
VSTEPP12 S12P S13P dc 0 sin(0 {vstep} {freq} {(first+12*dwell+lead)*period} 0 0)
VSTEPP13 S13P S14P dc 0 sin(0 {vstep} {freq} {(first+13*dwell+lead)*period} 0 0)
VSTEPP14 S14P S15P dc 0 sin(0 {vstep} {freq} {(first+14*dwell+lead)*period} 0 0)
VSTEPP15 S15P S16P dc 0 sin(0 {vstep} {freq} {(first+15*dwell+lead)*period} 0 0)
VSTEPP16 S16P S17P dc 0 sin(0 {vstep} {freq} {(first+16*dwell+lead)*period} 0 0)
VSTEPP17 S17P S18P dc 0 sin(0 {vstep} {freq} {(first+17*dwell+lead)*period} 0 0)
VSTEPP18 S18P S19P dc 0 sin(0 {vstep} {freq} {(first+18*dwell+lead)*period} 0 0)
VSTEPP19 S19P S20P dc 0 sin(0 {vstep} {freq} {(first+19*dwell+lead)*period} 0 0)
VSTEPP20 S20P S21P dc 0 sin(0 {vstep} {freq} {(first+20*dwell+lead)*period} 0 0)
VSTEPP21 S21P S22P dc 0 sin(0 {vstep} {freq} {(first+21*dwell+lead)*period} 0 0)
VSTEPP22 S22P S23P dc 0 sin(0 {vstep} {freq} {(first+22*dwell+lead)*period} 0 0)
VSTEPP23 S23P S24P dc 0 sin(0 {vstep} {freq} {(first+23*dwell+lead)*period} 0 0)
VSTEPP24 S24P S25P dc 0 sin(0 {vstep} {freq} {(first+24*dwell+lead)*period} 0 0)
VSTEPP25 S25P S26P dc 0 sin(0 {vstep} {freq} {(first+25*dwell+lead)*period} 0 0)
VSTEPP26 S26P S27P dc 0 sin(0 {vstep} {freq} {(first+26*dwell+lead)*period} 0 0)
VSTEPP27 S27P S28P dc 0 sin(0 {vstep} {freq} {(first+27*dwell+lead)*period} 0 0)
VSTEPP28 S28P S29P dc 0 sin(0 {vstep} {freq} {(first+28*dwell+lead)*period} 0 0)
VSTEPP29 S29P S30P dc 0 sin(0 {vstep} {freq} {(first+29*dwell+lead)*period} 0 0)
VSTEPP30 S30P S31P dc 0 sin(0 {vstep} {freq} {(first+30*dwell+lead)*period} 0 0)
VSTEPP31 S31P S32P dc 0 sin(0 {vstep} {freq} {(first+31*dwell+lead)*period} 0 0)
VSTEPP32 S32P S33P dc 0 sin(0 {vstep} {freq} {(first+32*dwell+lead)*period} 0 0)
VSTEPP33 S33P S34P dc 0 sin(0 {vstep} {freq} {(first+33*dwell+lead)*period} 0 0)
VSTEPP34 S34P S35P dc 0 sin(0 {vstep} {freq} {(first+34*dwell+lead)*period} 0 0)
VSTEPP35 S35P S36P dc 0 sin(0 {vstep} {freq} {(first+35*dwell+lead)*period} 0 0)
VSTEPP36 S36P S37P dc 0 sin(0 {vstep} {freq} {(first+36*dwell+lead)*period} 0 0)
VSTEPP37 S37P S38P dc 0 sin(0 {vstep} {freq} {(first+37*dwell+lead)*period} 0 0)
VSTEPP38 S38P S39P dc 0 sin(0 {vstep} {freq} {(first+38*dwell+lead)*period} 0 0)
VSTEPP39 S39P S40P dc 0 sin(0 {vstep} {freq} {(first+39*dwell+lead)*period} 0 0)
VSTEPP40 S40P S41P dc 0 sin(0 {vstep} {freq} {(first+40*dwell+lead)*period} 0 0)
VSTEPP41 S41P S42P dc 0 sin(0 {vstep} {freq} {(first+41*dwell+lead)*period} 0 0)
VSTEPP42 S42P S43P dc 0 sin(0 {vstep} {freq} {(first+42*dwell+lead)*period} 0 0)
VSTEPP43 S43P S44P dc 0 sin(0 {vstep} {freq} {(first+43*dwell+lead)*period} 0 0)
VSTEPP44 S44P S45P dc 0 sin(0 {vstep} {freq} {(first+44*dwell+lead)*period} 0 0)
VSTEPP45 S45P S46P dc 0 sin(0 {vstep} {freq} {(first+45*dwell+lead)*period} 0 0)
VSTEPP46 S46P S47P dc 0 sin(0 {vstep} {freq} {(first+46*dwell+lead)*period} 0 0)
VSTEPP47 S47P S48P dc 0 sin(0 {vstep} {freq} {(first+47*dwell+lead)*period} 0 0)
VSTEPP48 S48P S49P dc 0 sin(0 {vstep} {freq} {(first+48*dwell+lead)*period} 0 0)
VSTEPP49 S49P S50P dc 0 sin(0 {vstep} {freq} {(first+49*dwell+lead)*period} 0 0)
VSTEPP50 S50P S51P dc 0 sin(0 {vstep} {freq} {(first+50*dwell+lead)*period} 0 0)
VSTEPP51 S51P S52P dc 0 sin(0 {vstep} {freq} {(first+51*dwell+lead)*period} 0 0)
VSTEPP52 S52P S53P dc 0 sin(0 {vstep} {freq} {(first+52*dwell+lead)*period} 0 0)
VSTEPP53 S53P S54P dc 0 sin(0 {vstep} {freq} {(first+53*dwell+lead)*period} 0 0)
VSTEPP54 S54P S55P dc 0 sin(0 {vstep} {freq} {(first+54*dwell+lead)*period} 0 0)
VSTEPP55 S55P S56P dc 0 sin(0 {vstep} {freq} {(first+55*dwell+lead)*period} 0 0)
VSTEPP56 S56P S57P dc 0 sin(0 {vstep} {freq} {(first+56*dwell+lead)*period} 0 0)
VSTEPP57 S57P S58P dc 0 sin(0 {vstep} {freq} {(first+57*dwell+lead)*period} 0 0)
VSTEPP58 S58P S59P dc 0 sin(0 {vstep} {freq} {(first+58*dwell+lead)*period} 0 0)
VSTEPP59 S59P S60P dc 0 sin(0 {vstep} {freq} {(first+59*dwell+lead)*period} 0 0)
VSTEPP60 S60P 0 dc 0 sin(0 {vstep} {freq} {(first+60*dwell+lead)*period} 0 0)

* SN electrode, every charge but the feedthrough with the opposite sign
C0N SN B1N 1p
VBURSTN B1N B2N dc 0 sin(0 {-vburst} {freq} {burst_start*period} 0 0)
VBURSTENDN B2N 0 dc 0 sin(0 {vburst} {freq} {(burst_start+burst_periods)*period} 0 0)
CFTN SN DRIVE 100f
R0N SN N1 {rmotion}
LMN N1 N2 25
CMN N2 N3 1p
VCORN N3 N4 dc 0 sin(0 {-vcor} {freq} 0 0 90)
VQUADN N4 S0N dc 0 sin(0 {-vquad} {freq} 0 0 0)
VJUMPN S0N S1N dc 0 sin(0 {-vjump} {freq} {(first+lead)*period} 0 0)
VSTEPN1 S1N S2N dc 0 sin(0 {-vstep} {freq} {(first+1*dwell+lead)*period} 0 0)
VSTEPN2 S2N S3N dc 0 sin(0 {-vstep} {freq} {(first+2*dwell+lead)*period} 0 0)
VSTEPN3 S3N S4N dc 0 sin(0 {-vstep} {freq} {(first+3*dwell+lead)*period} 0 0)
VSTEPN4 S4N S5N dc 0 sin(0 {-vstep} {freq} {(first+4*dwell+lead)*period} 0 0)
VSTEPN5 S5N S6N dc 0 sin(0 {-vstep} {freq} {(first+5*dwell+lead)*period} 0 0)
VSTEPN6 S6N S7N dc 0 sin(0 {-vstep} {freq} {(first+6*dwell+lead)*period} 0 0)
VSTEPN7 S7N S8N dc 0 sin(0 {-vstep} {freq} {(first+7*dwell+lead)*period} 0 0)
VSTEPN8 S8N S9N dc 0 sin(0 {-vstep} {freq} {(first+8*dwell+lead)*period} 0 0)
VSTEPN9 S9N S10N dc 0 sin(0 {-vstep} {freq} {(first+9*dwell+lead)*period} 0 0)
VSTEPN10 S10N S11N dc 0 sin(0 {-vstep} {freq} {(first+10*dwell+lead)*period} 0 0)
VSTEPN11 S11N S12N dc 0 sin(0 {-vstep} {freq} {(first+11*dwell+lead)*period} 0 0)
VSTEPN12 S12N S13N dc 0 sin(0 {-vstep} {freq} {(first+12*dwell+lead)*period} 0 0)
VSTEPN13 S13N S14N dc 0 sin(0 {-vstep} {freq} {(first+13*dwell+lead)*period} 0 0)
VSTEPN14 S14N S15N dc 0 sin(0 {-vstep} {freq} {(first+14*dwell+lead)*period} 0 0)
VSTEPN15 S15N S16N dc 0 sin(0 {-vstep} {freq} {(first+15*dwell+lead)*period} 0 0)
VSTEPN16 S16N S17N dc 0 sin(0 {-vstep} {freq} {(first+16*dwell+lead)*period} 0 0)
VSTEPN17 S17N S18N dc 0 sin(0 {-vstep} {freq} {(first+17*dwell+lead)*period} 0 0)
VSTEPN18 S18N S19N dc 0 sin(0 {-vstep} {freq} {(first+18*dwell+lead)*period} 0 0)
VSTEPN19 S19N S20N dc 0 sin(0 {-vstep} {freq} {(first+19*dwell+lead)*period} 0 0)
VSTEPN20 S20N S21N dc 0 sin(0 {-vstep} {freq} {(first+20*dwell+lead)*period} 0 0)
VSTEPN21 S21N S22N dc 0 sin(0 {-vstep} {freq} {(first+21*dwell+lead)*period} 0 0)
VSTEPN22 S22N S23N dc 0 sin(0 {-vstep} {freq} {(first+22*dwell+lead)*period} 0 0)
VSTEPN23 S23N S24N dc 0 sin(0 {-vstep} {freq} {(first+23*dwell+lead)*period} 0 0)
VSTEPN24 S24N S25N dc 0 sin(0 {-vstep} {freq} {(first+24*dwell+lead)*period} 0 0)
VSTEPN25 S25N S26N dc 0 sin(0 {-vstep} {freq} {(first+25*dwell+lead)*period} 0 0)
VSTEPN26 S26N S27N dc 0 sin(0 {-vstep} {freq} {(first+26*dwell+lead)*period} 0 0)
VSTEPN27 S27N S28N dc 0 sin(0 {-vstep} {freq} {(first+27*dwell+lead)*period} 0 0)
VSTEPN28 S28N S29N dc 0 sin(0 {-vstep} {freq} {(first+28*dwell+lead)*period} 0 0)
VSTEPN29 S29N S30N dc 0 sin(0 {-vstep} {freq} {(first+29*dwell+lead)*period} 0 0)
VSTEPN30 S30N S31N dc 0 sin(0 {-vstep} {freq} {(first+30*dwell+lead)*period} 0 0)
VSTEPN31 S31N S32N dc 0 sin(0 {-vstep} {freq} {(first+31*dwell+lead)*period} 0 0)
VSTEPN32 S32N S33N dc 0 sin(0 {-vstep} {freq} {(first+32*dwell+lead)*period} 0 0)
VSTEPN33 S33N S34N dc 0 sin(0 {-vstep} {freq} {(first+33*dwell+lead)*period} 0 0)
VSTEPN34 S34N S35N dc 0 sin(0 {-vstep} {freq} {(first+34*dwell+lead)*period} 0 0)
VSTEPN35 S35N S36N dc 0 sin(0 {-vstep} {freq} {(first+35*dwell+lead)*period} 0 0)
VSTEPN36 S36N S37N dc 0 sin(0 {-vstep} {freq} {(first+36*dwell+lead)*period} 0 0)
VSTEPN37 S37N S38N dc 0 sin(0 {-vstep} {freq} {(first+37*dwell+lead)*period} 0 0)
VSTEPN38 S38N S39N dc 0 sin(0 {-vstep} {freq} {(first+38*dwell+lead)*period} 0 0)
VSTEPN39 S39N S40N dc 0 sin(0 {-vstep} {freq} {(first+39*dwell+lead)*period} 0 0)
VSTEPN40 S40N S41N dc 0 sin(0 {-vstep} {freq} {(first+40*dwell+lead)*period} 0 0)
VSTEPN41 S41N S42N dc 0 sin(0 {-vstep} {freq} {(first+41*dwell+lead)*period} 0 0)
VSTEPN42 S42N S43N dc 0 sin(0 {-vstep} {freq} {(first+42*dwell+lead)*period} 0 0)
VSTEPN43 S43N S44N dc 0 sin(0 {-vstep} {freq} {(first+43*dwell+lead)*period} 0 0)
VSTEPN44 S44N S45N dc 0 sin(0 {-vstep} {freq} {(first+44*dwell+lead)*period} 0 0)
VSTEPN45 S45N S46N dc 0 sin(0 {-vstep} {freq} {(first+45*dwell+lead)*period} 0 0)
VSTEPN46 S46N S47N dc 0 sin(0 {-vstep} {freq} {(first+46*dwell+lead)*period} 0 0)
VSTEPN47 S47N S48N dc 0 sin(0 {-vstep} {freq} {(first+47*dwell+lead)*period} 0 0)
VSTEPN48 S48N S49N dc 0 sin(0 {-vstep} {freq} {(first+48*dwell+lead)*period} 0 0)
VSTEPN49 S49N S50N dc 0 sin(0 {-vstep} {freq} {(first+49*dwell+lead)*period} 0 0)
VSTEPN50 S50N S51N dc 0 sin(0 {-vstep} {freq} {(first+50*dwell+lead)*period} 0 0)
VSTEPN51 S51N S52N dc 0 sin(0 {-vstep} {freq} {(first+51*dwell+lead)*period} 0 0)
VSTEPN52 S52N S53N dc 0 sin(0 {-vstep} {freq} {(first+52*dwell+lead)*period} 0 0)
VSTEPN53 S53N S54N dc 0 sin(0 {-vstep} {freq} {(first+53*dwell+lead)*period} 0 0)
VSTEPN54 S54N S55N dc 0 sin(0 {-vstep} {freq} {(first+54*dwell+lead)*period} 0 0)
VSTEPN55 S55N S56N dc 0 sin(0 {-vstep} {freq} {(first+55*dwell+lead)*period} 0 0)
VSTEPN56 S56N S57N dc 0 sin(0 {-vstep} {freq} {(first+56*dwell+lead)*period} 0 0)
VSTEPN57 S57N S58N dc 0 sin(0 {-vstep} {freq} {(first+57*dwell+lead)*period} 0 0)
VSTEPN58 S58N S59N dc 0 sin(0 {-vstep} {freq} {(first+58*dwell+lead)*period} 0 0)
VSTEPN59 S59N S60N dc 0 sin(0 {-vstep} {freq} {(first+59*dwell+lead)*period} 0 0)
VSTEPN60 S60N 0 dc 0 sin(0 {-vstep} {freq} {(first+60*dwell+lead)*period} 0 0)

.ends sensor_records
