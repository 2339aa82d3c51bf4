* Raw-file cases for the reader's tests (tests/test_raw.py, tests/test_post.py). The tests run this
* deck with ngspice once a session in a temporary folder (conftest.raw_case); its output is not kept.
* An RC low pass, R = 1 kOhm, C = 1 nF (tau = 1 us), driven by a 1 V step (1 ns edge) and by an
* AC source of 1 V: vref = v(b), vdd = v(a), idd = the source's current (= (vdd - vref)/R).
* ngspice_supply.raw: a stand-in run for the supply bench's post, 6 ms: VDD ramps to 1.8 V in
* 0.1 ms into 120 MOhm (15 nA), VREF follows a ramp to 0.648 V through 10 MOhm and 1 pF.
V1 a 0 pulse(0 1 0 1n 1n 1 2) ac 1
R1 a b 1k
C1 b 0 1n
Vs s 0 pwl(0 0 0.1m 1.8)
R2 s 0 120meg
Vr ra 0 pwl(0 0 0.1m 0.648)
R3 ra rb 10meg
C3 rb 0 1p
.control
set num_threads=1
tran 0.1u 5u 0 0.1u
let vref = v(b)
let vdd = v(a)
let idd = -i(v1)
set filetype=binary
write rc_tran_bin.raw vref vdd idd
set filetype=ascii
write rc_tran_ascii.raw vref vdd idd
ac dec 5 1k 10meg
set filetype=binary
write rc_ac_bin.raw v(b) v(a)
set filetype=ascii
write rc_ac_ascii.raw v(b) v(a)
* two plots in one file: the transient, then the AC analysis
setplot tran1
set filetype=binary
write two_plots_bin.raw vref vdd
set appendwrite
setplot ac1
write two_plots_bin.raw v(b)
unset appendwrite
setplot tran1
set filetype=ascii
write two_plots_ascii.raw vref vdd
set appendwrite
setplot ac1
write two_plots_ascii.raw v(b)
unset appendwrite
tran 50u 6m 0 50u
let vref = v(rb)
let vdd = v(s)
let idd = -i(Vs)
let istart = idd*0.01
set filetype=binary
write ngspice_supply.raw vref vdd idd istart
.endc
.end
