.subckt tank_inductor a b ct
* 1.82 Ohm a half gives Q = 10 at 5.8 GHz
La a na 0.5n
Ra na ct 1.82
Lb ct nb 0.5n
Rb nb b 1.82
.ends tank_inductor
