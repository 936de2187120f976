Vi_s i_s 0 PWL(0 0 21n 0 21.05n {vlogic} 42n {vlogic} 42.05n 0)
Vi_m4 i_m4 0 PWL(0 0 2n 0 2.05n {vlogic} 15n {vlogic} 15.05n 0 24n 0 24.05n {vlogic} 39n {vlogic} 39.05n 0 48n 0 48.05n {vlogic})
Vi_m3 i_m3 0 PWL(0 0 2n 0 2.05n {vlogic} 12n {vlogic} 12.05n 0 15n 0 15.05n {vlogic} 18n {vlogic} 18.05n 0 21n 0 21.05n {vlogic} 24n {vlogic} 24.05n 0 27n 0 27.05n {vlogic} 36n {vlogic} 36.05n 0 39n 0 39.05n {vlogic} 42n {vlogic} 42.05n 0 45n 0 45.05n {vlogic} 48n {vlogic} 48.05n 0 51n 0 51.05n {vlogic})
Vi_m2 i_m2 0 PWL(0 0 2n 0 2.05n {vlogic} 18n {vlogic} 18.05n 0 21n 0 21.05n {vlogic} 42n {vlogic} 42.05n 0 45n 0 45.05n {vlogic})
Vi_m1 i_m1 0 PWL(0 0 2n 0 2.05n {vlogic} 9n {vlogic} 9.05n 0 12n 0 12.05n {vlogic} 15n {vlogic} 15.05n 0 24n 0 24.05n {vlogic} 27n {vlogic} 27.05n 0 30n 0 30.05n {vlogic} 33n {vlogic} 33.05n 0 36n 0 36.05n {vlogic} 39n {vlogic} 39.05n 0 48n 0 48.05n {vlogic} 51n {vlogic} 51.05n 0)
Vi_m0 i_m0 0 PWL(0 0 2n 0 2.05n {vlogic} 12n {vlogic} 12.05n 0 27n 0 27.05n {vlogic} 36n {vlogic} 36.05n 0 51n 0 51.05n {vlogic})
Vq_s q_s 0 PWL(0 0 33n 0 33.05n {vlogic})
Vq_m4 q_m4 0 PWL(0 0 12n 0 12.05n {vlogic} 27n {vlogic} 27.05n 0 36n 0 36.05n {vlogic} 51n {vlogic} 51.05n 0)
Vq_m3 q_m3 0 PWL(0 0 9n 0 9.05n {vlogic} 12n {vlogic} 12.05n 0 15n 0 15.05n {vlogic} 24n {vlogic} 24.05n 0 27n 0 27.05n {vlogic} 30n {vlogic} 30.05n 0 33n 0 33.05n {vlogic} 36n {vlogic} 36.05n 0 39n 0 39.05n {vlogic} 48n {vlogic} 48.05n 0 51n 0 51.05n {vlogic})
Vq_m2 q_m2 0 PWL(0 0 9n 0 9.05n {vlogic} 30n {vlogic} 30.05n 0 33n 0 33.05n {vlogic})
Vq_m1 q_m1 0 PWL(0 0 12n 0 12.05n {vlogic} 15n {vlogic} 15.05n 0 18n 0 18.05n {vlogic} 21n {vlogic} 21.05n 0 24n 0 24.05n {vlogic} 27n {vlogic} 27.05n 0 36n 0 36.05n {vlogic} 39n {vlogic} 39.05n 0 42n 0 42.05n {vlogic} 45n {vlogic} 45.05n 0 48n 0 48.05n {vlogic} 51n {vlogic} 51.05n 0)
Vq_m0 q_m0 0 PWL(0 0 15n 0 15.05n {vlogic} 24n {vlogic} 24.05n 0 39n 0 39.05n {vlogic} 48n {vlogic} 48.05n 0)
