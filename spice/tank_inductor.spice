.subckt tank_inductor a b ct
* 1.66 Ohm a half gives Q = 10 at 5.8 GHz
La a na 0.455n
Ra na ct 1.66
Lb ct nb 0.455n
Rb nb b 1.66
.ends tank_inductor
