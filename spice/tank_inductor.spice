.subckt tank_inductor a b ct
* 1.69 Ohm a half gives Q = 10 at 5.8 GHz
La a na 0.465n
Ra na ct 1.69
Lb ct nb 0.465n
Rb nb b 1.69
.ends tank_inductor
