* Pump stand-in
.subckt cp up upb dn dnb hold code0 code1 code2 icp_ref ib_cp vctrl vdd vss
bsource vdd vctrl i=6.5u*pow(4,(u(v(code0)-0.9)+2*u(v(code1)-0.9)+4*u(v(code2)-0.9))/7)*u(v(up)-0.9)*u(0.9-v(hold))
bsink vctrl vss i=6.5u*pow(4,(u(v(code0)-0.9)+2*u(v(code1)-0.9)+4*u(v(code2)-0.9))/7)*u(v(dn)-0.9)*u(0.9-v(hold))
rref icp_ref vss 60k
rib ib_cp vss 60k
.ends cp
