* partrim_logic: the trim search and the trim decoder as the flow routes them (a level).
* The supply bench takes the flow's routed netlist of the same subcircuit in its place.
.subckt partrim_logic VDD VSS TEST CLK CMP TRIM_PIN4 TRIM_PIN3 TRIM_PIN2 TRIM_PIN1 TRIM_PIN0
+ T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16
+ T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 TSRCH CODE4 CODE3 CODE2 CODE1 CODE0 DONE
XSAR VDD VSS TEST CLK CMP TRIM_PIN4 TRIM_PIN3 TRIM_PIN2 TRIM_PIN1 TRIM_PIN0
+ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TSRCH CODE4 CODE3 CODE2 CODE1 CODE0 DONE partrim_sar
XDEC VDD VSS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16
+ T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 partrim_decode
.ends partrim_logic
