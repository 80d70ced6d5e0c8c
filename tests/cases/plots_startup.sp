* run at tt, 1.8 V, 27 C
.param vdd=1.8
vdd vdd 0 pwl(0 0 10u {vdd})
vload iset 0 pwl(0 0.3m 20u 0.3m 21u 3m 60u 3m 61u 0.3m)
vref vr 0 pwl(0 0 10u 1.0)
.control
tran 0.1u 1m 0 1u uic
.endc
.end
