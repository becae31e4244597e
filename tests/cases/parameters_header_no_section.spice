* tt corner
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib
.lib cornerRES.lib res_typ
.temp 27
