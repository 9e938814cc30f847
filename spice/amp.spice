* loops on port pairs, so that a bench can put a probe in series on them; amp joins each pair
.subckt amp_core VDD VSS IBIAS VCM INP INN AOUTP AOUTN OUTP OUTN BPG1 BPG2 BPO1 BPO2 BNG1 BNG2 BNO1 BNO2
+ BPCMO BPCMI BNCMO BNCMI
xbias VDD VSS IBIAS VBN VBNC VBP VBPC VREFBP VREFBN bias_casc
xota VDD VSS INP INN AOUTP AOUTN CMC1 CMC2 VBN VBP BPS1 BPS2 BPG1 BPG2 BNS1 BNS2 BNG1 BNG2 ota_main
* boosters crossed: cascode 1's source enters a booster's INP, so its gate is driven from the booster's OUTN
xbp VDD VSS BPS1 BPS2 BPO2 BPO1 VREFBP VBN VBNC VBP VBPC BPCMO BPCMI booster_p
xbn VDD VSS BNS1 BNS2 BNO2 BNO1 VREFBN VBN VBNC VBP VBPC BNCMO BNCMI booster_n
xcm VDD VSS OUTP OUTN VCM CMC1 CMC2 VBN cmfb_main
* estimated wire loads of the routes between the cells (each cell's own wiring comes from its extraction)
cwoutp OUTP VSS 30f
cwoutn OUTN VSS 30f
cwinp INP VSS 5f
cwinn INN VSS 5f
cwbpg1 BPG1 VSS 15f
cwbpg2 BPG2 VSS 15f
cwbng1 BNG1 VSS 15f
cwbng2 BNG2 VSS 15f
cwbps1 BPS1 VSS 10f
cwbps2 BPS2 VSS 10f
cwbns1 BNS1 VSS 10f
cwbns2 BNS2 VSS 10f
cwcmc1 CMC1 VSS 15f
cwcmc2 CMC2 VSS 15f
.ends amp_core

.subckt amp VDD VSS IBIAS VCM INP INN OUTP OUTN
xcore VDD VSS IBIAS VCM INP INN OUTP OUTN OUTP OUTN BPG1 BPG2 BPG1 BPG2 BNG1 BNG2 BNG1 BNG2
+ BPCM BPCM BNCM BNCM amp_core
.ends amp
