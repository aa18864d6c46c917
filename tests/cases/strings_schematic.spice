* test input for tools/group_strings.py, written here: the schematic of strings_magic.spice
.subckt div vdd vss top out
xq vdd top e vss npn13G2 Nx=1 selft=0
xr1 top out vss rhigh w=0.5u l=186.198u b=0
xr2 out vss vss rhigh w=0.5u l=62u b=0
xn e vss vss vss sg13_lv_nmos w=1u l=1u
.ends div
