* Detector and pump static phase error
.option reltol=1e-3 chgtol=1e-17

vdd vdd 0 {vdd}

* Bias stand-in
* The V/R reference is copied from the current of a res_high_po sample with
* half the supply across it, so icp_ref follows VDD/R as the bias block's does.
vhalf half 0 {vdd/2}
xrsense half sense 0 sky130_fd_pr__res_high_po w=0.35 l=86
vsense sense 0 0
fref pref 0 vsense 1
xpref pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpicp icp_ref pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
iib pib 0 10u
xpib pib pib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpibo ib_cp pib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Clocks through 2 kOhm
* Feedback offsets by cycle: 0, 0, -200 ps, +200 ps, -5 ns, +5 ns.
vref refs 0 pulse(0 {vdd} 5n 80p 80p 9.92n 20n)
rref refs ref 2k
vfb fbs 0 pwl(0 0 5n 0 5.08n {vdd} 15n {vdd} 15.08n 0
+ 25n 0 25.08n {vdd} 35n {vdd} 35.08n 0
+ 44.8n 0 44.88n {vdd} 54.8n {vdd} 54.88n 0
+ 65.2n 0 65.28n {vdd} 75.2n {vdd} 75.28n 0
+ 80n 0 80.08n {vdd} 90n {vdd} 90.08n 0
+ 110n 0 110.08n {vdd} 120n {vdd} 120.08n 0)
rfb fbs fb 2k
vhold holds 0 pwl(0 {vdd} 1n {vdd} 1.08n 0)
rhold holds hold 2k

* Code inputs
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0

* Detector and pump
xpfd ref fb hold up upb dn dnb vdd 0 pfd
xcp up upb dn dnb hold code0 code1 code2 icp_ref ib_cp vctrl vdd 0 cp
vvctrl vctrl 0 0.85

* Run kind
* The kit's mismatch switch is on only in a mismatch sample, whose one row reads
* the static phase error, so a sample stops after the charge windows at 80 ns.
* A corner run stops at 110 ns, the feedback edge after the last current window,
* because meas avg ends that window on the first time point past 109.5 ns.
.csparam mismatch_on = {MC_MM_SWITCH}

* Window detector inputs
xwup 0 up wupo 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwupp vdd up wupo vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwdn 0 dn wdno 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwdnp vdd dn wdno vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

.control
set sample = $&mismatch_on
if $sample > 0
  set kind = sample
  set stop = 80n
else
  set kind = corner
  set stop = 110n
end
echo "pump_run $kind"

op
let supply = v(vdd)
set vsupply = $&supply
foreach code 0 1 2 3 4 5 6 7
  let b2 = floor($code/4)
  let b1 = floor($code/2) - 2*b2
  let b0 = $code - 2*floor($code/2)
  let x0 = b0*$vsupply
  let x1 = b1*$vsupply
  let x2 = b2*$vsupply
  alter vc0 dc = $&x0
  alter vc1 dc = $&x1
  alter vc2 dc = $&x2
  foreach vc 0.50 0.85 1.20
    alter vvctrl dc = $vc
    tran 50p $stop
    let qa = 1e30
    let qb = 1e30
    let qc = 1e30
    meas tran qa integ i(vvctrl) from=20n to=40n
    meas tran qb integ i(vvctrl) from=40n to=60n
    meas tran qc integ i(vvctrl) from=60n to=80n
    if $sample > 0
      echo "pump_point $code $vc $&qa $&qb $&qc"
    else
      let ia = 1e30
      let ib = 1e30
      let off = 1e30
      meas tran ib avg i(vvctrl) from=82n to=84.5n
      meas tran ia avg i(vvctrl) from=107n to=109.5n
      meas tran off avg v(xcp.dump) from=30n to=40n
      echo "pump_point $code $vc $&qa $&qb $&qc $&ia $&ib $&off"
    end
    destroy all
  end
end
.endc
.end
