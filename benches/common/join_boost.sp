* booster loops closed
vjbp1 BPG1 BPO1 0
vjbp2 BPG2 BPO2 0
vjbn1 BNG1 BNO1 0
vjbn2 BNG2 BNO2 0
vjbpcm BPCMI BPCMO 0
vjbncm BNCMI BNCMO 0
