* Two made-up cells whose pin orders differ from their Liberty order.
.subckt cellinv Y A VDD VSS
xn Y A VSS VSS nfet w=1u l=0.13u
xp Y A VDD VDD pfet w=1u l=0.13u
.ends
.subckt celldff Q CLK D RESET_B VDD VSS
.ends
