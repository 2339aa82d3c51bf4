* a deck for the tests of benches/steps.py (not simulated)
.include build/kit/hd_cells.spice
.include /abs/path/cells.spice
.param fclk=10k srch=1 b4=0 b3=0
.param vsup={vdd}
V1 a 0 {vsup}
.end
