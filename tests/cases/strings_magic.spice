* test input for tools/group_strings.py, written here: a string of three rhigh strips from top
* to out, one from out to vss, a shorted dummy and a dummy with an open end, each strip with its
* floating body net (b0 to b5), as Magic writes a drawn divider
.subckt div vdd vss top out
X0 top a1 vss rhigh l=62u w=0.5u b=0
X1 a1 a2 vss rhigh l=62u w=0.5u b=0
X2 a2 out vss rhigh l=62u w=0.5u b=0
X3 out vss vss rhigh l=62u w=0.5u b=0
X4 vss vss vss rhigh l=62u w=0.5u b=0
X5 vss d1 vss rhigh l=62u w=0.5u b=0
Xq vdd top e vss npn13g2 nx=1
X9 e vss vss vss sg13_lv_nmos w=1u l=1u
C1 a1 vss 3e-15
C2 a1 a2 4e-15
C3 d1 out 1e-15
C4 b1 vss 6e-15
C5 b0 top 2e-17
C6 b0 a1 2e-17
C7 b1 a1 2e-17
C8 b1 a2 2e-17
C9 b2 a2 2e-17
C10 b2 out 2e-17
C11 b3 out 2e-17
C12 b3 vss 2e-17
C13 b4 vss 5e-15
C14 b5 vss 5e-15
C15 b5 d1 2e-17
C16 b0 b1 1e-15
Rfloat0 b0 0 1e15
Rfloat1 b1 0 1e15
Rfloat2 b2 0 1e15
Rfloat3 b3 0 1e15
Rfloat4 b4 0 1e15
Rfloat5 b5 0 1e15
.ends div
