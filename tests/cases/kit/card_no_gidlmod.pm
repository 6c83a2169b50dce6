* A model card whose pmos model does not set gidlmod

.model nmos_rvt bsimcmg_va type = 1
+version = 107             bulkmod = 1               igcmod  = 1               igbmod  = 0
+gidlmod = 1               iimod   = 0               geomod  = 1               rdsmod  = 0

.model pmos_rvt bsimcmg_va type = -1
+version = 107             bulkmod = 1               igcmod  = 1               igbmod  = 0
+iimod   = 0               geomod  = 1               rdsmod  = 0
