Vi_s i_s 0 PWL(0 0 29n 0 29.05n {vlogic} 50n {vlogic} 50.05n 0)
Vi_m4 i_m4 0 PWL(0 0 10n 0 10.05n {vlogic} 23n {vlogic} 23.05n 0 32n 0 32.05n {vlogic} 47n {vlogic} 47.05n 0 56n 0 56.05n {vlogic})
Vi_m3 i_m3 0 PWL(0 0 10n 0 10.05n {vlogic} 20n {vlogic} 20.05n 0 23n 0 23.05n {vlogic} 26n {vlogic} 26.05n 0 29n 0 29.05n {vlogic} 32n {vlogic} 32.05n 0 35n 0 35.05n {vlogic} 44n {vlogic} 44.05n 0 47n 0 47.05n {vlogic} 50n {vlogic} 50.05n 0 53n 0 53.05n {vlogic} 56n {vlogic} 56.05n 0 59n 0 59.05n {vlogic})
Vi_m2 i_m2 0 PWL(0 0 10n 0 10.05n {vlogic} 26n {vlogic} 26.05n 0 29n 0 29.05n {vlogic} 50n {vlogic} 50.05n 0 53n 0 53.05n {vlogic})
Vi_m1 i_m1 0 PWL(0 0 10n 0 10.05n {vlogic} 17n {vlogic} 17.05n 0 20n 0 20.05n {vlogic} 23n {vlogic} 23.05n 0 32n 0 32.05n {vlogic} 35n {vlogic} 35.05n 0 38n 0 38.05n {vlogic} 41n {vlogic} 41.05n 0 44n 0 44.05n {vlogic} 47n {vlogic} 47.05n 0 56n 0 56.05n {vlogic} 59n {vlogic} 59.05n 0)
Vi_m0 i_m0 0 PWL(0 0 10n 0 10.05n {vlogic} 20n {vlogic} 20.05n 0 35n 0 35.05n {vlogic} 44n {vlogic} 44.05n 0 59n 0 59.05n {vlogic})
Vq_s q_s 0 PWL(0 0 41n 0 41.05n {vlogic})
Vq_m4 q_m4 0 PWL(0 0 20n 0 20.05n {vlogic} 35n {vlogic} 35.05n 0 44n 0 44.05n {vlogic} 59n {vlogic} 59.05n 0)
Vq_m3 q_m3 0 PWL(0 0 17n 0 17.05n {vlogic} 20n {vlogic} 20.05n 0 23n 0 23.05n {vlogic} 32n {vlogic} 32.05n 0 35n 0 35.05n {vlogic} 38n {vlogic} 38.05n 0 41n 0 41.05n {vlogic} 44n {vlogic} 44.05n 0 47n 0 47.05n {vlogic} 56n {vlogic} 56.05n 0 59n 0 59.05n {vlogic})
Vq_m2 q_m2 0 PWL(0 0 17n 0 17.05n {vlogic} 38n {vlogic} 38.05n 0 41n 0 41.05n {vlogic})
Vq_m1 q_m1 0 PWL(0 0 20n 0 20.05n {vlogic} 23n {vlogic} 23.05n 0 26n 0 26.05n {vlogic} 29n {vlogic} 29.05n 0 32n 0 32.05n {vlogic} 35n {vlogic} 35.05n 0 44n 0 44.05n {vlogic} 47n {vlogic} 47.05n 0 50n 0 50.05n {vlogic} 53n {vlogic} 53.05n 0 56n 0 56.05n {vlogic} 59n {vlogic} 59.05n 0)
Vq_m0 q_m0 0 PWL(0 0 23n 0 23.05n {vlogic} 32n {vlogic} 32.05n 0 47n 0 47.05n {vlogic} 56n {vlogic} 56.05n 0)
