.SUBCKT INVx1_HVT A Y VDD VSS
MM1 Y A VSS VSS nmos_rvt w=81.0n l=20n nfin=3
MM2 Y A VDD VDD nmos_hvt w=81.0n l=20n nfin=3
.ENDS
