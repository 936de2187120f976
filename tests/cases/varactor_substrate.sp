sg13_hv_svaricap with its substrate pin on ground and its well raised, at 85 C
* The kit's substrate diode dsubw has vj = 0.1 V, which its temperature update takes below zero
* above about 52 C. With the well above the substrate the run then stops with "timestep too small"
* in dsubw (seen from 55 C up; 50 C and below run). Run from this folder with PDK=ihp-sg13g2 and
* the kit's .spiceinit beside the deck.
.lib cornerCAP.lib cap_typ
.lib cornerMOShv.lib mos_tt
.temp 85

Vwell well 0 pwl(0 0 10n 1.25)
Vgate gate 0 1.25
xcv gate well gate 0 sg13_hv_svaricap w=9.74u l=0.8u Nx=8

.control
set num_threads=1
tran 10p 20n
print v(well)[length(v(well)) - 1]
.endc
.end
