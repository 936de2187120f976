.subckt tank_inductor a b ct
* 1.60 Ohm a half gives Q = 10 at 5.8 GHz
La a na 0.44n
Ra na ct 1.60
Lb ct nb 0.44n
Rb nb b 1.60
.ends tank_inductor
