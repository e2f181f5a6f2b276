* run at tt, 3.3 V, 27 C, one mismatch sample
.lib /kit/models/cornerMOShv.lib mos_tt_mismatch
.lib /kit/models/cornerRES.lib res_typ
.option seed=3
