.subckt cgm_ref VDD VSS IREF PD PDB

* core, K = 4
* pmos like the ota's input pair, so the pair's gm tracks 1/R over the corners
* MP2 shares the VDD well to keep the slope factor out of the resistor voltage
XMP1 NA NA VDD VDD sg13_hv_pmos w=100u l=0.5u ng=10
XMP2 X2 NA RA VDD sg13_hv_pmos w=400u l=0.5u ng=40

* 4.4 kohm, 9.9 uA at tt centres the corners in 7 to 13 uA
XR1 VDD RA VSS rppd w=2u l=33.8u b=0

* pmos cascodes, own wells for low vsg at 3.0 V
XMP1C NAC NAC NA NA sg13_hv_pmos w=60u l=1u ng=6
XMP2C NBC NAC X2 X2 sg13_hv_pmos w=60u l=1u ng=6

* nmos mirror, 4u long for matching
XMN2 NB NB VSS VSS sg13_hv_nmos w=40u l=4u ng=4
XMN2C NBC NBC NB VSS sg13_hv_nmos w=20u l=1u ng=2
XMN1 Y1 NB VSS VSS sg13_hv_nmos w=40u l=4u ng=4
XMN1C NAC NBC Y1 VSS sg13_hv_nmos w=20u l=1u ng=2

* output, copy of MP1 and MP1C
XMP3 X3 NA VDD VDD sg13_hv_pmos w=100u l=0.5u ng=10
XMP3C IREF NAC X3 X3 sg13_hv_pmos w=60u l=1u ng=6

* power-down, both halves of the core off
XMPDA NA PDB VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMPDB NB PD VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1

* start-up
* MS3 is 100u long so it draws under 0.1 uA once the core runs. The MIM lifts SU with the supply
* ramp, so the core starts during the ramp rather than on leakage.
* In power-down the leg would see the core off and restart it, so PD cuts MS3 from the supply and
* holds SU at VSS. On PD's fall MS3 lifts SU and the core starts as at power-up.
XMPDS SUS PD VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMS3 SU NBC SUS VDD sg13_hv_pmos w=0.3u l=100u
XMPDU SU PD VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMS2 SU NB VSS VSS sg13_hv_nmos w=1u l=1u
XMS1 NAC SU VSS VSS sg13_hv_nmos w=1u l=1u
XCK VDD SU cap_cmim w=6u l=6u

.ends cgm_ref
