.subckt match915 SRCP SRCN RFP RFN

* The rectifier's input at 40 uA near 1.5 V is 2.35 kohm in parallel with 167 fF, differential.
* A series 66 nH (12.6 ohm of loss) and 280 fF across RFP-RFN match it to the 50 ohm source at 915 MHz.
* The loaded Q is near 6, so the inductor loses about 1 dB.

* off-chip inductor, ideal because the kit has no inductor model
LP SRCP lossp 33n
RP lossp RFP 6.32 $ q of 30 at 915 MHz
LN SRCN lossn 33n
RN lossn RFN 6.32

XC RFP RFN cap_cmim w=13.6u l=13.6u

.ends
