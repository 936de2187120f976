Vi_s i_s 0 PWL(0 0 19n 0 19.05n {vlogic} 40n {vlogic} 40.05n 0)
Vi_m4 i_m4 0 PWL(0 0 1n 0 1.05n {vlogic} 13n {vlogic} 13.05n 0 22n 0 22.05n {vlogic} 37n {vlogic} 37.05n 0 46n 0 46.05n {vlogic})
Vi_m3 i_m3 0 PWL(0 0 1n 0 1.05n {vlogic} 10n {vlogic} 10.05n 0 13n 0 13.05n {vlogic} 16n {vlogic} 16.05n 0 19n 0 19.05n {vlogic} 22n {vlogic} 22.05n 0 25n 0 25.05n {vlogic} 34n {vlogic} 34.05n 0 37n 0 37.05n {vlogic} 40n {vlogic} 40.05n 0 43n 0 43.05n {vlogic} 46n {vlogic} 46.05n 0 49n 0 49.05n {vlogic})
Vi_m2 i_m2 0 PWL(0 0 1n 0 1.05n {vlogic} 16n {vlogic} 16.05n 0 19n 0 19.05n {vlogic} 40n {vlogic} 40.05n 0 43n 0 43.05n {vlogic})
Vi_m1 i_m1 0 PWL(0 0 1n 0 1.05n {vlogic} 7n {vlogic} 7.05n 0 10n 0 10.05n {vlogic} 13n {vlogic} 13.05n 0 22n 0 22.05n {vlogic} 25n {vlogic} 25.05n 0 28n 0 28.05n {vlogic} 31n {vlogic} 31.05n 0 34n 0 34.05n {vlogic} 37n {vlogic} 37.05n 0 46n 0 46.05n {vlogic} 49n {vlogic} 49.05n 0)
Vi_m0 i_m0 0 PWL(0 0 1n 0 1.05n {vlogic} 10n {vlogic} 10.05n 0 25n 0 25.05n {vlogic} 34n {vlogic} 34.05n 0 49n 0 49.05n {vlogic})
Vq_s q_s 0 PWL(0 0 31n 0 31.05n {vlogic})
Vq_m4 q_m4 0 PWL(0 0 10n 0 10.05n {vlogic} 25n {vlogic} 25.05n 0 34n 0 34.05n {vlogic} 49n {vlogic} 49.05n 0)
Vq_m3 q_m3 0 PWL(0 0 7n 0 7.05n {vlogic} 10n {vlogic} 10.05n 0 13n 0 13.05n {vlogic} 22n {vlogic} 22.05n 0 25n 0 25.05n {vlogic} 28n {vlogic} 28.05n 0 31n 0 31.05n {vlogic} 34n {vlogic} 34.05n 0 37n 0 37.05n {vlogic} 46n {vlogic} 46.05n 0 49n 0 49.05n {vlogic})
Vq_m2 q_m2 0 PWL(0 0 7n 0 7.05n {vlogic} 28n {vlogic} 28.05n 0 31n 0 31.05n {vlogic})
Vq_m1 q_m1 0 PWL(0 0 10n 0 10.05n {vlogic} 13n {vlogic} 13.05n 0 16n 0 16.05n {vlogic} 19n {vlogic} 19.05n 0 22n 0 22.05n {vlogic} 25n {vlogic} 25.05n 0 34n 0 34.05n {vlogic} 37n {vlogic} 37.05n 0 40n 0 40.05n {vlogic} 43n {vlogic} 43.05n 0 46n 0 46.05n {vlogic} 49n {vlogic} 49.05n 0)
Vq_m0 q_m0 0 PWL(0 0 13n 0 13.05n {vlogic} 22n {vlogic} 22.05n 0 37n 0 37.05n {vlogic} 46n {vlogic} 46.05n 0)
