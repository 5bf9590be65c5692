* off-chip tank inductor: 56 nH differential, Q of 12 at 433 MHz, pad and package load
.subckt tank_inductor lc_p lc_n vss
l1 lc_p mid 56n
r1 mid lc_n 12.7
cpad_p lc_p vss 0.2p
cpad_n lc_n vss 0.2p
.ends tank_inductor
