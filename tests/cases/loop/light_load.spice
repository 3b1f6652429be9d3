ebuf d 0 b 0 1
rf d c 1k
cf c 0 79.57747p
eamp e 0 c 0 -1000
ro e a 10k
ca a 0 3.183099n
xpr a b probe
rb b 0 1meg
