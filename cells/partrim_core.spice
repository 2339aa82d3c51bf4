* partrim_core: bias + ctat + ptat, the part that is drawn (a level; decks .include it).
*   VREF = VCTAT + dV1 + dV2 + dV3;  TRIM4..0 and TSRCH are VDD-level logic from partrim_sar.
*   PB leaves the core for the comparator's mirror.
.subckt partrim_core VDD VSS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TSRCH VREF PB
XBIAS VDD VSS PB NB partrim_bias
XCTAT VDD VSS PB NB VD VCTAT partrim_ctat
XPTAT VDD VSS PB VCTAT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TSRCH VREF partrim_ptat
.ends partrim_core
