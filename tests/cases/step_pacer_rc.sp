step pacer beside an RC driven by a clock
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $ROOT/benches/step_pacer.sp
.param tclk=833.333n
Vclock a 0 pulse(0 1 0 2n 2n 400n {tclk})
R1 a b 1k
C1 b 0 1p
.option method=gear reltol=1e-4 abstol=1e-11
.end
