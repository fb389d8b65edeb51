* Bias stand-in
.subckt bias en ib_vco ib_cp ib_wd icp_ref iwd_ref vdd vss
bvco vdd ib_vco i=10u*u(v(en)-0.9)
bcp vdd ib_cp i=10u*u(v(en)-0.9)
bwd vdd ib_wd i=10u*u(v(en)-0.9)
bicp vdd icp_ref i=10u*u(v(en)-0.9)
biwd vdd iwd_ref i=10u*u(v(en)-0.9)
.ends bias
