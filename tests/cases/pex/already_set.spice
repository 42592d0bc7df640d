.subckt npn_array A C Z VSS
X0 C C VSS VSS npn13g2 nx=1 selft=1
.ends npn_array
