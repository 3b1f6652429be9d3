vin in 0 dc 0 ac 1
gota 0 out in 0 1m
rota out 0 1meg
cota out 0 15.915494p
