* mdac_comp as Magic writes it with rc parasitics, cut down to the capacitors of the threshold
.subckt mdac_comp VINP VINN VCM VREFA VREFB VCML CLK OUTP OUTN VDD VSS
X0 TP__label0xt1 BIP__label3xt0 cap_cmim l=6.4u w=6.4u
X1 TP__label0xt2 BIP__label3xt1 cap_cmim l=6.4u w=6.4u m=7
X2 TP__label0xt3 BRP__label4xt0 cap_cmim l=6.4u w=6.4u m=2
X3 TN__label1xt1 BIN__label5xt0 cap_cmim l=6.4u w=6.4u m=8
X4 TN__label1xt2 BRN__label6xt0 cap_cmim l=6.4u w=6.4u
X5 TN__label1xt3 BRN__label6xt1 cap_cmim l=6.4u w=6.4u
X6 VSS__label2xt0 VSS__label2xt1 cap_cmim l=6.4u w=6.4u
Cw0 TP__label0xt1 BIP__label3xt0 1.2f
Cw1 TN__label1xt1 BIN__label5xt0 1.2f
Cw2 TP__label0xt3 VSS 8.5f
Cw3 TN__label1xt3 VSS 8.5f
R0 TP__label0xt1 TP__label0xt2 12.5
XM1 XP TP__label0xt1 TAIL VSS sg13_lv_nmos w=1u l=0.2u ng=1 m=8
.ends mdac_comp
