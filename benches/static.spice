* next-stage capacitors behind noiseless resistors of the switches' on-resistance
.subckt nextstage_quiet vss outp outn ap an bp bn
rswp outp ap 40 noisy=0
rswn outn an 40 noisy=0
xcp ap bp cap_cmim w=36.46u l=36.46u
xcn an bn cap_cmim w=36.46u l=36.46u
rbotp bp vss 40 noisy=0
rbotn bn vss 40 noisy=0
.ends
