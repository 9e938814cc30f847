* amp: the pomelo-dac output amplifier, hand-written above its leaf cells.
*   ota_main  : gain-boosted NMOS-input folded-cascode stage 1 + NMOS common-source stage 2, Miller Cc + Rz
*   booster_p : senses the PMOS cascode sources BPS1/2, drives their gates
*   booster_n : senses the NMOS cascode sources BNS1/2, drives their gates
*   cmfb_main : resistive common-mode sense of the outputs against VCM, trims stage 1's NMOS sinks via CMC1/2
*   bias_casc : every bias and the boosters' output common-mode references, from the bench's 10 uA at IBIAS
* Each booster inverts from a cascode's source to that same cascode's gate (design review R6): the source of cascode 1
* enters the booster's INP, so cascode 1's gate is driven from the booster's OUTN; cascode 2's from OUTP (crossed).
*
* amp_core carries the amplifier's loops on pairs of ports so that a bench can put a probe in series on them
* (design review R5); amp joins each pair and is what the DAC uses.
*   AOUTP/AOUTN   stage-2 outputs          OUTP/OUTN    what the common-mode sense sees (the DAC's outputs)
*   BPG1/BPG2     PMOS cascode gates       BPO1/BPO2    booster_p outputs that drive them
*   BNG1/BNG2     NMOS cascode gates       BNO1/BNO2    booster_n outputs that drive them
*   BPCMI/BNCMI   each booster's common-mode control input   BPCMO/BNCMO   its common-mode amplifier's output
.subckt amp_core VDD VSS IBIAS VCM INP INN AOUTP AOUTN OUTP OUTN BPG1 BPG2 BPO1 BPO2 BNG1 BNG2 BNO1 BNO2
+ BPCMO BPCMI BNCMO BNCMI
xbias VDD VSS IBIAS VBN VBNC VBP VBPC VREFBP VREFBN bias_casc
xota VDD VSS INP INN AOUTP AOUTN CMC1 CMC2 VBN VBP BPS1 BPS2 BPG1 BPG2 BNS1 BNS2 BNG1 BNG2 ota_main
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

* Ports: VDD VSS IBIAS VCM INP INN OUTP OUTN
.subckt amp VDD VSS IBIAS VCM INP INN OUTP OUTN
xcore VDD VSS IBIAS VCM INP INN OUTP OUTN OUTP OUTN BPG1 BPG2 BPG1 BPG2 BNG1 BNG2 BNG1 BNG2
+ BPCM BPCM BNCM BNCM amp_core
.ends amp
