.subckt pd_inverter VDD VSS PD PDB

* pdb holds the gates of the pmos power-down switches in four cells. 8u/1u keeps it stiff, because
* at 2u/1u a power-up whose reference started late stopped ngspice with "timestep too small" at pdb.
XMP PDB PD VDD VDD sg13_hv_pmos w=8u l=1u ng=1
XMN PDB PD VSS VSS sg13_hv_nmos w=1u l=1u ng=1
.ends pd_inverter
