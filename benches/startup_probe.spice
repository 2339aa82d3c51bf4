* startup_probe: the start-up branch's current, istart = @m.xrms1.msky130_fd_pr__nfet_01v8[id].
* A replica of XMS1 at its terminal voltages: an extracted leaf's devices have no schematic names.
ESPB SPB 0 xdut.pb 0 1
EST ST 0 xdut.xcore.xbias.xopen.t 0 1
ESMS SMS 0 xdut.xcore.xbias.xopen.ms 0 1
XRMS1 SPB ST SMS 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; as XMS1
