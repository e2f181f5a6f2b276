* Test input for blocks::sampling_nets: an integ1 extraction cut down to
* its sampling capacitors, their switches and a dummy, with the unlabelled
* nets named as a layout fault's extraction names them
.subckt integ1 VDDA VSSA INP INN VCMI PH1E PH2E OUTP OUTN
X5 net_10_20_30_26 net_11_20_30_26 cap_cmim l=1.77u w=1.78u
X66 net_75_945_320_26 net_12_40_30_26 cap_cmim l=18.2u w=18.2u
X96 net_76_945_320_26 net_13_40_30_26 cap_cmim l=18.2u w=18.2u
X103 VSSA VSSA cap_cmim l=18.2u w=4u
X157 net_75_945_320_26 net_14_40_30_26 cap_cmim l=18.2u w=18.2u
X270 net_15_40_30_26 net_76_945_320_26 cap_cmim l=18.2u w=18.2u
X49 sump OUTP cap_cmim l=30.46u w=30.46u
X88 net_75_945_320_26 PH1E VCMI VSSA sg13_hv_nmos w=4u l=0.45u
X104 sumn PH2E net_76_945_320_26 VSSA sg13_hv_nmos w=4u l=0.45u
X137 net_75_945_320_26 PH2E sump VSSA sg13_hv_nmos w=4u l=0.45u
X335 net_76_945_320_26 PH1E VCMI VSSA sg13_hv_nmos w=4u l=0.45u
.ends integ1
