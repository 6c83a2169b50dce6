* Inverter whose second device lost its gate node and model.
.SUBCKT INVx1_GARBLED A Y VDD VSS
MM1 Y A VSS VSS nmos_rvt w=81.0n l=20n nfin=3
MM2 Y VDD VDD w=81.0n l=20n nfin=3
.ENDS
