* sika_meas raw test cases: written by tests/cases/make_raw_cases.sh (ngspice -b raw_rc.sp)
* Two RC low-passes, R = 1 kohm, C = 100 pF (tau = 100 ns), driven by 1 V steps
* with 1 ns edges at 0.5 us: a rising one into b and a falling one into d.
* Known answers (tests/test_raw.py, tests/test_settle.py):
*   v(a) = 0 before 0.5 us, 1 V after 0.501 us; v(c) the opposite
*   v(b) = 1 - (tau/tr) (exp(tr/tau) - 1) exp(-(t - 0.5us)/tau) after 0.501 us,
*   so it enters a 1 mV band of 1 V at 0.5 us + tau ln(1005.02) = 0.5 us + 691.3 ns
*   AC: v(b) = 1 / (1 + j 2 pi f R C) with an AC magnitude of 1 on V1
V1 a 0 pwl(0 0 0.5u 0 0.501u 1 2u 1) ac 1
R1 a b 1k
C1 b 0 100p
V2 c 0 pwl(0 1 0.5u 1 0.501u 0 2u 0)
R2 c d 1k
C2 d 0 100p
.control
echo ngbehavior = $ngbehavior
tran 5n 2u 0 5n
set filetype=binary
write rc_tran.binary.rawfile v(a) v(b) v(d)
set filetype=ascii
write rc_tran.ascii.rawfile v(a) v(b) v(d)
ac dec 5 1k 100meg
write rc_ac.ascii.rawfile v(b)
set filetype=binary
write rc_ac.binary.rawfile v(b)
write rc_two_plots.binary.rawfile tran1.v(b) ac1.v(b)
.endc
.end
