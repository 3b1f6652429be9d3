xloopp2 sump2 gp2 outp2 loop2
xprp2 sump2 gp2 probe
xloopn2 sumn2 gn2 outn2 loop2
xprn2 sumn2 gn2 probe
xloopp1 sump1 gp1 outp1 loop1
xprp1 sump1 gp1 probe
xloopn1 sumn1 gn1 outn1 loop1
xprn1 sumn1 gn1 probe
