* ----------------------------------------------------------------------------
* agorom.spice         ROM macro, sequencer and core
* ----------------------------------------------------------------------------
.subckt agorom CLK PD Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 A0 A1 A2 A3 QV READY VDD VSS
XSEQ CLK PD PG SLEEP RDEN A0 A1 A2 A3 QV READY VDD VSS agorom_seq
XCORE CLK SLEEP RDEN READY A0 A1 A2 A3 PG Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS agorom_core
.ends agorom
