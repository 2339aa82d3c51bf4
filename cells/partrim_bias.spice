* partrim_bias: the bias with its loop closed, PBM joined to PB (a level over partrim_bias_loop).
.subckt partrim_bias VDD VSS PB NB SU
XOPEN VDD VSS PB PB NB SU partrim_bias_loop
.ends partrim_bias
