ebuf d 0 b 0 1
rf d c 1k
cf c 0 79.57747p
eamp e 0 c 0 -2000
ro e a 10k
ca a 0 1.591549n
xpr a b probe
rb b 0 10k
cb b 0 1.591549n
