.subckt laggyrofront VDD VSS SP SN OUTP OUTN PD

* sp drives the ota's vin, so outp returns to sp
XAMP VDD VSS SP SN OUTP OUTN SP SN OUTP OUTN IREF IREF INJ INJ PD chargeamp
.ends laggyrofront
