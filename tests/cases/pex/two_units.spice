* npn_array, extracted by Magic
.subckt npn_array A C Z VSS
X0 C C VSS VSS npn13g2 nx=1
X1 A C Z VSS npn13g2 nx=1
Cw0 A C 4.8454e-13
Cw1 C VSS 2.825e-13
.ends npn_array
