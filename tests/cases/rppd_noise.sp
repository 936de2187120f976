rppd resistor noise in .noise against 4kTR
* Run from this folder with PDK=ihp-sg13g2 and the kit's .spiceinit beside the deck. A noiseless
* test current feeds the resistor, so the output noise at node a is the resistor's alone.
.lib cornerRES.lib res_typ
.temp 27

* DUT
Itest 0 a dc 0 ac 1
xr a 0 0 rppd w=1u l=10u m=1 b=0

* MEASUREMENTS
.control
set num_threads=1
ac lin 1 1meg 1meg
let r_ohm = real(v(a))
noise v(a) itest lin 1 1meg 1meg
setplot noise1
let thermal = 4 * 1.380649e-23 * (27 + 273.15) * ac1.r_ohm
let density_nv = 1e9 * onoise_spectrum
let thermal_nv = 1e9 * sqrt(thermal)
let ratio = onoise_spectrum * onoise_spectrum / thermal
echo "r_ohm = $&ac1.r_ohm"
echo "density_nv = $&density_nv"
echo "thermal_nv = $&thermal_nv"
echo "noise_ratio = $&ratio"
.endc
.end
