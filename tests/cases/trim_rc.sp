* first-order RC for the ngspice session tests
Vin in 0 dc 1
R1 in out 1k
C1 out 0 1p
.end
