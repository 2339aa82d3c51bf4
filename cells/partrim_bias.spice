* partrim_bias: the bias with its loop closed, PBM joined to PB (a level over partrim_bias_loop).
.subckt partrim_bias VDD VSS PB NB
XOPEN VDD VSS PB PB NB partrim_bias_loop
.ends partrim_bias
