.SUBCKT INVx1_AREA A Y VDD VSS
MM1 Y A VSS VSS nmos_rvt w=81.0n l=20n nfin=3
MM2 Y A VDD VDD pmos_rvt w=81.0n l=20n nfin=3 ad=1e-15
.ENDS
