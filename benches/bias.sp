* Bias generator testbench

* supply and enable
vdd vdd 0 {vdd}
ven ensrc 0 pulse(0 {vdd} 1u 100p 100p 100u 200u)
ren ensrc en 2k

xdut en ib_vco ib_cp ib_wd icp_ref iwd_ref vdd 0 bias

* consumer loads, diode nfets as at the consumers' ports
.subckt bias_load port vss
vmeter port diode 0
xdiode diode diode vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bias_load
xload_vco ib_vco 0 bias_load
xload_cp ib_cp 0 bias_load
xload_wd ib_wd 0 bias_load
xload_icp icp_ref 0 bias_load
xload_iwd iwd_ref 0 bias_load

* replica of the pump reference resistor, ten 9 kOhm units at half supply
vreplica replica 0 {vdd/2}
xreplica1 replica nrep1 0 sky130_fd_pr__res_high_po w=0.69 l=18
xreplica2 nrep1 nrep2 0 sky130_fd_pr__res_high_po w=0.69 l=18
xreplica3 nrep2 nrep3 0 sky130_fd_pr__res_high_po w=0.69 l=18
xreplica4 nrep3 nrep4 0 sky130_fd_pr__res_high_po w=0.69 l=18
xreplica5 nrep4 nrep5 0 sky130_fd_pr__res_high_po w=0.69 l=18
xreplica6 nrep5 nrep6 0 sky130_fd_pr__res_high_po w=0.69 l=18
xreplica7 nrep6 nrep7 0 sky130_fd_pr__res_high_po w=0.69 l=18
xreplica8 nrep7 nrep8 0 sky130_fd_pr__res_high_po w=0.69 l=18
xreplica9 nrep8 nrep9 0 sky130_fd_pr__res_high_po w=0.69 l=18
xreplica10 nrep9 0 0 sky130_fd_pr__res_high_po w=0.69 l=18

* Gear integration, because trapezoidal ringing on the meter currents reads as a settling error.
.options method=gear

.control
set num_threads=1
tran 2n 6u
wrdata bias_tran.txt v(en) i(v.xload_vco.vmeter) i(v.xload_cp.vmeter) i(v.xload_wd.vmeter) i(v.xload_icp.vmeter) i(v.xload_iwd.vmeter) i(vdd) v(vdd) i(vreplica)
.endc

.end
