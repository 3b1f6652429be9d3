xloop2 cmc2 cmcx2 out2 loop2
xprc2 cmc2 cmcx2 probe
xloop1 cmc1 cmcx1 out1 loop1
xprc1 cmc1 cmcx1 probe
