vsum_p sump 0 0
vsum_n sumn 0 0
idac1_p 0 sump pwl(0 0 1u 0 1.005u 2u 1.01u 0)
idac2_n 0 sumn pwl(0 0 1u 0 1.005u 0.26u 1.01u 0)
idac2_p 0 sump pwl(0 0 3u 0 3.005u 0.24u 3.01u 0)
idac1_n 0 sumn pwl(0 0 3u 0 3.005u 2.04u 3.01u 0)
