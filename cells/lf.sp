.subckt lf vctl VSS
* c1 of 30 pF in three 10 pF plates, each 81.6 um square
xc1a mid VSS cap_cmim w=81.6u l=81.6u
xc1b mid VSS cap_cmim w=81.6u l=81.6u
xc1c mid VSS cap_cmim w=81.6u l=81.6u
xr vctl mid VSS rppd w=2u l=55.5u
xc2 vctl VSS cap_cmim w=36.5u l=36.5u
.ends lf
