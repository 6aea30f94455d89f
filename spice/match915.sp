.subckt match915 SRCP SRCN RFP RFN
LP SRCP lossp 33n
RP lossp RFP 6.32
LN SRCN lossn 33n
RN lossn RFN 6.32
XC RFP RFN cap_cmim w=14u l=14u
.ends
