* run at tt, 3.3 V, 27 C
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.option seed=1
