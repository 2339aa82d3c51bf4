* partrim_core: bias + ctat + ptat, the part that is drawn (a level; decks .include it).
.subckt partrim_core VDD VSS
+ T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16
+ T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 TSRCH VREF PB NB SU
XBIAS VDD VSS PB NB SU partrim_bias
XCTAT VDD VSS PB NB VD VCTAT partrim_ctat
XPTAT VDD VSS PB VCTAT
+ T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16
+ T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 TSRCH VREF partrim_ptat
.ends partrim_core
