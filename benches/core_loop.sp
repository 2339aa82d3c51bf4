* core_loop: gain around the drawn bias leaf's loop alone, at its operating point (extracted leaf).
* Fixture as in the loop bench: 1 TH from PB to PBM closes the loop at DC, 1 F injects at 1 Hz into
* PBM, gain = |v(PB)/v(PBM)|; gate loads of the copies on PB (60 fF) and NB (30 fF).
* Figures: gain, phase_deg, vpb_v (PB at the operating point, shows the loop is on).
VDD VDD 0 {vdd}
XOPEN VDD 0 PB PBM NB partrim_bias_loop
LDC PB PBM 1T
CINJ PBM INJ 1
VINJ INJ 0 DC 0 AC 1
CPBL PBM 0 60f
CNBL NB 0 30f
.nodeset v(PB)={vdd-0.8} v(PBM)={vdd-0.8}
.control
op
let vpb_v = v(pb)
echo "vpb_v = $&vpb_v"
ac lin 1 1 1
let g = v(pb)/v(pbm)
let gain = mag(g)
let phase_deg = 180/pi*ph(g)
echo "gain = $&gain"
echo "phase_deg = $&phase_deg"
.endc
.end
