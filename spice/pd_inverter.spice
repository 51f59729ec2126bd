.subckt pd_inverter VDD VSS PD PDB

* drives only gates, so minimum widths at 1u
XMP PDB PD VDD VDD sg13_hv_pmos w=2u l=1u ng=1
XMN PDB PD VSS VSS sg13_hv_nmos w=1u l=1u ng=1
.ends pd_inverter
