* RC and clock for the paused transient tests
Vstep a 0 dc 0
R1 a b 1k
C1 b 0 1p
Vclock c 0 pulse(0 1.2 10n 1n 1n 49n 100n)
R2 c d 1k
C2 d 0 1f
.save v(a) v(b) v(d)
.end
