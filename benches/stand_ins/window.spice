* Window stand-in, never late
.subckt window up dn late_clr wd0 wd1 iwd_ref ib_wd late vdd vss
rlate late vss 1k
rref iwd_ref vss 60k
rib ib_wd vss 60k
.ends window
