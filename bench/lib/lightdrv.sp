.subckt lightdrv SEL LIGHT VOUT VSS
XP LIGHT SEL VOUT VOUT sg13_lv_pmos w=1u l=0.13u ng=1
XN LIGHT SEL VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends
